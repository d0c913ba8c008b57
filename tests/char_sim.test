# ============================================================================
# char_sim.test    Liberty and Verilog figures against own ngspice decks
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cell      sab_cml_buf_x1
set lib_dir   [file join $root lib]
set extracted [file join $root build extracted]
set model     [file join $root cells $cell $cell.v]
set makefile  [file join $root Makefile]

source [file join $root tests char_sim_shared.tcl]

# ----------------------------------------------------------------------------
# Corners, fixture and limits
# ----------------------------------------------------------------------------

# Corners of the signoff limits
set corners {
    tt {sections {hbt_typ res_typ cap_typ mos_tt dio_tt} vdd 2.5   temp 25}
    sf {sections {hbt_wcs res_bcs cap_typ mos_ss dio_ss} vdd 2.375 temp 125}
}

set cell_ports  {A A_N Y Y_N VB VCC VEE}

# L1 input levels below vdd
set input_one  0.05
set input_zero 0.35

# Bias reference and tail
set iref_amp     800e-6
set mirror_ratio 1.0

# Rated toggle and settled window
set period  1e-9
set edge    20e-12
set periods 6
set settled 2

# Swing floor and overload step
set swing_floor 0.5
set load_step   1.2

# The hand power figure omits base currents and mirror error (under 1 %
# each), and 5 % still catches a factor of 2, a unit prefix or a lost VCC
# factor. Rise and fall differ by about 7 % at the datasheet point, so 3 %
# catches a swapped pair as well as a factor of 2.
set power_hand_tolerance 0.05
set power_op_tolerance   0.01
set delay_tolerance      0.03

# VB is measured by its small-signal admittance well below the tail's poles,
# while Liberty uses the charge of a 10 mV step. These agree to a few
# percent, and 20 % still catches a factor of 2.
set bias_frequency          100e6
set bias_capacitance_tolerance 0.20

