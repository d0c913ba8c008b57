# ============================================================================
# char_measure.test    Waveform measures of the characteriser
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char measure.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

close [file tempfile work sab_char_measure]
file delete $work
file mkdir $work

proc text_file {name text} {
    set path [file join $::work $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Value of corner points {ps V ...} at a time in ps, held beyond the ends
proc corner_value {corners time} {
    if {$time <= [lindex $corners 0]} {
        return [lindex $corners 1]
    }
    foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
        if {$time == $t1} {
            return $v1
        }
        if {$time < $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
    }
    return [lindex $corners end]
}

# Waves of named corner lists on the union of their corner times, in s
proc pwl_waves {args} {
    set times {}
    foreach {name corners} $args {
        foreach {time value} $corners {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set waves [dict create time [lmap time $times {expr {$time * 1e-12}}]]
    foreach {name corners} $args {
        dict set waves $name [lmap time $times {corner_value $corners $time}]
    }
    return $waves
}

proc timing {args} {
    set measured [::sab::char::edge_times {*}$args]
    list [dict get $measured delay] [dict get $measured transition]
}

# Every number within 1e-15 of the expected one
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || !(abs($got - $want) <= 1e-15)} {
            return 0
        }
    }
    return 1
}
customMatch within within

# Every number within a part in 1e9 of the expected one
proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
                || !(abs($got - $want) <= 1e-9 * abs($want) + 1e-30)} {
            return 0
        }
    }
    return 1
}
customMatch close close_to

set shares {0.2 0.5 0.8}
set rails  {0 1}

# ----------------------------------------------------------------------------
# Differential pair waveforms
# ----------------------------------------------------------------------------

# A and A_N switch between 100 and 200 ps, so both cross 0.5 V at 150 ps.
# The outputs swing 0.2 V to 0.6 V, middle 0.4 V, 20 % at 0.28 V and 80 %
# at 0.52 V.
#   slow edge, 300 to 500 ps: middle at 400 ps, 20-80 % over 120 ps
#   fast edge, 300 to 350 ps: middle at 325 ps, 20-80 % over 30 ps
set slow_rise_fast_fall [pwl_waves \
    A    {0 0    100 0    200 1} \
    A_N  {0 1    100 1    200 0} \
    Y    {0 0.2  300 0.2  500 0.6  700 0.6} \
    Y_N  {0 0.6  300 0.6  350 0.2  700 0.2}]

set fast_rise_slow_fall [pwl_waves \
    A    {0 0    100 0    200 1} \
    A_N  {0 1    100 1    200 0} \
    Y    {0 0.2  300 0.2  350 0.6  700 0.6} \
    Y_N  {0 0.6  300 0.6  500 0.2  700 0.2}]

# The same pair on the other input edge, A falling and A_N rising
set fast_fall_slow_rise [pwl_waves \
    A    {0 1    100 1    200 0} \
    A_N  {0 0    100 0    200 1} \
    Y    {0 0.6  300 0.6  350 0.2  700 0.2} \
    Y_N  {0 0.2  300 0.2  500 0.6  700 0.6}]

test measure-1.1 {Y rising slowly on A} -body {
    timing $slow_rise_fast_fall A Y rise $rails $shares
} -match within -result {250e-12 120e-12}

test measure-1.2 {Y_N falling fast on A_N} -body {
    timing $slow_rise_fast_fall A_N Y_N fall $rails $shares
} -match within -result {175e-12 30e-12}

test measure-1.3 {Y rising fast on A} -body {
    timing $fast_rise_slow_fall A Y rise $rails $shares
} -match within -result {175e-12 30e-12}

test measure-1.4 {Y_N falling slowly on A_N} -body {
    timing $fast_rise_slow_fall A_N Y_N fall $rails $shares
} -match within -result {250e-12 120e-12}

test measure-1.5 {Y falling fast on a falling A} -body {
    timing $fast_fall_slow_rise A Y fall $rails $shares
} -match within -result {175e-12 30e-12}

test measure-1.6 {Y_N rising slowly on a rising A_N} -body {
    timing $fast_fall_slow_rise A_N Y_N rise $rails $shares
} -match within -result {250e-12 120e-12}

test measure-1.7 {Y_N falling fast against the opposite leg A} -body {
    timing $slow_rise_fast_fall A Y_N fall $rails $shares
} -match within -result {175e-12 30e-12}

