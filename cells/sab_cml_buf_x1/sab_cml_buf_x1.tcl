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
        filter_min_ff   700
    } $args]
    dict with options {}

    # The filter rsil's length sets the least tail current, and the cell's
    # width the widest resistors
    ::sab::sizing::check_range tail_ua         $tail_ua 780 1200
    ::sab::sizing::check_range nx              $nx 1 1
    ::sab::sizing::check_range swing_v         $swing_v 0.25 0.40
    ::sab::sizing::check_range width_um        $width_um 0.8 1.2
    ::sab::sizing::check_range filter_width_um $filter_width_um 1.0 1.5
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

    # Supply filter right of the tail, its cmim reached from the VCCL strip
    # between the second load and the tail
    set filter [::sab::devices::supply_filter $template $width $placement $tail TRC $filter \
        [expr {$x1 - 0.4}] [expr {($x2 + [dict get [dict get $tail npn] x]) / 2.0}] $filter_min_ff]
    set placement [dict get $filter placement]
    set strip_y [dict get $filter strip_y]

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
