# ============================================================================
# sizing.tcl    Load and supply filter sizing, argument range checks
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

    # Magic's rppd and rsil generators draw the body from its half length and
    # half width on the 5 nm grid, so lengths and widths come in 0.01 um steps
    variable grid_nm           10

    # ------------------------------------------------------------------------
    # rsil model at 27 C
    # ------------------------------------------------------------------------
    # The subcircuit widens w by 0.01 um and its r3_cmc card adds its xw of
    # 0.01 um again, so the body sees w + 0.02 um.  The ends (4.5 ohm um each,
    # over the drawn w) keep their value at every corner.  Body and ends both
    # follow tc1 and tc2 from 27 C, the simulator's nominal temperature.
    variable rsil_rsh          {typ 7.0  bcs 6.02  wcs 7.98}
    variable rsil_offset_um    0.02
    variable rsil_end_ohm_um   4.5
    variable rsil_tc1          3100e-6
    variable rsil_tc2          0.3e-6
    variable nominal_temp_c    27.0

    # ------------------------------------------------------------------------
    # cmim model
    # ------------------------------------------------------------------------
    # Corners scale the area term only, the edge term stays at 0.04 fF/um.
    # The temperature coefficient (3.6 ppm/K) is left out.
    variable cmim_area_ff      1.5
    variable cmim_edge_ff      0.04
    variable cmim_scale        {typ 1.0  bcs 0.9   wcs 1.1}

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
    variable temp_c_min        -40
    variable temp_c_max        125
    variable window_v_min      0.01
    variable window_v_max      0.30
    variable cmim_um_min       2
    variable cmim_um_max       30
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

# ----------------------------------------------------------------------------
# Local supply filter
# ----------------------------------------------------------------------------

proc ::sab::sizing::corner_value {table corner} {
    if {![dict exists $table $corner]} {
        error "corner must be one of [join [dict keys $table] {, }], got '$corner'"
    }
    return [dict get $table $corner]
}

proc ::sab::sizing::rsil_temp_factor {temp_c} {
    variable rsil_tc1
    variable rsil_tc2
    variable nominal_temp_c
    variable temp_c_min
    variable temp_c_max
    check_range temp_c $temp_c $temp_c_min $temp_c_max
    set delta [expr {$temp_c - $nominal_temp_c}]
    return [expr {1.0 + $rsil_tc1 * $delta + $rsil_tc2 * $delta * $delta}]
}

proc ::sab::sizing::rsil_ohm {w_um l_um {corner typ} {temp_c 25}} {
    variable rsil_rsh
    variable rsil_offset_um
    variable rsil_end_ohm_um
    variable width_um_min
    variable width_um_max
    variable length_um_min
    variable length_um_max
    set rsh [corner_value $rsil_rsh $corner]
    check_range w_um $w_um $width_um_min $width_um_max
    check_range l_um $l_um $length_um_min $length_um_max
    set factor [rsil_temp_factor $temp_c]
    return [expr {($rsh * $l_um / ($w_um + $rsil_offset_um)
            + 2.0 * $rsil_end_ohm_um / $w_um) * $factor}]
}

# Unsnapped length of an rsil of width w_um that has the given resistance
# at a corner and temperature, the inverse of rsil_ohm
proc ::sab::sizing::rsil_solve {ohm w_um corner temp_c} {
    variable rsil_rsh
    variable rsil_offset_um
    variable rsil_end_ohm_um
    set body [expr {$ohm / [rsil_temp_factor $temp_c]
            - 2.0 * $rsil_end_ohm_um / $w_um}]
    return [expr {$body * ($w_um + $rsil_offset_um)
            / [corner_value $rsil_rsh $corner]}]
}

# Length for a target at typ and 25 C, snapped to the nearest 0.01 um step
proc ::sab::sizing::rsil_length {ohm w_um} {
    variable grid_nm
    variable width_um_min
    variable width_um_max
    variable length_um_min
    variable length_um_max
    if {![string is double -strict $ohm] || $ohm <= 0} {
        error "ohm must be a positive number, got '$ohm'"
    }
    check_range w_um $w_um $width_um_min $width_um_max

    set length [rsil_solve $ohm $w_um typ 25]
    set steps [expr {round($length * 1000.0 / $grid_nm)}]
    set snapped [expr {$steps * $grid_nm / 1000.0}]
    if {$snapped < $length_um_min || $snapped > $length_um_max} {
        error [format "rsil length %.4g um for %s ohm at w %s um is out of\
                range, expected %s to %s" $length $ohm $w_um \
                $length_um_min $length_um_max]
    }
    return $snapped
}

