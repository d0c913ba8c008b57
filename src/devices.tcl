# ============================================================================
# devices.tcl    npn13G2, rppd and tail unit placement
# ============================================================================

namespace eval ::sab::devices {
    variable npn_loaded [dict create]
    variable generated_cells [dict create]

    # Terminals are given in um about the device centre, which is the
    # emitter centre, or the midpoint of both emitters for Nx = 2. The
    # PCell's origin is its first emitter, and origin is its offset from
    # that centre.
    variable npn_types {
        1 {
            cell    npn13G2
            sites   15
            origin  0.0
            shape {
                collector {-0.925  1.010 0.925  1.250}
                base      {-0.975 -1.260 0.975 -1.020}
                emitter   {-0.925 -0.785 0.925  0.770}
                activ     {-3.150 -3.130 3.150  3.580}
                psd       {-3.350 -3.330 3.350  3.780}
                core      {-2.650 -2.630 2.650  3.080}
            }
        }
        2 {
            cell    npn13G2_nx2
            sites   19
            origin  -0.925
            shape {
                collector {-1.850  1.020 1.850  1.460}
                base      {-1.900 -1.260 1.900 -1.020}
                emitter   {-1.850 -0.785 1.850  0.770}
                activ     {-4.075 -3.130 4.075  3.580}
                psd       {-4.275 -3.330 4.275  3.780}
                core      {-3.575 -2.630 3.575  3.080}
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

# Rectangle moved to (x, y)
proc ::sab::devices::place_rect {rect x y orient} {
    lassign $rect x1 y1 x2 y2
    if {$orient eq "MX"} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    } elseif {$orient ne "N"} {
        error "devices: orientation '$orient' is not N or MX"
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc ::sab::devices::center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Placement footprints on the grids
# ----------------------------------------------------------------------------

# Footprints are placex sites across by mfg steps up, and as tall as the
# pSD of an npn13G2 or rppd (l + 1.22). Resistor heights are rounded up to
# an even number of steps to keep the centre on the manufacturing grid.
proc ::sab::devices::npn_footprint {{nx 1}} {
    set type [npn_type $nx]
    lassign [dict get $type shape psd] - y1 - y2
    return [list [dict get $type sites] [::sab::grid::index mfg [expr {$y2 - $y1}]]]
}

proc ::sab::devices::npn_type {nx} {
    variable npn_types
    if {![dict exists $npn_types $nx]} {
        error "devices: npn13G2 with Nx = $nx has no terminal map, only Nx = [join [dict keys $npn_types] { or }]"
    }
    return [dict get $npn_types $nx]
}

proc ::sab::devices::rppd_footprint {l} {
    set steps [::sab::grid::index mfg [expr {$l + 1.22}]]
    if {$steps % 2} {
        incr steps
    }
    return [list 3 $steps]
}

# rsil over its salicide block
proc ::sab::devices::rsil_footprint {w l} {
    set sites [expr {int(ceil(($w + 0.36) / [::sab::grid::phys placex 1] - 1e-9))}]
    set steps [::sab::grid::index mfg [expr {$l + 1.06}]]
    if {$steps % 2} {
        incr steps
    }
    return [list $sites $steps]
}

# Emitter or resistor centre
proc ::sab::devices::anchor {placement name kind} {
    if {![dict exists $placement $name]} {
        error "devices: no instance '$name' in the placement"
    }
    lassign [dict get $placement $name] x y w h
    set left   [::sab::grid::phys placex $x]
    set bottom [::sab::grid::phys mfg $y]
    set center_x [expr {$left + $w * [::sab::grid::phys placex 1] / 2.0}]
    lassign [dict get [npn_type 1] shape psd] - psd_y1 - psd_y2
    switch -- $kind {
        N      { set center_y [expr {$bottom - $psd_y1}] }
        MX     { set center_y [expr {$bottom + $psd_y2}] }
        rppd - rsil { set center_y [expr {$bottom + $h * [::sab::grid::phys mfg 1] / 2.0}] }
        default { error "devices: no anchor for kind '$kind'" }
    }
    return [list [expr {round($center_x * 1000) / 1000.0}] [expr {round($center_y * 1000) / 1000.0}]]
}

# ----------------------------------------------------------------------------
# npn13G2 from the PCell GDS, kept read-only
# ----------------------------------------------------------------------------

proc ::sab::devices::load_npn {gds_dir nx} {
    variable npn_loaded
    set cell [dict get [npn_type $nx] cell]
    if {![dict exists $npn_loaded $nx]} {
        set path [file join $gds_dir npn13G2_nx$nx.gds]
        if {![file readable $path]} {
            error "devices: $path is missing; run src/npn_pcell.py first"
        }
        set current [cellname list self]
        gds readonly true
        gds read $path
        load $current
        dict set npn_loaded $nx $cell
    }
    return [dict get $npn_loaded $nx]
}

# npn13G2 at its centre
proc ::sab::devices::npn {name x y {orient N} {nx 1}} {
    set type [npn_type $nx]
    set cell [dict get $type cell]
    set shapes [dict get $type shape]
    set origin_x [expr {$x + [dict get $type origin]}]
    set magic_orient [expr {$orient eq "MX" ? "v" : ""}]
    box [::sab::draw::fmt $origin_x] [::sab::draw::fmt $y] [::sab::draw::fmt $origin_x] [::sab::draw::fmt $y]
    if {$magic_orient eq ""} {
        getcell $cell child 0 0 parent [::sab::draw::fmt $origin_x] [::sab::draw::fmt $y]
    } else {
        getcell $cell $magic_orient child 0 0 parent [::sab::draw::fmt $origin_x] [::sab::draw::fmt $y]
    }
    identify $name
    select clear

    set shape [dict create name $name x $x y $y orient $orient nx $nx]
    dict for {key rect} $shapes {
        dict set shape $key [place_rect $rect $x $y $orient]
    }
    return $shape
}

# ----------------------------------------------------------------------------
# Devices from Magic's generators, placed by their centre
# ----------------------------------------------------------------------------

# A generated cell is made once per device and size and placed with getcell,
# because gencell does not place a device by its centre.
proc ::sab::devices::generated_cell {device args} {
    variable generated_cells
    set key [join [concat $device $args] _]
    if {[dict exists $generated_cells $key]} {
        return [dict get $generated_cells $key]
    }
    set before [cellname list allcells]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device sab_scratch {*}$args
    set made {}
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} {
            lappend made $cell
        }
    }
    if {[llength $made] != 1} {
        error "devices: $device generator made '$made' for $args"
    }
    select cell sab_scratch
    delete
    select clear
    dict set generated_cells $key [lindex $made 0]
    return [lindex $made 0]
}

proc ::sab::devices::place_generated {name cell x y} {
    getcell $cell child 0 0 parent [::sab::draw::fmt $x] [::sab::draw::fmt $y]
    identify $name
    select clear
}

# Vertical rppd at its centre
proc ::sab::devices::rppd {name x y w l} {
    set cell [generated_cell rppd w [format %.3f $w] l [format %.3f $l] bar 0 guard 0]
    place_generated $name $cell $x $y

    # Head pads, 0.86 by 0.37
    set reach [expr {$l / 2.0 + 0.055}]
    set top    [list [expr {$x - 0.43}] [expr {$y + $reach}] [expr {$x + 0.43}] [expr {$y + $reach + 0.37}]]
    set bottom [list [expr {$x - 0.43}] [expr {$y - $reach - 0.37}] [expr {$x + 0.43}] [expr {$y - $reach}]]
    return [dict create name $name x $x y $y w $w l $l cell $cell \
        top $top bottom $bottom \
        extent [list [expr {$x - 0.70}] [expr {$y - $l / 2.0 - 0.61}] [expr {$x + 0.70}] [expr {$y + $l / 2.0 + 0.61}]]]
}

# Vertical rsil at its centre
proc ::sab::devices::rsil {name x y w l} {
    set cell [generated_cell rsil w [format %.3f $w] l [format %.3f $l] bar 0 guard 0]
    place_generated $name $cell $x $y

    # Head pads, 0.29 tall
    set half [expr {$w / 2.0 - 0.07}]
    set reach [expr {$l / 2.0 + 0.055}]
    set top    [list [expr {$x - $half}] [expr {$y + $reach}] [expr {$x + $half}] [expr {$y + $reach + 0.29}]]
    set bottom [list [expr {$x - $half}] [expr {$y - $reach - 0.29}] [expr {$x + $half}] [expr {$y - $reach}]]
    return [dict create name $name x $x y $y w $w l $l cell $cell \
        top $top bottom $bottom \
        extent [list [expr {$x - $w / 2.0 - 0.18}] [expr {$y - $l / 2.0 - 0.53}] \
                     [expr {$x + $w / 2.0 + 0.18}] [expr {$y + $l / 2.0 + 0.53}]]]
}

# The generator draws only the plates. Metal5 reaches 0.60 past the MIM
# (MIM.c) and TopMetal1 stays 0.20 inside it.
proc ::sab::devices::cmim {name x y w l} {
    set cell [generated_cell cap_cmim w [format %.3f $w] l [format %.3f $l]]
    place_generated $name $cell $x $y

    set mim [list [expr {$x - $w / 2.0}] [expr {$y - $l / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]]
    lassign $mim x1 y1 x2 y2
    return [dict create name $name x $x y $y w $w l $l cell $cell mim $mim \
        bottom [list [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]] \
        top    [list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]]]
}

# ----------------------------------------------------------------------------
# Tail unit: npn13G2 biased from VB, degeneration to VEE, collector resistor
# ----------------------------------------------------------------------------

# Tail unit placement
proc ::sab::devices::place_tail {placement prefix collector_l degen_l args} {
    set placement [::sab::grid::relplace $placement ${prefix}Q [npn_footprint] {*}$args]
    set placement [::sab::grid::relplace $placement ${prefix}RC [rppd_footprint $collector_l] \
        -ref ${prefix}Q -direction top -xy {0 590}]
    set placement [::sab::grid::relplace $placement ${prefix}RE [rppd_footprint $degen_l] \
        -ref ${prefix}Q -direction bottom -xy {0 -132}]
    return $placement
}

# Tail npn and degeneration
proc ::sab::devices::tail_device {template placement prefix width_um degen_l} {
    lassign [anchor $placement ${prefix}Q MX] x row
    set q  [npn X${prefix}Q $x $row MX]
    set re [rppd X${prefix}RE {*}[anchor $placement ${prefix}RE rppd] $width_um $degen_l]

    set vb [::sab::rails::rail_y $template vb]

    # Base to VB
    lassign [dict get $q base] b_x1 b_y1 b_x2 b_y2
    set base_y [expr {($b_y1 + $b_y2) / 2.0}]
    set vb_x [expr {$x + 1.9}]
    ::sab::draw::rect m1 [expr {$b_x2 - 0.1}] $b_y1 [expr {$vb_x + 0.2}] $b_y2
    ::sab::draw::via1 $vb_x $base_y
    ::sab::draw::wire m2 0.4 $vb_x $base_y $vb_x $vb
    ::sab::draw::via2 $vb_x $vb

    # Emitter through degeneration to VEE
    lassign [dict get $q emitter] - e_y1 - -
    lassign [center [dict get $re top]] - re_top_y
    ::sab::draw::rect m2 [expr {$x - 0.4}] $re_top_y [expr {$x + 0.4}] [expr {$e_y1 + 0.3}]
    drop_to_vee $template $re

    return [dict create npn $q degeneration $re]
}

# Tail unit with collector resistor
proc ::sab::devices::tail_unit {template placement prefix width_um collector_l degen_l} {
    set unit [tail_device $template $placement $prefix $width_um $degen_l]
    set q [dict get $unit npn]
    set x [dict get $q x]
    set rc [rppd X${prefix}RC {*}[anchor $placement ${prefix}RC rppd] $width_um $collector_l]

    # Collector up the left side
    lassign [dict get $q collector] c_x1 c_y1 c_x2 c_y2
    lassign [center [dict get $rc bottom]] rc_x rc_y
    set side_x [expr {$x - 1.95}]
    ::sab::draw::rect m1 [expr {$side_x - 0.25}] $c_y1 [expr {$c_x1 + 0.1}] $c_y2
    ::sab::draw::rect m1 [expr {$side_x - 0.25}] $c_y1 [expr {$side_x + 0.25}] [expr {$rc_y + 0.15}]
    ::sab::draw::rect m1 [expr {$side_x - 0.25}] [expr {$rc_y - 0.15}] $rc_x [expr {$rc_y + 0.15}]

    # The Metal2 head of an rppd narrower than 0.8 um is under the Metal2
    # area rule (M2.d), so it takes the pad of a 1 um head
    if {$width_um < 0.8} {
        ::sab::draw::rect m2 {*}[dict get $rc bottom]
    }

    return [dict merge $unit [dict create collector_resistor $rc]]
}

# ----------------------------------------------------------------------------
# Shared wiring
# ----------------------------------------------------------------------------

# Collector load to VCC or VCCL
proc ::sab::devices::collector_load {template q r {supply_y ""}} {
    set x [dict get $q x]
    set vcc_top [::sab::rails::rail_y $template vcc_top]
    set reach 0.5
    if {$supply_y ne ""} {
        set vcc_top $supply_y
        set reach 0.4
    }
    lassign [dict get $r top] - top_y1 - top_y2
    lassign [dict get $r bottom] - bottom_y1 - bottom_y2
    lassign [dict get $q collector] - collector_y1 - -
    ::sab::draw::rect m1 [expr {$x - 0.4}] [expr {($top_y1 + $top_y2) / 2.0}] \
        [expr {$x + 0.4}] [expr {$vcc_top + $reach}]
    ::sab::draw::rect m1 [expr {$x - 0.4}] $collector_y1 \
        [expr {$x + 0.4}] [expr {($bottom_y1 + $bottom_y2) / 2.0}]
}

# Resistor bottom to VEE
proc ::sab::devices::drop_to_vee {template r} {
    set x [dict get $r x]
    set vee_bottom [::sab::rails::rail_y $template vee_bottom]
    lassign [center [dict get $r bottom]] - bottom_y
    ::sab::draw::rect m2 [expr {$x - 0.4}] [expr {$vee_bottom - 0.5}] [expr {$x + 0.4}] $bottom_y
    ::sab::draw::rect via1 [expr {$x - 0.3}] [expr {$vee_bottom - 0.4}] [expr {$x + 0.3}] [expr {$vee_bottom + 0.4}]
}

# ----------------------------------------------------------------------------
# Local supply filter
# ----------------------------------------------------------------------------

# The Metal5 plate is the filtered node, reached by the caller's via stack.
# The TopMetal1 plate is strapped to a Metal5 island over the lower VEE rail
# at vee_x.  A cell with two filters gives each its span of x, which
# includes the Metal5 edge space on both sides.
proc ::sab::devices::filter_cap {template width vee_x {name XCF} {span {}}} {
    set height   [dict get $template site_height]
    set m5_edge  [dict get $template m5_edge_space]
    set tm1_edge [dict get $template tm1_edge_space]
    set enclosure [dict get $template mim_enclosure]

    # VEE island and its stack
    set stack_y    [expr {$m5_edge + 0.375}]
    set top_via_y  [expr {$tm1_edge + 0.82}]
    set island_top [expr {$top_via_y + 0.31}]
    ::sab::draw::via_stack $vee_x $stack_y 1 5
    ::sab::draw::rect m5 [expr {$vee_x - 0.4}] $m5_edge [expr {$vee_x + 0.4}] $island_top
    ::sab::draw::top_via $vee_x $top_via_y

    # Capacitor in 0.01 um steps
    set plate_y1 [expr {$island_top + [dict get $template m5_island_space]}]
    if {$span eq ""} {
        set span [list 0 $width]
    }
    lassign $span span_x1 span_x2
    set x1 [expr {$span_x1 + $m5_edge + $enclosure}]
    set x2 [expr {$span_x2 - $m5_edge - $enclosure}]
    set y1 [expr {$plate_y1 + $enclosure}]
    set y2 [expr {$height - $m5_edge - $enclosure}]
    set w [expr {floor(($x2 - $x1) * 100 + 1e-6) / 100.0}]

    # A wider cell centres a 30 um capacitor, the largest that the
    # generator draws.
    if {$w > 30.0} {
        set x1 [expr {round(($x1 + $x2) * 100) / 200.0 - 15.0}]
        set w 30.0
    }
    set l [expr {floor(($y2 - $y1) * 100 + 1e-6) / 100.0}]
    set cap [cmim $name [expr {$x1 + $w / 2.0}] [expr {$y1 + $l / 2.0}] $w $l]

    # TopMetal1 strap to top plate
    lassign [dict get $cap top] - top_y1 - -
    ::sab::draw::rect m6 [expr {$vee_x - 0.82}] $tm1_edge [expr {$vee_x + 0.82}] [expr {$top_y1 + 1.0}]
    return $cap
}

# The rsil's poly must stay 0.49 um from the pSD of the device under it
# (tail), because its salicide block reaches 0.18 um past the poly and must
# stay 0.31 um from pSD (Rsil.e, EXTB.c).  A device that ends further than
# that to the rsil's left does not bound its length.
proc ::sab::devices::supply_filter {template width placement tail ref sizing strip_x1 stack_x min_ff {span {}}} {
    set w [dict get $sizing w_um]
    set l [dict get $sizing l_um]

    # The VCCL strip is 0.8 um wide for the branch current at 1 mA per um,
    # and 0.30 um below the rail.
    set vcc_top [::sab::rails::rail_y $template vcc_top]
    set strip_y [expr {$vcc_top - [dict get $template vcc_rail_width] / 2.0 - 0.7}]
    set strip_top [expr {$strip_y + 0.4}]

    # rsil head at strip top
    set center [expr {$strip_top - 0.305 - $l / 2.0}]
    set footprint [rsil_footprint $w $l]
    lassign [dict get $placement $ref] - ref_y - ref_h
    set rise [expr {round($center / [::sab::grid::phys mfg 1]) - $ref_y - $ref_h / 2}]
    set placement [::sab::grid::relplace $placement RF $footprint -ref $ref -direction right -xy [list 1 $rise]]
    lassign [anchor $placement RF rsil] rf_x rf_y
    lassign [dict get [dict get $tail npn] psd] - - psd_right psd_top
    if {$rf_x - $w / 2.0 < $psd_right + 0.49 && $center - $l / 2.0 - 0.35 < $psd_top + 0.49} {
        error "devices: a filter rsil $l um long does not fit between the tail and VCCL"
    }
    set resistor [rsil XRF $rf_x $rf_y $w $l]
    lassign [dict get $resistor top] - - head_x2 -
    ::sab::draw::rect m1 $strip_x1 [expr {$strip_y - 0.4}] $head_x2 $strip_top
    label VCCL c m1

    # The lower head reaches the VCC jumper through four Via1 cuts, for
    # the branch current at 0.4 mA a cut.
    lassign [dict get $resistor bottom] head_x1 - - head_y2
    set jumper_x [expr {$width - [dict get $template ntap_side_offset] - [dict get $template ntap_width] / 2.0}]
    ::sab::draw::rect m1 $head_x1 [expr {$head_y2 - 0.8}] [expr {$jumper_x + 0.375}] $head_y2
    ::sab::draw::via_stack $jumper_x [expr {$head_y2 - 0.4}] 1 2

    # Capacitor, VEE strap centred
    set vee_x [expr {$width / 2.0}]
    if {$span ne ""} {
        set vee_x [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    set capacitor [filter_cap $template $width $vee_x XCF $span]
    ::sab::sizing::filter_capacitor [dict get $capacitor w] [dict get $capacitor l] $min_ff
    ::sab::draw::via_stack $stack_x $strip_y 1 5

    return [dict create placement $placement strip_y $strip_y resistor $resistor capacitor $capacitor]
}

# ----------------------------------------------------------------------------
# Emitter-follower pair with its sinks and follower branch filter
# ----------------------------------------------------------------------------

# Sink, follower, follower, sink from x_sites on.  The followers stand 90
# steps above the flipped sinks so that all four emitters line up, and
# each follower's filter rppd runs from the upper VCC rail to its
# collector.  names gives the sinks, followers, filter resistors and the
# capacitor; span is the capacitor's share of the cell's x.  The sinks'
# resistors may be narrower than the filter's.
proc ::sab::devices::follower_pair {template width placement x_sites width_um series_l degen_l filter_l \
        min_ff names span {sink_width_um ""}} {
    lassign $names t1_name q1_name q2_name t2_name rf1_name rf2_name cap_name
    if {$sink_width_um eq ""} {
        set sink_width_um $width_um
    }
    set pitch [dict get $template m2_pitch]
    set follower [npn_footprint 2]
    set placement [place_tail $placement $t1_name $series_l $degen_l -xy [list $x_sites 1444]]
    set placement [::sab::grid::relplace $placement $q1_name $follower -ref ${t1_name}Q -direction right -xy {0 90}]
    set placement [::sab::grid::relplace $placement $q2_name $follower -ref $q1_name -direction right]
    set placement [place_tail $placement $t2_name $series_l $degen_l -ref $q2_name -direction right -xy {0 -90}]
    foreach {filter q} [list $rf1_name $q1_name $rf2_name $q2_name] {
        set placement [::sab::grid::relplace $placement $filter [rppd_footprint $filter_l] \
            -ref $q -direction top -xy {0 500}]
    }

    set t1 [tail_unit $template $placement $t1_name $sink_width_um $series_l $degen_l]
    set t2 [tail_unit $template $placement $t2_name $sink_width_um $series_l $degen_l]
    set q1 [npn X$q1_name {*}[anchor $placement $q1_name N] N 2]
    set q2 [npn X$q2_name {*}[anchor $placement $q2_name N] N 2]
    set rf1 [rppd X$rf1_name {*}[anchor $placement $rf1_name rppd] $width_um $filter_l]
    set rf2 [rppd X$rf2_name {*}[anchor $placement $rf2_name rppd] $width_um $filter_l]
    set x1 [dict get $q1 x]
    set x2 [dict get $q2 x]

    # Filter resistors from the upper VCC rail to the collectors
    collector_load $template $q1 $rf1
    collector_load $template $q2 $rf2

    # VCCF strip joining the collectors, and the cmim's Metal5 plate over it
    lassign [dict get $q1 collector] - - - collector_top
    set strip_y [expr {$collector_top + 2.6}]
    ::sab::draw::rect m1 $x1 [expr {$strip_y - 0.4}] $x2 [expr {$strip_y + 0.4}]
    label VCCF c m1
    if {$span eq ""} {
        set vee_x [expr {$width / 2.0}]
    } else {
        set vee_x [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    set capacitor [filter_cap $template $width $vee_x $cap_name $span]
    ::sab::sizing::filter_capacitor [dict get $capacitor w] [dict get $capacitor l] $min_ff
    ::sab::draw::via_stack [expr {($x1 + $x2) / 2.0}] $strip_y 1 5

    # Each emitter to its sink's collector resistor on 0.8 um of Metal2,
    # for the sink current, on the side that faces the sink
    set outputs {}
    foreach {q tail side} [list $q1 $t1 -1 $q2 $t2 1] {
        set x [expr {[dict get $q x] + $side * 3 * $pitch}]
        lassign [dict get $q emitter] - emitter_y1 - emitter_y2
        lassign [center [dict get [dict get $tail collector_resistor] top]] rc_x rc_y
        ::sab::draw::rect m2 [expr {$x - 0.4}] [expr {$emitter_y1 + 0.2}] [expr {$x + 0.4}] [expr {$rc_y + 0.4}]
        ::sab::draw::rect m2 $x [expr {$rc_y - 0.4}] $rc_x [expr {$rc_y + 0.4}]
        lappend outputs [list $x $emitter_y2 $rc_y]
    }

    # Inputs: base strip carried out past the emitter's Metal2, away from
    # the output
    set inputs {}
    foreach {q side} [list $q1 -1 $q2 1] {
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
        lappend inputs [list $pin_x $base_y]
    }

    return [dict create placement $placement sinks [list $t1 $t2] followers [list $q1 $q2] \
        inputs $inputs outputs $outputs capacitor $capacitor]
}
