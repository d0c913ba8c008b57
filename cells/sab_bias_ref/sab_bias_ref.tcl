# ============================================================================
# sab_bias_ref.tcl    Tail bias reference with beta helper and bleed
# ============================================================================

# The reference is one tail unit exactly as drawn in the logic cells.  Its
# collector resistor drops about 0.5 V to keep it under 1.5 V collector-
# emitter at -40 C.  The bleed sinks about 0.4 mA from VB, which sets the
# helper's current whatever the number of tails on VB and pulls VB down
# when IREF stops.
proc sab_bias_ref {template args} {
    set options [::sab::sizing::options {
        width_um    1.0
        ref_ohm     626
        helper_ohm  768
        bleed_ohm   2603
    } $args]
    dict with options {}

    ::sab::sizing::check_range width_um   $width_um 0.5 2.0
    ::sab::sizing::check_range ref_ohm    $ref_ohm 400 1000
    ::sab::sizing::check_range helper_ohm $helper_ohm 400 1500
    ::sab::sizing::check_range bleed_ohm  $bleed_ohm 1500 4000

    # Sizes
    set degen_l  [::sab::sizing::rppd_length [dict get $template degen_ohm] $width_um]
    set ref_l    [::sab::sizing::rppd_length $ref_ohm $width_um]
    set helper_l [::sab::sizing::rppd_length $helper_ohm $width_um]
    set bleed_l  [::sab::sizing::rppd_length $bleed_ohm $width_um]

    set sites 47
    set width [expr {$sites * [dict get $template site_width]}]
    ::sab::rails::frame $template $width

    # Placement: reference tail unit and helper in 15-site columns, the
    # helper 90 steps higher so that both emitters line up, the bleed in a
    # column of its own
    set npn [::sab::devices::npn_footprint]
    set placement [dict create]
    set placement [::sab::devices::place_tail $placement R $ref_l $degen_l -xy {6 1444}]
    set placement [::sab::grid::relplace $placement HQ $npn -ref RQ -direction right -xy {0 90}]
    set placement [::sab::grid::relplace $placement HR [::sab::devices::rppd_footprint $helper_l] \
        -ref HQ -direction top -xy {0 352}]
    set placement [::sab::grid::relplace $placement BR [::sab::devices::rppd_footprint $bleed_l] \
        -ref HQ -direction right -xy {1 0}]

    set vb [::sab::rails::rail_y $template vb]

    # Reference tail unit
    set tail [::sab::devices::tail_unit $template $placement R $width_um $ref_l $degen_l]
    set rr [dict get $tail collector_resistor]
    set x_ref [dict get [dict get $tail npn] x]
    set x_iref [expr {$x_ref + 8 * [dict get $template m2_pitch]}]

    # Beta helper and its collector resistor to VCC
    lassign [::sab::devices::anchor $placement HQ N] x_helper row
    set qh [::sab::devices::npn XHQ $x_helper $row N]
    set rh [::sab::devices::rppd XHR {*}[::sab::devices::anchor $placement HR rppd] $width_um $helper_l]
    ::sab::devices::collector_load $template $qh $rh

    # Helper emitter drives VB
    lassign [dict get $qh emitter] - - - emitter_y2
    ::sab::draw::rect m2 [expr {$x_helper - 0.3}] [expr {$emitter_y2 - 0.3}] \
        [expr {$x_helper + 0.3}] [expr {$vb + 0.2}]
    ::sab::draw::via2 $x_helper $vb

    # IREF: helper base and the reference collector resistor's top
    lassign [dict get $qh base] b_x1 b_y1 - b_y2
    set base_y [expr {($b_y1 + $b_y2) / 2.0}]
    ::sab::draw::rect m1 [expr {$x_iref - 0.2}] $b_y1 [expr {$b_x1 + 0.1}] $b_y2
    ::sab::draw::via1 $x_iref $base_y
    lassign [::sab::devices::center [dict get $rr top]] rr_x rr_y
    ::sab::draw::via2 $x_iref $rr_y
    ::sab::draw::via2 $rr_x $rr_y
    ::sab::draw::wire m3 0.5 $rr_x $rr_y $x_iref $rr_y

    # Bleed from VB to VEE
    lassign [::sab::devices::anchor $placement BR rppd] x_bleed bleed_y
    set rb [::sab::devices::rppd XBR $x_bleed $bleed_y $width_um $bleed_l]
    lassign [::sab::devices::center [dict get $rb top]] - rb_top_y
    ::sab::draw::via2 $x_bleed $rb_top_y
    ::sab::draw::wire m3 0.5 $x_bleed $rb_top_y $x_bleed $vb
    ::sab::devices::drop_to_vee $template $rb

    # Ports
    ::sab::draw::pin IREF m2 [expr {$x_iref - 0.12}] $base_y [expr {$x_iref + 0.12}] $rr_y 1 input signal
    ::sab::rails::supply_pins $template $width 2 output
}
