# ============================================================================
# char_search.test    Search for the largest value meeting a floor
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char search.tcl]

# ----------------------------------------------------------------------------
# Synthetic figures
# ----------------------------------------------------------------------------

# Swing falling in a straight line, top - slope * x
proc falling_line {top slope points} {
    lmap x $points {expr {$top - $slope * $x}}
}

# Swing falling as a curve, 1 / (1 + x), which meets 0.5 at x = 1
proc falling_curve {points} {
    lmap x $points {expr {1.0 / (1.0 + $x)}}
}

# 1.0 below limit, 0.0 at and above it, and 0.0 at each failing point
proc marked {failing limit points} {
    lmap x $points {
        set figure [expr {$x < $limit ? 1.0 : 0.0}]
        foreach bad $failing {
            if {abs($x - $bad) < 1e-9} {
                set figure 0.0
            }
        }
        set figure
    }
}

# The inner figure, with 0.0 at one point
proc holed {hole inner points} {
    lmap x $points figure [{*}$inner $points] {
        expr {abs($x - $hole) < 1e-9 ? 0.0 : $figure}
    }
}

# Keeps every list of points handed to the evaluation
proc recorded {inner points} {
    lappend ::calls $points
    {*}$inner $points
}

# A figure in place of the one at index, in one call only
proc spoiled {call index figure inner points} {
    set figures [{*}$inner $points]
    if {[incr ::spoil_count] == $call} {
        lset figures $index $figure
    }
    return $figures
}

# A figure list one shorter, in one call only
proc shortened {call inner points} {
    set figures [{*}$inner $points]
    if {[incr ::spoil_count] == $call} {
        set figures [lrange $figures 0 end-1]
    }
    return $figures
}

proc search {evaluate low high cap} {
    ::sab::char::bracketed_search $evaluate 0.5 $low $high $cap 2 3 4
}

# ----------------------------------------------------------------------------
# Known crossing
# ----------------------------------------------------------------------------

# 1.0 - 0.25 x meets 0.5 up to x = 2.  Two rounds of three close a bracket
# of 1 to 3 to within a part in 64 of its width.
test search-1.1 {a straight figure closes on its crossing} -body {
    lassign [search {falling_line 1.0 0.25} 1.0 3.0 10.0] found capped
    list [expr {$found <= 2.0 && $found > 2.0 - 2.0 / 64}] $capped
} -result {1 0}

test search-1.2 {a curved figure closes on its crossing} -body {
    lassign [search falling_curve 0.5 2.0 10.0] found capped
    list [expr {$found <= 1.0 && $found > 1.0 - 1.5 / 64}] $capped
} -result {1 0}

# The first round tries 1.875, 2.0 and 2.125 around the crossing at 2.0
test search-1.3 {the result never passes the least failing point} -body {
    lassign [search {holed 1.875 {falling_line 1.0 0.25}} 1.0 3.0 10.0] found
    expr {$found < 1.875}
} -result 1

test search-1.4 {a passing point above a failing one is set aside} -setup {
    set calls {}
} -body {
    search {recorded {holed 1.875 {falling_line 1.0 0.25}}} 1.0 3.0 10.0
    lindex $calls 1
} -result {1.875 2.0 2.125}

test search-1.5 {points stay inside the bracket} -setup {
    set calls {}
} -body {
    search {recorded {falling_line 1.0 0.25}} 1.0 3.0 10.0
    set outside 0
    foreach call [lrange $calls 1 end] {
        foreach x $call {
            if {!($x > 1.0 && $x < 3.0)} {
                incr outside
            }
        }
    }
    list [lindex $calls 0] [llength $calls] $outside
} -result {{1.0 3.0} 3 0}

test search-1.6 {each round evaluates three points} -setup {
    set calls {}
} -body {
    search {recorded {falling_line 1.0 0.25}} 1.0 3.0 10.0
    lmap call $calls {llength $call}
} -result {2 3 3}

# ----------------------------------------------------------------------------
# Floor and cap
# ----------------------------------------------------------------------------

test search-2.1 {floor met exactly at a point passes} -body {
    lassign [search {falling_line 1.0 0.25} 1.0 2.0 2.0] found capped
    list $found $capped
} -result {2.0 1}

test search-2.2 {a figure 1e-6 below the floor at the cap is not capped} -body {
    lassign [search {falling_line 1.000001 0.25} 1.0 2.0000081 2.0000081] found capped
    set capped
} -result 0

test search-2.3 {a figure meeting the floor up to the cap is capped} -body {
    search {falling_line 1.0 0.01} 1.0 3.0 10.0
} -result {10.0 1}

test search-2.4 {a high end that meets widens up to the cap} -setup {
    set calls {}
} -body {
    lassign [search {recorded {falling_line 1.0 0.1}} 1.0 2.0 10.0] found capped
    list [lrange $calls 0 2] [expr {$found <= 5.0 && $found > 4.9}] $capped
} -result {{{1.0 2.0} 4.0 8.0} 1 0}

test search-2.5 {a low end that misses halves} -setup {
    set calls {}
} -body {
    lassign [search {recorded {falling_line 1.0 0.25}} 2.4 3.0 10.0] found capped
    list [lrange $calls 0 1] [expr {$found <= 2.0 && $found > 1.9}] $capped
} -result {{{2.4 3.0} 1.2} 1 0}

test search-2.6 {a search that never finds a passing point fails} -body {
    search {falling_line 0.4 0.0} 1.0 3.0 10.0
} -returnCodes error -result {the figure is 0.4 at 0.0625, below 0.5 at every point tried}

test search-2.7 {a figure that still meets after every widening fails} -body {
    search {falling_line 1.0 0.0} 1.0 2.0 1e6
} -returnCodes error -result {the figure still meets 0.5 at 32}

test search-2.8 {a bracket the wrong way round} -body {
    search {falling_line 1.0 0.25} 3.0 1.0 10.0
} -returnCodes error -result {search needs 0 < low < high, a round and a point}

# ----------------------------------------------------------------------------
# Broken evaluations
# ----------------------------------------------------------------------------

test search-3.1 {a figure that is no number} -setup {
    set spoil_count 0
} -body {
    search {spoiled 2 1 nan {falling_line 1.0 0.25}} 1.0 3.0 10.0
} -returnCodes error -result {evaluation gave 'nan', which is no number}

test search-3.2 {a word for a figure} -setup {
    set spoil_count 0
} -body {
    search {spoiled 1 0 failed {falling_line 1.0 0.25}} 1.0 3.0 10.0
} -returnCodes error -result {evaluation gave 'failed', which is no number}

test search-3.3 {one figure too few in a round} -setup {
    set spoil_count 0
} -body {
    search {shortened 2 {falling_line 1.0 0.25}} 1.0 3.0 10.0
} -returnCodes error -result {evaluation gave 2 figures for 3 points}

test search-3.4 {no figures at all} -body {
    search {apply {{points} {return {}}}} 1.0 3.0 10.0
} -returnCodes error -result {evaluation gave 0 figures for 2 points}

cleanupTests
