# ============================================================================
# supply_deviation.tcl    Worst-period supply current deviation from a waveform
# ============================================================================

set usage "usage: tclsh check/supply_deviation.tcl FILE --period SECONDS\
        --settle SECONDS ?--periods COUNT? ?--name FIGURE_pct?"

proc fail {reason} {
    puts stderr "supply_deviation: $reason"
    exit 1
}

# Plain decimal or exponent form, which rejects NaN, Inf and hexadecimal
proc finite_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

set file    ""
set period  ""
set settle  ""
set periods ""
set name    idd_pp_pct

while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        --period - --settle - --periods - --name {
            if {[llength $argv] == 0} {
                fail "$word needs a value\n$usage"
            }
            set argv [lassign $argv value]
            set [string range $word 2 end] $value
        }
        -* {
            fail "unknown option $word\n$usage"
        }
        default {
            if {$file ne ""} {
                fail "more than one file given\n$usage"
            }
            set file $word
        }
    }
}

if {$file eq ""} {
    fail "no file given\n$usage"
}
if {![finite_number $period] || $period <= 0} {
    fail "--period must be a positive number of seconds\n$usage"
}
if {![finite_number $settle] || $settle < 0} {
    fail "--settle must be zero or a positive number of seconds\n$usage"
}
if {$periods ne "" && ![regexp {^[1-9][0-9]*$} $periods]} {
    fail "--periods must be a whole number of periods from 1\n$usage"
}

# The figure in uA takes the name of the share with _ua in place of _pct
if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)_pct$} $name -> stem]} {
    fail "--name must be a plain identifier ending in _pct, not '$name'"
}
set name_ua ${stem}_ua

# A relative name is taken inside the run folder, because signoff starts the
# post script in the project root
if {[file pathtype $file] eq "relative" && [info exists env(SIGNOFF_DIR)] \
        && $env(SIGNOFF_DIR) ne ""} {
    set file [file join $env(SIGNOFF_DIR) $file]
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

if {[catch {open $file r} channel]} {
    fail "cannot read $file: $channel"
}
set text [read $channel]
close $channel

# Time and current are the first two columns. Further columns, as wrdata
# writes for more vectors, must be numbers too and are otherwise ignored.
set times    {}
set currents {}
set columns  0
set number   0
foreach line [split $text \n] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {$columns == 0} {
        set columns [llength $fields]
    }
    if {[llength $fields] < 2 || [llength $fields] != $columns} {
        fail "$file:$number: expected $columns columns of numbers, got '$line'"
    }
    foreach field $fields {
        if {![finite_number $field]} {
            fail "$file:$number: '$field' is not a number"
        }
    }
    lassign $fields time current

    # Equal times are accepted, since wrdata rounds close time points alike
    if {[llength $times] > 0 && $time < [lindex $times end]} {
        fail "$file:$number: time [lindex $times end] is followed by $time"
    }
    lappend times    [expr {double($time)}]
    lappend currents [expr {double($current)}]
}

set count [llength $times]
if {$count == 0} {
    fail "$file holds no samples"
}

# ----------------------------------------------------------------------------
# Whole periods after settling
# ----------------------------------------------------------------------------

set first [lindex $times 0]
set last  [lindex $times end]
if {$first > $settle} {
    fail "samples start at $first s, after the settling time of $settle s"
}

# The last time point can land a rounding step short of the stop time, so a
# period that ends within a millionth of a period past it still counts
set whole [expr {int(floor(($last - $settle) / $period + 1e-6))}]

# Every whole period is judged unless --periods gives a count from the
# settling time, so a single period can be compared with another tool
if {$periods eq ""} {
    set needed  2
    set periods $whole
} else {
    set needed  $periods
}
if {$whole < $needed} {
    fail "$file has $whole whole periods of $period s after settling at\
            $settle s, but $needed are needed"
}

# Current at time x, linear between the samples around it. Index is a
# sample at or before x.
proc current_at {x index} {
    set count [llength $::times]
    while {$index < $count - 1 && [lindex $::times $index+1] <= $x} {
        incr index
    }
    set t0 [lindex $::times $index]
    set i0 [lindex $::currents $index]
    if {$t0 == $x || $index == $count - 1} {
        return $i0
    }
    set t1 [lindex $::times $index+1]
    set i1 [lindex $::currents $index+1]
    return [expr {$i0 + ($i1 - $i0) * ($x - $t0) / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------------
# Deviation of each period
# ----------------------------------------------------------------------------

set worst        -1
set worst_spread -1
set sense        0
set cursor 0
for {set index 0} {$index < $periods} {incr index} {
    set start [expr {$settle + $index * $period}]
    set stop  [expr {$start + $period}]

    # samples in the period, edges interpolated where no sample falls
    while {$cursor < $count - 1 && [lindex $times $cursor+1] < $start} {
        incr cursor
    }
    set window_times    {}
    set window_currents {}
    set scan $cursor
    while {$scan < $count && [lindex $times $scan] < $start} {
        incr scan
    }
    if {$scan == $count || [lindex $times $scan] != $start} {
        lappend window_times    $start
        lappend window_currents [current_at $start $cursor]
    }
    while {$scan < $count && [lindex $times $scan] <= $stop} {
        lappend window_times    [lindex $times $scan]
        lappend window_currents [lindex $currents $scan]
        incr scan
    }
    if {[lindex $window_times end] != $stop} {
        lappend window_times    $stop
        lappend window_currents [current_at $stop [expr {$scan - 1}]]
    }

    # trapezoidal mean and peak-to-peak
    set area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            i0 [lrange $window_currents 0 end-1] \
            i1 [lrange $window_currents 1 end] {
        set area [expr {$area + ($t1 - $t0) * ($i0 + $i1) / 2.0}]
    }
    set mean [expr {$area / $period}]
    set spread [expr {[tcl::mathfunc::max {*}$window_currents] \
            - [tcl::mathfunc::min {*}$window_currents]}]

    # Either sense of the probe is accepted, but it must hold in every
    # period, because a supply current that reverses has no meaningful share
    if {$mean == 0} {
        fail [format "mean current is zero in the period from %g s" $start]
    }
    set period_sense [expr {$mean > 0 ? 1 : -1}]
    if {$sense == 0} {
        set sense $period_sense
    } elseif {$period_sense != $sense} {
        fail [format "mean current changes sign in the period from %g s" \
                $start]
    }

    # The share and the swing in uA are picked separately, because the
    # period with the largest share need not have the largest swing
    set deviation [expr {$spread / abs($mean) * 100.0}]
    if {$deviation > $worst} {
        set worst $deviation
    }
    if {$spread > $worst_spread} {
        set worst_spread $spread
    }
}

puts [format "%s = %.6g" $name $worst]
puts [format "%s = %.6g" $name_ua [expr {$worst_spread * 1e6}]]
exit 0
