# ============================================================================
# rails.tcl    Outline, tap rings, supply rails, jumpers and VB
# ============================================================================

namespace eval ::sab::rails {}

# Cell outline as Magic's abutment box, written as prBoundary
proc ::sab::rails::outline {template width} {
    set height [dict get $template site_height]
    box 0um 0um [::sab::draw::fmt $width] [::sab::draw::fmt $height]
    property FIXED_BBOX [box values]
}

# ----------------------------------------------------------------------------
# Outer ring, ptap1 flush with the outline
# ----------------------------------------------------------------------------

# The VCC rails cross the side segments, so their contacts and Metal1
# stop short of those rails to avoid a VCC to VEE short.
proc ::sab::rails::ptap_ring {template width} {
    set height [dict get $template site_height]
    set ring   [dict get $template ptap_width]
    set gap    [dict get $template ptap_side_gap]
    set low    [expr {[dict get $template vcc_rail_offset] + [dict get $template vcc_rail_width] + $gap}]
    set high   [expr {$height - $low}]
    set inset  0.20

    ::sab::draw::rect psd 0 0 $width $ring
    ::sab::draw::rect psd 0 [expr {$height - $ring}] $width $height
    ::sab::draw::rect psd 0 0 $ring $height
    ::sab::draw::rect psd [expr {$width - $ring}] 0 $width $height

    ::sab::draw::rect psc $inset $inset [expr {$width - $inset}] [expr {$ring - $inset}]
    ::sab::draw::rect psc $inset [expr {$height - $ring + $inset}] \
        [expr {$width - $inset}] [expr {$height - $inset}]

    # Side contacts keep every point of the ring within the kit's latch-up
    # distance of a contact (LU.d1)
    foreach x [list $inset [expr {$width - $ring + $inset}]] {
        ::sab::draw::rect psc $x [expr {$low + $inset}] [expr {$x + $ring - 2 * $inset}] [expr {$high - $inset}]
        ::sab::draw::rect m1 $x $low [expr {$x + $ring - 2 * $inset}] $high
    }
}

# Body of a fill or end cap: ptap1 over the whole outline, no NWell
proc ::sab::rails::ptap_body {template width} {
    set height [dict get $template site_height]
    set inset  0.20
    set ring   [dict get $template ptap_width]
    ::sab::draw::rect psd 0 0 $width $height
    ::sab::draw::rect psc $inset $inset [expr {$width - $inset}] [expr {$ring - $inset}]
    ::sab::draw::rect psc $inset [expr {$height - $ring + $inset}] \
        [expr {$width - $inset}] [expr {$height - $inset}]
}

# ----------------------------------------------------------------------------
# Inner ring, ntap1 in a ring of NWell
# ----------------------------------------------------------------------------

proc ::sab::rails::ntap_ring {template width} {
    set height [dict get $template site_height]
    set ring   [dict get $template ntap_width]
    set side   [dict get $template ntap_side_offset]
    set rail   [dict get $template ntap_rail_offset]
    set well   [dict get $template nwell_enclosure]
    set inset  0.20

    set x1 $side
    set x2 [expr {$width - $side}]
    set y1 $rail
    set y2 [expr {$height - $rail}]

    ::sab::draw::rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] \
        [expr {$x2 + $well}] [expr {$y2 + $well}]
    ::sab::draw::rect nsd $x1 $y1 $x2 $y2
    ::sab::draw::erase_rect nwell [expr {$x1 + $ring + $well}] [expr {$y1 + $ring + $well}] \
        [expr {$x2 - $ring - $well}] [expr {$y2 - $ring - $well}]
    ::sab::draw::erase_rect nsd [expr {$x1 + $ring}] [expr {$y1 + $ring}] \
        [expr {$x2 - $ring}] [expr {$y2 - $ring}]

    ::sab::draw::rect nsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y1 + $ring - $inset}]
    ::sab::draw::rect nsc [expr {$x1 + $inset}] [expr {$y2 - $ring + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]

    # Side segments contacted along their length under a Metal1 strip that
    # joins the two VCC rails (LU.d)
    foreach x [list $x1 [expr {$x2 - $ring}]] {
        ::sab::draw::rect nsc [expr {$x + $inset}] [expr {$y1 + $inset}] \
            [expr {$x + $ring - $inset}] [expr {$y2 - $inset}]
        ::sab::draw::rect m1 [expr {$x + $inset}] $y1 [expr {$x + $ring - $inset}] $y2
    }
}

# ----------------------------------------------------------------------------
# Supply rails and VB
# ----------------------------------------------------------------------------

