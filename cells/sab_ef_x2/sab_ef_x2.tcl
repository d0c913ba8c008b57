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
    ::sab::rails::frame $template $width
    ::sab::devices::load_npn $::npn_dir 2

    set block [::sab::devices::follower_pair $template $width [dict create] 6 $width_um \
        $series_l $degen_l $filter_l $filter_min_ff {T1 Q1 Q2 T2 RF1 RF2 XCF} {}]
    set lower [dict get [lindex [dict get $block sinks] 0] degeneration y]
    foreach pin {A A_N} at [dict get $block inputs] {
        set input_at($pin) $at
    }
    foreach pin {Y Y_N} at [dict get $block outputs] {
        set output_at($pin) $at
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
