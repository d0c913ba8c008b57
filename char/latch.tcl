# ============================================================================
# latch.tcl    Clock arcs, hold states and constraints of a latch
# ============================================================================

namespace eval ::sab::char {
    # A data edge while the latch holds moves no tail current, so it heats
    # nothing and the opening may follow it this soon
    variable quiet_gap 1e-9

    # Transition, ns, of the edges that only set a state for a measured
    # one.  The tt clock decks took 13 % less CPU time with 0.5 ns than
    # with 0.13 ns, for the same figures.
    variable setting_slew 0.5

    # Hold states are read this long after the edge that sets them
    variable hold_wait 50e-9

    # Constraint grid, ns, for the data and the clock transition alike.
    # signoff tries each constraint at the first entry of both.
    variable constraint_slews {0.012 0.13}

    # One constraint trial: the latch is opened edge_spacing before the two
    # edges, and Q - Q_N is read trial_late after the later of them ends
    variable trial_late 0.5e-9

    # Setup is met where Q - Q_N crosses zero within push_share over the
    # mean D to Q delay, and hold where no output that should stand moves
    # by more than move_share of its swing.  At tt and 2 fF the closing
    # alone moves a standing output by 30 % of its swing, and signoff's
    # hold trial allows half of it.
    variable push_share 0.1
    variable move_share 0.4

    # Trials a constraint deck
    variable trials_a_deck 32

    # Simulator options of the constraint trials.  With reltol = 1e-3 the
    # tt contours on the constraint grid lay within 0.11 ps of those found
    # with the timing decks' options, at two thirds of the CPU time.
    variable constraint_options ".option noinit noopiter method=gear reltol=1e-3 trtol=1 chgtol=1e-16 abstol=1e-10"
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

proc ::sab::char::rounded {time} {
    expr {round($time * 1e17) / 1e17}
}

# Appends a straight ramp, cut in pieces, to a list of PWL points
proc ::sab::char::ramp {points_name start length from to pieces} {
    upvar $points_name points
    for {set piece 0} {$piece <= $pieces} {incr piece} {
        set share [expr {double($piece) / $pieces}]
        lappend points [rounded [expr {$start + $share * $length}]] [expr {$from + $share * ($to - $from)}]
    }
}

# PWL alter lines of a pair from its true leg's points; the false leg
# mirrors it
proc ::sab::char::pair_alters {sources levels points stop} {
    lassign $sources true_source false_source
    lassign $levels low high
    lappend points [rounded [expr {$stop + 1e-9}]] [lindex $points end]
    set mirrored [lmap {time value} $points {list $time [expr {$low + $high - $value}]}]
    set text ""
    foreach source [list $true_source $false_source] list [list $points [concat {*}$mirrored]] {
        append text "alter @$source\[pwl\] = \[ [join [lmap value $list {format %.15g $value}] { }] \]\n"
    }
    return $text
}

proc ::sab::char::clock_pair {job} {
    lindex [dict get $job spec pairs] 1
}

# PWL alters of the data and the clock pair from their true legs' points,
# and the transient that runs them to stop
proc ::sab::char::latch_transient {job data clock stop} {
    variable longest_step
    set spec [dict get $job spec]
    set data_leg [lindex [dict get $spec pairs] 0 0]
    lassign [clock_pair $job] clock_leg clock_false
    set text [pair_alters {va_t va_f} [dict get $job levels $data_leg] $data $stop]
    append text [pair_alters [list vh_$clock_leg vh_$clock_false] [dict get $job levels $clock_leg] $clock $stop]
    append text "tran 1p [format %.15g $stop] 0 $longest_step\n"
}

# ----------------------------------------------------------------------------
# Clock arcs
# ----------------------------------------------------------------------------

# One transient for a load: for each slew the latch closes, D takes a new
# value and CK opens the latch at that slew, once for each value of D.
# The closing follows each opening once the purpose's window has passed,
# and D follows the closing in the same way, so the three take one busy
# stretch of the transient.  The next opening follows the closing by
# edge_spacing, since the closing moves the tail current from the data
# pair to the hold pair.  D moves at setting_slew, and CK closes at it
# for timing and at the datasheet slew for energy.  The chain starts and
# ends open, with D low.  Returns the control lines and the edges as
# {slew edge start next}, edge being Q's edge on an opening and close or
# quiet for the others.
proc ::sab::char::clock_chain {job load_pf slews purpose} {
    variable edge_spacing
    variable ramp_pieces
    variable setting_slew
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] data_leg
    set clock_leg [lindex [clock_pair $job] 0]
    lassign [dict get $job levels $data_leg] data_low data_high
    lassign [dict get $job levels $clock_leg] clock_low clock_high
    set closing_slew [expr {$purpose eq "timing" ? $setting_slew
            : [lindex $::sab::char::slews [dict get $job point_slew]]}]
    set closing [ramp_length $closing_slew]
    set setting [ramp_length $setting_slew]
    set margin 50e-12

