# ============================================================================
# supply.test    Supply deviation check on hand-built waveforms
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root check supply_deviation.tcl]
unset -nocomplain env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Work folder and waveforms
# ----------------------------------------------------------------------------

close [file tempfile work sab_supply]
file delete $work
file mkdir $work

# Writes corner points {ns mA ...} as wrdata does, in s and A
proc waveform {name points} {
    set path [file join $::work $name.txt]
    set channel [open $path w]
    foreach {time current} $points {
        puts $channel [format " %.10e  %.10e " \
                [expr {$time * 1e-9}] [expr {$current * 1e-3}]]
    }
    close $channel
    return $path
}

proc text_file {name text} {
    set path [file join $::work $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit code, figure line and the first line on stderr
proc run_check {args} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args \
            2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        set code [lindex $status 2]
    }
    set output [string trim $output]
    if {[string match "*child process exited abnormally" $output]} {
        set output [string range $output 0 end-31]
    }
    set channel [open $errors]
    set said [lindex [split [string trim [read $channel]] \n] 0]
    close $channel
    return [list $code $output $said]
}

# One figure by its unit (pct or ua), for cases that must pass
proc reading {unit args} {
    lassign [run_check {*}$args] code output
    set lines [split $output \n]
    if {$code != 0 || [llength $lines] != 2} {
        return "no figures: $code '$output'"
    }
    foreach line $lines {
        if {[regexp {^\w+_(pct|ua) = (\S+)$} $line -> found value]
                && $found eq $unit} {
            return $value
        }
    }
    return "no $unit figure: '$output'"
}

proc figure {args} {
    reading pct {*}$args
}

proc figure_ua {args} {
    reading ua {*}$args
}

proc near {expected actual} {
    return [expr {[string is double -strict $actual] \
            && abs($actual - $expected) < 1e-4}]
}
customMatch near near

set settled {--period 1e-9 --settle 2e-9}

# ----------------------------------------------------------------------------
# Hand-calculated figures
# ----------------------------------------------------------------------------

# Flat 0.95 mA with triangular spikes 0.2 ns wide at the base, periods from
# 2 ns: 2-3, 3-4 and 4-5 ns.
#   spike of 0.5 mA at 2.5 ns: mean = 0.95 + 0.5 * 0.2 / 2 = 1.00 mA,
#       share = 0.5 / 1.00 = 50 %
#   spike of 0.2 mA at 4.5 ns: mean = 0.95 + 0.2 * 0.2 / 2 = 0.97 mA,
#       share = 0.2 / 0.97 = 20.6186 %
#   3-4 ns is flat, 0 %. Worst is 50 %.
set spike_first [waveform spike_first {
    0.0  0.95   2.4  0.95   2.5  1.45   2.6  0.95
    4.4  0.95   4.5  1.15   4.6  0.95   5.0  0.95
}]

# Same spikes, the larger one last, so the worst is 50 % again
set spike_last [waveform spike_last {
    0.0  0.95   2.4  0.95   2.5  1.15   2.6  0.95
    4.4  0.95   4.5  1.45   4.6  0.95   5.0  0.95
}]

# spike_first with the probe's sense reversed, 50 %
set spike_negative [waveform spike_negative {
    0.0  -0.95  2.4  -0.95  2.5  -1.45  2.6  -0.95
    4.4  -0.95  4.5  -1.15  4.6  -0.95  5.0  -0.95
}]

# spike_first drawn with uneven steps. The large spike rises in 0.05 ns and
# falls in 0.15 ns, so its area is still 0.5 * 0.2 / 2 and the worst is
# 50 %. Most samples sit on the spike, so a plain average of the samples
# would put the mean at about 1.18 mA and the share at about 42 %.
set uneven [waveform uneven {
    0.0   0.95    0.7   0.95    1.95  0.95    2.4   0.95
    2.41  1.05    2.42  1.15    2.43  1.25    2.44  1.35    2.45  1.45
    2.48  1.35    2.51  1.25    2.54  1.15    2.57  1.05    2.6   0.95
    3.33  0.95    4.4   0.95    4.5   1.15    4.6   0.95    4.97  0.95
    5.0   0.95
}]

