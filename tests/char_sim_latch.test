# ============================================================================
# char_sim_latch.test    Latch load and rate limits against own ngspice decks
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root         [file dirname [file dirname [file normalize [info script]]]]
set cell         sab_cml_latch_x1
set load_cell    sab_cml_buf_x1
set lib_dir      [file join $root lib]
set extracted    [file join $root build extracted]
set figures_path [file join $lib_dir sab_char.txt]

source [file join $root tests char_sim_shared.tcl]

# ----------------------------------------------------------------------------
# Corners, fixture and limits
# ----------------------------------------------------------------------------

# Corners of the signoff limits
set corners {
    tt {sections {hbt_typ res_typ cap_typ mos_tt dio_tt} vdd 2.5   temp 25}
    ss {sections {hbt_wcs res_wcs cap_wcs mos_ss dio_ss} vdd 2.375 temp 125}
    sf {sections {hbt_wcs res_bcs cap_typ mos_ss dio_ss} vdd 2.375 temp 125}
}

set cell_ports      {D D_N CK CK_N Q Q_N VB VCC VEE}
set load_cell_ports {A A_N Y Y_N VB VCC VEE}
set bias_ports      {IREF VB VCC VEE}

# L1 input levels below vdd
set input_one  0.05
set input_zero 0.35

set iref_amp 800e-6

# Rated clock and edges
set rated_rate   1e9
set longest_edge 20e-12

# CK cycles of a transient, as the characteriser runs them for the load
# and the rate searches. Both must be even so that the judged window
# starts where D is about to rise.
set load_cycles 4
set rate_cycles 6

# Swing floor, overload step, wire of the rated load
set swing_floor 0.5
set load_step   1.2
set wire        5e-15

# A read of Q - Q_N nearer zero than this is taken as no stored value
set sense_floor 0.1

# Simulations at once
set workers 3

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Latch figure of the characteriser's report
proc char_figure {path corner name} {
    set key $corner.$::cell.$name
    set text [read_text $path "characteriser report"]
    set found [regexp -all -inline -line "^[string map {. \\.} $key] = (.*)\$" $text]
    if {[llength $found] != 2} {
        error "$path gives no single $key"
    }
    set value [string trim [lindex $found 1]]
    if {![finite_number $value]} {
        error "$key of $path is no number: '$value'"
    }
    return $value
}

# Greatest load index of Q's timing tables in farads
proc table_end {liberty} {
    set loads {}
    foreach arc [dict get $liberty cell arcs] {
        if {[dict get $arc pin] eq "Q"} {
            dict for {table data} [dict get $arc tables] {
                lappend loads {*}[dict get $data index_2]
            }
        }
    }
    if {[llength $loads] == 0} {
        error "[dict get $liberty where] gives Q no timing table"
    }
    expr {[tcl::mathfunc::max {*}$loads] * [dict get $liberty capacitance]}
}

# Scaled max_capacitance of Q
proc rated_capacitance {corner factor} {
    expr {$factor * [max_capacitance [read_liberty [lib_path $corner]] Q]}
}

# Scaled max_rate_ghz in hertz
proc rated_rate {corner factor} {
    set rate [char_figure $::figures_path $corner max_rate_ghz]
    if {!($rate > 0)} {
        error "max_rate_ghz of $corner in $::figures_path is $rate, not positive"
    }
    expr {$factor * $rate * 1e9}
}

