# ============================================================================
# draw.tcl    Painting, vias and labels in um for Magic
# ============================================================================

namespace eval ::sab::draw {
    variable pad 0.40
}

proc ::sab::draw::fmt {value} {
    return [format %.3fum $value]
}

proc ::sab::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc ::sab::draw::erase_rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    erase $layer
}

# Horizontal or vertical wire of a given width between two points
proc ::sab::draw::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "draw: wire from ($x1,$y1) to ($x2,$y2) is not straight"
    }
}

# Via1 and Via2 with square metal pads.  The pads are 0.40 um so an
# isolated pad still meets the Metal2 and Metal3 area rules (M2.d, M3.d).
proc ::sab::draw::via1 {x y} {
    variable pad
    set half [expr {$pad / 2.0}]
    rect m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc ::sab::draw::via2 {x y} {
    variable pad
    set half [expr {$pad / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Port label on a metal rectangle, in the top cell
proc ::sab::draw::pin {name layer x1 y1 x2 y2 index direction use} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {[catch {port make $index} message]} { error "pin $name: port make failed ($message) at [box values], labels: [port first]" }
    port class $direction
    port use $use
}

# ----------------------------------------------------------------------------
# Stacked vias
# ----------------------------------------------------------------------------

# Via stack from Metal(from) up to Metal(to), 5 at most, with 2 by 2 cuts
# (0.61 um contact, Vn.a and Vn.b) in 0.75 um square pads, which keep
# the 0.05 um end enclosure (Vn.c1) on every side.
proc ::sab::draw::via_stack {x y from to} {
    if {$from < 1 || $to > 5 || $from >= $to} {
        error "draw: no via stack from Metal$from to Metal$to"
    }
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.375}] [expr {$y - 0.375}] [expr {$x + 0.375}] [expr {$y + 0.375}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.305}] [expr {$y - 0.305}] [expr {$x + 0.305}] [expr {$y + 0.305}]
    }
}

# TopVia1 from Metal5 to TopMetal1: one 0.42 um cut with Metal5 reaching
# 0.10 um past it (TV1.c) and a TopMetal1 pad of the 1.64 um least width
proc ::sab::draw::top_via {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
