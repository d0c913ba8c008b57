# ============================================================================
# all.tcl    Runs every test suite and totals the results
# ============================================================================

set tests_dir [file dirname [file normalize [info script]]]
set marker "@@ sab-suite-finished"

# ----------------------------------------------------------------------------
# Child mode, one suite in its own process
# ----------------------------------------------------------------------------

if {[lindex $argv 0] eq "--suite"} {
    set suite [lindex $argv 1]
    set argv {}
    package require tcltest 2
    ::tcltest::configure -verbose {pass skip}
    if {[catch {uplevel #0 [list source $suite]} message]} {
        puts "@@ suite error: $message"
        exit 1
    }
    puts $marker
    exit 0
}

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

cd [file dirname $tests_dir]

set misses [dict create]
set misses_file [file join $tests_dir misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------------

set passed 0
set failed 0
set skipped 0
set broken {}
set failures {}
set misses_seen {}

# Suites run at most $workers at once, the largest files first, since
# they tend to run longest.  Each suite's output is read whole and judged
# in name order below.
set workers 1
if {[llength $argv] == 2 && [lindex $argv 0] eq "-j"
        && [string is integer -strict [lindex $argv 1]] && [lindex $argv 1] > 0} {
    set workers [lindex $argv 1]
} elseif {[llength $argv] > 0} {
    puts "usage: tclsh tests/all.tcl ?-j N?"
    exit 2
}

proc start_suite {suite} {
    global tests_dir running
    set command [list [info nameofexecutable] [file join $tests_dir all.tcl] --suite $suite]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set running($channel) [list $suite ""]
    fileevent $channel readable [list suite_output $channel]
}

proc suite_output {channel} {
    global running results done
    lassign $running($channel) suite text
    append text [read $channel]
    if {![eof $channel]} {
        set running($channel) [list $suite $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    unset running($channel)
    dict set results $suite [list $status $text]
    incr done
}

set suites [lsort [glob -nocomplain -directory $tests_dir *.test]]
set queue [lsort -command {apply {{a b} {expr {[file size $b] - [file size $a]}}}} $suites]
set results [dict create]
set done 0
array set running {}
while {[llength $queue] > 0 || [array size running] > 0} {
    while {[array size running] < $workers && [llength $queue] > 0} {
        set queue [lassign $queue suite]
        start_suite $suite
    }
    vwait done
}

foreach suite $suites {
    set label [file tail $suite]
    lassign [dict get $results $suite] status output
    set output [string trimright $output \n]
    set lines [split $output \n]

    set counts [dict create Passed 0 Skipped 0 Failed 0]
    foreach line $lines {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
            dict incr counts Passed
            if {[dict exists $misses $name]} {
                lappend misses_seen "$name (now passes)"
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            incr skipped
            dict incr counts Skipped
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict incr counts Failed
            if {[dict exists $misses $name]} {
                lappend misses_seen $name
            } else {
                incr failed
                lappend failures "$label $name"
            }
        }
    }

    # Totals line of tcltest
    set totals {}
    foreach line $lines {
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total pass skip fail]} {
            set totals [list $total $pass $skip $fail]
        }
    }

    # A suite that stopped early counts as one more failure.
    if {$status != 0 || [lsearch -exact $lines $marker] < 0} {
        incr failed
        lappend broken $label
        lappend failures "$label did not run to completion"
    } elseif {[llength $totals] == 0 || [lindex $totals 0] == 0} {
        incr failed
        lappend broken $label
        lappend failures "$label reported no tests"
    } elseif {[lrange $totals 1 end] ne [dict values $counts]} {
        # Totals must match the lines read, or a failure under a name that
        # the patterns above cannot read would go through as a pass.
        incr failed
        lappend broken $label
        lappend failures "$label totals [lrange $totals 1 end] do not match the [dict values $counts] read"
    }
    if {[llength $failures] > 0 && [lindex $failures end 0] eq $label} {
        puts "---- $label"
        puts [string trimright [string map [list $marker ""] $output]]
    }
}

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

if {[llength $suites] == 0} {
    puts "no test files found in $tests_dir"
}
foreach failure $failures {
    puts "failed: $failure"
}
if {[llength $misses_seen] > 0} {
    puts "known misses: [join $misses_seen {, }]"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary

if {$failed > 0 || $passed + $failed == 0 || [llength $broken] > 0} {
    exit 1
}
exit 0