proc clock_edge {period} {
    expr {min($::longest_edge, $period / 5.0)}
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Netlist port order with some ports renamed
proc instance {name netlist cell expected nodes} {
    set ports [subckt_ports $netlist $cell $expected]
    set wired [lmap port $ports {
        expr {[dict exists $nodes $port] ? [dict get $nodes $port] : $port}
    }]
    return "$name [join $wired] $cell\n"
}

# The reference runs from its own copy of VCC, as in signoff, so that vvcc
# carries the cell's current alone.
proc deck_head {corner title netlists} {
    global extracted cell cell_ports bias_ports iref_amp
    set text [model_head $corner $title]
    foreach name [concat $cell sab_bias_ref $netlists] {
        append text ".include [file join $extracted $name.spice]\n"
    }
    append text [instance xdut [file join $extracted $cell.spice] $cell $cell_ports {}]
    subckt_ports [file join $extracted sab_bias_ref.spice] sab_bias_ref $bias_ports
    append text "vvcc VCC 0 [corner_setting $corner vdd]\n"
    append text "vvee VEE 0 0\n"
    append text "xbias sab_iref VB sab_vcc VEE sab_bias_ref\n"
    append text "iref sab_vcc sab_iref [format %g $iref_amp]\n"
    append text "ebias sab_vcc VEE VCC VEE 1\n"
    return $text
}

# One sab_cml_buf_x1 input leg and 5 fF on each output, the buffer's own
# outputs on 5 fF each, as the characteriser loads its rate search
proc rated_load_text {} {
    global extracted load_cell load_cell_ports wire
    set text [instance xload [file join $extracted $load_cell.spice] $load_cell \
            $load_cell_ports {A Q A_N Q_N Y load_Y Y_N load_Y_N}]
    foreach pin {Q Q_N} next {load_Y load_Y_N} {
        append text [format "cwire_%s %s 0 %g\ncnext_%s %s 0 %g\n" \
                $pin $pin $wire $next $next $wire]
    }
    return $text
}

# CK starts high (open) with D low, its edges' middles on half periods. D
# moves a quarter period after each falling CK, so Q toggles at every
# rising CK and repeats every two periods. The swing is the peak to peak
# of Q - Q_N over the last two periods, as the characteriser reads it.
# Steps are at most 1 ps and a hundredth of the period, with the default
# trapezoidal integration, where the characteriser takes gear and a
# hundredth of the period. The held Q - Q_N is also read just before each
# rising CK of the window, after D has moved.
proc swing_deck {corner rate cycles load_text netlists title} {
    global input_one input_zero
    set high [expr {[corner_setting $corner vdd] - $input_one}]
    set low [expr {[corner_setting $corner vdd] - $input_zero}]
    set period [expr {1.0 / $rate}]
    set edge [clock_edge $period]
    set step [expr {min(1e-12, $period / 100)}]
    set from [expr {($cycles - 2) * $period}]
    set stop [expr {$cycles * $period}]

    set text [deck_head $corner $title $netlists]
    append text $load_text
    set wave "pulse(%.6g %.6g %.6g %.6g %.6g %.6g %.6g)"
    set clock_start [expr {$period / 2 - $edge / 2}]
    set clock_width [expr {$period / 2 - $edge}]
    set data_start [expr {0.75 * $period - $edge / 2}]
    set data_width [expr {$period - $edge}]
    append text "vck  CK   0 [format $wave $high $low $clock_start $edge $edge $clock_width $period]\n"
    append text "vckn CK_N 0 [format $wave $low $high $clock_start $edge $edge $clock_width $period]\n"
    append text "vd   D    0 [format $wave $low $high $data_start $edge $edge $data_width [expr {2 * $period}]]\n"
    append text "vdn  D_N  0 [format $wave $high $low $data_start $edge $edge $data_width [expr {2 * $period}]]\n"

    set times [dict create @step $step @from $from @stop $stop \
            @first [expr {$from + $period - $edge / 2}] \
            @second [expr {$stop - $edge / 2}]]
    append text [string map [dict map {key value} $times {format %.6g $value}] {
.option reltol=1e-4
.control
tran @step @stop 0 @step
let diff = v(Q) - v(Q_N)
meas tran diff_max MAX diff from=@from to=@stop
meas tran diff_min MIN diff from=@from to=@stop
meas tran diff_first FIND diff AT=@first
meas tran diff_second FIND diff AT=@second
let swing_mv = (diff_max - diff_min) * 1e3
let first_hold_mv = diff_first * 1e3
let second_hold_mv = diff_second * 1e3
print swing_mv
print first_hold_mv
print second_hold_mv
.endc
.end
}]
    return $text
}

# Q and Q_N each on a capacitor, CK at the rated rate
proc capacitance_deck {corner factor} {
    global rated_rate load_cycles
    set load [rated_capacitance $corner $factor]
    set text [format "cq  Q   0 %.6g\ncqn Q_N 0 %.6g\n" $load $load]
    swing_deck $corner $rated_rate $load_cycles $text {} \
            "latch swing at $corner, [format %.4g [expr {$load * 1e12}]] pF"
}

# Rated load, CK at a multiple of max_rate_ghz
proc rate_deck {corner factor} {
    global rate_cycles load_cell
    set rate [rated_rate $corner $factor]
    swing_deck $corner $rate $rate_cycles [rated_load_text] $load_cell \
            "latch swing at $corner, [format %.4g [expr {$rate * 1e-9}]] GHz"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set printed {swing_mv first_hold_mv second_hold_mv}

# Decks in order of length
set plan {
    load_sf       {capacitance_deck sf 1.0}
    load_sf_over  {capacitance_deck sf $load_step}
    load_tt       {capacitance_deck tt 1.0}
    load_ss       {capacitance_deck ss 1.0}
    rate_tt       {rate_deck tt 1.0}
    rate_tt_over  {rate_deck tt $load_step}
    rate_sf       {rate_deck sf 1.0}
    rate_sf_over  {rate_deck sf $load_step}
}

# Finishes the oldest run
proc collect {} {
    global running results printed
    set running [lassign $running entry]
    lassign $entry name run
    if {[catch {measured [finish_run $run] $printed} values]} {
        dict set results $name [list error $values]
    } else {
        dict set results $name [list done $values]
    }
}

# At most $workers runs at once
set started [clock milliseconds]
set results [dict create]
set running {}
foreach {name command} $plan {
    if {[llength $running] >= $workers} {
        collect
    }
    if {[catch {start_run [eval $command]} run]} {
        dict set results $name [list error $run]
    } else {
        lappend running [list $name $run]
    }
}
while {[llength $running] > 0} {
    collect
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

# One figure of a run
proc figure {name key} {
    lassign [dict get $::results $name] status values
    if {$status ne "done"} {
        error "$name did not complete: $values"
    }
    dict get $values $key
}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

# Empty when the swing lies on the expected side of the floor
proc swing_verdict {swing meets where} {
    set floor [expr {$::swing_floor * 1e3}]
    if {$meets ? $swing >= $floor : $swing < $floor} {
        return {}
    }
    format "settled swing %.2f mV %s, expected %s %.0f mV" $swing $where \
            [expr {$meets ? "at least" : "below"}] $floor
}

proc load_check {name corner factor meets} {
    swing_verdict [figure $name swing_mv] $meets [format "at %.4f pF (%g times\
            max_capacitance) at %s" [expr {[rated_capacitance $corner $factor] * 1e12}] \
            $factor $corner]
}

proc rate_check {name corner factor meets} {
    swing_verdict [figure $name swing_mv] $meets [format "at %.2f GHz (%g times\
            max_rate_ghz) at %s" [expr {[rated_rate $corner $factor] * 1e-9}] $factor $corner]
}

# Empty when Q holds low through D's rise while CK is low, and high
# through D's fall a period later
proc sense_verdict {first second} {
    set floor [expr {$::sense_floor * 1e3}]
    if {$first <= -$floor && $second >= $floor} {
        return {}
    }
    format "Q - Q_N held %.1f mV and %.1f mV before the rising CKs, expected\
            below -%.0f mV and above %.0f mV" $first $second $floor $floor
}

proc sense_check {name} {
    sense_verdict [figure $name first_hold_mv] [figure $name second_hold_mv]
}

# ----------------------------------------------------------------------------
# Inputs and tools
# ----------------------------------------------------------------------------

test char_sim_latch-1.1 {ngspice is on the PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test char_sim_latch-1.2 {the extracted netlists hold the latch, its load and the reference} -body {
    subckt_ports [file join $extracted $cell.spice] $cell $cell_ports
    subckt_ports [file join $extracted $load_cell.spice] $load_cell $load_cell_ports
    subckt_ports [file join $extracted sab_bias_ref.spice] sab_bias_ref $bias_ports
    return present
} -result present

test char_sim_latch-1.3 {the Liberty files of every corner are read} -body {
    foreach corner {tt ss sf} {
        read_liberty [lib_path $corner]
    }
    return read
} -result read

test char_sim_latch-1.4 {the report gives max_rate_ghz at tt and sf} -body {
    lmap corner {tt sf} {expr {[rated_rate $corner 1.0] > 0}}
} -result {1 1}

test char_sim_latch-1.5 {a missing Liberty file fails} -body {
    rated_capacitance nokit 1.0
} -returnCodes error -match glob -result {Liberty file * is missing}

test char_sim_latch-1.6 {a missing report fails} -body {
    char_figure [file join $root no_lib_here sab_char.txt] tt max_rate_ghz
} -returnCodes error -match glob -result {characteriser report * is missing}

# Temporary file of a text
proc case_file {text extension} {
    close [file tempfile path sab_char_sim_latch$extension]
    write_text $path $text
    return $path
}

set report_text "# Generated by char/char.tcl; do not edit.\n"
append report_text "tt.sab_cml_buf_x1.max_rate_ghz = 27.1\n"
append report_text "tt.$cell.max_rate_ghz = 22.8\n"

test char_sim_latch-1.7 {a report without the figure fails} -body {
    set path [case_file $report_text .txt]
    try {
        list [char_figure $path tt max_rate_ghz] \
                [catch {char_figure $path sf max_rate_ghz} message] $message
    } finally {
        file delete $path
    }
} -match glob -result {22.8 1 {* gives no single sf.sab_cml_latch_x1.max_rate_ghz}}

# The dot of the key must not match any character
test char_sim_latch-1.8 {a figure of another key or cell is not taken} -body {
    set path [case_file [string map [list "tt.$cell." "ttx$cell."] $report_text] .txt]
    try {
        char_figure $path tt max_rate_ghz
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {* gives no single tt.sab_cml_latch_x1.max_rate_ghz}

test char_sim_latch-1.9 {a garbled or repeated figure fails} -body {
    set garbled [case_file [string map {22.8 22.8x} $report_text] .txt]
    set repeated [case_file "$report_text$report_text" .txt]
    try {
        list [catch {char_figure $garbled tt max_rate_ghz} message] $message \
                [catch {char_figure $repeated tt max_rate_ghz} message] $message
    } finally {
        file delete $garbled $repeated
    }
} -match glob -result {1 {tt.sab_cml_latch_x1.max_rate_ghz of * is no number: '22.8x'}\
        1 {* gives no single tt.sab_cml_latch_x1.max_rate_ghz}}

set liberty_text "library (x) {\n time_unit : \"1ns\";\n leakage_power_unit : \"1uW\";\n"
append liberty_text " capacitive_load_unit (1, pf);\n cell ($cell) {\n"
append liberty_text "  pin (Q) {\n   direction : output;\n   max_capacitance : 0.879;\n  }\n }\n}\n"

test char_sim_latch-1.10 {a garbled max_capacitance fails} -body {
    set path [case_file [string map {0.879 0.879f} $liberty_text] .lib]
    try {
        max_capacitance [read_liberty $path] Q
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {max_capacitance of pin Q of *.lib is no number: '0.879f'}

test char_sim_latch-1.11 {a Liberty file without Q's timing tables fails} -body {
    set path [case_file $liberty_text .lib]
    try {
        list [format %.4g [expr {[max_capacitance [read_liberty $path] Q] * 1e12}]] \
                [catch {table_end [read_liberty $path]} message] $message
    } finally {
        file delete $path
    }
} -match glob -result {0.879 1 {*.lib gives Q no timing table}}

test char_sim_latch-1.12 {a deck without the extracted netlist fails} -setup {
    set kept $extracted
    set extracted [file join $root no_netlist_here]
} -body {
    list [catch {capacitance_deck tt 1.0} message] $message \
            [catch {rated_load_text} message] $message
} -cleanup {
    set extracted $kept
} -match glob -result {1 {extracted netlist */sab_cml_latch_x1.spice is missing}\
        1 {extracted netlist */sab_cml_buf_x1.spice is missing}}

test char_sim_latch-1.13 {a max_rate_ghz of zero fails} -body {
    set path [case_file [string map {22.8 0} $report_text] .txt]
    set kept $figures_path
    set figures_path $path
    try {
        rated_rate tt 1.0
    } finally {
        set figures_path $kept
        file delete $path
    }
} -returnCodes error -match glob -result {max_rate_ghz of tt in * is 0, not positive}

# ----------------------------------------------------------------------------
# Decks and verdicts
# ----------------------------------------------------------------------------

test char_sim_latch-2.1 {edges are 20 ps up to 10 GHz and a fifth of the period above} -body {
    list [expr {[clock_edge 1e-10] == 20e-12}] [expr {[clock_edge 1e-9] == 20e-12}] \
            [format %.4g [expr {[clock_edge [expr {1 / 10.5e9}]] * 1e12}]]
} -result {1 1 19.05}

test char_sim_latch-2.2 {the rated load wires A to Q and A_N to Q_N} -body {
    lsearch -inline -regexp [split [rated_load_text] \n] {^xload }
} -result {xload Q Q_N load_Y load_Y_N VB VCC VEE sab_cml_buf_x1}

test char_sim_latch-2.3 {a swing just past the floor is told apart} -body {
    list [swing_verdict 500.0 1 here] [swing_verdict 499.99 1 here] \
            [swing_verdict 499.99 0 here] [swing_verdict 500.0 0 here]
} -result {{} {settled swing 499.99 mV here, expected at least 500 mV}\
        {} {settled swing 500.00 mV here, expected below 500 mV}}

# A latch open while CK is low follows D before CK rises, and a swapped
# data pair stores the other value, so either turns both reads over.
test char_sim_latch-2.4 {a wrong clock sense or data pair is told apart} -body {
    list [sense_verdict -250 250] [sense_verdict -100 100] [sense_verdict 250 -250] \
            [sense_verdict -99.9 250] [sense_verdict -250 99.9]
} -match glob -result {{} {} {Q - Q_N held*} {Q - Q_N held*} {Q - Q_N held*}}

# ----------------------------------------------------------------------------
# max_capacitance at the rated 1 GHz
# ----------------------------------------------------------------------------

test char_sim_latch-3.1 {Q and Q_N state one max_capacitance at every corner} -body {
    set figures {}
    foreach corner {tt ss sf} {
        set liberty [read_liberty [lib_path $corner]]
        set q [max_capacitance $liberty Q]
        set q_n [max_capacitance $liberty Q_N]
        if {$q != $q_n} {
            lappend figures "$corner Q $q F, Q_N $q_n F"
        }
    }
    return $figures
} -result {}

test char_sim_latch-3.2 {the report and Liberty give one max_capacitance} -body {
    set figures {}
    foreach corner {tt ss sf} {
        set report [char_figure $figures_path $corner max_capacitance_ff]
        set liberty [expr {[rated_capacitance $corner 1.0] * 1e15}]
        if {abs($report - $liberty) > 0.05} {
            lappend figures "$corner report $report fF, Liberty $liberty fF"
        }
    }
    return $figures
} -result {}

# Liberty's figure and the report's flag against the end of the tables
test char_sim_latch-3.3 {tt and ss stand at the search bound, sf below it} -body {
    lmap corner {tt ss sf} {
        set liberty [read_liberty [lib_path $corner]]
        list $corner [char_figure $figures_path $corner max_capacitance_at_search_bound] \
                [expr {abs([max_capacitance $liberty Q] - [table_end $liberty]) < 1e-18}]
    }
} -result {{tt 1 1} {ss 1 1} {sf 0 0}}

# At sf's max_capacitance this deck gave 500.04 mV, and a deck with the
# characteriser's gear integration and 10 ps steps 500.07 mV, so the test
# turns on the fourth digit of the swing.
test char_sim_latch-3.4 {sf keeps 500 mV at max_capacitance} -body {
    load_check load_sf sf 1.0 1
} -result {}

test char_sim_latch-3.5 {sf misses 500 mV at 1.2 times max_capacitance} -body {
    load_check load_sf_over sf $load_step 0
} -result {}

test char_sim_latch-3.6 {tt keeps 500 mV at max_capacitance, the search bound} -body {
    load_check load_tt tt 1.0 1
} -result {}

test char_sim_latch-3.7 {ss keeps 500 mV at max_capacitance, the search bound} -body {
    load_check load_ss ss 1.0 1
} -result {}

test char_sim_latch-3.8 {Q takes D at the rising CK at sf max_capacitance} -body {
    sense_check load_sf
} -result {}

# ----------------------------------------------------------------------------
# Highest rate with the rated load
# ----------------------------------------------------------------------------

test char_sim_latch-4.1 {tt keeps 500 mV at max_rate_ghz} -body {
    rate_check rate_tt tt 1.0 1
} -result {}

test char_sim_latch-4.2 {tt misses 500 mV at 1.2 times max_rate_ghz} -body {
    rate_check rate_tt_over tt $load_step 0
} -result {}

test char_sim_latch-4.3 {sf keeps 500 mV at max_rate_ghz} -body {
    rate_check rate_sf sf 1.0 1
} -result {}

test char_sim_latch-4.4 {sf misses 500 mV at 1.2 times max_rate_ghz} -body {
    rate_check rate_sf_over sf $load_step 0
} -result {}

test char_sim_latch-4.5 {Q takes D at each rising CK at max_rate_ghz} -body {
    list [sense_check rate_tt] [sense_check rate_sf]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Figures of this run
# ----------------------------------------------------------------------------

dict for {name entry} $results {
    lassign $entry status values
    if {$status eq "done"} {
        puts "char_sim_latch: $name [join [dict values [dict map {key value} $values {
            format "%s %.4f" $key $value
        }]] {, }]"
    } else {
        puts "char_sim_latch: $name failed: $values"
    }
}
puts [format "char_sim_latch: %d runs in %.1f s" [llength [dict keys $results]] $elapsed]

cleanupTests