    set at 5e-12
    set data [list 0 $data_low]
    set clock [list 0 $clock_high]
    set edges {}
    foreach slew $slews {
        set length [ramp_length $slew]
        foreach edge {rise fall} level [list $data_high $data_low] {
            set closed $at
            ramp clock $at $closing $clock_high $clock_low 1
            lappend edges [list $slew close [rounded $at]]
            set at [expr {$at + [edge_window $job $purpose $closing_slew $load_pf] + $margin}]
            ramp data $at $setting [expr {$level == $data_high ? $data_low : $data_high}] $level 1
            lappend edges [list $slew quiet [rounded $at]]
            set at [expr {$closed + $edge_spacing}]
            ramp clock $at $length $clock_low $clock_high $ramp_pieces
            lappend edges [list $slew $edge [rounded $at]]
            set at [expr {$at + [edge_window $job $purpose $slew $load_pf] + $margin}]
        }
    }
    set stop [rounded $at]
    set chained {}
    foreach edge $edges next [concat [lrange [lmap edge $edges {lindex $edge 2}] 1 end] $stop] {
        lappend chained [concat $edge [list $next]]
    }

    set text ""
    foreach output [dict get $spec outputs] {
        append text "alter cload_[lindex $output 0] = [expr {$load_pf * 1e-12}]\n"
    }
    append text [latch_transient $job $data $clock $stop]
    list $text $chained
}