test measure-1.8 {swing is the output's own, positive on a fall} -body {
    list [dict get [::sab::char::edge_times $slow_rise_fast_fall \
                    A Y rise $rails $shares] swing] \
            [dict get [::sab::char::edge_times $slow_rise_fast_fall \
                    A_N Y_N fall $rails $shares] swing]
} -match within -result {0.4 0.4}

# ----------------------------------------------------------------------------
# Input middle
# ----------------------------------------------------------------------------

# A slow input, 100 to 300 ps, crosses its middle at 200 ps, so the delay
# to the output middle at 400 ps is 200 ps
test measure-2.1 {middle of a slow input} -body {
    set waves [pwl_waves \
        A  {0 0    100 0    300 1} \
        Y  {0 0.2  300 0.2  500 0.6  700 0.6}]
    timing $waves A Y rise $rails $shares
} -match within -result {200e-12 120e-12}

# The input runs 2.8 V to 3.3 V from 100 to 200 ps, but its stated levels
# are 2.9 V and 3.3 V, so the middle is 3.1 V, reached at 160 ps
test measure-2.2 {input middle from the stated levels} -body {
    set waves [pwl_waves \
        A  {0 2.8  100 2.8  200 3.3  700 3.3} \
        Y  {0 0.2  300 0.2  500 0.6  700 0.6}]
    timing $waves A Y rise {2.9 3.3} $shares
} -match within -result {240e-12 120e-12}

# Output thresholds follow the output's own 3.0 V to 3.3 V swing. Middle
# 3.15 V at 400 ps, 3.06 V at 340 ps and 3.24 V at 460 ps.
test measure-2.3 {output thresholds from its own first and last values} -body {
    set waves [pwl_waves \
        A  {0 0    100 0    200 1} \
        Y  {0 3.0  300 3.0  500 3.3  700 3.3}]
    timing $waves A Y rise $rails $shares
} -match within -result {250e-12 120e-12}

test measure-2.4 {pair read from a wrdata file} -body {
    set waves [::sab::char::read_waves [file join $cases char_pair.txt] \
            {A A_N Y Y_N}]
    concat [timing $waves A Y rise $rails $shares] \
            [timing $waves A_N Y_N fall $rails $shares]
} -match within -result {250e-12 120e-12 175e-12 30e-12}

# ----------------------------------------------------------------------------
# Uneven thresholds
# ----------------------------------------------------------------------------

# Thresholds 10 %, 40 % and 70 % are shares of the rails, as the library
# states them for both edges and as the input's middle is already taken.
# A rises 0 to 1 V from 100 to 200 ps and passes 0.4 V at 140 ps.
#
# The outputs move half their swing in the first 10 ps and the rest over
# the next 100 ps.
#   rise: 0.1 V at 302 ps, 0.4 V at 308 ps, 0.7 V at 350 ps
#   fall: 0.7 V at 306 ps, 0.4 V at 330 ps, 0.1 V at 390 ps
set uneven {0.1 0.4 0.7}

test measure-3.1 {output equal to its rising input has no delay} -body {
    set waves [pwl_waves A {0 0  100 0  200 1  700 1}]
    lindex [timing $waves A A rise $rails $uneven] 0
} -match within -result 0.0

test measure-3.2 {output equal to its falling input has no delay} -body {
    set waves [pwl_waves A {0 1  100 1  200 0  700 0}]
    lindex [timing $waves A A fall $rails $uneven] 0
} -match within -result 0.0

test measure-3.3 {rising output on uneven thresholds} -body {
    set waves [pwl_waves \
        A  {0 0  100 0  200 1} \
        Y  {0 0  300 0  310 0.5  410 1  700 1}]
    timing $waves A Y rise $rails $uneven
} -match within -result {168e-12 48e-12}

test measure-3.4 {falling output on uneven thresholds} -body {
    set waves [pwl_waves \
        A    {0 0  100 0  200 1} \
        Y_N  {0 1  300 1  310 0.5  410 0  700 0}]
    timing $waves A Y_N fall $rails $uneven
} -match within -result {190e-12 84e-12}

# ----------------------------------------------------------------------------
# Edges that must fail
# ----------------------------------------------------------------------------