proc ::sab::sizing::check_drop {branch_ua ohm_worst window_v} {
    variable tail_ua_min
    variable tail_ua_max
    variable window_v_min
    variable window_v_max
    check_range branch_ua $branch_ua $tail_ua_min $tail_ua_max
    if {![string is double -strict $ohm_worst] || $ohm_worst <= 0} {
        error "ohm_worst must be a positive number, got '$ohm_worst'"
    }
    check_range window_v $window_v $window_v_min $window_v_max
    set drop [expr {$branch_ua * 1e-6 * $ohm_worst}]
    if {$drop > $window_v} {
        error [format "%s uA through %.3f ohm: drop %.4f V at res_wcs and\
                125 C exceeds the window of %s V" $branch_ua $ohm_worst \
                $drop $window_v]
    }
    return $drop
}

# Longest rsil of width w_um whose drop at res_wcs and 125 C fits the window.
# The solved length is snapped down, and one more step is taken off when
# floating-point rounding leaves the drop just over the window.
proc ::sab::sizing::filter_resistor {branch_ua window_v w_um} {
    variable grid_nm
    variable tail_ua_min
    variable tail_ua_max
    variable window_v_min
    variable window_v_max
    variable width_um_min
    variable width_um_max
    variable length_um_min
    variable length_um_max
    check_range branch_ua $branch_ua $tail_ua_min $tail_ua_max
    check_range window_v $window_v $window_v_min $window_v_max
    check_range w_um $w_um $width_um_min $width_um_max

    set ohm_limit [expr {$window_v / ($branch_ua * 1e-6)}]
    set length [rsil_solve $ohm_limit $w_um wcs 125]
    set step [expr {$grid_nm / 1000.0}]
    set steps [expr {int(floor($length / $step + 1e-6))}]
    set steps_min [expr {int(round($length_um_min / $step))}]
    set steps_max [expr {int(round($length_um_max / $step))}]

    if {$steps < $steps_min} {
        check_drop $branch_ua [rsil_ohm $w_um $length_um_min wcs 125] $window_v
        set steps $steps_min
    }
    if {$steps > $steps_max} {
        set steps $steps_max
    }
    set l_um [expr {$steps * $step}]
    set ohm_worst [rsil_ohm $w_um $l_um wcs 125]
    if {$steps > $steps_min && $branch_ua * 1e-6 * $ohm_worst > $window_v} {
        set l_um [expr {($steps - 1) * $step}]
        set ohm_worst [rsil_ohm $w_um $l_um wcs 125]
    }
    set drop [check_drop $branch_ua $ohm_worst $window_v]

    return [dict create w_um $w_um l_um $l_um \
            ohm_typ [rsil_ohm $w_um $l_um typ 25] ohm_worst $ohm_worst \
            drop_v $drop]
}

# Area times 1.5 fF/um2 (scaled by the corner) plus 0.04 fF/um of perimeter
proc ::sab::sizing::cmim_ff {w_um l_um {corner typ}} {
    variable cmim_area_ff
    variable cmim_edge_ff
    variable cmim_scale
    variable cmim_um_min
    variable cmim_um_max
    set scale [corner_value $cmim_scale $corner]
    check_range w_um $w_um $cmim_um_min $cmim_um_max
    check_range l_um $l_um $cmim_um_min $cmim_um_max
    return [expr {$scale * $cmim_area_ff * $w_um * $l_um
            + $cmim_edge_ff * 2.0 * ($w_um + $l_um)}]
}

# Judged at cap_bcs, 0.9 of the typical area capacitance
proc ::sab::sizing::filter_capacitor {w_um l_um min_ff} {
    set ff_typ [cmim_ff $w_um $l_um typ]
    set ff_design [cmim_ff $w_um $l_um bcs]
    if {![string is double -strict $min_ff] || $min_ff <= 0} {
        error "min_ff must be a positive number, got '$min_ff'"
    }
    if {$ff_design < $min_ff} {
        error [format "cmim %s by %s um holds %.2f fF at cap_bcs, below\
                the %s fF asked" $w_um $l_um $ff_design $min_ff]
    }
    return [dict create w_um $w_um l_um $l_um ff_typ $ff_typ \
            ff_design $ff_design]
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
