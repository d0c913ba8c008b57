# ============================================================================
# sab_bias_ref.tcl    Tail bias reference with cascode, beta helper and bleed
# ============================================================================

# The reference is one tail unit without its series collector resistor,
# because the cascode above it already holds it near one VBE and a resistor
# there would saturate it.  The bleed sinks about 0.4 mA from VB, which sets
# the helper's current whatever the number of tails on VB and pulls VB down
# when IREF stops.
proc sab_bias_ref {template args} {
    set options [::sab::sizing::options {
        width_um    1.0
        helper_ohm  768
        bleed_ohm   2603
    } $args]
    dict with options {}

    # The ranges hold every combination inside the 46-site frame.  The width
    # must match the logic cells' resistors, or the reference is no longer a
    # replica of their tail unit.
    ::sab::sizing::check_range width_um   $width_um 0.8 1.2
    ::sab::sizing::check_range helper_ohm $helper_ohm 400 1000
    ::sab::sizing::check_range bleed_ohm  $bleed_ohm 1500 2750

    # Sizes
    set degen_l  [::sab::sizing::rppd_length [dict get $template degen_ohm] $width_um]
    set helper_l [::sab::sizing::rppd_length $helper_ohm $width_um]
    set bleed_l  [::sab::sizing::rppd_length $bleed_ohm $width_um]

    set sites 46
    set width [expr {$sites * [dict get $template site_width]}]
    ::sab::rails::frame $template $width

    # Placement: reference and cascode stacked in one 15-site column, the
    # helper in the next one 90 steps higher so that its emitter lines up
    # with the flipped reference's, the bleed in a column of its own
    set npn [::sab::devices::npn_footprint]
    set placement [dict create]
    set placement [::sab::grid::relplace $placement RQ $npn -xy {6 1444}]
    set placement [::sab::grid::relplace $placement RRE [::sab::devices::rppd_footprint $degen_l] \
        -ref RQ -direction bottom -xy {0 -132}]
    set placement [::sab::grid::relplace $placement CQ $npn -ref RQ -direction top -xy {0 100}]
    set placement [::sab::grid::relplace $placement HQ $npn -ref RQ -direction right -xy {0 90}]
    set placement [::sab::grid::relplace $placement HR [::sab::devices::rppd_footprint $helper_l] \
        -ref HQ -direction top -xy {0 352}]
    set placement [::sab::grid::relplace $placement BR [::sab::devices::rppd_footprint $bleed_l] \
        -ref HQ -direction right -xy {1 0}]

    set vb [::sab::rails::rail_y $template vb]

    # Reference, the tail device of a logic cell's unit
    set reference [::sab::devices::tail_device $template $placement R $width_um $degen_l]
    set qr [dict get $reference npn]
    set x_ref [dict get $qr x]
    set x_iref [expr {$x_ref + 8 * [dict get $template m2_pitch]}]

    # Cascode, collector and base joined on Metal1 at its right side
    lassign [::sab::devices::anchor $placement CQ N] x_cascode cascode_y
    set qc [::sab::devices::npn XCQ $x_cascode $cascode_y N]
    lassign [dict get $qc base] - cb_y1 - cb_y2
    lassign [dict get $qc collector] - - - cc_y2
    ::sab::draw::rect m1 [expr {$x_cascode + 0.8}] $cb_y1 [expr {$x_cascode + 1.6}] $cc_y2

    # Reference collector up the left side to the cascode's emitter.  The
    # strip enters the emitter's Metal1 between the base and collector pins.
    lassign [dict get $qr collector] c_x1 c_y1 - c_y2
    set side_x [expr {$x_ref - 1.95}]
    ::sab::draw::rect m1 [expr {$side_x - 0.25}] $c_y1 [expr {$c_x1 + 0.1}] $c_y2
    ::sab::draw::rect m1 [expr {$side_x - 0.25}] $c_y1 [expr {$side_x + 0.25}] [expr {$cascode_y + 0.3}]
    ::sab::draw::rect m1 [expr {$side_x - 0.25}] [expr {$cascode_y - 0.3}] $x_cascode [expr {$cascode_y + 0.3}]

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

    # IREF: helper base and cascode base on one Metal2 line
    lassign [dict get $qh base] hb_x1 hb_y1 - hb_y2
    set helper_base_y [expr {($hb_y1 + $hb_y2) / 2.0}]
    ::sab::draw::rect m1 [expr {$x_iref - 0.2}] $hb_y1 [expr {$hb_x1 + 0.1}] $hb_y2
    ::sab::draw::via1 $x_iref $helper_base_y
    set cascode_base_y [expr {($cb_y1 + $cb_y2) / 2.0}]
    ::sab::draw::rect m1 [expr {$x_cascode + 1.5}] $cb_y1 [expr {$x_iref + 0.2}] $cb_y2
    ::sab::draw::via1 $x_iref $cascode_base_y

    # Bleed from VB to VEE
    lassign [::sab::devices::anchor $placement BR rppd] x_bleed bleed_y
    set rb [::sab::devices::rppd XBR $x_bleed $bleed_y $width_um $bleed_l]
    lassign [::sab::devices::center [dict get $rb top]] - rb_top_y
    ::sab::draw::via2 $x_bleed $rb_top_y
    ::sab::draw::wire m3 0.5 $x_bleed $rb_top_y $x_bleed $vb
    ::sab::devices::drop_to_vee $template $rb

    # Ports
    ::sab::draw::pin IREF m2 [expr {$x_iref - 0.12}] $helper_base_y [expr {$x_iref + 0.12}] $cascode_base_y \
        1 input signal
    ::sab::rails::supply_pins $template $width 2 output
}
