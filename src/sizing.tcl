# ============================================================================
# sizing.tcl    Load resistor and argument range checks
# ============================================================================

namespace eval ::sab::sizing {

    # ------------------------------------------------------------------------
    # rppd model at b = 0, 25 C
    # ------------------------------------------------------------------------
    # The kit's subcircuit widens w by 0.006 um and its r3_cmc card adds the
    # same again, so ngspice reads about 0.45 % below this formula (373.3
    # against 375.0 ohm at w 1, l 1.18).  Sizes are set from this formula and
    # the swing is judged by simulation.
    variable rsh_typ           260.0
    variable rsh_bcs           234.0
    variable rsh_wcs           286.0
    variable width_offset_um   0.006
    variable end_ohm_um        35.0

    # Magic's rppd generator draws lengths and widths in 0.01 um steps, so a
    # length on the 5 nm grid between them would not be drawn as asked
    variable grid_nm           10

    # ------------------------------------------------------------------------
    # Argument ranges
    # ------------------------------------------------------------------------
    variable tail_ua_min       100
    variable tail_ua_max       3200
    variable swing_v_min       0.1
    variable swing_v_max       0.45
    variable width_um_min      0.5
    variable width_um_max      10
    variable length_um_min     0.5
    variable length_um_max     50
}

proc ::sab::sizing::check_range {name value min max} {
    if {![string is double -strict $value]} {
        error "$name must be a number, got '$value'"
    }
    if {$value < $min || $value > $max} {
        error "$name $value is out of range, expected $min to $max"
    }
    return $value
}

proc ::sab::sizing::load_ohm {tail_ua swing_v} {
    variable tail_ua_min
    variable tail_ua_max
    variable swing_v_min
    variable swing_v_max
    check_range tail_ua $tail_ua $tail_ua_min $tail_ua_max
    check_range swing_v $swing_v $swing_v_min $swing_v_max
    return [expr {$swing_v * 1e6 / $tail_ua}]
}

proc ::sab::sizing::sheet_ohm {rsh} {
    variable rsh_typ
    if {$rsh eq ""} {
        return $rsh_typ
    }
    if {![string is double -strict $rsh] || $rsh <= 0} {
        error "rsh must be a positive number, got '$rsh'"
    }
    return $rsh
}

# Each end adds rz = 35e-6 ohm m / w, which is 35 ohm / w in um.
proc ::sab::sizing::rppd_ohm {w_um l_um {rsh ""}} {
    variable width_offset_um
    variable end_ohm_um
    variable width_um_min
    variable width_um_max
    variable length_um_min
    variable length_um_max
    set rsh [sheet_ohm $rsh]
    check_range w_um $w_um $width_um_min $width_um_max
    check_range l_um $l_um $length_um_min $length_um_max
    return [expr {$rsh * $l_um / ($w_um + $width_offset_um)
            + 2.0 * $end_ohm_um / $w_um}]
}

# The length is snapped to the nearest grid step and then checked, so a
# value just outside the range fails instead of being clamped.
proc ::sab::sizing::rppd_length {ohm w_um {rsh ""}} {
    variable width_offset_um
    variable end_ohm_um
    variable grid_nm
    variable width_um_min
    variable width_um_max
    variable length_um_min
    variable length_um_max
    set rsh [sheet_ohm $rsh]
    if {![string is double -strict $ohm] || $ohm <= 0} {
        error "ohm must be a positive number, got '$ohm'"
    }
    check_range w_um $w_um $width_um_min $width_um_max

    set body [expr {$ohm - 2.0 * $end_ohm_um / $w_um}]
    set length [expr {$body * ($w_um + $width_offset_um) / $rsh}]
    set steps [expr {round($length * 1000.0 / $grid_nm)}]
    set snapped [expr {$steps * $grid_nm / 1000.0}]
    if {$snapped < $length_um_min || $snapped > $length_um_max} {
        error [format "rppd length %.4g um for %s ohm at w %s um is out of\
                range, expected %s to %s" $length $ohm $w_um \
                $length_um_min $length_um_max]
    }
    return $snapped
}

# Recipe arguments merged over their defaults; an unknown name is an error
proc ::sab::sizing::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "arguments must be name value pairs, got '$arguments'"
    }
    dict for {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown argument $name, expected one of [lsort [dict keys $defaults]]"
        }
    }
    return [dict merge $defaults $arguments]
}
