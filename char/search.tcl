# ============================================================================
# search.tcl    Largest value that still meets a floor
# ============================================================================

namespace eval ::sab::char {}

# Largest x in [low, high] whose figure is at least floor, for a figure that
# falls as x grows.  evaluate is a command prefix that takes a list of x and
# returns their figures; each round evaluates count points spread evenly
# inside the bracket, so the bracket shrinks by count + 1 a round.
#
# Returns {x capped}: x is the largest point seen to meet the floor below
# the least point seen to miss it; capped is 1 when even high meets it.
proc ::sab::char::largest_meeting {evaluate floor low high rounds count} {
    if {!($high > $low) || $rounds < 1 || $count < 1} {
        error "search needs high above low, a round and a point"
    }
    set figures [{*}$evaluate [list $low $high]]
    if {[llength $figures] != 2} {
        error "evaluation gave [llength $figures] figures for 2 points"
    }
    lassign $figures at_low at_high
    foreach figure $figures {
        if {![string is double -strict $figure] || $figure != $figure} {
            error "evaluation gave '$figure', which is no number"
        }
    }
    if {$at_low < $floor} {
        error "the figure is [format %.4g $at_low] at [format %.4g $low], below $floor already"
    }
    if {$at_high >= $floor} {
        return [list $high 1]
    }

    set pass $low
    set miss $high
    for {set round 0} {$round < $rounds} {incr round} {
        set points {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend points [expr {$pass + ($miss - $pass) * $index / ($count + 1.0)}]
        }
        set figures [{*}$evaluate $points]
        if {[llength $figures] != [llength $points]} {
            error "evaluation gave [llength $figures] figures for [llength $points] points"
        }
        set next_miss $miss
        foreach point $points figure $figures {
            if {![string is double -strict $figure] || $figure != $figure} {
                error "evaluation gave '$figure', which is no number"
            }
            if {$figure < $floor && $point < $next_miss} {
                set next_miss $point
            }
        }
        set next_pass $pass
        foreach point $points figure $figures {
            if {$figure >= $floor && $point < $next_miss && $point > $next_pass} {
                set next_pass $point
            }
        }
        set pass $next_pass
        set miss $next_miss
    }
    return [list $pass 0]
}