# Liberty takes the IREF capacitance at 1 GHz because its admittance falls
# with frequency. A unit current drive matches Liberty's unit voltage within
# rounding. The 1 mV time-domain sine reads about 9 % low at tt (3.28
# against 3.58 fF), and 20 % still catches a factor of 2.
set iref_ac_tolerance   0.02
set iref_sine_tolerance 0.20

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# Positive Makefile variable
proc make_variable {path name} {
    set text [read_text $path Makefile]
    if {![regexp -line "^\\s*$name\\s*:?=\\s*(\\S+)\\s*\$" $text -> value]
            || ![finite_number $value] || !($value > 0)} {
        error "$path gives no positive $name"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# Leakage in watts by state
proc leakage_power {liberty} {
    set states [dict create]
    set where "leakage_power of [dict get $liberty where]"
    foreach group [dict get $liberty cell leakage] {
        if {![dict exists $group when]} {
            error "$where has no single when"
        }
        dict set states [dict get $group when] \
                [liberty_number $group value $where [dict get $liberty power]]
    }
    return $states
}

# Grid index, relative 1e-9 match
proc index_position {indices scale value unit what} {
    set point [expr {$value * $unit}]
    set found [lsearch -all [lmap index $indices {
        set index [expr {$index * $scale}]
        expr {abs($index - $point) <= 1e-9 * max(abs($index), abs($point))}
    }] 1]
    if {[llength $found] != 1} {
        error "$what holds no single index [format %.12g $value]"
    }
    return [lindex $found 0]
}

# Delay entry, ns and pF
proc delay_entry {liberty pin related table slew load} {
    set where "pin $pin of [dict get $liberty where]"
    set found {}
    foreach arc [dict get $liberty cell arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related} {
            lappend found [dict get $arc tables]
        }
    }
    if {[llength $found] != 1} {
        error "$where holds [llength $found] timing groups from $related"
    }
    if {![dict exists [lindex $found 0] $table]} {
        error "$where holds no single $table table"
    }

    set data [dict get [lindex $found 0] $table]
    set where "$table of $where"
    set row [index_position [dict get $data index_1] [dict get $liberty time] \
            $slew 1e-9 "index_1 of $where"]
    set column [index_position [dict get $data index_2] \
            [dict get $liberty capacitance] $load 1e-12 "index_2 of $where"]
    expr {[lindex [dict get $data values] $row $column] * [dict get $liberty time]}
}

# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

# Specify rise and fall in seconds
proc verilog_delays {path from to} {
    set text [read_text $path "Verilog model"]
    regsub -all {//[^\n]*} $text "" text
    if {![regexp {`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/} $text -> multiplier unit]} {
        error "$path has no timescale"
    }
    set scale [expr {$multiplier * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set pattern "\\(\\s*$from\\s*=>\\s*$to\\s*\\)\\s*=\\s*\\((\[^)\]*)\\)\\s*;"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 2} {
        error "$path has no single ($from => $to) delay"
    }
    set delays [lmap value [split [lindex $found 1] ,] {string trim $value}]
    if {[llength $delays] != 2} {
        error "($from => $to) of $path is not a rise and fall pair: [lindex $found 1]"
    }
    foreach value $delays {
        if {![finite_number $value]} {
            error "($from => $to) of $path holds '$value', which is no number"
        }
    }
    lmap value $delays {expr {$value * $scale}}
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The reference runs from its own copy of VCC, as in signoff, so that vvcc
# carries the cell's current alone.
proc deck_head {corner title} {
    global extracted cell cell_ports iref_amp
    set vdd [corner_setting $corner vdd]
    set text [model_head $corner $title]

    set cell_netlist [file join $extracted $cell.spice]
    set bias_netlist [file join $extracted sab_bias_ref.spice]
    set ports [subckt_ports $cell_netlist $cell $cell_ports]
    subckt_ports $bias_netlist sab_bias_ref {IREF VB VCC VEE}
    append text ".include $cell_netlist\n.include $bias_netlist\n"

    append text "xdut [join $ports] $cell\n"
    append text "vvcc VCC 0 $vdd\n"
    append text "vvee VEE 0 0\n"
    append text "xbias sab_iref VB sab_vcc VEE sab_bias_ref\n"
    append text "iref sab_vcc sab_iref [format %g $iref_amp]\n"
    append text "ebias sab_vcc VEE VCC VEE 1\n"
    return $text
}

# Scaled max_capacitance of Y
proc rated_load {corner factor} {
    set liberty [read_liberty [lib_path $corner]]
    expr {$factor * [max_capacitance $liberty Y]}
}

# Settled swing at the rated toggle
proc swing_deck {corner factor} {
    global period edge periods settled input_one input_zero
    set load [rated_load $corner $factor]
    set high [expr {[corner_setting $corner vdd] - $input_one}]
    set low [expr {[corner_setting $corner vdd] - $input_zero}]
    set width [expr {$period / 2 - $edge}]
    set stop [expr {$periods * $period}]
    set from [expr {($periods - $settled) * $period}]

    set text [deck_head $corner "settled swing at $corner, [format %.4g [expr {$load * 1e12}]] pF"]
    append text [format "va  A   0 pulse(%.6g %.6g 0 %.6g %.6g %.6g %.6g)\n" \
            $low $high $edge $edge $width $period]
    append text [format "van A_N 0 pulse(%.6g %.6g 0 %.6g %.6g %.6g %.6g)\n" \
            $high $low $edge $edge $width $period]
    append text [format "cy  Y   0 %.6g\ncyn Y_N 0 %.6g\n" $load $load]
    append text [string map [list @from [format %.6g $from] @stop [format %.6g $stop]] {
.option reltol=1e-4
.control
tran 0.1p @stop 0 1p
let diff = v(Y) - v(Y_N)
meas tran diff_max MAX diff from=@from to=@stop
meas tran diff_min MIN diff from=@from to=@stop
let swing_mv = (diff_max - diff_min) * 1e3
print swing_mv
.endc
.end
}]
    return $text
}

# The ramp is the slew over 0.6 because a 20-80 % transition is 60 % of a
# straight ramp.
proc delay_deck {corner sense} {
    global makefile input_one input_zero
    set slew [expr {[make_variable $makefile DATASHEET_SLEW_NS] * 1e-9}]
    set load [expr {[make_variable $makefile DATASHEET_LOAD_PF] * 1e-12}]
    set ramp [expr {$slew / 0.6}]
    set high [expr {[corner_setting $corner vdd] - $input_one}]
    set low [expr {[corner_setting $corner vdd] - $input_zero}]
    set middle [expr {($low + $high) / 2}]
    set start 20e-12
    set stop 2e-9

    if {$sense eq "rise"} {
        lassign [list $low $high] true_from true_to
        set keyword RISE
    } else {
        lassign [list $high $low] true_from true_to
        set keyword FALL
    }
    set wave "pwl(0 %.6g %.6g %.6g %.6g %.6g %.6g %.6g)"
    set end [expr {$start + $ramp}]

    set text [deck_head $corner "A to Y $sense at $corner"]
    append text "va  A   0 [format $wave $true_from $start $true_from $end $true_to $stop $true_to]\n"
    append text "van A_N 0 [format $wave $true_to $start $true_to $end $true_from $stop $true_from]\n"
    append text [format "cy  Y   0 %.6g\ncyn Y_N 0 %.6g\n" $load $load]
    append text [string map [list @stop [format %.6g $stop] @middle [format %.6g $middle] \
            @edge $keyword] {
.option reltol=1e-4
.control
tran 0.05p @stop 0 0.2p
meas tran y_first FIND v(Y) AT=0
meas tran y_last FIND v(Y) AT=@stop
let y_middle = (y_first + y_last) / 2
meas tran delay TRIG v(A) VAL=@middle @edge=1 TARG v(Y) VAL=$&y_middle @edge=1
let delay_ps = delay * 1e12
let out_swing_mv = (y_last - y_first) * 1e3
print delay_ps
print out_swing_mv
.endc
.end
}]
    return $text
}

# Standing power per input state
proc power_deck {corner state} {
    global input_one input_zero
    set vdd [corner_setting $corner vdd]
    set high [expr {$vdd - $input_one}]
    set low [expr {$vdd - $input_zero}]
    if {$state eq "true"} {
        lassign [list $high $low] true_level false_level
    } else {
        lassign [list $low $high] true_level false_level
    }
    set text [deck_head $corner "standing power at $corner, state $state"]
    append text [format "va  A   0 %.6g\nvan A_N 0 %.6g\n" $true_level $false_level]
    append text [string map [list @vdd $vdd] {
.control
op
let power_uw = -@vdd * i(vvcc) * 1e6
print power_uw
.endc
.end
}]
    return $text
}

# VB admittance by series source
proc bias_deck {corner} {
    global bias_frequency input_one input_zero
    set vdd [corner_setting $corner vdd]
    set text [deck_head $corner "VB admittance at $corner"]
    set lines {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "xdut"} {
            set line [lreplace $line 5 5 vb_pin]
        }
        lappend lines $line
    }
    set text [join $lines \n]
    append text "vac vb_pin VB dc 0 ac 1\n"
    append text [format "va  A   0 %.6g\nvan A_N 0 %.6g\n" [expr {$vdd - $input_one}] [expr {$vdd - $input_zero}]]
    append text [string map [list @frequency [format %g $bias_frequency]] {
.control
ac lin 1 @frequency @frequency
let bias_cap_ff = abs(imag(i(vac))) / (2 * pi * @frequency) * 1e15
print bias_cap_ff
.endc
.end
}]
    return $text
}

# The reference is simulated alone, as in characterisation, with IREF fed
# from ground through iref_pin and VB open. A 1 uF capacitor holds the feed
# unless held is 0.
proc reference_head {corner title {held 1}} {
    global extracted iref_amp
    set vdd [corner_setting $corner vdd]
    set text [model_head $corner $title]
    set netlist [file join $extracted sab_bias_ref.spice]
    subckt_ports $netlist sab_bias_ref {IREF VB VCC VEE}
    append text ".include $netlist\n"
    append text "xref iref_pin VB VCC VEE sab_bias_ref\n"
    append text "vvcc VCC 0 $vdd\nvvee VEE 0 0\n"
    append text "iref 0 IREF [format %g $iref_amp]\n"
    if {$held} {
        append text "cfeed IREF 0 1u\n"
    }
    return $text
}

# IREF sine response, time domain
proc iref_sine_deck {corner} {
    set text [reference_head $corner "IREF sine response at $corner"]
    append text "vsig iref_pin IREF sin(0 1m 1e9)\n"
    append text {
.control
tran 0.25p 6n 0 0.25p
linearize v(iref_pin) i(vsig)
let flow = -i(vsig)
let omega = 2 * pi * 1e9
let turned = integ(flow * cos(omega * time))
let first = 4n / 0.25p
let last = 6n / 0.25p
let quadrature = (turned[last] - turned[first]) * 2 / 2n
let iref_sine_ff = quadrature / (omega * 1m) * 1e15
print iref_sine_ff
.endc
.end
}
    return $text
}

# IREF admittance by unit current
proc iref_current_deck {corner} {
    set text [reference_head $corner "IREF driven by current at $corner" 0]
    append text "vfeed iref_pin IREF 0\niac 0 iref_pin dc 0 ac 1\n"
    append text {
.control
ac lin 1 1e9 1e9
let admittance = 1 / v(iref_pin)
let iref_ac_ff = imag(admittance) / (2 * pi * 1e9) * 1e15
print iref_ac_ff
.endc
.end
}
    return $text
}

# Reference standing power
proc reference_power_deck {corner} {
    set vdd [corner_setting $corner vdd]
    set text [reference_head $corner "reference standing power at $corner"]
    append text "vfeed iref_pin IREF 0\n"
    append text [string map [list @vdd $vdd] {
.control
op
let power_uw = -@vdd * i(vvcc) * 1e6
print power_uw
.endc
.end
}]
    return $text
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Empty when within tolerance
proc disagreement {label value reference tolerance unit} {
    set off [expr {($value - $reference) / double($reference)}]
    if {abs($off) <= $tolerance} {
        return {}
    }
    format "%s %.4g %s against %.4g %s, %.2f %% off, tolerance %g %%" $label \
            $value $unit $reference $unit [expr {100 * $off}] [expr {100 * $tolerance}]
}

# Decks and printed figures
set plan {
    swing_tt       {swing_deck tt 1.0}            swing_mv
    swing_tt_over  {swing_deck tt $load_step}     swing_mv
    swing_sf       {swing_deck sf 1.0}            swing_mv
    swing_sf_over  {swing_deck sf $load_step}     swing_mv
    delay_rise     {delay_deck tt rise}           {delay_ps out_swing_mv}
    delay_fall     {delay_deck tt fall}           {delay_ps out_swing_mv}
    power_true     {power_deck tt true}           power_uw
    power_false    {power_deck tt false}          power_uw
    bias_tt        {bias_deck tt}                 bias_cap_ff
    iref_sine_tt   {iref_sine_deck tt}            iref_sine_ff
    iref_ac_tt     {iref_current_deck tt}         iref_ac_ff
    reference_tt   {reference_power_deck tt}      power_uw
}

# Start all, then collect
set started [clock milliseconds]
set results [dict create]
set running [dict create]
foreach {name command names} $plan {
    if {[catch {start_run [eval $command]} run]} {
        dict set results $name [list error $run]
    } else {
        dict set running $name [list $run $names]
    }
}
dict for {name entry} $running {
    lassign $entry run names
    if {[catch {measured [finish_run $run] $names} values]} {
        dict set results $name [list error $values]
    } else {
        dict set results $name [list done $values]
    }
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
# Inputs and tools
# ----------------------------------------------------------------------------

test char_sim-1.1 {ngspice is on the PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test char_sim-1.2 {the extracted netlists hold the cell and the reference} -body {
    subckt_ports [file join $extracted $cell.spice] $cell $cell_ports
    subckt_ports [file join $extracted sab_bias_ref.spice] sab_bias_ref {IREF VB VCC VEE}
    return present
} -result present

test char_sim-1.3 {the tt and sf Liberty files are read} -body {
    read_liberty [lib_path tt]
    read_liberty [lib_path sf]
    return read
} -result read

# Two arcs, two tables each
test char_sim-1.4 {the datasheet point lies on every tt delay grid of the cell} -body {
    set liberty [read_liberty [lib_path tt]]
    set slew [make_variable $makefile DATASHEET_SLEW_NS]
    set load [make_variable $makefile DATASHEET_LOAD_PF]
    set tables 0
    foreach arc [dict get $liberty cell arcs] {
        foreach table {cell_rise cell_fall} {
            delay_entry $liberty [dict get $arc pin] [dict get $arc related] \
                    $table $slew $load
            incr tables
        }
    }
    return $tables
} -result 4

test char_sim-1.5 {a missing Liberty file fails} -body {
    read_liberty [file join $root no_lib_here sab_tt.lib]
} -returnCodes error -match glob -result {Liberty file * is missing}

test char_sim-1.6 {a missing extracted netlist fails} -body {
    subckt_ports [file join $root no_netlist_here.spice] $cell $cell_ports
} -returnCodes error -match glob -result {extracted netlist * is missing}

test char_sim-1.7 {a missing simulator fails} -body {
    start_run "* nothing\n.end\n" [file join $root no_simulator_here]
} -returnCodes error -match glob -result {* is not on the PATH}

test char_sim-1.8 {an absent meas result fails} -body {
    measured "diff_max = 2.5e-01\n" swing_mv
} -returnCodes error -result {ngspice printed no single swing_mv}

test char_sim-1.9 {a garbled meas result fails} -body {
    list [catch {measured "swing_mv = 5.0e+0x\n" swing_mv} message] $message \
            [catch {measured "swing_mv = nan\n" swing_mv} message] $message
} -result {1 {ngspice printed swing_mv as '5.0e+0x', which is no number}\
        1 {ngspice printed swing_mv as 'nan', which is no number}}

test char_sim-1.10 {a meas that ngspice cannot make fails} -body {
    set deck "* no crossing\nv1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nr1 a 0 1k\n"
    append deck ".control\ntran 1p 100p\n"
    append deck "meas tran delay TRIG v(a) VAL=0.5 RISE=1 TARG v(a) VAL=2 RISE=1\n"
    append deck "let delay_ps = delay * 1e12\nprint delay_ps\n.endc\n.end\n"
    measured [finish_run [start_run $deck]] delay_ps
} -returnCodes error -match glob -result {ngspice*}

test char_sim-1.11 {a Verilog model without the arc fails} -body {
    close [file tempfile path sab_char_sim.v]
    write_text $path "`timescale 1ps / 1fs\nmodule m (A, Y);\nendmodule\n"
    try {
        verilog_delays $path A Y
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {* has no single (A => Y) delay}

# Temporary Liberty file
proc bare_liberty {text} {
    close [file tempfile path sab_char_sim.lib]
    write_text $path $text
    return $path
}

set bare_text "library (x) {\n time_unit : \"1ns\";\n leakage_power_unit : \"1uW\";\n"
append bare_text " capacitive_load_unit (1, pf);\n cell ($cell) {\n"
append bare_text "  pin (Y) {\n   direction : output;\n  }\n }\n}\n"

test char_sim-1.12 {a Liberty pin without max_capacitance fails} -body {
    set path [bare_liberty $bare_text]
    try {
        max_capacitance [read_liberty $path] Y
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {pin Y of *.lib has no single max_capacitance}

test char_sim-1.13 {a Liberty file with an unclosed group fails} -body {
    set path [bare_liberty [string range $bare_text 0 end-2]]
    try {
        read_liberty $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*.lib:*: the file ends inside a group or statement, so the braces are unbalanced}

test char_sim-1.14 {a non-numeric max_capacitance fails} -body {
    set path [bare_liberty [string map {"direction : output;" \
            "direction : output;\n   max_capacitance : 0.5o;"} $bare_text]]
    try {
        max_capacitance [read_liberty $path] Y
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {max_capacitance of pin Y of *.lib is no number: '0.5o'}

# A relative 2e-9 off the slew index is just past the 1e-9 tolerance, and
# 5e-10 is within it.
test char_sim-1.15 {a point just off the delay grid fails} -body {
    set slew [make_variable $makefile DATASHEET_SLEW_NS]
    set load [make_variable $makefile DATASHEET_LOAD_PF]
    set liberty [read_liberty [lib_path tt]]
    list [expr {[delay_entry $liberty Y A cell_rise [expr {$slew * (1 + 5e-10)}] $load]
            == [delay_entry $liberty Y A cell_rise $slew $load]}] \
            [catch {delay_entry $liberty Y A cell_rise [expr {$slew * (1 + 2e-9)}] $load} message] \
            $message
} -match glob -result {1 1 {index_1 of cell_rise of pin Y of * holds no single index *}}

# ----------------------------------------------------------------------------
# max_capacitance at the rated rate
# ----------------------------------------------------------------------------

# Empty when the swing passes
proc swing_check {name corner factor meets} {
    set swing [figure $name swing_mv]
    set floor [expr {$::swing_floor * 1e3}]
    set load [expr {[rated_load $corner $factor] * 1e12}]
    if {$meets ? $swing >= $floor : $swing < $floor} {
        return {}
    }
    format "settled swing %.2f mV at %.4f pF (%g times max_capacitance) at %s,\
            expected %s %.0f mV" $swing $load $factor $corner \
            [expr {$meets ? "at least" : "below"}] $floor
}

test char_sim-2.1 {Y and Y_N state one max_capacitance} -body {
    set figures {}
    foreach corner {tt sf} {
        set liberty [read_liberty [lib_path $corner]]
        set y [max_capacitance $liberty Y]
        set y_n [max_capacitance $liberty Y_N]
        if {$y != $y_n} {
            lappend figures "$corner Y $y F, Y_N $y_n F"
        }
    }
    return $figures
} -result {}

test char_sim-2.2 {tt keeps 500 mV at max_capacitance} -body {
    swing_check swing_tt tt 1.0 1
} -result {}

test char_sim-2.3 {tt misses 500 mV at 1.2 times max_capacitance} -body {
    swing_check swing_tt_over tt $load_step 0
} -result {}

test char_sim-2.4 {sf keeps 500 mV at max_capacitance} -body {
    swing_check swing_sf sf 1.0 1
} -result {}

test char_sim-2.5 {sf misses 500 mV at 1.2 times max_capacitance} -body {
    swing_check swing_sf_over sf $load_step 0
} -result {}

# ----------------------------------------------------------------------------
# Standing power at tt
# ----------------------------------------------------------------------------

# Only the tail current is counted because VCC reaches the cell through
# just the filter rsil, the two loads and the pair's collectors. The
# reference has its own VCC copy and the inputs supply the base current.
proc hand_power {corner} {
    global iref_amp mirror_ratio
    set vdd        [corner_setting $corner vdd]
    set tail_amp   [expr {$mirror_ratio * $iref_amp}]
    set other_amp  0.0
    expr {$vdd * ($tail_amp + $other_amp)}
}

proc lib_leakage {corner when} {
    set states [leakage_power [read_liberty [lib_path $corner]]]
    if {![dict exists $states $when]} {
        error "[lib_path $corner] has no leakage_power when \"$when\""
    }
    dict get $states $when
}

test char_sim-3.1 {leakage_power of A & !A_N against VCC times the tail} -body {
    disagreement "leakage_power" [expr {[lib_leakage tt "A & !A_N"] * 1e6}] \
            [expr {[hand_power tt] * 1e6}] $power_hand_tolerance uW
} -result {}

test char_sim-3.2 {leakage_power of !A & A_N against VCC times the tail} -body {
    disagreement "leakage_power" [expr {[lib_leakage tt "!A & A_N"] * 1e6}] \
            [expr {[hand_power tt] * 1e6}] $power_hand_tolerance uW
} -result {}

test char_sim-3.3 {leakage_power of A & !A_N against an operating point} -body {
    disagreement "leakage_power" [expr {[lib_leakage tt "A & !A_N"] * 1e6}] \
            [figure power_true power_uw] $power_op_tolerance uW
} -result {}

test char_sim-3.4 {leakage_power of !A & A_N against an operating point} -body {
    disagreement "leakage_power" [expr {[lib_leakage tt "!A & A_N"] * 1e6}] \
            [figure power_false power_uw] $power_op_tolerance uW
} -result {}

test char_sim-3.5 {a lost VCC factor or a doubled tail is told apart} -body {
    set expected [expr {[hand_power tt] * 1e6}]
    set measured [figure power_true power_uw]
    list [disagreement "" [expr {$measured / [corner_setting tt vdd]}] \
            $expected $power_hand_tolerance uW] \
            [disagreement "" [expr {2 * $measured}] $expected $power_hand_tolerance uW]
} -match glob -result {{*off*} {*off*}}

# ----------------------------------------------------------------------------
# A to Y delay at the datasheet point, tt
# ----------------------------------------------------------------------------

proc simulated_delay {sense} {
    set name delay_$sense
    set swing [figure $name out_swing_mv]
    if {($sense eq "rise") != ($swing > 0)} {
        error "Y moved [format %.1f $swing] mV when it should $sense"
    }
    figure $name delay_ps
}

# Liberty delay at datasheet point
proc lib_delay {table} {
    global makefile
    delay_entry [read_liberty [lib_path tt]] Y A $table \
            [make_variable $makefile DATASHEET_SLEW_NS] \
            [make_variable $makefile DATASHEET_LOAD_PF]
}

proc model_delay {sense} {
    lassign [verilog_delays $::model A Y] rise fall
    expr {($sense eq "rise" ? $rise : $fall)}
}

test char_sim-4.1 {cell_rise of Y against the simulated rise} -body {
    disagreement "cell_rise" [expr {[lib_delay cell_rise] * 1e12}] \
            [simulated_delay rise] $delay_tolerance ps
} -result {}

test char_sim-4.2 {cell_fall of Y against the simulated fall} -body {
    disagreement "cell_fall" [expr {[lib_delay cell_fall] * 1e12}] \
            [simulated_delay fall] $delay_tolerance ps
} -result {}

test char_sim-4.3 {Verilog (A => Y) rise against the simulated rise} -body {
    disagreement "specify rise" [expr {[model_delay rise] * 1e12}] \
            [simulated_delay rise] $delay_tolerance ps
} -result {}

test char_sim-4.4 {Verilog (A => Y) fall against the simulated fall} -body {
    disagreement "specify fall" [expr {[model_delay fall] * 1e12}] \
            [simulated_delay fall] $delay_tolerance ps
} -result {}

test char_sim-4.5 {a swapped rise and fall pair is told apart} -body {
    list [disagreement "" [simulated_delay fall] [simulated_delay rise] \
            $delay_tolerance ps] \
            [disagreement "" [simulated_delay rise] [simulated_delay fall] \
            $delay_tolerance ps]
} -match glob -result {{*off*} {*off*}}

# ----------------------------------------------------------------------------
# Datasheet load against the rated load
# ----------------------------------------------------------------------------

proc lib_capacitance {corner pin} {
    pin_capacitance [read_liberty [lib_path $corner]] $pin capacitance
}

# The datasheet load must cover one sab_cml_buf_x1 input plus 5 fF of wire
# at any corner, so that no figure is taken light.
proc lighter_corners {} {
    global makefile
    set point [expr {[make_variable $makefile DATASHEET_LOAD_PF] * 1e-12}]
    set lighter {}
    foreach corner {tt ss sf} {
        foreach pin {A A_N} {
            set rated [expr {[lib_capacitance $corner $pin] + 5e-15}]
            if {$rated > $point * (1 + 1e-9)} {
                lappend lighter [format "%s %s %.2f fF" $corner $pin [expr {$rated * 1e15}]]
            }
        }
    }
    return $lighter
}

test char_sim-6.1 {the datasheet load covers the rated load at every corner} -body {
    lighter_corners
} -result {}

# ----------------------------------------------------------------------------
# VB capacitance at tt
# ----------------------------------------------------------------------------

# bias_deck opens the fifth port of xdut, which must be VB in the netlist.
test char_sim-5.1 {the VB deck opens the netlist's own VB port} -body {
    set ports [subckt_ports [file join $extracted $cell.spice] $cell $cell_ports]
    set instance [lsearch -inline -regexp [split [bias_deck tt] \n] {^xdut }]
    lindex $instance [expr {[lsearch -exact $ports VB] + 1}]
} -result vb_pin

test char_sim-5.2 {capacitance of VB against its admittance} -body {
    disagreement "VB capacitance" [expr {[lib_capacitance tt VB] * 1e15}] \
            [figure bias_tt bias_cap_ff] $bias_capacitance_tolerance fF
} -result {}

test char_sim-5.3 {half or twice the Liberty VB capacitance is told apart} -body {
    set lib [expr {[lib_capacitance tt VB] * 1e15}]
    set measured [figure bias_tt bias_cap_ff]
    list [disagreement "" [expr {$lib / 2}] $measured $bias_capacitance_tolerance fF] \
            [disagreement "" [expr {$lib * 2}] $measured $bias_capacitance_tolerance fF]
} -match glob -result {{*off*} {*off*}}

# ----------------------------------------------------------------------------
# Bias reference at tt
# ----------------------------------------------------------------------------

# IREF capacitance or reference power
proc reference_figure {corner what} {
    set liberty [read_liberty [lib_path $corner] sab_bias_ref]
    set where "sab_bias_ref of [dict get $liberty where]"
    switch -- $what {
        iref {
            pin_capacitance $liberty IREF capacitance
        }
        power {
            set groups [dict get $liberty cell leakage]
            if {[llength $groups] != 1} {
                error "$where holds [llength $groups] leakage_power groups, expected one"
            }
            liberty_number [lindex $groups 0] value $where [dict get $liberty power]
        }
    }
}

# The helper's collector carries the bleed current and the reference's base
# current (under 1 %). VB is one VBE at 0.8 mA (0.87 V at 25 C) over the
# 0.2 V of degeneration, and the bleed is 2603 ohm.
proc hand_reference_power {corner} {
    set vdd [corner_setting $corner vdd]
    expr {$vdd * (0.87 + 0.20) / 2603.0}
}

test char_sim-7.1 {IREF capacitance against a current-driven admittance} -body {
    disagreement "IREF capacitance" [expr {[reference_figure tt iref] * 1e15}] \
            [figure iref_ac_tt iref_ac_ff] $iref_ac_tolerance fF
} -result {}

test char_sim-7.2 {IREF capacitance against a 1 GHz sine in the time domain} -body {
    disagreement "IREF capacitance" [expr {[reference_figure tt iref] * 1e15}] \
            [figure iref_sine_tt iref_sine_ff] $iref_sine_tolerance fF
} -result {}

test char_sim-7.5 {half or twice the Liberty IREF capacitance is told apart} -body {
    set lib [expr {[reference_figure tt iref] * 1e15}]
    set measured [figure iref_ac_tt iref_ac_ff]
    list [disagreement "" [expr {$lib / 2}] $measured $iref_ac_tolerance fF] \
            [disagreement "" [expr {$lib * 2}] $measured $iref_ac_tolerance fF]
} -match glob -result {{*off*} {*off*}}

test char_sim-7.3 {reference leakage_power against VCC times the bleed current} -body {
    disagreement "leakage_power" [expr {[reference_figure tt power] * 1e6}] \
            [expr {[hand_reference_power tt] * 1e6}] $power_hand_tolerance uW
} -result {}

test char_sim-7.4 {reference leakage_power against an operating point} -body {
    disagreement "leakage_power" [expr {[reference_figure tt power] * 1e6}] \
            [figure reference_tt power_uw] $power_op_tolerance uW
} -result {}

# ----------------------------------------------------------------------------
# Figures of this run
# ----------------------------------------------------------------------------

dict for {name entry} $results {
    lassign $entry status values
    if {$status eq "done"} {
        puts "char_sim: $name [join [dict values [dict map {key value} $values {
            format "%s %.4f" $key $value
        }]] {, }]"
    } else {
        puts "char_sim: $name failed: $values"
    }
}
puts [format "char_sim: %d runs in %.1f s" [llength [dict keys $results]] $elapsed]

cleanupTests