# Rising ramp 1 + 0.1 * t mA, sampled every 0.3 ns to 6 ns, four periods.
# Every period spans 0.1 mA, and the mean is the value at mid-period:
#   2-3 ns: 0.1 / 1.25 = 8 %    5-6 ns: 0.1 / 1.55 = 6.4516 %
# Worst is 8 %, first. Period edges at 2, 4 and 5 ns fall between samples
# and must be interpolated, or 2-3 ns would span only 0.09 mA.
set ramp_points {}
for {set step 0} {$step <= 20} {incr step} {
    set time [expr {0.3 * $step}]
    lappend ramp_points $time [expr {1.0 + 0.1 * $time}]
}
set rising [waveform rising $ramp_points]

# Falling ramp 2 - 0.1 * t mA, same samples. Means 1.75, 1.65, 1.55 and
# 1.45 mA, so the worst is last: 0.1 / 1.45 = 6.8966 %.
set ramp_points {}
for {set step 0} {$step <= 20} {incr step} {
    set time [expr {0.3 * $step}]
    lappend ramp_points $time [expr {2.0 - 0.1 * $time}]
}
set falling [waveform falling $ramp_points]

# Either side of the row's 10 % limit, one spike at 3.5 ns
#   0.9901 flat, 0.099 spike: mean = 0.9901 + 0.0099 = 1.0000, 9.9 %
#   0.9899 flat, 0.101 spike: mean = 0.9899 + 0.0101 = 1.0000, 10.1 %
set below [waveform below {
    0.0  0.9901   3.4  0.9901   3.5  1.0891   3.6  0.9901   5.0  0.9901
}]
set above [waveform above {
    0.0  0.9899   3.4  0.9899   3.5  1.0909   3.6  0.9899   5.0  0.9899
}]

test supply-1.1 {large spike in the first period} -body {
    figure $spike_first {*}$settled
} -match near -result 50.0

test supply-1.2 {large spike in the last period} -body {
    figure $spike_last {*}$settled
} -match near -result 50.0

test supply-1.3 {reversed probe sense gives the same figure} -body {
    figure $spike_negative {*}$settled
} -match near -result 50.0

test supply-1.4 {uneven steps use the trapezoidal mean} -body {
    figure $uneven {*}$settled
} -match near -result 50.0

test supply-1.5 {rising ramp, worst first, edges interpolated} -body {
    figure $rising {*}$settled
} -match near -result 8.0

test supply-1.6 {falling ramp, worst last} -body {
    figure $falling {*}$settled
} -match near -result [expr {0.1 / 1.45 * 100}]

test supply-1.7 {spike just below the limit} -body {
    figure $below {*}$settled
} -match near -result 9.9

test supply-1.8 {spike just above the limit} -body {
    figure $above {*}$settled
} -match near -result 10.1

# Settling at 3 ns leaves 3-4 and 4-5 ns, worst 0.2 / 0.97
test supply-1.9 {settling leaves out the first period} -body {
    figure $spike_first --period 1e-9 --settle 3e-9
} -match near -result [expr {0.2 / 0.97 * 100}]

test supply-1.10 {output lines and name} -body {
    lrange [run_check $spike_first {*}$settled --name idd_x_pct] 0 1
} -result [list 0 "idd_x_pct = 50\nidd_x_ua = 500"]