proc ::sab::rails::supply_rails {template width} {
    set height [dict get $template site_height]
    set vee    [dict get $template vee_rail_width]
    set vcc    [dict get $template vcc_rail_width]
    set offset [dict get $template vcc_rail_offset]

    ::sab::draw::rect m1 0 0 $width $vee
    ::sab::draw::rect m1 0 [expr {$height - $vee}] $width $height
    ::sab::draw::rect m1 0 $offset $width [expr {$offset + $vcc}]
    ::sab::draw::rect m1 0 [expr {$height - $offset - $vcc}] $width [expr {$height - $offset}]
}

proc ::sab::rails::vb_rail {template width} {
    set center [dict get $template vb_center]
    set half   [expr {[dict get $template vb_width] / 2.0}]
    ::sab::draw::rect m3 0 [expr {$center - $half}] $width [expr {$center + $half}]
}

# Rail centre lines, for the recipes
proc ::sab::rails::rail_y {template which} {
    set height [dict get $template site_height]
    set vee    [dict get $template vee_rail_width]
    set vcc    [dict get $template vcc_rail_width]
    set offset [dict get $template vcc_rail_offset]
    switch -- $which {
        vee_bottom { return [expr {$vee / 2.0}] }
        vee_top    { return [expr {$height - $vee / 2.0}] }
        vcc_bottom { return [expr {$offset + $vcc / 2.0}] }
        vcc_top    { return [expr {$height - $offset - $vcc / 2.0}] }
        vb         { return [dict get $template vb_center] }
        default    { error "rails: no rail '$which'" }
    }
}

# ----------------------------------------------------------------------------
# Metal2 jumpers between the top and bottom rails of each supply
# ----------------------------------------------------------------------------

# VEE at the left edge, over the outer ring; VCC at the right, over the
# inner ring.  Both stay clear of a neighbour's jumpers in any flip.
proc ::sab::rails::jumpers {template width} {
    set height [dict get $template site_height]
    set jumper [dict get $template jumper_width]
    set side   [dict get $template ntap_side_offset]
    set ring   [dict get $template ntap_width]
    set edge   0.12

    set vee_bottom [rail_y $template vee_bottom]
    set vee_top    [rail_y $template vee_top]
    set vcc_bottom [rail_y $template vcc_bottom]
    set vcc_top    [rail_y $template vcc_top]

    set x1 $edge
    set x2 [expr {$edge + $jumper}]
    ::sab::draw::rect m2 $x1 [expr {$vee_bottom - 0.5}] $x2 [expr {$vee_top + 0.5}]
    foreach y [list $vee_bottom $vee_top [rail_y $template vb]] {
        ::sab::draw::rect via1 [expr {$x1 + 0.06}] [expr {$y - 0.5}] [expr {$x2 - 0.06}] [expr {$y + 0.5}]
    }

    set center [expr {$width - $side - $ring / 2.0}]
    set x1 [expr {$center - $jumper / 2.0}]
    set x2 [expr {$center + $jumper / 2.0}]
    ::sab::draw::rect m2 $x1 [expr {$vcc_bottom - 0.5}] $x2 [expr {$vcc_top + 0.5}]
    foreach y [list $vcc_bottom $vcc_top] {
        ::sab::draw::rect via1 [expr {$x1 + 0.06}] [expr {$y - 0.5}] [expr {$x2 - 0.06}] [expr {$y + 0.5}]
    }
}

# ----------------------------------------------------------------------------
# Whole frame of a cell with devices
# ----------------------------------------------------------------------------

proc ::sab::rails::frame {template width} {
    outline      $template $width
    ptap_ring    $template $width
    ntap_ring    $template $width
    supply_rails $template $width
    vb_rail      $template $width
    jumpers      $template $width
}

# ----------------------------------------------------------------------------
# Supply and bias ports
# ----------------------------------------------------------------------------

# VB, VCC and VEE labelled on the lower rails, numbered from index on
proc ::sab::rails::supply_pins {template width index vb_direction} {
    set vb     [rail_y $template vb]
    set half   [expr {[dict get $template vb_width] / 2.0}]
    set offset [dict get $template vcc_rail_offset]
    ::sab::draw::pin VB m3 0 [expr {$vb - $half}] $width [expr {$vb + $half}] $index $vb_direction signal
    ::sab::draw::pin VCC m1 0 $offset $width [expr {$offset + [dict get $template vcc_rail_width]}] \
        [incr index] inout power
    ::sab::draw::pin VEE m1 0 0 $width [dict get $template vee_rail_width] [incr index] inout ground
}
