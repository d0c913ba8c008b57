# ============================================================================
# sab_cml_buf_x1.tcl    CML buffer, one tail unit
# ============================================================================

# The default swing is 8 mV over the nominal 300 mV per leg, which covers
# the tail's alpha and keeps 500 mV differential at the sf corner.
proc sab_cml_buf_x1 {template args} {
    set options [::sab::sizing::options {
        tail_ua         800
        nx              1
        swing_v         0.308
        width_um        1.0
        filter_width_um 1.5
        filter_min_ff   600
    } $args]
    dict with options {}

    ::sab::sizing::check_range tail_ua         $tail_ua 400 1200
    ::sab::sizing::check_range nx              $nx 1 1
    ::sab::sizing::check_range swing_v         $swing_v 0.25 0.40
    ::sab::sizing::check_range width_um        $width_um 0.5 2.0
    ::sab::sizing::check_range filter_width_um $filter_width_um 1.0 2.0
    ::sab::sizing::check_range filter_min_ff   $filter_min_ff 100 900

    # Sizes
    set load_ohm   [::sab::sizing::load_ohm $tail_ua $swing_v]
    set series_ohm [expr {[dict get $template tail_series_drop] * 1e6 / $tail_ua}]
    set degen_ohm  [dict get $template degen_ohm]
    set load_l     [::sab::sizing::rppd_length $load_ohm $width_um]
    set series_l   [::sab::sizing::rppd_length $series_ohm $width_um]
    set degen_l    [::sab::sizing::rppd_length $degen_ohm $width_um]
    set filter     [::sab::sizing::filter_resistor $tail_ua [dict get $template filter_drop_max] $filter_width_um]
    set filter_l   [dict get $filter l_um]

    set sites  57
    set width  [expr {$sites * [dict get $template site_width]}]

    ::sab::rails::frame $template $width

    # Placement: pair and tail unit in one row of 15-site columns, loads
    # centred above the pair.  The tail sits 90 steps lower so that its
    # flipped emitter lines up with the pair's.
    set npn [::sab::devices::npn_footprint]
    set placement [dict create]
    set placement [::sab::grid::relplace $placement Q1 $npn -xy {6 1534}]
    set placement [::sab::grid::relplace $placement Q2 $npn -ref Q1 -direction right]
    set placement [::sab::devices::place_tail $placement T $series_l $degen_l -ref Q2 -direction right -xy {0 -90}]
    foreach {load pair} {RL1 Q1 RL2 Q2} {
        set placement [::sab::grid::relplace $placement $load [::sab::devices::rppd_footprint $load_l] \
            -ref $pair -direction top -xy {0 500}]
    }

    set q1  [::sab::devices::npn XQ1 {*}[::sab::devices::anchor $placement Q1 N] N]
    set q2  [::sab::devices::npn XQ2 {*}[::sab::devices::anchor $placement Q2 N] N]
    set rl1 [::sab::devices::rppd XRL1 {*}[::sab::devices::anchor $placement RL1 rppd] $width_um $load_l]
    set rl2 [::sab::devices::rppd XRL2 {*}[::sab::devices::anchor $placement RL2 rppd] $width_um $load_l]
    set tail [::sab::devices::tail_unit $template $placement T $width_um $series_l $degen_l]
    set rs [dict get $tail collector_resistor]
    set x1  [dict get $q1 x]
    set x2  [dict get $q2 x]
    set row [dict get $q1 y]
    set lower [dict get [dict get $tail degeneration] y]

    # Supply filter: rsil from the VCC rail down to the local supply VCCL,
    # a Metal1 strip above the loads, held to VEE by the cmim over the
    # cell.  The rsil stands right of the tail's collector resistor with
    # its poly 0.49 um clear of the tail's pSD, because its salicide block
    # reaches 0.18 um past the poly and must stay 0.31 um from pSD
    # (Rsil.e, EXTB.c), and 0.24 um clear of the inner ring's NWell.
    lassign [dict get [dict get $tail npn] psd] - - - psd_top
    set well_y [expr {[dict get $template site_height] - [dict get $template ntap_rail_offset] \
        - [dict get $template nwell_enclosure] - [dict get $template device_space]}]
    set rf_low  [expr {$psd_top + 0.49 + 0.35 + $filter_l / 2.0}]
    set rf_high [expr {$well_y - 0.35 - $filter_l / 2.0}]
    if {$rf_low > $rf_high} {
        error "sab_cml_buf_x1: a filter rsil $filter_l um long does not fit above the tail"
    }
    set rf_y [expr {($rf_low + $rf_high) / 2.0}]
    set footprint [::sab::devices::rsil_footprint $filter_width_um $filter_l]
    lassign [dict get $placement TRC] - trc_y - trc_h
    set rise [expr {round($rf_y / [::sab::grid::phys mfg 1]) - $trc_y - $trc_h / 2}]
    set placement [::sab::grid::relplace $placement RF $footprint -ref TRC -direction right -xy [list 1 $rise]]
    set rf [::sab::devices::rsil XRF {*}[::sab::devices::anchor $placement RF rppd] $filter_width_um $filter_l]
    set rf_x [dict get $rf x]

    # Upper head straight into the VCC rail
    lassign [dict get $rf top] rf_x1 rf_top_y1 rf_x2 -
    set vcc_top [::sab::rails::rail_y $template vcc_top]
    ::sab::draw::rect m1 $rf_x1 $rf_top_y1 $rf_x2 $vcc_top

    # VCCL strip between the load tops and the rail
    set strip_y [expr {$vcc_top - [dict get $template vcc_rail_width] / 2.0 - 0.3 - 0.4}]
    set drop_x [expr {$rf_x - $filter_width_um / 2.0 - 0.18}]
    set strip_x2 [expr {$drop_x + 0.2}]
    ::sab::draw::rect m1 [expr {$x1 - 0.4}] [expr {$strip_y - 0.4}] $strip_x2 [expr {$strip_y + 0.4}]
    label VCCL c m1

    # Lower head to the strip on Metal2, along the rsil's left edge
    lassign [dict get $rf bottom] - - - rf_bottom_y2
    ::sab::draw::rect m2 [expr {$drop_x - 0.225}] [expr {$rf_bottom_y2 - 0.45}] $rf_x $rf_bottom_y2
    ::sab::draw::rect m2 [expr {$drop_x - 0.225}] [expr {$rf_bottom_y2 - 0.45}] [expr {$drop_x + 0.225}] $strip_y
    ::sab::draw::via1 $drop_x $strip_y

    # Filter capacitor, its VEE strap at the cell's centre and its Metal5
    # plate reached from the strip between the second load and the tail
    set cap [::sab::devices::filter_cap $template $width [expr {$width / 2.0}]]
    ::sab::sizing::filter_capacitor [dict get $cap w] [dict get $cap l] $filter_min_ff
    ::sab::draw::via_stack [expr {($x2 + [dict get [dict get $tail npn] x]) / 2.0}] $strip_y 1 5

    # Loads to VCCL and to the collectors
    ::sab::devices::collector_load $template $q1 $rl1 $strip_y
    ::sab::devices::collector_load $template $q2 $rl2 $strip_y

    # Inputs: base strip carried out past the emitter's Metal2
    foreach {q pin} [list $q1 A $q2 A_N] {
        set x [dict get $q x]
        lassign [dict get $q base] - base_y1 - base_y2
        set pin_x [expr {$x - 4 * [dict get $template m2_pitch]}]
        set base_y [expr {($base_y1 + $base_y2) / 2.0}]
        ::sab::draw::rect m1 [expr {$pin_x - 0.2}] $base_y1 [expr {$x - 0.5}] $base_y2
        ::sab::draw::via1 $pin_x $base_y
        set input_at($pin) [list $pin_x $base_y]
    }

    # Common emitter to the series resistor
    lassign [dict get $q1 emitter] - emitter_y1 e1_x2 emitter_y2
    lassign [dict get $q2 emitter] e2_x1 - - -
    set ce_y [expr {($emitter_y1 + $emitter_y2) / 2.0}]
    ::sab::draw::rect m2 $e1_x2 [expr {$ce_y - 0.5}] $e2_x1 [expr {$ce_y + 0.5}]
    set ce_x [expr {($x1 + $x2) / 2.0}]
    lassign [::sab::devices::center [dict get $rs top]] rs_top_x rs_top_y
    ::sab::draw::wire m2 0.5 $ce_x $ce_y $ce_x $rs_top_y
    ::sab::draw::via2 $ce_x $rs_top_y
    ::sab::draw::via2 $rs_top_x $rs_top_y
    ::sab::draw::wire m3 0.5 $ce_x $rs_top_y $rs_top_x $rs_top_y

    # Ports
    set index 1
    foreach pin {A A_N} {
        lassign $input_at($pin) pin_x pin_y
        ::sab::draw::pin $pin m2 [expr {$pin_x - 0.12}] [expr {$lower - 0.6}] [expr {$pin_x + 0.12}] $pin_y $index input signal
        incr index
    }
    foreach {r pin} [list $rl2 Y $rl1 Y_N] {
        set x [dict get $r x]
        lassign [dict get $r bottom] - - - bottom_y2
        ::sab::draw::pin $pin m2 [expr {$x - 0.12}] [expr {$row + 3.9}] [expr {$x + 0.12}] $bottom_y2 $index output signal
        incr index
    }
    ::sab::rails::supply_pins $template $width $index input
}