# Delay and transition of every output from CK's rising edge, by the same
# measures as timing_deck.  Keys name Q's edge.  points are {slew load}.
proc ::sab::char::clock_deck {job points} {
    variable thresholds
    variable options
    set spec [dict get $job spec]
    set clock_leg [lindex [clock_pair $job] 0]
    lassign [dict get $job levels $clock_leg] low high
    set clock_middle [expr {$low + [lindex $thresholds 1] * ($high - $low)}]

    set text [deck_head $job "clock arcs"]
    append text [trial_sources $job] "$options\n.control\n"
    set keys {}
    dict for {load_pf slews} [by_load $points] {
        lassign [clock_chain $job $load_pf $slews timing] chain_text edges
        append text $chain_text
        dict for {pin entry} [output_edges $spec rise] {
            set pin_rise [lindex $entry 1]
            foreach edge $edges {
                lassign $edge slew_ns trial start next
                if {$trial ni {rise fall}} {
                    continue
                }
                set out_edge [expr {$trial eq "rise" ? $pin_rise : [opposite $pin_rise]}]
                set settled [expr {min($start + [edge_window $job timing $slew_ns $load_pf], $next - 2e-12)}]
                set key "clock [point_key $slew_ns $load_pf] $trial $pin"
                append text [edge_measures $pin $start $settled $clock_leg $clock_middle rise $out_edge $key]
                lappend keys $key 4
            }
        }
        append text "destroy all\n"
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# Charge that VCC and each clock leg deliver over each opening edge, and
# over each closing edge at the least load for the clock legs' fall
proc ::sab::char::clock_energy_deck {job points} {
    variable options
    lassign [clock_pair $job] clock_leg clock_false
    set text [deck_head $job "clock energy"]
    append text [trial_sources $job] "$options\n.control\n"
    set keys {}
    set datasheet [lindex $::sab::char::slews [dict get $job point_slew]]
    dict for {load_pf slews} [by_load $points] {
        lassign [clock_chain $job $load_pf $slews energy] chain_text edges
        append text $chain_text
        foreach edge $edges {
            lassign $edge slew_ns trial start

            # Two closings a slew; the first stands
            set key "clock_energy [point_key $slew_ns $load_pf] $trial"
            if {$trial eq "quiet" || [dict exists $keys $key]} {
                continue
            }
            set end [format %.15g [expr {$start + [edge_window $job energy \
                    [expr {$trial eq "close" ? $datasheet : $slew_ns}] $load_pf]}]]
            set fields {}
            foreach source [list vvcc vh_$clock_leg vh_$clock_false] {
                append text "meas tran total_$source integ i($source) from=[format %.15g $start] to=$end\n"
                append text "meas tran settled_$source find i($source) at=$end\n"
                append text "let charge_$source = -(total_$source - settled_$source * ($end - [format %.15g $start]))\n"
                lappend fields "\$&charge_$source"
            }
            append text "echo \"$key : [join $fields { }]\" >> results.txt\n"
            lappend keys $key 3
        }
        append text "destroy all\n"
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# ----------------------------------------------------------------------------
# Hold states
# ----------------------------------------------------------------------------

# Standing power and Q - Q_N in the four hold states, each reached by the
# clock and data sequence from the open latch: the DC point of a closed
# latch is bistable, so no operating point is taken there.  Keys are
# "hold Q D".
proc ::sab::char::hold_deck {job} {
    variable options
    variable hold_wait
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] data_leg data_false
    lassign [clock_pair $job] clock_leg clock_false
    lassign [dict get $job levels $data_leg] data_low data_high
    lassign [dict get $job levels $clock_leg] clock_low clock_high
    set length [ramp_length [lindex $::sab::char::slews [dict get $job point_slew]]]
    lassign [lmap output [dict get $spec outputs] {lindex $output 0}] plus minus

    set text [deck_head $job "hold states"]
    append text [trial_sources $job] "$options\n.control\n"
    set data [list 0 $data_high]
    set clock [list 0 $clock_high]
    set at 1e-9
    set reads {}
    foreach {source from to stored level} [list \
            clock $clock_high $clock_low 1 1 \
            data  $data_high  $data_low  1 0 \
            clock $clock_low  $clock_high {} {} \
            clock $clock_high $clock_low 0 0 \
            data  $data_low   $data_high 0 1] {
        ramp $source $at $length $from $to 1
        set at [expr {$at + $length + $hold_wait}]
        if {$stored ne ""} {
            lappend reads "hold $stored $level" [rounded $at]
            set at [expr {$at + 1e-9}]
        }
    }
    set stop [rounded $at]
    append text [latch_transient $job $data $clock $stop]
    append text "let standing = -[dict get $job vdd] * i(vvcc)\nlet difference = v($plus) - v($minus)\n"
    set keys {}
    foreach {key time} $reads {
        append text "meas tran held_standing find standing at=[format %.15g $time]\n"
        append text "meas tran held_difference find difference at=[format %.15g $time]\n"
        append text "echo \"$key : \$&held_standing \$&held_difference\" >> results.txt\n"
        lappend keys $key 2
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# Standing power of each hold state, each checked to hold its Q
proc ::sab::char::store_hold {job results} {
    set merged [dict merge {*}$results]
    lassign [lmap output [dict get $job spec outputs] {lindex $output 0}] plus minus
    foreach stored {1 0} {
        set state [expr {$stored ? "true" : "false"}]
        set settled [expr {[dict get $job states $state $plus] - [dict get $job states $state $minus]}]
        foreach level {1 0} {
            lassign [dict get $merged "hold $stored $level"] standing difference
            if {abs($difference - $settled) > $::sab::char::trial_band * abs($settled)} {
                error "[dict get $job cell] at [dict get $job corner] does not hold Q = $stored with D = $level:\
                        Q - Q_N is [format %.4f $difference] V, [format %.4f $settled] V when settled"
            }
            dict set job hold $stored $level $standing
        }
    }
    return $job
}

# ----------------------------------------------------------------------------
# Constraint trials
# ----------------------------------------------------------------------------

# Q - Q_N settled at the value a trial should store: setup stores D's new
# value, hold keeps the old one
proc ::sab::char::wanted_difference {job kind edge} {
    set new [expr {$edge eq "rise"}]
    set stored [expr {$kind eq "setup" ? $new : !$new}]
    set state [expr {$stored ? "true" : "false"}]
    lassign [lmap output [dict get $job spec outputs] {lindex $output 0}] plus minus
    expr {[dict get $job states $state $plus] - [dict get $job states $state $minus]}
}

# One transient of runs {edge data_slew clock_slew time}, ns and s.  In
# each the latch opens with D at its old level, and then D makes its edge
# and CK closes, D's middle following CK's by time.  D is set back and CK
# opens at the datasheet slew, because openings at setting_slew stopped
# ngspice with too small a step at these options, at tt and at ss.  The
# outputs carry the least load of the delay grid, as signoff's constraint
# trials do.  Keys are "trial INDEX" with Q - Q_N where a setup's push-out
# limit falls and at the late read, and how far each output rises and
# falls from its level before the edges.
proc ::sab::char::constraint_deck {job runs} {
    variable constraint_options
    variable quiet_gap
    variable edge_spacing
    variable trial_late
    variable ramp_pieces
    variable push_share
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] data_leg
    lassign [clock_pair $job] clock_leg clock_false
    lassign [dict get $job levels $data_leg] data_low data_high
    lassign [dict get $job levels $clock_leg] clock_low clock_high
    set pins [lmap output [dict get $spec outputs] {lindex $output 0}]
    set setting [ramp_length [lindex $::sab::char::slews [dict get $job point_slew]]]
    set load [lindex [dict get $job grid] 2 0]

    set text [deck_head $job "constraint trials"]
    append text [trial_sources $job] "$constraint_options\n.control\n"
    foreach pin $pins {
        append text "alter cload_$pin = [expr {$load * 1e-12}]\n"
    }

    # The chain starts open, where the DC point is unique
    set level $data_low
    set data [list 0 $level]
    set clock [list 0 $clock_high]
    set open 1
    set at 5e-12
    set reads {}
    foreach run $runs {
        lassign $run edge data_slew clock_slew time
        set old [expr {$edge eq "rise" ? $data_low : $data_high}]
        set new [expr {$edge eq "rise" ? $data_high : $data_low}]
        if {$level != $old} {
            ramp data $at $setting $level $old 1
            set at [expr {$at + $setting + $quiet_gap}]
        }
        if {!$open} {
            ramp clock $at $setting $clock_low $clock_high 1
        }
        set at [expr {$at + $edge_spacing}]
        set open 0

        # Middles of both edges, the earlier edge starting at $at
        set data_length [ramp_length $data_slew]
        set clock_length [ramp_length $clock_slew]
        set earliest [expr {min(-$clock_length / 2.0, $time - $data_length / 2.0)}]
        set clock_middle [expr {$at - $earliest}]
        set data_middle [expr {$clock_middle + $time}]
        ramp clock [expr {$clock_middle - $clock_length / 2.0}] $clock_length $clock_high $clock_low $ramp_pieces
        ramp data [expr {$data_middle - $data_length / 2.0}] $data_length $old $new $ramp_pieces
        set level $new

        # Q - Q_N crosses zero between Q's own rising and falling middles
        set delay [expr {([dict get [timing_table $job [lindex $pins 0] delay rise [list $data_slew] [list $load]] 0 0]
                + [dict get [timing_table $job [lindex $pins 0] delay fall [list $data_slew] [list $load]] 0 0]) * 0.5e-9}]
        set limit [expr {$data_middle + (1 + $push_share) * $delay}]
        set late [expr {max($clock_middle + $clock_length / 2.0, $data_middle + $data_length / 2.0) + $trial_late}]
        lappend reads [rounded $at] [rounded $limit] [rounded $late]
        set at [expr {$late + 10e-12}]
    }
    set stop [rounded $at]
    append text [latch_transient $job $data $clock $stop]
    append text "let difference = v([lindex $pins 0]) - v([lindex $pins 1])\n"
    set keys {}
    foreach {first limit late} $reads index [lsearch -all $runs *] {
        set fields {$&pushed $&late}
        append text "meas tran pushed find difference at=[format %.15g $limit]\n"
        append text "meas tran late find difference at=[format %.15g $late]\n"
        foreach pin $pins {
            append text "meas tran start_$pin find v($pin) at=[format %.15g $first]\n"
            append text "meas tran top_$pin max v($pin) from=[format %.15g $first] to=[format %.15g $late]\n"
            append text "meas tran bottom_$pin min v($pin) from=[format %.15g $first] to=[format %.15g $late]\n"
            append text "let up_$pin = top_$pin - start_$pin\nlet down_$pin = start_$pin - bottom_$pin\n"
            lappend fields "\$&up_$pin" "\$&down_$pin"
        }
        append text "echo \"trial $index : [join $fields { }]\" >> results.txt\n"
        lappend keys "trial $index" [llength $fields]
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# ----------------------------------------------------------------------------
# Swing at a rate
# ----------------------------------------------------------------------------

# Settled differential swing of Q over the last two CK periods of each
# point {rate load}, as swing_deck gives it for a gate.  CK toggles at the
# rate, starting open, and D at half of it, each D edge in the middle of
# a closed phase, so that Q toggles at every opening.  One CK cycle more
# than asked for is run, since Q's period is two of them.  The step is a
# hundredth of the period: at 1 GHz, 10 ps moved the sf swings near
# max_capacitance by 0.03 mV against 2 ps, at half the CPU time.
proc ::sab::char::latch_swing_deck {job points load_text cycles} {
    variable options
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] data_leg data_false
    lassign [clock_pair $job] clock_leg clock_false
    lassign [dict get $job levels $data_leg] data_low data_high
    lassign [dict get $job levels $clock_leg] clock_low clock_high
    lassign [lmap output [dict get $spec outputs] {lindex $output 0}] plus minus
    set cycles [expr {$cycles + 1}]

    set text [deck_head $job swing]
    append text "va_t $data_leg 0 pwl(0 $data_low 1 $data_low)\nva_f $data_false 0 pwl(0 $data_high 1 $data_high)\n"
    append text [held_sources $job] $load_text "$options\n.control\n"
    set keys {}
    foreach point $points index [lsearch -all $points *] {
        lassign $point rate load
        set period [expr {1.0 / $rate}]
        set edge [expr {min(20e-12, $period / 5.0)}]
        set stop [format %.6g [expr {$cycles * $period}]]
        set from [format %.6g [expr {($cycles - 2) * $period}]]
        set step [format %.4g [expr {$period / 100}]]
        if {$load ne ""} {
            foreach pin [list $plus $minus] {
                append text "alter cload_$pin = $load\n"
            }
        }
        set data_cycles [expr {($cycles + 1) / 2}]
        foreach source [list vh_$clock_leg vh_$clock_false va_t va_f] \
                wave [list [toggle $clock_low $clock_high $period $edge $cycles 1] \
                        [toggle $clock_low $clock_high $period $edge $cycles 0] \
                        [toggle $data_low $data_high [expr {2 * $period}] $edge $data_cycles 0 [expr {-$period / 4}]] \
                        [toggle $data_low $data_high [expr {2 * $period}] $edge $data_cycles 1 [expr {-$period / 4}]]] {
            append text "alter @$source\[pwl\] = \[ $wave \]\n"
        }
        append text [swing_run $step $stop $from $plus $minus $index]
        lappend keys "swing $index" 1
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# ----------------------------------------------------------------------------
# Constraint search
# ----------------------------------------------------------------------------

namespace eval ::sab::char {
    # Figures of every trial run, by job work folder and {edge data_slew
    # clock_slew time}, time being D's middle less CK's
    variable trials_run [dict create]
}

# Trial results {late SHARE settle SHARE} of offset lists, one a contour
# {kind edge data_slew clock_slew}.  A setup trial at offset s and a hold
# trial of the same edge at -s are one and the same run, read for the
# other value, so a run is never repeated.  Rising and falling trials
# alternate in each deck, so that few need D set back.  Called inside a
# search's coroutine, which yields the decks' folders.
proc ::sab::char::constraint_trials {job contours offsets} {
    variable trials_a_deck
    variable search_count
    variable trials_run
    set work [dict get $job work]
    set runs {}
    if {[dict exists $trials_run $work]} {
        set runs [dict get $trials_run $work]
    }

    # Runs not made yet
    set missing [dict create rise {} fall {}]
    foreach contour $contours points $offsets {
        lassign $contour kind edge data_slew clock_slew
        foreach point $points {
            set run [list $edge $data_slew $clock_slew [run_time $kind $point]]
            if {![dict exists $runs $run] && $run ni [dict get $missing $edge]} {
                dict lappend missing $edge $run
            }
        }
    }
    set ordered {}
    set rising [dict get $missing rise]
    set falling [dict get $missing fall]
    for {set at 0} {$at < max([llength $rising], [llength $falling])} {incr at} {
        foreach list [list $rising $falling] {
            if {$at < [llength $list]} {
                lappend ordered [lindex $list $at]
            }
        }
    }

    # Decks
    set folders {}
    for {set first 0} {$first < [llength $ordered]} {incr first $trials_a_deck} {
        set folder [file join $work constraints-[incr search_count]]
        lappend folders [write_deck $folder [constraint_deck $job \
                [lrange $ordered $first [expr {$first + $trials_a_deck - 1}]]] [dict get $job init]]
    }
    if {[llength $folders] > 0} {
        foreach result [yield [list run {*}$folders]] first [lsearch -all $folders *] {
            dict for {key values} $result {
                dict set runs [lindex $ordered [expr {$first * $trials_a_deck + [lindex $key 1]}]] $values
            }
        }
        dict set trials_run $work $runs
    }

    lmap contour $contours points $offsets {
        lassign $contour kind edge data_slew clock_slew
        lmap point $points {
            trial_result $job $kind $edge [dict get $runs [list $edge $data_slew $clock_slew \
                    [run_time $kind $point]]]
        }
    }
}

# Time of D's middle after CK's for a contour's offset.  Adding 0.0 turns
# -0.0 into 0.0, so that a setup and a hold at zero share their run.
proc ::sab::char::run_time {kind offset} {
    expr {($kind eq "setup" ? -$offset : $offset) + 0.0}
}

# A run's figures read for a kind: the share of the wanted value late,
# and the settling figure over its allowance.  Setup settles once Q - Q_N
# has crossed zero at the push-out limit, hold while the largest move of
# any output stays within move_share of its swing.
proc ::sab::char::trial_result {job kind edge values} {
    variable move_share
    lassign [lmap output [dict get $job spec outputs] {lindex $output 0}] plus
    set swing [expr {abs([dict get $job states true $plus] - [dict get $job states false $plus])}]
    set wanted [wanted_difference $job $kind $edge]
    lassign $values pushed late
    if {$kind eq "setup"} {
        set settle [expr {1 - $pushed / $wanted}]
    } else {
        set settle [expr {[tcl::mathfunc::max {*}[lrange $values 2 end]] / $swing / $move_share}]
    }
    list late [expr {$late / $wanted}] settle $settle
}

# Setup and hold of each D edge on the constraint grid, at the least load
# of the delay grid.  Both searches start at CK's middle, setup's bracket
# reaching one D to Q delay before it and hold's one CK to Q delay after
# it, both read off the tables.  A hold trial at -s is the setup run at s
# read for the old value, so the shared end is run once.  Returns a dict
# from kind and D's edge to a table by row (D's transition) and column
# (CK's), s.
proc ::sab::char::constraint_search {job} {
    variable constraint_slews
    set load [lindex [dict get $job grid] 2 0]
    set pin [lindex [dict get $job spec outputs] 0 0]
    set contours {}
    set brackets {}
    foreach kind {setup hold} {
        set source [expr {$kind eq "setup" ? "timing" : "clock"}]
        foreach edge {rise fall} {
            foreach data_slew $constraint_slews {
                foreach clock_slew $constraint_slews {
                    set slew [expr {$kind eq "setup" ? $data_slew : $clock_slew}]
                    set delay [tcl::mathfunc::max {*}[lmap output_edge {rise fall} {
                        dict get [timing_table $job $pin delay $output_edge [list $slew] [list $load] $source] 0 0
                    }]]
                    lappend contours [list $kind $edge $data_slew $clock_slew]
                    lappend brackets [list "[dict get $job cell] at [dict get $job corner]: $kind of D $edge\
                            at D $data_slew ns, CK $clock_slew ns" 0.0 [expr {$delay * 1e-9}]]
                }
            }
        }
    }
    set tables [dict create]
    foreach contour $contours result [contour_search [list ::sab::char::constraint_trials $job $contours] $brackets] {
        lassign $contour kind edge data_slew clock_slew
        dict set tables $kind $edge [lsearch -exact -real $constraint_slews $data_slew] \
                [lsearch -exact -real $constraint_slews $clock_slew] [lindex $result 0]
    }
    return $tables
}

# ----------------------------------------------------------------------------
# Clock energy and the clock legs' capacitance
# ----------------------------------------------------------------------------

proc ::sab::char::clock_energy_folders {job} {
    variable energy_slews
    variable energy_loads
    list [write_deck [file join [dict get $job work] clock_energy] \
            [clock_energy_deck $job [grid_points $energy_slews $energy_loads]] [dict get $job init]]
}

# Energy tables of the openings by Q's edge, and the clock legs'
# capacitance at the datasheet slew and the least load, from the opening
# that raises Q and from a closing
proc ::sab::char::store_clock_energy {job results} {
    variable energy_slews
    variable energy_loads
    set merged [dict merge {*}$results]
    set outputs [llength [dict get $job spec outputs]]
    foreach slew $energy_slews row [lsearch -all $energy_slews *] {
        foreach load $energy_loads column [lsearch -all $energy_loads *] {
            foreach edge {rise fall} {
                set charge [lindex [dict get $merged "clock_energy [point_key $slew $load] $edge"] 0]
                dict set job clock_energy $edge $row $column [transition_energy $charge [dict get $job vdd] \
                        [expr {$load * 1e-12}] $outputs]
            }
        }
    }
    set point [point_key [lindex $::sab::char::slews [dict get $job point_slew]] [lindex $::sab::char::loads 0]]
    foreach leg [clock_pair $job] index {1 2} {
        lassign [dict get $job levels $leg] low high
        dict set job capacitance $leg [lmap edge {rise close} {
            expr {abs([lindex [dict get $merged "clock_energy $point $edge"] $index]) / ($high - $low)}
        }]
    }
    return $job
}
