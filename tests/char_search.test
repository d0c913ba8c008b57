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

# 1.0 below limit, 0.0 at and above it and on each failing point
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

# Keeps every list of points handed to the evaluation
set calls {}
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

# A figure list one longer or shorter, in one call only
proc miscounted {call change inner points} {
    set figures [{*}$inner $points]
    if {[incr ::spoil_count] == $call} {
        if {$change > 0} {
            lappend figures [lindex $figures end]
        } else {
            set figures [lrange $figures 0 end-1]
        }
    }
    return $figures
}

proc search {args} {
    ::sab::char::largest_meeting {*}$args
}

# Swing 0.625 - 0.0625 x meets 0.5 exactly at x = 2. All these values are
# exact in binary, and on 0 to 4 with three points a round the first
# round tries 1, 2 and 3.
set exact_line {falling_line 0.625 0.0625}

# ----------------------------------------------------------------------------
# Known crossing
# ----------------------------------------------------------------------------

# Figure 1.6 - x on 0 to 4 meets 0 up to 1.6
test search-1.1 {one round keeps the last passing point} -body {
    search {falling_line 1.6 1.0} 0.0 0 4 1 3
} -result {1.0 0}

# First round 1, 2, 3 keeps 1 and 2, second round 1.25, 1.5, 1.75 keeps
# 1.5 and 1.75
test search-1.2 {two rounds close on the crossing} -body {
    search {falling_line 1.6 1.0} 0.0 0 4 2 3
} -result {1.5 0}

test search-1.3 {one point a round halves the bracket} -body {
    search {falling_line 1.6 1.0} 0.0 0 4 3 1
} -result {1.5 0}

# Swing 0.62 - k x with k = 2e11 V/F, floor 0.45 V, crossing at 8.5e-13 F
set swing_line {falling_line 0.62 2e11}
set crossing   8.5e-13
set low        1e-15
set high       1e-12

foreach {rounds count} {1 1  1 3  2 3  3 3  3 5  4 2  6 1} {
    test search-1.4.$rounds.$count "$rounds rounds of $count points" -body {
        lassign [search $swing_line 0.45 $low $high $rounds $count] x capped
        set bound [expr {($high - $low) / pow($count + 1, $rounds)}]
        list $capped \
                [expr {$x <= $crossing * (1 + 1e-12)}] \
                [expr {$crossing - $x <= $bound * (1 + 1e-9)}] \
                [expr {[falling_line 0.62 2e11 $x] >= 0.45}]
    } -result {0 1 1 1}
}

test search-1.5 {first call is low and high, then count points a round} -setup {
    set calls {}
} -body {
    search [list recorded $exact_line] 0.5 0 4 3 3
    list [lindex $calls 0] [llength $calls] [lmap call [lrange $calls 1 end] {
        llength $call
    }]
} -result {{0 4} 4 {3 3 3}}

test search-1.6 {points stay inside the bracket} -setup {
    set calls {}
} -body {
    search [list recorded {falling_line 1.6 1.0}] 0.0 0 4 3 3
    set outside 0
    foreach call [lrange $calls 1 end] {
        foreach point $call {
            if {$point <= 0 || $point >= 4} {
                incr outside
            }
        }
    }
    set outside
} -result 0

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test search-2.1 {floor met exactly at a point passes} -body {
    search $exact_line 0.5 0 4 1 3
} -result {2.0 0}

test search-2.2 {a point 1e-6 below the floor misses} -body {
    search $exact_line [expr {0.5 + 1e-6}] 0 4 1 3
} -result {1.0 0}

test search-2.3 {floor met exactly at low passes} -body {
    search $exact_line 0.5 2 4 2 3
} -result {2 0}

test search-2.4 {figure 1e-6 below the floor at low fails} -body {
    search $exact_line [expr {0.5 + 1e-6}] 2 4 2 3
} -returnCodes error -match glob -result {the figure is 0.5 at 2, below * already}

test search-2.5 {figure well below the floor at low fails} -body {
    search {falling_line 0.3 0.0} 0.4 0 4 2 3
} -returnCodes error -match glob -result {the figure is 0.3 at 0, below 0.4 already}

test search-2.6 {floor met exactly at high is capped} -body {
    search $exact_line 0.5 0 2 2 3
} -result {2 1}

