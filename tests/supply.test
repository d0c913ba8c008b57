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

# Figure alone, for cases that must pass
proc figure {args} {
    lassign [run_check {*}$args] code output
    if {$code != 0 || ![regexp {^(\w+) = (\S+)$} $output -> name value]} {
        return "no figure: $code '$output'"
    }
    return $value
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

test supply-1.10 {output line and name} -body {
    lrange [run_check $spike_first {*}$settled --name idd_x_pct] 0 1
} -result {0 {idd_x_pct = 50}}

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