set output_rise {0 0.2  300 0.2  500 0.6  700 0.6}
set output_fall {0 0.6  300 0.6  500 0.2  700 0.2}

test measure-4.1 {input that stops short of its middle} -body {
    set waves [pwl_waves A {0 0  100 0  200 0.4  700 0.4} Y $output_rise]
    timing $waves A Y rise $rails $shares
} -returnCodes error -result {input A never crosses 0.5 V (rise)}

test measure-4.2 {input that never moves} -body {
    set waves [pwl_waves A {0 0  700 0} Y $output_rise]
    timing $waves A Y rise $rails $shares
} -returnCodes error -match glob -result {input A never crosses 0.5 V (*)}

test measure-4.3 {input that starts above its stated high level} -body {
    set waves [pwl_waves A {0 0.8  100 0.8  200 1.2  700 1.2} Y $output_rise]
    timing $waves A Y rise $rails $shares
} -returnCodes error -result {input A never crosses 0.5 V (rise)}

test measure-4.4 {output falling where a rise is due} -body {
    set waves [pwl_waves A {0 0  100 0  200 1} Y $output_fall]
    timing $waves A Y rise $rails $shares
} -returnCodes error -result {output Y does not rise: 0.6 V to 0.2 V}

test measure-4.5 {output rising where a fall is due} -body {
    set waves [pwl_waves A {0 0  100 0  200 1} Y $output_rise]
    timing $waves A Y fall $rails $shares
} -returnCodes error -result {output Y does not fall: 0.2 V to 0.6 V}

test measure-4.6 {output that never moves} -body {
    set waves [pwl_waves A {0 0  100 0  200 1} Y {0 0.2  700 0.2}]
    timing $waves A Y rise $rails $shares
} -returnCodes error -result {output Y does not rise: 0.2 V to 0.2 V}

test measure-4.7 {output pulse that returns to where it began} -body {
    set waves [pwl_waves A {0 0  100 0  200 1} \
            Y {0 0.2  300 0.2  400 0.6  500 0.2  700 0.2}]
    timing $waves A Y rise $rails $shares
} -returnCodes error -result {output Y does not rise: 0.2 V to 0.2 V}

