# ============================================================================
# char_measure.test    Results and figures of the characteriser
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char measure.tcl]

close [file tempfile work sab_char_measure]
file delete $work
file mkdir $work

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# A run folder with the given expected keys, results and log
proc run_folder {name expected results {log "ngspice-45 done\n"}} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach {file text} [list expected.txt $expected results.txt $results run.log $log] {
        if {$text ne "-"} {
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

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

set expected "state true 3\ntiming 0.012 0.015 rise Y 4\n"
set good "state true : 0.002 2.47 2.16\ntiming 0.012 0.015 rise Y :   5.78E-12 1.23E-11 2.16384 2.47243\n"

# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

test measure-1.1 {results by key, in the order of their lines} -body {
    ::sab::char::read_results [run_folder good $expected $good]
} -result {{state true} {0.002 2.47 2.16} {timing 0.012 0.015 rise Y} {5.78E-12 1.23E-11 2.16384 2.47243}}

test measure-1.2 {a meas that failed leaves its value out} -body {
    ::sab::char::read_results [run_folder short $expected \
            "state true : 0.002 2.47 2.16\ntiming 0.012 0.015 rise Y :   1.23E-11 2.16384 2.47243\n"]
} -returnCodes error -match glob -result {*results.txt:2: 'timing 0.012 0.015 rise Y' has 3 values, not 4}

test measure-1.3 {a value that is no number} -body {
    ::sab::char::read_results [run_folder word $expected \
            "state true : 0.002 2.47 2.16\ntiming 0.012 0.015 rise Y : 5.78E-12 nan 2.16384 2.47243\n"]
} -returnCodes error -match glob -result {*'timing 0.012 0.015 rise Y' gives 'nan', which is no number}

test measure-1.4 {an infinite value} -body {
    ::sab::char::read_results [run_folder infinite $expected \
            "state true : 0.002 2.47 2.16\ntiming 0.012 0.015 rise Y : 5.78E-12 1e999 2.16384 2.47243\n"]
} -returnCodes error -match glob -result {*gives '1e999', which is no number}

test measure-1.5 {a missing result} -body {
    ::sab::char::read_results [run_folder missing $expected "state true : 0.002 2.47 2.16\n"]
} -returnCodes error -match glob -result {*: no result 'timing 0.012 0.015 rise Y'}

test measure-1.6 {a result given twice} -body {
    ::sab::char::read_results [run_folder twice $expected "$good[lindex [split $good \n] 1]\n"]
} -returnCodes error -match glob -result {*results.txt:3: 'timing 0.012 0.015 rise Y' stands twice}

test measure-1.7 {a result the deck did not ask for} -body {
    ::sab::char::read_results [run_folder extra $expected "${good}timing 0.012 0.015 fall Y : 1 2 3 4\n"]
} -returnCodes error -match glob -result {*results.txt:3: unexpected result 'timing 0.012 0.015 fall Y'}

test measure-1.8 {a line with no key} -body {
    ::sab::char::read_results [run_folder garbled $expected "${good}5.78E-12 1.23E-11\n"]
} -returnCodes error -match glob -result {*results.txt:3: no key}

test measure-1.9 {an error in the log fails a run whose results look whole} -body {
    ::sab::char::read_results [run_folder logged $expected $good \
            "Error: measure  delay  trig(TRIG) : out of interval\n"]
} -returnCodes error -match glob -result {*Error: measure  delay  trig(TRIG) : out of interval}

test measure-1.10 {a timestep that became too small} -body {
    ::sab::char::read_results [run_folder timestep $expected $good "doAnalyses: TRAN:  Timestep too small\n"]
} -returnCodes error -match glob -result {*Timestep too small*}

test measure-1.11 {no results file} -body {
    ::sab::char::read_results [run_folder no_results $expected -]
} -returnCodes error -match glob -result {ngspice results */no_results/results.txt is missing}

test measure-1.12 {no log} -body {
    ::sab::char::read_results [run_folder no_log $expected $good -]
} -returnCodes error -match glob -result {*no log}

test measure-1.13 {the worker's reader writes results.tcl} -body {
    set folder [run_folder worker $expected $good]
    exec [info nameofexecutable] [file join $root char measure.tcl] $folder
    set channel [open [file join $folder results.tcl]]
    set text [read $channel]
    close $channel
    dict get $text "timing 0.012 0.015 rise Y"
} -result {5.78E-12 1.23E-11 2.16384 2.47243}

test measure-1.14 {the worker's reader fails on a garbled result} -body {
    set folder [run_folder worker_garbled $expected "${good}garbled\n"]
    exec [info nameofexecutable] [file join $root char measure.tcl] $folder
} -returnCodes error -match glob -result {*results.txt:3: no key}

# ----------------------------------------------------------------------------
# Transition energy
# ----------------------------------------------------------------------------

# 2.5e-13 C at 3.3 V is 8.25e-13 J. One 10 fF output at full rail takes
# 0.5 * 1e-14 * 3.3 * 3.3 = 5.445e-14 J.
test measure-2.1 {no switching output} -body {
    ::sab::char::transition_energy 2.5e-13 3.3 1e-14 0
} -match close -result 8.25e-13

test measure-2.2 {one switching output} -body {
    ::sab::char::transition_energy 2.5e-13 3.3 1e-14 1
} -match close -result 7.7055e-13

test measure-2.3 {both outputs of a pair} -body {
    ::sab::char::transition_energy 2.5e-13 3.3 1e-14 2
} -match close -result 7.161e-13

test measure-2.4 {load energy above the delivered energy goes negative} -body {
    ::sab::char::transition_energy 0.0 3.3 1e-14 2
} -match close -result -1.089e-13

# ----------------------------------------------------------------------------
# Table density
# ----------------------------------------------------------------------------

# Four corners around 0.100 ns interpolate to 0.100 ns; 5 % of it is 5 ps
test measure-3.1 {just inside 5 % of a large value} -body {
    expr {[::sab::char::between_share 0.1049 {0.09 0.11 0.095 0.105}] <= 1}
} -result 1

test measure-3.2 {just past 5 % of a large value} -body {
    expr {[::sab::char::between_share 0.1053 {0.09 0.11 0.095 0.105}] > 1}
} -result 1

test measure-3.3 {a value under the interpolation, past 5 %} -body {
    expr {[::sab::char::between_share 0.0950 {0.09 0.11 0.095 0.105}] > 1}
} -result 1

# Around 0.010 ns the allowance is the 2 ps floor, not 0.5 ps
test measure-3.4 {just inside 2 ps of a small value} -body {
    expr {[::sab::char::between_share 0.0119 {0.009 0.011 0.010 0.010}] <= 1}
} -result 1

test measure-3.5 {just past 2 ps of a small value} -body {
    expr {[::sab::char::between_share 0.01201 {0.009 0.011 0.010 0.010}] > 1}
} -result 1

test measure-3.6 {share itself} -body {
    ::sab::char::between_share 0.011 {0.010 0.010 0.010 0.010}
} -match close -result 0.5

test measure-3.7 {three corners} -body {
    ::sab::char::between_share 0.011 {0.010 0.010 0.010}
} -returnCodes error -result {a grid cell has four corners, not 3}

test measure-3.8 {worst share, larger first} -body {
    ::sab::char::worst_share {{0.9 first} {0.4 second}}
} -result {0.9 first}

test measure-3.9 {worst share, larger last} -body {
    ::sab::char::worst_share {{0.4 first} {0.9 second}}
} -result {0.9 second}

test measure-3.10 {equal shares keep the first} -body {
    ::sab::char::worst_share {{0.7 first} {0.7 second}}
} -result {0.7 first}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $work
cleanupTests
