# ============================================================================
# search.tcl    Largest value that still meets a floor
# ============================================================================

namespace eval ::sab::char {}

# Figures of a list of points, each a finite number
proc ::sab::char::evaluated {evaluate points} {
    set figures [{*}$evaluate $points]
    if {[llength $figures] != [llength $points]} {
        error "evaluation gave [llength $figures] figures for [llength $points] points"
    }
    foreach figure $figures {
        if {![string is double -strict $figure] || $figure != $figure} {
            error "evaluation gave '$figure', which is no number"
        }
    }
    return $figures
}

# Rounds of count points between a passing and a missing point.  The
# points stand a sixteenth of the bracket apart around the crossing that a
# straight line through the two ends' figures gives, so a smooth figure's
# bracket shrinks about eightfold a round; a point outside the bracket is
# moved in.  Returns the largest point seen to meet the floor below the
# least point seen to miss it.
proc ::sab::char::narrow {evaluate floor pass at_pass miss at_miss rounds count} {
    for {set round 0} {$round < $rounds} {incr round} {
        set width [expr {$miss - $pass}]
        set guess [expr {$pass + $width * ($at_pass - $floor) / ($at_pass - $at_miss)}]
        set edge [expr {$width / (2.0 * ($count + 1))}]
        set points {}
        for {set index 0} {$index < $count} {incr index} {
            set point [expr {$guess + $width * ($index - ($count - 1) / 2.0) / 16.0}]
            lappend points [expr {min(max($point, $pass + $edge), $miss - $edge)}]
        }
        set figures [evaluated $evaluate $points]
        foreach point $points figure $figures {
            if {$figure < $floor && $point < $miss} {
                set miss $point
                set at_miss $figure
            }
        }
        foreach point $points figure $figures {
            if {$figure >= $floor && $point < $miss && $point > $pass} {
                set pass $point
                set at_pass $figure
            }
        }
    }
    return $pass
}

# Largest x whose figure is at least floor, for a figure that falls as x
# grows, from a bracket read off the tables, which may be wrong.  A low end
# that misses halves, and a high end that meets doubles up to cap, at most
# widenings times each.  evaluate is a command prefix that takes a list of
# x and returns their figures.  Returns {x capped}; capped is 1 when cap
# itself meets the floor.  A search that never finds a passing point
# fails.
proc ::sab::char::bracketed_search {evaluate floor low high cap rounds count widenings} {
    set high [expr {min($high, $cap)}]
    if {!($high > $low) || !($low > 0) || $rounds < 1 || $count < 1} {
        error "search needs 0 < low < high, a round and a point"
    }
    lassign [evaluated $evaluate [list $low $high]] at_low at_high
    set tries 0
    while {$at_low < $floor} {
        if {[incr tries] > $widenings} {
            error "the figure is [format %.4g $at_low] at [format %.4g $low], below $floor at every point tried"
        }
        set high $low
        set at_high $at_low
        set low [expr {$low / 2.0}]
        set at_low [lindex [evaluated $evaluate [list $low]] 0]
    }
    set tries 0
    while {$at_high >= $floor} {
        if {$high >= $cap} {
            return [list $cap 1]
        }
        if {[incr tries] > $widenings} {
            error "the figure still meets $floor at [format %.4g $high]"
        }
        set low $high
        set at_low $at_high
        set high [expr {min(2.0 * $high, $cap)}]
        set at_high [lindex [evaluated $evaluate [list $high]] 0]
    }
    list [narrow $evaluate $floor $low $at_low $high $at_high $rounds $count] 0
}
