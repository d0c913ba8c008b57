# ============================================================================
# sab_ef_x2.tcl    Emitter-follower output driver, level L2
# ============================================================================

# Each output has its own sink, a whole tail unit by default.  The sink must
# carry the rated load's current under the benches' input edge, or the
# falling follower cuts off, its output lags the input and the two followers'
# currents no longer add up to a flat supply current.  The followers are
# Nx = 2, which keeps 0.35 to 0.5 mA an emitter and so their VBE inside the
# L2 window at tt and ss.
proc sab_ef_x2 {template args} {
    set options [::sab::sizing::options {
        sink_ua     800
        load_ff     50
        width_um    1.0
        filter_min_ff 900
    } $args]
    dict with options {}

    ::sab::sizing::check_range sink_ua       $sink_ua 700 1000
    ::sab::sizing::check_range load_ff       $load_ff 5 100
    ::sab::sizing::check_range width_um      $width_um 0.8 1.2
    ::sab::sizing::check_range filter_min_ff $filter_min_ff 100 950

    # Least sink current: the load slewed over one L1 swing in one edge
    set least_ua [expr {$load_ff * [dict get $template swing_leg] \
            / [dict get $template input_edge_ps] * 1e3}]
    if {$sink_ua < $least_ua} {
        error [format "sink_ua %s is below the %.0f uA that %s fF needs\
                under a %s ps edge" $sink_ua $least_ua $load_ff \
                [dict get $template input_edge_ps]]
    }

    # Sizes.  The sink keeps the tail unit's degeneration drop, so at
    # 800 uA it is an exact replica of the reference.  The follower branch
    # filter is two equal rppd in parallel, one above each follower.
    set degen_ohm  [expr {[dict get $template tail_degen_drop] * 1e6 / $sink_ua}]
    set series_ohm [expr {[dict get $template tail_series_drop] * 1e6 / $sink_ua}]
    set filter_ohm [expr {[dict get $template follower_drop] * 1e6 / $sink_ua}]
    set degen_l    [::sab::sizing::rppd_length $degen_ohm $width_um]
    set series_l   [::sab::sizing::rppd_length $series_ohm $width_um]
    set filter_l   [::sab::sizing::rppd_length $filter_ohm $width_um]

    set sites 80
    set width [expr {$sites * [dict get $template site_width]}]
    set pitch [dict get $template m2_pitch]
    ::sab::rails::frame $template $width
    ::sab::devices::load_npn $::npn_dir 2

    # Placement: sink, follower, follower, sink.  The followers stand 90
    # steps above the flipped sinks so that all four emitters line up.
    set follower [::sab::devices::npn_footprint 2]
    set placement [dict create]
    set placement [::sab::devices::place_tail $placement T1 $series_l $degen_l -xy {6 1444}]
    set placement [::sab::grid::relplace $placement Q1 $follower -ref T1Q -direction right -xy {0 90}]
    set placement [::sab::grid::relplace $placement Q2 $follower -ref Q1 -direction right]
    set placement [::sab::devices::place_tail $placement T2 $series_l $degen_l -ref Q2 -direction right -xy {0 -90}]
    foreach {filter q} {RF1 Q1 RF2 Q2} {
        set placement [::sab::grid::relplace $placement $filter [::sab::devices::rppd_footprint $filter_l] \
            -ref $q -direction top -xy {0 500}]
    }

    set t1 [::sab::devices::tail_unit $template $placement T1 $width_um $series_l $degen_l]
    set t2 [::sab::devices::tail_unit $template $placement T2 $width_um $series_l $degen_l]
    set q1 [::sab::devices::npn XQ1 {*}[::sab::devices::anchor $placement Q1 N] N 2]
    set q2 [::sab::devices::npn XQ2 {*}[::sab::devices::anchor $placement Q2 N] N 2]
    set rf1 [::sab::devices::rppd XRF1 {*}[::sab::devices::anchor $placement RF1 rppd] $width_um $filter_l]
    set rf2 [::sab::devices::rppd XRF2 {*}[::sab::devices::anchor $placement RF2 rppd] $width_um $filter_l]
    set x1 [dict get $q1 x]
    set x2 [dict get $q2 x]
    set row [dict get $q1 y]
    set lower [dict get [dict get $t1 degeneration] y]

    # Filter resistors from the upper VCC rail to the collectors
    ::sab::devices::collector_load $template $q1 $rf1
    ::sab::devices::collector_load $template $q2 $rf2

    # VCCF strip joining the collectors, and the cmim's Metal5 plate over it
    lassign [dict get $q1 collector] - - - collector_top
    set strip_y [expr {$collector_top + 2.6}]
    ::sab::draw::rect m1 $x1 [expr {$strip_y - 0.4}] $x2 [expr {$strip_y + 0.4}]
    label VCCF c m1
    set capacitor [::sab::devices::filter_cap $template $width [expr {$width / 2.0}]]
    ::sab::sizing::filter_capacitor [dict get $capacitor w] [dict get $capacitor l] $filter_min_ff
    ::sab::draw::via_stack [expr {($x1 + $x2) / 2.0}] $strip_y 1 5

    # Each emitter to its sink's collector resistor on 0.8 um of Metal2,
    # for the sink current, on the side that faces the sink
    foreach {q tail side pin} [list $q1 $t1 -1 Y $q2 $t2 1 Y_N] {
        set x [expr {[dict get $q x] + $side * 3 * $pitch}]
        lassign [dict get $q emitter] - emitter_y1 - emitter_y2
        lassign [::sab::devices::center [dict get [dict get $tail collector_resistor] top]] rc_x rc_y
        ::sab::draw::rect m2 [expr {$x - 0.4}] [expr {$emitter_y1 + 0.2}] [expr {$x + 0.4}] [expr {$rc_y + 0.4}]
        ::sab::draw::rect m2 $x [expr {$rc_y - 0.4}] $rc_x [expr {$rc_y + 0.4}]
        set output_at($pin) [list $x $emitter_y2 $rc_y]
    }

    # Inputs: base strip carried out past the emitter's Metal2, away from
    # the output
    foreach {q side pin} [list $q1 -1 A $q2 1 A_N] {
        set x [dict get $q x]
        lassign [dict get $q base] base_x1 base_y1 base_x2 base_y2
        set pin_x [expr {$x + $side * 5 * $pitch}]
        set base_y [expr {($base_y1 + $base_y2) / 2.0}]
        if {$side < 0} {
            ::sab::draw::rect m1 [expr {$pin_x - 0.2}] $base_y1 [expr {$base_x1 + 0.1}] $base_y2
        } else {
            ::sab::draw::rect m1 [expr {$base_x2 - 0.1}] $base_y1 [expr {$pin_x + 0.2}] $base_y2
        }
        ::sab::draw::via1 $pin_x $base_y
        set input_at($pin) [list $pin_x $base_y]
    }

    # Ports
    set index 1
    foreach pin {A A_N} {
        lassign $input_at($pin) pin_x pin_y
        ::sab::draw::pin $pin m2 [expr {$pin_x - 0.12}] [expr {$lower - 0.6}] [expr {$pin_x + 0.12}] $pin_y $index input signal
        incr index
    }
    foreach pin {Y Y_N} {
        lassign $output_at($pin) pin_x pin_y1 pin_y2
        ::sab::draw::pin $pin m2 [expr {$pin_x - 0.12}] $pin_y1 [expr {$pin_x + 0.12}] $pin_y2 $index output signal
        incr index
    }
    ::sab::rails::supply_pins $template $width $index input
}