test supply-1.11 {relative name is read in SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $work
} -body {
    figure spike_first.txt {*}$settled
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match near -result 50.0

# ----------------------------------------------------------------------------
# Whole periods after settling
# ----------------------------------------------------------------------------

test supply-2.1 {exactly two whole periods pass} -body {
    lindex [run_check $spike_first --period 1e-9 --settle 3e-9] 0
} -result 0

test supply-2.2 {a rounding step short of two periods passes} -body {
    lindex [run_check $spike_first --period 1e-9 --settle 3.0000001e-9] 0
} -result 0

test supply-2.3 {just short of two periods fails} -body {
    run_check $spike_first --period 1e-9 --settle 3.00001e-9
} -match glob -result {1 {} {supply_deviation: * has 1 whole periods *}}

test supply-2.4 {one period and a bit fails} -body {
    run_check $spike_first --period 1e-9 --settle 3.1e-9
} -match glob -result {1 {} {supply_deviation: * has 1 whole periods *}}

test supply-2.5 {samples starting after settling fail} -body {
    set late [waveform late {2.1 1.0  5.0 1.0}]
    run_check $late {*}$settled
} -match glob -result {1 {} {supply_deviation: samples start at * after*}}

# ----------------------------------------------------------------------------
# Peak-to-peak in uA
# ----------------------------------------------------------------------------

# The worst share and the worst swing in separate periods, on 1.0 mA
#   spike of 0.4 mA, 0.2 ns at the base: mean = 1.0 + 0.4 * 0.2 / 2 = 1.04 mA,
#       share = 0.4 / 1.04 = 38.4615 %, swing 400 uA
#   plateau of 0.5 mA, 0.6 ns flat and 0.1 ns edges: mean = 1.0 + 0.5 * 0.7
#       = 1.35 mA, share = 0.5 / 1.35 = 37.0370 %, swing 500 uA
# Worst share 38.4615 % from the spike, worst swing 500 uA from the plateau.
set spike_plateau [waveform spike_plateau {
    0.0  1.0   2.4  1.0   2.5  1.4   2.6  1.0
    3.1  1.0   3.2  1.5   3.8  1.5   3.9  1.0   5.0  1.0
}]
set plateau_spike [waveform plateau_spike {
    0.0  1.0   2.1  1.0   2.2  1.5   2.8  1.5   2.9  1.0
    3.4  1.0   3.5  1.4   3.6  1.0   5.0  1.0
}]

test supply-5.1 {default names of both figures} -body {
    lrange [run_check $spike_first {*}$settled] 0 1
} -result [list 0 "idd_pp_pct = 50\nidd_pp_ua = 500"]

test supply-5.2 {larger swing in the first period} -body {
    figure_ua $spike_first {*}$settled
} -match near -result 500.0

test supply-5.3 {larger swing in the last period} -body {
    figure_ua $spike_last {*}$settled
} -match near -result 500.0

test supply-5.4 {reversed probe sense gives a positive swing} -body {
    figure_ua $spike_negative {*}$settled
} -match near -result 500.0

test supply-5.5 {uneven steps} -body {
    figure_ua $uneven {*}$settled
} -match near -result 500.0

test supply-5.6 {edges interpolated on the ramp} -body {
    figure_ua $rising {*}$settled
} -match near -result 100.0

foreach {name path} [list spike_plateau $spike_plateau \
        plateau_spike $plateau_spike] {
    test supply-5.7.$name "$name, share from the spike" -body {
        figure $path {*}$settled
    } -match near -result [expr {0.4 / 1.04 * 100}]

    test supply-5.8.$name "$name, swing from the plateau" -body {
        figure_ua $path {*}$settled
    } -match near -result 500.0
}

test supply-5.9 {swing just below the share limit} -body {
    figure_ua $below {*}$settled
} -match near -result 99.0

test supply-5.10 {swing just above the share limit} -body {
    figure_ua $above {*}$settled
} -match near -result 101.0

test supply-5.11 {swing over exactly two whole periods} -body {
    figure_ua $spike_first --period 1e-9 --settle 3e-9
} -match near -result 200.0

test supply-5.12 {swing a rounding step short of two periods} -body {
    figure_ua $spike_first --period 1e-9 --settle 3.0000001e-9
} -match near -result 200.0

# ----------------------------------------------------------------------------
# Count of periods
# ----------------------------------------------------------------------------

test supply-6.1 {one period from settling} -body {
    list [figure $spike_last {*}$settled --periods 1] \
            [figure_ua $spike_last {*}$settled --periods 1]
} -match glob -result {20.618* 200}

test supply-6.2 {two periods leave out the third} -body {
    list [figure $spike_last {*}$settled --periods 2] \
            [figure_ua $spike_last {*}$settled --periods 2]
} -match glob -result {20.618* 200}

test supply-6.3 {all three periods} -body {
    list [figure $spike_last {*}$settled --periods 3] \
            [figure_ua $spike_last {*}$settled --periods 3]
} -result {50 500}

test supply-6.4 {exactly one period of data passes} -body {
    list [figure $spike_last --period 1e-9 --settle 4e-9 --periods 1] \
            [figure_ua $spike_last --period 1e-9 --settle 4e-9 --periods 1]
} -result {50 500}

test supply-6.5 {a rounding step short of one period passes} -body {
    lindex [run_check $spike_last --period 1e-9 --settle 4.0000001e-9 \
            --periods 1] 0
} -result 0

test supply-6.6 {just short of one period fails} -body {
    run_check $spike_last --period 1e-9 --settle 4.00001e-9 --periods 1
} -match glob -result {1 {} {supply_deviation: * has 0 whole periods *, but 1 are needed}}

test supply-6.7 {one period more than the data holds fails} -body {
    run_check $spike_last {*}$settled --periods 4
} -match glob -result {1 {} {supply_deviation: * has 3 whole periods *, but 4 are needed}}

test supply-6.8 {one period alone still needs --periods} -body {
    run_check $spike_last --period 1e-9 --settle 4e-9
} -match glob -result {1 {} {supply_deviation: * has 1 whole periods *, but 2 are needed}}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

set flat_lines " 0.0e+00  1.0e-03 \n 5.0e-09  1.0e-03 \n"

set failures [list \
    missing      [file join $work absent.txt]  "cannot read *" \
    empty        [text_file empty ""]          "* holds no samples" \
    blank        [text_file blank "\n  \n"]    "* holds no samples" \
    garbled      [text_file garbled "$flat_lines 5.1e-09 1.0e-0x3\n"] \
                 "*:3: '1.0e-0x3' is not a number" \
    word         [text_file word " 0.0e+00  1.0e-03 \n 2.5e-09 abc \n"] \
                 "*:2: 'abc' is not a number" \
    header       [text_file header "time i(vm)\n$flat_lines"] \
                 "*:1: 'time' is not a number" \
    one_column   [text_file one_column " 0.0e+00  1.0e-03 \n 2.5e-09 \n"] \
                 "*:2: expected 2 columns*" \
    extra_column [text_file extra_column " 0.0e+00  1.0e-03 \n 2.5e-09 1.0e-03 7 \n"] \
                 "*:2: expected 2 columns*" \
    nan          [text_file nan " 0.0e+00  1.0e-03 \n 2.5e-09  nan \n"] \
                 "*:2: 'nan' is not a number" \
    backwards    [text_file backwards " 0.0e+00  1.0e-03 \n 4.0e-09  1.0e-03 \n 3.0e-09  1.0e-03 \n"] \
                 "*:3: time 4e-9 is followed by 3.0e-09" \
    short        [waveform short {0.0 1.0  3.9 1.0}] \
                 "* has 1 whole periods *" \
    zero         [waveform zero {0.0 0.0  5.0 0.0}] \
                 "mean current is zero in the period from 2e-09 s" \
    reversing    [waveform reversing {0.0 1.0  3.0 1.0  3.0 -1.0  5.0 -1.0}] \
                 "mean current changes sign in the period from 3e-09 s" \
]

foreach {name path reason} $failures {
    test supply-3.$name "$name input fails" -body {
        run_check $path {*}$settled
    } -match glob -result [list 1 {} "supply_deviation: $reason"]
}

# A sign change inside one period is a real waveform, not an error
test supply-3.crossing {mean of one sign with a brief reversal} -body {
    set crossing [waveform crossing {
        0.0  1.0   2.4  1.0   2.5  -1.0   2.6  1.0   5.0  1.0
    }]
    lindex [run_check $crossing {*}$settled] 0
} -result 0

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set options_cases [list \
    no_file     [list {*}$settled]                              "no file given*" \
    no_period   [list $spike_first --settle 2e-9]               "--period must*" \
    no_settle   [list $spike_first --period 1e-9]               "--settle must*" \
    zero_period [list $spike_first --period 0 --settle 2e-9]    "--period must*" \
    text_period [list $spike_first --period 1ns --settle 2e-9]  "--period must*" \
    negative    [list $spike_first --period 1e-9 --settle -1e-9] "--settle must*" \
    bad_name    [list $spike_first {*}$settled --name "idd pp"] "--name must*" \
    no_pct      [list $spike_first {*}$settled --name idd_pp]   "--name must*_pct*" \
    bare_pct    [list $spike_first {*}$settled --name _pct]     "--name must*_pct*" \
    zero_count  [list $spike_first {*}$settled --periods 0]     "--periods must*" \
    part_count  [list $spike_first {*}$settled --periods 1.5]   "--periods must*" \
    minus_count [list $spike_first {*}$settled --periods -1]    "--periods must*" \
    text_count  [list $spike_first {*}$settled --periods one]   "--periods must*" \
    no_count    [list $spike_first {*}$settled --periods]       "--periods needs*" \
    unknown     [list $spike_first {*}$settled --window 3]      "unknown option*" \
    two_files   [list $spike_first $spike_last {*}$settled]     "more than one*" \
    dangling    [list $spike_first --settle 2e-9 --period]      "--period needs*" \
]

foreach {name arguments reason} $options_cases {
    test supply-4.$name "$name arguments fail" -body {
        run_check {*}$arguments
    } -match glob -result [list 1 {} "supply_deviation: $reason"]
}

file delete -force $work
cleanupTests
