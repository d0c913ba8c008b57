# ============================================================================
# grid.tcl    Placement and route grids, relative placement
# ============================================================================

namespace eval ::sab::grid {
    variable grids [dict create]
    variable directions {left right top bottom}
}

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

# Pitches and offsets are held as whole nanometres, so that conversions give
# clean decimals (3 * 0.42 would otherwise print as 1.2599999999999998).
proc ::sab::grid::nanometres {name value} {
    if {![string is double -strict $value]} {
        error "grid: $name is not a number: '$value'"
    }
    set scaled [expr {$value * 1000.0}]
    set whole [expr {round($scaled)}]
    if {abs($scaled - $whole) > 1e-3} {
        error "grid: $name $value um is not a whole number of nm"
    }
    return $whole
}

proc ::sab::grid::init {template} {
    variable grids

    set layout {
        placex  place_pitch_x  {}
        placey  site_height    {}
        m2      m2_pitch       m2_offset
        m3      m3_pitch       m3_offset
        mfg     grid           {}
    }
    foreach key {place_pitch_x site_height m2_pitch m2_offset m3_pitch
            m3_offset grid} {
        if {![dict exists $template $key]} {
            error "grid: template has no value for $key"
        }
    }

    set step [nanometres grid [dict get $template grid]]
    if {$step <= 0} {
        error "grid: manufacturing grid must be positive"
    }

    set result [dict create]
    foreach {name pitch_key offset_key} $layout {
        set pitch [nanometres $pitch_key [dict get $template $pitch_key]]
        set offset 0
        if {$offset_key ne ""} {
            set offset [nanometres $offset_key [dict get $template $offset_key]]
        }
        if {$pitch <= 0} {
            error "grid: $pitch_key must be positive"
        }
        if {$pitch % $step != 0 || $offset % $step != 0} {
            error "grid: $name pitch or offset is off the ${step} nm grid"
        }
        dict set result $name [list $pitch $offset]
    }
    set grids $result
    return [dict keys $grids]
}

proc ::sab::grid::lookup {grid} {
    variable grids
    if {[dict size $grids] == 0} {
        error "grid: not initialised, call ::sab::grid::init first"
    }
    if {![dict exists $grids $grid]} {
        error "grid: unknown grid '$grid', expected one of: [dict keys $grids]"
    }
    return [dict get $grids $grid]
}

proc ::sab::grid::phys {grid index} {
    lassign [lookup $grid] pitch offset
    if {![string is entier -strict $index]} {
        error "grid: index on $grid is not an integer: '$index'"
    }
    return [expr {($offset + $index * $pitch) / 1000.0}]
}

proc ::sab::grid::index {grid um} {
    lassign [lookup $grid] pitch offset
    if {![string is double -strict $um]} {
        error "grid: value on $grid is not a number: '$um'"
    }
    set nearest [expr {round(($um * 1000.0 - $offset) / $pitch)}]
    if {abs(($offset + $nearest * $pitch) / 1000.0 - $um) > 1e-6} {
        error "grid: $um um is not on grid $grid\
                (pitch [expr {$pitch / 1000.0}] um,\
                offset [expr {$offset / 1000.0}] um)"
    }
    return $nearest
}

# ----------------------------------------------------------------------------
# Relative placement
# ----------------------------------------------------------------------------

# A placement maps an instance name to {x y w h}.  x and w count placex
# steps (0.48 um).  y and h count mfg steps (the 5 nm manufacturing grid),
# because devices are stacked inside one 26.46 um row and a row pitch is far
# too coarse for that, while any drawn height is a whole number of mfg steps.
#
# The position follows "laygo package", GridLayoutGenerator.relplace, for R0
# (Mt = Mti = identity):
#   xy + ref_xy + (Mt * ref_size + Md * (ref_size + size) - Mti * size) / 2
# so the new instance abuts the reference on the chosen side and is centred
# on it across that side.  A centre that falls on half a step is an error
# rather than rounded, because rounding would skew a differential pair.
proc ::sab::grid::relplace {placement name size args} {
    variable directions

    set ref ""
    set direction right
    set offset {0 0}
    if {[llength $args] % 2 != 0} {
        error "relplace: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -ref       { set ref $value }
            -direction { set direction $value }
            -xy        { set offset $value }
            default {
                error "relplace: unknown option '$option', expected -ref,\
                        -direction or -xy"
            }
        }
    }

    # Argument checks
    if {[dict exists $placement $name]} {
        error "relplace: instance '$name' is already placed"
    }
    if {$direction ni $directions} {
        error "relplace: unknown direction '$direction', expected one of:\
                $directions"
    }
    if {[llength $size] != 2} {
        error "relplace: size of '$name' must be {w h}, got '$size'"
    }
    foreach value $size {
        if {![string is entier -strict $value] || $value <= 0} {
            error "relplace: size of '$name' must be two positive\
                    integers, got '$size'"
        }
    }
    if {[llength $offset] != 2} {
        error "relplace: -xy must be {x y}, got '$offset'"
    }
    foreach value $offset {
        if {![string is entier -strict $value]} {
            error "relplace: -xy must be two integers, got '$offset'"
        }
    }

    # Reference origin and size
    if {$ref eq ""} {
        set ref_box {0 0 0 0}
    } elseif {![dict exists $placement $ref]} {
        error "relplace: unknown reference instance '$ref'"
    } else {
        set ref_box [dict get $placement $ref]
    }
    lassign $ref_box ref_x ref_y ref_w ref_h
    lassign $size width height

    switch -- $direction {
        right  { set md {{1 0} {0 0}} }
        left   { set md {{-1 0} {0 0}} }
        top    { set md {{0 0} {0 1}} }
        bottom { set md {{0 0} {0 -1}} }
    }

    # Position, in doubled units to stay in integers
    set sum_w [expr {$ref_w + $width}]
    set sum_h [expr {$ref_h + $height}]
    set twice_x [expr {$ref_w + [lindex $md 0 0] * $sum_w \
            + [lindex $md 0 1] * $sum_h - $width}]
    set twice_y [expr {$ref_h + [lindex $md 1 0] * $sum_w \
            + [lindex $md 1 1] * $sum_h - $height}]

    # With no reference the instance goes to the origin whatever the
    # direction, as laygo places it for its default direction (right).
    if {$ref eq ""} {
        set twice_x 0
        set twice_y 0
    }
    if {$twice_x % 2 != 0 || $twice_y % 2 != 0} {
        error "relplace: '$name' ($size) centred $direction of '$ref'\
                ($ref_w $ref_h) falls on half a step, make the sizes\
                differ by an even number"
    }

    set x [expr {[lindex $offset 0] + $ref_x + $twice_x / 2}]
    set y [expr {[lindex $offset 1] + $ref_y + $twice_y / 2}]
    dict set placement $name [list $x $y $width $height]
    return $placement
}
