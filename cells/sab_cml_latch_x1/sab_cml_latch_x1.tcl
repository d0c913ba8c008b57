# ============================================================================
# sab_cml_latch_x1.tcl    CML D latch, transparent while CK is high
# ============================================================================

# The clock reaches the clock pair through two followers, so the clock
# pair sits one VBE below the data and hold pairs.  The two-level tail has
# no series collector resistor, and its collector-emitter voltage is what
# is left of the supply under two VBE, so every VBE above it is kept low:
# the clock pair and the followers are Nx = 2, and the followers' sinks
# carry well under a tail unit's current.  That keeps 0.33 V or more at
# 2.375 V and -40 C at every corner.
proc sab_cml_latch_x1 {template args} {
    set options [::sab::sizing::options {
        tail_ua         800
        nx              1
        swing_v         0.308
        width_um        1.0
        filter_width_um 1.5
        filter_min_ff   700
        follower_min_ff 700
        sink_ua         340
        sink_width_um   0.5
    } $args]
    dict with options {}

    ::sab::sizing::check_range tail_ua         $tail_ua 780 1200
    ::sab::sizing::check_range nx              $nx 1 1
    ::sab::sizing::check_range swing_v         $swing_v 0.25 0.40
    ::sab::sizing::check_range width_um        $width_um 0.8 1.2
    ::sab::sizing::check_range filter_width_um $filter_width_um 1.0 1.5
    ::sab::sizing::check_range filter_min_ff   $filter_min_ff 100 1000
    ::sab::sizing::check_range follower_min_ff $follower_min_ff 100 1000
    ::sab::sizing::check_range sink_ua         $sink_ua 300 400
    ::sab::sizing::check_range sink_width_um   $sink_width_um 0.5 0.6

    # Sizes.  A sink on VB below a tail unit's current keeps the tail
    # unit's degeneration drop plus the VBE that the lower current saves
    # (kT/q at 25 C), and its series resistor drops the same 0.3 V.  The
    # follower branch filter is one rppd a follower, as in sab_ef_x2.
    set tail_unit_ua [dict get $template tail_ua]
    set sink_drop  [expr {[dict get $template tail_degen_drop] + 0.0257 * log(double($tail_unit_ua) / $sink_ua)}]
    set load_ohm   [::sab::sizing::load_ohm $tail_ua $swing_v]
    set series_ohm [expr {[dict get $template tail_series_drop] * 1e6 / $sink_ua}]
    set sink_ohm   [expr {$sink_drop * 1e6 / $sink_ua}]
    set degen_ohm  [dict get $template degen_ohm]
    set follower_ohm [expr {[dict get $template follower_drop] * 1e6 / $tail_unit_ua}]
    set load_l     [::sab::sizing::rppd_length $load_ohm $width_um]
    set series_l   [::sab::sizing::rppd_length $series_ohm $sink_width_um]
    set sink_l     [::sab::sizing::rppd_length $sink_ohm $sink_width_um]
    set degen_l    [::sab::sizing::rppd_length $degen_ohm $width_um]
    set follower_l [::sab::sizing::rppd_length $follower_ohm $width_um]
    set filter     [::sab::sizing::filter_resistor $tail_ua [dict get $template filter_drop_max] $filter_width_um]

    set sites  199
    set site   [dict get $template site_width]
    set width  [expr {$sites * $site}]
    set pitch  [dict get $template m2_pitch]
    ::sab::rails::frame $template $width
    ::sab::devices::load_npn $::npn_dir 2

    # ------------------------------------------------------------------------
    # Clock followers, left, under a capacitor of their own
    # ------------------------------------------------------------------------
    set split [expr {80 * $site}]
    set block [::sab::devices::follower_pair $template $width [dict create] 6 $width_um \
        $series_l $sink_l $follower_l $follower_min_ff {TE1 QE1 QE2 TE2 RG1 RG2 XCG} [list 0 $split] \
        $sink_width_um]
    set placement [dict get $block placement]
    lassign [dict get $block followers] qe1 qe2
    set lower [dict get [lindex [dict get $block sinks] 0] degeneration y]

    # ------------------------------------------------------------------------
    # Core: data pair, clock pair around the tail, hold pair
    # ------------------------------------------------------------------------
    set npn  [::sab::devices::npn_footprint]
    set npn2 [::sab::devices::npn_footprint 2]
    set placement [::sab::grid::relplace $placement Q1 $npn -ref TE2Q -direction right -xy {0 90}]
    set placement [::sab::grid::relplace $placement Q2 $npn -ref Q1 -direction right]
    set placement [::sab::grid::relplace $placement Q5 $npn2 -ref Q2 -direction right]
    set placement [::sab::grid::relplace $placement TQ $npn -ref Q5 -direction right -xy {0 -90}]
    set placement [::sab::grid::relplace $placement TRE [::sab::devices::rppd_footprint $degen_l] \
        -ref TQ -direction bottom -xy {0 -132}]
    set placement [::sab::grid::relplace $placement Q6 $npn2 -ref TQ -direction right -xy {0 90}]
    set placement [::sab::grid::relplace $placement Q3 $npn -ref Q6 -direction right]
    set placement [::sab::grid::relplace $placement Q4 $npn -ref Q3 -direction right]
    foreach {load pair} {RL1 Q1 RL2 Q2} {
        set placement [::sab::grid::relplace $placement $load [::sab::devices::rppd_footprint $load_l] \
            -ref $pair -direction top -xy {0 500}]
    }

    foreach name {Q1 Q2 Q3 Q4} {
        set q($name) [::sab::devices::npn X$name {*}[::sab::devices::anchor $placement $name N] N]
    }
    foreach name {Q5 Q6} {
        set q($name) [::sab::devices::npn X$name {*}[::sab::devices::anchor $placement $name N] N 2]
    }
    set tail [::sab::devices::tail_device $template $placement T $width_um $degen_l]
    set rl1 [::sab::devices::rppd XRL1 {*}[::sab::devices::anchor $placement RL1 rppd] $width_um $load_l]
    set rl2 [::sab::devices::rppd XRL2 {*}[::sab::devices::anchor $placement RL2 rppd] $width_um $load_l]
    foreach name {Q1 Q2 Q3 Q4 Q5 Q6} {
        set x($name) [dict get $q($name) x]
    }
    set tq [dict get $tail npn]
    set x(T) [dict get $tq x]
    set row [dict get $q(Q1) y]

    # Load branch filter right of the hold pair, its capacitor over the core
    set filter [::sab::devices::supply_filter $template $width $placement [dict create npn $q(Q4)] Q4 \
        $filter [expr {$x(Q1) - 0.4}] $x(T) $filter_min_ff [list $split $width]]
    set placement [dict get $filter placement]
    set strip_y [dict get $filter strip_y]
    ::sab::devices::collector_load $template $q(Q1) $rl1 $strip_y
    ::sab::devices::collector_load $template $q(Q2) $rl2 $strip_y

    # ------------------------------------------------------------------------
    # Common emitters
    # ------------------------------------------------------------------------
    # Each upper pair's emitters on a Metal2 bar, carried up beside its clock
    # device to Metal1 at the clock device's collector
    lassign [dict get $q(Q1) emitter] - emitter_y1 - emitter_y2
    set ce_y [expr {round(($emitter_y1 + $emitter_y2) * 50) / 100.0}]
    lassign [dict get $q(Q5) collector] - collector_y1 - collector_y2
    set collector_y [expr {($collector_y1 + $collector_y2) / 2.0}]
    foreach {left right clock side} [list Q1 Q2 Q5 -1 Q4 Q3 Q6 1] {
        set end [expr {$x($clock) + $side * 3.0}]
        lassign [dict get $q($left) emitter] e1_x1 - e1_x2 -
        if {$side < 0} {
            ::sab::draw::rect m2 $e1_x2 [expr {$ce_y - 0.5}] [expr {$end + 0.2}] [expr {$ce_y + 0.5}]
        } else {
            ::sab::draw::rect m2 [expr {$end - 0.2}] [expr {$ce_y - 0.5}] $e1_x1 [expr {$ce_y + 0.5}]
        }
        ::sab::draw::rect m2 [expr {$end - 0.2}] $ce_y [expr {$end + 0.2}] $collector_y
        ::sab::draw::via1 $end $collector_y
        ::sab::draw::rect m1 $end $collector_y1 $x($clock) $collector_y2
    }

    # Clock pair emitters on Metal3 across the tail, down to its collector
    # on its left
    ::sab::draw::via2 $x(Q5) $ce_y
    ::sab::draw::via2 $x(Q6) $ce_y
    ::sab::draw::wire m3 0.4 $x(Q5) $ce_y $x(Q6) $ce_y
    lassign [dict get $tq collector] tc_x1 tc_y1 - tc_y2
    set tail_y [expr {($tc_y1 + $tc_y2) / 2.0}]
    set tail_x [expr {$x(T) - 1.6}]
    ::sab::draw::via2 $tail_x $ce_y
    ::sab::draw::wire m2 0.4 $tail_x $ce_y $tail_x $tail_y
    ::sab::draw::via1 $tail_x $tail_y
    ::sab::draw::rect m1 [expr {$tail_x - 0.2}] $tc_y1 [expr {$tc_x1 + 0.1}] $tc_y2

    # ------------------------------------------------------------------------
    # Outputs and the hold pair's collectors
    # ------------------------------------------------------------------------
    set track(Q_N) [expr {$row + 4.6}]
    set track(Q)   [expr {$row + 5.6}]
    foreach {name net} {Q1 Q_N Q3 Q_N Q2 Q Q4 Q} {
        lassign [dict get $q($name) collector] - c_y1 - -
        if {$name in {Q3 Q4}} {
            ::sab::draw::rect m1 [expr {$x($name) - 0.4}] $c_y1 [expr {$x($name) + 0.4}] [expr {$track($net) + 0.375}]
        }
        ::sab::draw::via_stack $x($name) $track($net) 1 3
    }

    # Clock, Q and Q_N carried to the bases under the row on Metal3, each
    # rising to its base on Metal2 beside the device
    set low(ckl)   [expr {$lower - 0.4}]
    set low(ckl_n) [expr {$lower + 0.44}]
    set low(Q)     [expr {$lower + 1.28}]
    set low(Q_N)   [expr {$lower + 2.12}]
    set drop(Q)    [expr {$x(Q4) + 2.6}]
    set drop(Q_N)  [expr {$x(Q4) + 3.44}]
    ::sab::draw::wire m3 0.4 $x(Q1) $track(Q_N) $drop(Q_N) $track(Q_N)
    ::sab::draw::wire m3 0.4 $x(Q2) $track(Q) $drop(Q) $track(Q)
    foreach net {Q Q_N} {
        ::sab::draw::via2 $drop($net) $track($net)
        ::sab::draw::wire m2 0.4 $drop($net) $track($net) $drop($net) $low($net)
        ::sab::draw::via2 $drop($net) $low($net)
    }
    foreach {follower net} [list $qe1 ckl $qe2 ckl_n] {
        set fx [dict get $follower x]
        lassign [dict get $follower emitter] - f_y1 - -
        ::sab::draw::wire m2 0.4 $fx $low($net) $fx [expr {$f_y1 + 0.2}]
        ::sab::draw::via2 $fx $low($net)
        set from($net) $fx
    }
    set from(Q) $drop(Q)
    set from(Q_N) $drop(Q_N)
    foreach {name net side} {Q5 ckl -1 Q6 ckl_n 1 Q3 Q -1 Q4 Q_N -1} {
        set reach [expr {$name in {Q5 Q6} ? 2.2 : 4 * $pitch}]
        set bx [expr {$x($name) + $side * $reach}]
        lassign [dict get $q($name) base] b_x1 b_y1 b_x2 b_y2
        set base_y [expr {($b_y1 + $b_y2) / 2.0}]
        ::sab::draw::wire m3 0.4 $from($net) $low($net) $bx $low($net)
        ::sab::draw::via2 $bx $low($net)
        ::sab::draw::wire m2 0.4 $bx $low($net) $bx $base_y
        ::sab::draw::via1 $bx $base_y
        if {$side < 0} {
            ::sab::draw::rect m1 [expr {$bx - 0.2}] $b_y1 [expr {$b_x1 + 0.1}] $b_y2
        } else {
            ::sab::draw::rect m1 [expr {$b_x2 - 0.1}] $b_y1 [expr {$bx + 0.2}] $b_y2
        }
    }

    # Data inputs: base strip carried out past the emitter's Metal2
    foreach {name pin} {Q1 D Q2 D_N} {
        lassign [dict get $q($name) base] - base_y1 - base_y2
        set pin_x [expr {$x($name) - 4 * $pitch}]
        set base_y [expr {($base_y1 + $base_y2) / 2.0}]
        ::sab::draw::rect m1 [expr {$pin_x - 0.2}] $base_y1 [expr {$x($name) - 0.5}] $base_y2
        ::sab::draw::via1 $pin_x $base_y
        set input_at($pin) [list $pin_x $base_y]
    }
    foreach pin {CK CK_N} at [dict get $block inputs] {
        set input_at($pin) $at
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    set index 1
    foreach pin {D D_N CK CK_N} {
        lassign $input_at($pin) pin_x pin_y
        ::sab::draw::pin $pin m2 [expr {$pin_x - 0.12}] [expr {$lower - 0.6}] [expr {$pin_x + 0.12}] $pin_y $index input signal
        incr index
    }
    foreach {r pin} [list $rl2 Q $rl1 Q_N] {
        set rx [dict get $r x]
        lassign [dict get $r bottom] - - - bottom_y2
        ::sab::draw::pin $pin m2 [expr {$rx - 0.12}] [expr {$row + 3.9}] [expr {$rx + 0.12}] $bottom_y2 $index output signal
        incr index
    }
    ::sab::rails::supply_pins $template $width $index input
}