test search-2.7 {figure 1e-6 below the floor at high is not capped} -body {
    lassign [search $exact_line [expr {0.5 + 1e-6}] 0 2 2 3] x capped
    list [expr {$x < 2}] $capped
} -result {1 0}

test search-2.8 {figure meeting the floor everywhere is capped} -setup {
    set calls {}
} -body {
    list [search [list recorded {falling_line 0.62 0.0}] 0.45 $low $high 3 3] \
            [llength $calls]
} -result [list [list $high 1] 1]

# ----------------------------------------------------------------------------
# Figures out of order
# ----------------------------------------------------------------------------

# marked figures on 0 to 4, limit 3.5, so high misses. First round 1, 2, 3.
test search-3.1 {passing point above a failing one is set aside} -body {
    search {marked {2} 3.5} 0.5 0 4 1 3
} -result {1.0 0}

test search-3.2 {failing point below two passing ones} -body {
    search {marked {1} 3.5} 0.5 0 4 1 3
} -result {0 0}

test search-3.3 {failing points on both sides of a passing one} -body {
    search {marked {1 3} 3.5} 0.5 0 4 1 3
} -result {0 0}

test search-3.4 {failing point above a passing one} -body {
    search {marked {3} 3.75} 0.5 0 4 1 3
} -result {2.0 0}

# A failing band from 1.9 to 2.1 under passing figures up to 3.5. Every
# round must keep below the least point seen to fail.
proc banded {points} {
    lmap x $points {
        expr {($x >= 1.9 && $x <= 2.1) || $x >= 3.5 ? 0.0 : 1.0}
    }
}

test search-3.5 {result stays below the least failing point} -setup {
    set calls {}
} -body {
    lassign [search {recorded banded} 0.5 0 4 3 3] x capped
    set least 4
    set passed 0
    foreach call $calls {
        foreach point $call figure [banded $call] {
            if {$figure < 0.5} {
                set least [expr {min($least, $point)}]
            } elseif {$point == $x} {
                set passed 1
            }
        }
    }
    list $capped [expr {$x < $least}] $passed [expr {$x < 1.9}]
} -result {0 1 1 1}

# ----------------------------------------------------------------------------
# Evaluations that must fail
# ----------------------------------------------------------------------------

test search-4.1 {one figure for low and high} -setup {
    set spoil_count 0
} -body {
    search {miscounted 1 -1 {falling_line 0.625 0.0625}} 0.5 0 4 2 3
} -returnCodes error -result {evaluation gave 1 figures for 2 points}

test search-4.2 {no figures at all} -body {
    search {apply {{points} {return {}}}} 0.5 0 4 2 3
} -returnCodes error -result {evaluation gave 0 figures for 2 points}

test search-4.3 {one figure too many in a round} -setup {
    set spoil_count 0
} -body {
    search {miscounted 2 1 {falling_line 0.625 0.0625}} 0.5 0 4 2 3
} -returnCodes error -result {evaluation gave 4 figures for 3 points}

test search-4.4 {one figure too few in a round} -setup {
    set spoil_count 0
} -body {
    search {miscounted 3 -1 {falling_line 0.625 0.0625}} 0.5 0 4 2 3
} -returnCodes error -result {evaluation gave 2 figures for 3 points}

set spoils [list \
    word_at_low      1  0  error \
    word_at_high     1  1  error \
    empty_at_low     1  0  {} \
    word_in_round    2  1  error \
    empty_in_round   3  2  {} \
    nan_at_low       1  0  NaN \
    nan_in_round     2  1  NaN \
]

foreach {name call index figure} $spoils {
    test search-4.5.$name "$name is refused" -setup {
        set spoil_count 0
    } -body {
        search [list spoiled $call $index $figure $exact_line] 0.5 0 4 2 3
    } -returnCodes error -result "evaluation gave '$figure', which is no number"
}

set arguments [list \
    high_equal_low   0  0  2  3 \
    high_below_low   4  0  2  3 \
    no_rounds        0  4  0  3 \
    no_points        0  4  2  0 \
]

foreach {name from to rounds count} $arguments {
    test search-4.6.$name "$name is refused" -body {
        search $exact_line 0.5 $from $to $rounds $count
    } -returnCodes error -result {search needs high above low, a round and a point}
}

cleanupTests