set disorder [list \
    levels_reversed  {1 0}  {0.2 0.5 0.8} \
    levels_equal     {1 1}  {0.2 0.5 0.8} \
    lower_above      {0 1}  {0.6 0.5 0.8} \
    upper_below      {0 1}  {0.2 0.5 0.4} \
    middle_on_lower  {0 1}  {0.5 0.5 0.8} \
    lower_at_zero    {0 1}  {0.0 0.5 0.8} \
    upper_at_one     {0 1}  {0.2 0.5 1.0} \
]
foreach {name levels thresholds} $disorder {
    test measure-4.8.$name "$name is refused" -body {
        timing $slow_rise_fast_fall A Y rise $levels $thresholds
    } -returnCodes error -result {input levels or thresholds out of order}
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Triangle 0, 1, 0, 1 V at 0, 100, 200 and 300 ps through 0.25 V
set triangle_times  {0 100e-12 200e-12 300e-12}
set triangle_values {0 1 0 1}

test measure-5.1 {rising crossings of a triangle} -body {
    ::sab::char::crossings $triangle_times $triangle_values 0.25 rise
} -match within -result {25e-12 225e-12}

test measure-5.2 {falling crossing of a triangle} -body {
    ::sab::char::crossings $triangle_times $triangle_values 0.25 fall
} -match within -result {175e-12}

test measure-5.3 {level met on a sample counts once} -body {
    ::sab::char::crossings {0 100e-12 200e-12} {0 0.5 1} 0.5 rise
} -match within -result {100e-12}

test measure-5.4 {level never reached} -body {
    ::sab::char::crossings $triangle_times $triangle_values 1.5 rise
} -result {}

test measure-5.5 {edge word other than rise or fall} -body {
    ::sab::char::crossings $triangle_times $triangle_values 0.25 up
} -returnCodes error -result {edge must be rise or fall, not 'up'}

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

test measure-6.1 {columns of a wrdata file by name} -body {
    set waves [::sab::char::read_waves [file join $cases char_pair.txt] \
            {A A_N Y Y_N}]
    dict keys $waves
} -result {time A A_N Y Y_N}

test measure-6.2 {time column in seconds} -body {
    set waves [::sab::char::read_waves [file join $cases char_pair.txt] \
            {A A_N Y Y_N}]
    dict get $waves time
} -match within -result {0 100e-12 200e-12 300e-12 350e-12 500e-12 600e-12}

test measure-6.3 {value columns in order} -body {
    set waves [::sab::char::read_waves [file join $cases char_pair.txt] \
            {A A_N Y Y_N}]
    concat [dict get $waves A_N] [dict get $waves Y]
} -match within -result {1 1 0 0 0 0 0  0.2 0.2 0.2 0.2 0.3 0.6 0.6}

set bad_files [list \
    missing      [file join $work absent.txt] \
                 {waveform file * is missing} \
    empty        [text_file empty ""] \
                 {waveform file * holds fewer than two time points} \
    blank        [text_file blank "\n   \n\n"] \
                 {waveform file * holds fewer than two time points} \
    one_point    [file join $cases char_one_point.txt] \
                 {waveform file * holds fewer than two time points} \
    text         [file join $cases char_text.txt] \
                 {*char_text.txt:3: a field is not a number} \
    header       [file join $cases char_header.txt] \
                 {*char_header.txt:1: a field is not a number} \
    nan          [file join $cases char_nan.txt] \
                 {*char_nan.txt:2: a field is not a number} \
    inf          [file join $cases char_inf.txt] \
                 {*char_inf.txt:4: a field is not a number} \
    malformed    [file join $cases char_malformed.txt] \
                 {*char_malformed.txt:2: '0.0.0' is not a number} \
    exponent     [file join $cases char_exponent.txt] \
                 {*char_exponent.txt:4: '6.0e' is not a number} \
    short        [file join $cases char_short.txt] \
                 {*char_short.txt:2: 2 columns, expected 3} \
    long         [file join $cases char_long.txt] \
                 {*char_long.txt:3: 4 columns, expected 3} \
    backwards    [file join $cases char_backwards.txt] \
                 {*char_backwards.txt:3: time runs backwards} \
]

foreach {name path message} $bad_files {
    test measure-6.4.$name "$name waveform file is refused" -body {
        ::sab::char::read_waves $path {A Y}
    } -returnCodes error -match glob -result $message
}

test measure-6.5 {fewer names than the file has columns} -body {
    ::sab::char::read_waves [file join $cases char_pair.txt] {A A_N Y}
} -returnCodes error -match glob -result {*char_pair.txt:1: 5 columns, expected 4}

# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

# Triangle of 0.5 mA, 100 ps at the base, on a standing 1 mA:
# 0.5e-3 * 100e-12 / 2 = 2.5e-14 C
set pulse_times {0 50e-12 100e-12 150e-12 400e-12}

test measure-7.1 {triangle pulse on a standing current} -body {
    ::sab::char::charge $pulse_times {1e-3 1e-3 1.5e-3 1e-3 1e-3}
} -match close -result 2.5e-14

# ngspice gives a source's delivered current a negative sign, so the same
# pulse comes out negative until the caller turns it round
test measure-7.2 {negative current gives negative charge} -body {
    ::sab::char::charge $pulse_times {-1e-3 -1e-3 -1.5e-3 -1e-3 -1e-3}
} -match close -result -2.5e-14

test measure-7.3 {negated source current gives positive charge} -body {
    set reported {-1e-3 -1e-3 -1.5e-3 -1e-3 -1e-3}
    ::sab::char::charge $pulse_times [lmap current $reported {expr {-$current}}]
} -match close -result 2.5e-14

# 2 mA on 1 mA for 200 ps with steps on repeated time points:
# 1e-3 * 200e-12 = 2e-13 C
test measure-7.4 {square pulse on repeated time points} -body {
    ::sab::char::charge {0 100e-12 100e-12 300e-12 300e-12 500e-12} \
            {1e-3 1e-3 2e-3 2e-3 1e-3 1e-3}
} -match close -result 2e-13

# Standing current is the last value. 2 mA falling to 1 mA from 100 to
# 200 ps leaves 1e-3 * 100e-12 + 1e-3 * 100e-12 / 2 = 1.5e-13 C
test measure-7.5 {standing current taken at the end} -body {
    ::sab::char::charge {0 100e-12 200e-12 400e-12} {2e-3 2e-3 1e-3 1e-3}
} -match close -result 1.5e-13

# The triangle of 7.1 with its rising side sampled four times as densely
test measure-7.6 {uneven steps} -body {
    ::sab::char::charge \
            {0 50e-12 62.5e-12 75e-12 87.5e-12 100e-12 150e-12 400e-12} \
            {1e-3 1e-3 1.125e-3 1.25e-3 1.375e-3 1.5e-3 1e-3 1e-3}
} -match close -result 2.5e-14

test measure-7.7 {flat current holds no charge} -body {
    ::sab::char::charge {0 100e-12 300e-12} {3e-3 3e-3 3e-3}
} -result 0.0

# A 10 mV step over 10 ps into 10 fF draws 10 uA while it ramps.  The
# conductive cases add 3 mS along the pin's voltage, as IREF draws.
set step_times {0 20e-12 20e-12 30e-12 30e-12 2e-9}
set step_up    {0 0 0 0.01 0.01 0.01}
proc step_currents {farad siemens volts} {
    set ramp [expr {$farad * 0.01 / 10e-12}]
    set flows [list 0 0 $ramp $ramp 0 0]
    if {[lindex $volts end] < 0} {
        set flows [lmap flow $flows {expr {-$flow}}]
    }
    lmap flow $flows volt $volts {expr {$flow + $siemens * $volt}}
}
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

test measure-7.8 {a pure capacitance reads its value} -body {
    near [::sab::char::step_capacitance $step_times $step_up \
            [step_currents 10e-15 0 $step_up]] 10e-15
} -result 1

test measure-7.9 {a conductive pin reads its capacitance alone} -body {
    near [::sab::char::step_capacitance $step_times $step_up \
            [step_currents 10e-15 3e-3 $step_up]] 10e-15
} -result 1

test measure-7.10 {a step down reads the same capacitance} -body {
    set down [lmap volt $step_up {expr {-$volt}}]
    near [::sab::char::step_capacitance $step_times $down \
            [step_currents 10e-15 3e-3 $down]] 10e-15
} -result 1

test measure-7.11 {twice the capacitance reads twice} -body {
    near [::sab::char::step_capacitance $step_times $step_up \
            [step_currents 20e-15 3e-3 $step_up]] 20e-15
} -result 1

test measure-7.12 {charge less the end current alone counts the conductance} -body {
    set currents [step_currents 10e-15 3e-3 $step_up]
    expr {abs([::sab::char::charge $step_times $currents] / 0.01) > 5 * 10e-15}
} -result 1

proc figures_file {text} {
    set path [file join $::work figures.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test measure-7.14 {printed figures are read by name} -body {
    ::sab::char::printed_figures [figures_file "standing_w = 1.0334565746e-03\ncapacitance_f = 3.5846068763e-15\n"] \
            {capacitance_f standing_w}
} -result {capacitance_f 3.5846068763e-15 standing_w 1.0334565746e-03}

test measure-7.15 {a figure printed twice fails} -body {
    ::sab::char::printed_figures [figures_file "capacitance_f = 1e-15\ncapacitance_f = 2e-15\n"] capacitance_f
} -returnCodes error -match glob -result {*holds no single capacitance_f}

test measure-7.16 {a missing figure fails} -body {
    ::sab::char::printed_figures [figures_file "standing_w = 1e-3\n"] capacitance_f
} -returnCodes error -match glob -result {*holds no single capacitance_f}

test measure-7.17 {a figure that is no number fails} -body {
    ::sab::char::printed_figures [figures_file "capacitance_f = nan\n"] capacitance_f
} -returnCodes error -match glob -result {*which is no number}

test measure-7.18 {a missing figures file fails} -body {
    ::sab::char::printed_figures [file join $::work absent.txt] capacitance_f
} -returnCodes error -match glob -result {*is missing}

test measure-7.13 {a pin that does not move fails} -body {
    ::sab::char::step_capacitance $step_times {0 0 0 5e-5 5e-5 5e-5} {0 0 1e-6 1e-6 0 0}
} -returnCodes error -match glob -result {the pin moved *}

# ----------------------------------------------------------------------------
# Transition energy
# ----------------------------------------------------------------------------

# 2.5e-13 C at 3.3 V is 8.25e-13 J. One 10 fF output at full rail takes
# 0.5 * 1e-14 * 3.3 * 3.3 = 5.445e-14 J.
test measure-8.1 {no switching output} -body {
    ::sab::char::transition_energy 2.5e-13 3.3 1e-14 0
} -match close -result 8.25e-13

test measure-8.2 {one switching output} -body {
    ::sab::char::transition_energy 2.5e-13 3.3 1e-14 1
} -match close -result 7.7055e-13

test measure-8.3 {both outputs of a pair} -body {
    ::sab::char::transition_energy 2.5e-13 3.3 1e-14 2
} -match close -result 7.161e-13

test measure-8.4 {load energy above the delivered energy goes negative} -body {
    ::sab::char::transition_energy 0.0 3.3 1e-14 2
} -match close -result -1.089e-13

test measure-8.5 {source current to energy} -body {
    set reported {-1e-3 -1e-3 -1.5e-3 -1e-3 -1e-3}
    set delivered [lmap current $reported {expr {-$current}}]
    ::sab::char::transition_energy \
            [::sab::char::charge $pulse_times $delivered] 3.3 1e-14 1
} -match close -result [expr {2.5e-14 * 3.3 - 5.445e-14}]

# ----------------------------------------------------------------------------
# Swing and difference
# ----------------------------------------------------------------------------

set swing_times  {0 100e-12 200e-12 300e-12 400e-12}
set swing_values {0.0 0.9 -0.3 0.5 -0.6}

test measure-9.1 {peak-to-peak over the whole window} -body {
    ::sab::char::peak_to_peak $swing_times $swing_values 0 400e-12
} -match within -result 1.5

test measure-9.2 {window ends are inclusive} -body {
    ::sab::char::peak_to_peak $swing_times $swing_values 100e-12 200e-12
} -match within -result 1.2

test measure-9.3 {points outside the window are left out} -body {
    ::sab::char::peak_to_peak $swing_times $swing_values 150e-12 350e-12
} -match within -result 0.8

test measure-9.4 {empty window} -body {
    ::sab::char::peak_to_peak $swing_times $swing_values 200e-12 200e-12
} -returnCodes error -result {window from 200e-12 to 200e-12 is empty}

test measure-9.5 {one point in the window} -body {
    ::sab::char::peak_to_peak $swing_times $swing_values 150e-12 250e-12
} -returnCodes error -result {fewer than two points between 150e-12 and 250e-12}

test measure-9.6 {difference point by point} -body {
    ::sab::char::difference {0.6 0.4 0.2} {0.2 0.4 0.6}
} -match within -result {0.4 0.0 -0.4}

test measure-9.7 {vectors of unequal length} -body {
    ::sab::char::difference {0.6 0.4 0.2} {0.2 0.4}
} -returnCodes error -result {vectors differ in length}

# ----------------------------------------------------------------------------
# Table density
# ----------------------------------------------------------------------------

# Four corners around 0.100 ns interpolate to 0.100 ns; 5 % of it is 5 ps
test measure-10.1 {just inside 5 % of a large value} -body {
    expr {[::sab::char::between_share 0.1049 {0.09 0.11 0.095 0.105}] <= 1}
} -result 1

test measure-10.2 {just past 5 % of a large value} -body {
    expr {[::sab::char::between_share 0.1053 {0.09 0.11 0.095 0.105}] > 1}
} -result 1

test measure-10.3 {a value under the interpolation, past 5 %} -body {
    expr {[::sab::char::between_share 0.0950 {0.09 0.11 0.095 0.105}] > 1}
} -result 1

# Around 0.010 ns the allowance is the 2 ps floor, not 0.5 ps
test measure-10.4 {just inside 2 ps of a small value} -body {
    expr {[::sab::char::between_share 0.0119 {0.009 0.011 0.010 0.010}] <= 1}
} -result 1

test measure-10.5 {just past 2 ps of a small value} -body {
    expr {[::sab::char::between_share 0.01201 {0.009 0.011 0.010 0.010}] > 1}
} -result 1

test measure-10.6 {share itself} -body {
    ::sab::char::between_share 0.011 {0.010 0.010 0.010 0.010}
} -match within -result 0.5

test measure-10.7 {three corners} -body {
    ::sab::char::between_share 0.011 {0.010 0.010 0.010}
} -returnCodes error -result {a grid cell has four corners, not 3}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $work
cleanupTests
