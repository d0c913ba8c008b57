# ============================================================================
# search.tcl    Largest value that still meets a floor
# ============================================================================

namespace eval ::sab::char {}

# Figures of a list of points, each a finite number
proc ::sab::char::evaluated {evaluate points} {
    set figures [{*}$evaluate $points]
    if {[llength $figures] != [llength $points]} {
        error "evaluation gave [llength $figures] figures for [llength $points] points"
    }
    foreach figure $figures {
        if {![string is double -strict $figure] || $figure != $figure} {
            error "evaluation gave '$figure', which is no number"
        }
    }
    return $figures
}

# Rounds of count points between a passing and a missing point.  The
# points stand a sixteenth of the bracket apart around the crossing that a
# straight line through the two ends' figures gives, so a smooth figure's
# bracket shrinks about eightfold a round; a point outside the bracket is
# moved in.  Returns the largest point seen to meet the floor below the
# least point seen to miss it.
proc ::sab::char::narrow {evaluate floor pass at_pass miss at_miss rounds count} {
    for {set round 0} {$round < $rounds} {incr round} {
        set width [expr {$miss - $pass}]
        set guess [expr {$pass + $width * ($at_pass - $floor) / ($at_pass - $at_miss)}]
        set edge [expr {$width / (2.0 * ($count + 1))}]
        set points {}
        for {set index 0} {$index < $count} {incr index} {
            set point [expr {$guess + $width * ($index - ($count - 1) / 2.0) / 16.0}]
            lappend points [expr {min(max($point, $pass + $edge), $miss - $edge)}]
        }
        set figures [evaluated $evaluate $points]
        foreach point $points figure $figures {
            if {$figure < $floor && $point < $miss} {
                set miss $point
                set at_miss $figure
            }
        }
        foreach point $points figure $figures {
            if {$figure >= $floor && $point < $miss && $point > $pass} {
                set pass $point
                set at_pass $figure
            }
        }
    }
    return $pass
}

# Largest x whose figure is at least floor, for a figure that falls as x
# grows, from a bracket read off the tables, which may be wrong.  A low end
# that misses halves, and a high end that meets doubles up to cap, at most
# widenings times each.  evaluate is a command prefix that takes a list of
# x and returns their figures.  Returns {x capped}; capped is 1 when cap
# itself meets the floor.  A search that never finds a passing point
# fails.
proc ::sab::char::bracketed_search {evaluate floor low high cap rounds count widenings} {
    set high [expr {min($high, $cap)}]
    if {!($high > $low) || !($low > 0) || $rounds < 1 || $count < 1} {
        error "search needs 0 < low < high, a round and a point"
    }
    lassign [evaluated $evaluate [list $low $high]] at_low at_high
    set tries 0
    while {$at_low < $floor} {
        if {[incr tries] > $widenings} {
            error "the figure is [format %.4g $at_low] at [format %.4g $low], below $floor at every point tried"
        }
        set high $low
        set at_high $at_low
        set low [expr {$low / 2.0}]
        set at_low [lindex [evaluated $evaluate [list $low]] 0]
    }
    set tries 0
    while {$at_high >= $floor} {
        if {$high >= $cap} {
            return [list $cap 1]
        }
        if {[incr tries] > $widenings} {
            error "the figure still meets $floor at [format %.4g $high]"
        }
        set low $high
        set at_low $at_high
        set high [expr {min(2.0 * $high, $cap)}]
        set at_high [lindex [evaluated $evaluate [list $high]] 0]
    }
    list [narrow $evaluate $floor $low $at_low $high $at_high $rounds $count] 0
}

# ----------------------------------------------------------------------------
# Searches of the characteriser
# ----------------------------------------------------------------------------

namespace eval ::sab::char {
    # Swing that max_capacitance and the highest rate must keep, V
    variable swing_floor 0.5

    # Rounds, points a round and widenings, fixed so that the figures do not
    # depend on the number of workers.  Two rounds of three close a bracket
    # of 0.8 to 1.25 times the estimate to about 1 % of it.
    variable search_rounds    2
    variable search_points    3
    variable search_widenings 4
    variable highest_rate     40e9
    variable search_count     0
}

# Swings of a list of points {rate load} in one deck.  Called inside a
# search's coroutine, which yields the deck's folder to the driver and
# resumes with its results.
proc ::sab::char::swings {job points load_text cycles} {
    variable search_count
    set folder [file join [dict get $job work] search-[incr search_count]]
    set deck [expr {[dict get $job spec kind] eq "latch" ? "latch_swing_deck" : "swing_deck"}]
    write_deck $folder [$deck $job $points $load_text $cycles] [dict get $job init]
    set results [lindex [yield [list run $folder]] 0]
    lmap index [lsearch -all $points *] {dict get $results "swing $index"}
}

# Swing at the rated rate for each capacitive load
proc ::sab::char::swings_at_loads {job loads_farad} {
    set text ""
    foreach output [dict get $job spec outputs] {
        append text "cload_[lindex $output 0] [lindex $output 0] 0 1f\n"
    }
    set rate [dict get $job spec rate_hz]
    swings $job [lmap load $loads_farad {list $rate $load}] $text 3
}

# Swing at each rate, each output loaded by one input leg of the same cell
# or of the spec's load_cell, plus the wire of the datasheet load, or by
# the cell's rated load
proc ::sab::char::swings_at_rates {job wire_farad rates} {
    set spec [dict get $job spec]
    set outputs [lmap output [dict get $spec outputs] {lindex $output 0}]
    set text ""
    if {[dict exists $spec rate_load_ff]} {
        foreach pin $outputs {
            append text "crated_$pin $pin 0 [dict get $spec rate_load_ff]f\n"
        }
    } else {
        set load_cell [dict get $job cell]
        set load_ports [dict get $job ports]
        if {[dict exists $spec load_cell]} {
            set load_cell [dict get $spec load_cell]
            set load_ports [dict get $job load_ports]
        }
        set load_spec [dict get $::sab::char::cells $load_cell]
        set pair [lindex [dict get $load_spec pairs] 0]
        set load_outputs [lmap output [dict get $load_spec outputs] {lindex $output 0}]

        # The load cell's outputs drive wires of their own, so that its
        # input sees a working stage
        set nodes [lmap port $load_ports {
            if {[set at [lsearch -exact $pair $port]] >= 0} {
                lindex $outputs $at
            } elseif {$port in $load_outputs} {
                string cat load_ $port
            } else {
                set port
            }
        }]
        append text "xload [join $nodes { }] $load_cell\n"
        foreach pin $outputs load_pin $load_outputs {
            append text "cwire_$pin $pin 0 $wire_farad\ncnext_$load_pin load_$load_pin 0 $wire_farad\n"
        }
    }
    swings $job [lmap rate $rates {list $rate {}}] $text 5
}

proc ::sab::char::atanh {x} {
    expr {0.5 * log((1.0 + $x) / (1.0 - $x))}
}

# Share of the settled differential swing that the floor asks for
proc ::sab::char::floor_share {job} {
    variable swing_floor
    set pin [lindex [dict get $job spec outputs] 0 0]
    set share [expr {$swing_floor / (2.0 * abs([dict get $job states true $pin]
            - [dict get $job states false $pin]))}]
    if {$share >= 1} {
        error "[dict get $job cell] at [dict get $job corner] swings less than $swing_floor V even when settled"
    }
    return $share
}

# Worst delay or transition over the outputs, their edges and the job's
# timing sources at a point, ns
proc ::sab::char::worst_at {job kind slew load} {
    set worst 0
    foreach source [timing_sources $job] {
        foreach output [dict get $job spec outputs] {
            foreach edge {rise fall} {
                set worst [expr {max($worst, [dict get [timing_table $job [lindex $output 0] $kind $edge \
                        [list $slew] [list $load] $source] 0 0])}]
            }
        }
    }
    return $worst
}

# Share of an input period that an output has for one edge: a half, or a
# whole one for a latch, whose Q toggles once a CK period
proc ::sab::char::edge_share {job} {
    expr {[dict get $job spec kind] eq "latch" ? 1.0 : 0.5}
}

# Largest load, pF, whose transition at the datasheet slew stays within the
# time constant at which an RC output toggled at the rated rate just keeps
# the floor
proc ::sab::char::max_load_estimate {job} {
    set limit [expr {log(4.0) * [edge_share $job] * 0.5e9 / [dict get $job spec rate_hz] / [atanh [floor_share $job]]}]
    set slew [lindex $::sab::char::slews [dict get $job point_slew]]
    set previous_load 0
    set previous 0
    set loads [lindex [dict get $job grid] 2]
    if {[dict exists $job clock_grid] && [llength [lindex [dict get $job clock_grid] 2]] < [llength $loads]} {
        set loads [lindex [dict get $job clock_grid] 2]
    }
    foreach load $loads {
        set worst [worst_at $job transition $slew $load]
        if {$worst > $limit} {
            return [expr {$previous_load + ($load - $previous_load) * ($limit - $previous) / ($worst - $previous)}]
        }
        set previous_load $load
        set previous $worst
    }
    return $load
}

# Highest rate, Hz, at which the datasheet point's transition and delay
# still leave the floor's swing
proc ::sab::char::max_rate_estimate {job} {
    set slew [lindex $::sab::char::slews [dict get $job point_slew]]
    set load [lindex $::sab::char::loads [dict get $job point_load]]
    set tau [expr {[worst_at $job transition $slew $load] / log(4.0)}]
    expr {[edge_share $job] * 1e9 / (2.0 * $tau * [atanh [floor_share $job]] + [worst_at $job delay $slew $load])}
}

# One search of a job, from a bracket read off its tables
proc ::sab::char::search {job kind} {
    variable swing_floor
    variable search_rounds
    variable search_points
    variable search_widenings
    variable highest_rate
    if {$kind eq "constraints"} {
        return [list done [dict create constraints [constraint_search $job]]]
    }
    if {$kind eq "load"} {
        set estimate [expr {[max_load_estimate $job] * 1e-12}]
        lassign [bracketed_search [list ::sab::char::swings_at_loads $job] $swing_floor \
                [expr {0.8 * $estimate}] [expr {1.25 * $estimate}] [expr {[lindex $::sab::char::loads end] * 1e-12}] \
                $search_rounds $search_points $search_widenings] found capped
        return [list done [dict create max_capacitance [expr {floor($found * 1e15) / 1000.0}] load_capped $capped]]
    }
    set estimate [max_rate_estimate $job]
    lassign [bracketed_search [list ::sab::char::swings_at_rates $job 5e-15] $swing_floor \
            [expr {0.8 * $estimate}] [expr {1.6 * $estimate}] $highest_rate \
            $search_rounds $search_points $search_widenings] found capped
    list done [dict create max_rate_ghz [expr {floor($found / 1e8) / 10.0}] rate_capped $capped]
}

# Every search of every logic job and latch as a coroutine; each step runs
# the decks that the searches yield, all at once, and hands each search
# the results of its own
proc ::sab::char::run_searches {jobs_name} {
    upvar $jobs_name jobs
    set pending [dict create]
    dict for {key job} $jobs {
        set kinds [dict get {logic {load rate} latch {load rate constraints} bias {}} [dict get $job spec kind]]
        foreach kind $kinds {
            set name ::sab::char::search_[dict size $pending]
            dict set pending $name [list $key [coroutine $name ::sab::char::search $job $kind]]
        }
    }
    while {[dict size $pending] > 0} {
        set waiting [dict create]
        dict for {name entry} $pending {
            lassign $entry key state
            if {[lindex $state 0] eq "done"} {
                dict set jobs $key [dict merge [dict get $jobs $key] [lindex $state 1]]
            } else {
                dict set waiting $name [list $key [lrange $state 1 end]]
            }
        }
        set results [run_decks [concat {*}[lmap entry [dict values $waiting] {lindex $entry 1}]]]
        set pending [dict create]
        dict for {name entry} $waiting {
            lassign $entry key folders
            set mine [lrange $results 0 [expr {[llength $folders] - 1}]]
            set results [lrange $results [llength $folders] end]
            dict set pending $name [list $key [$name $mine]]
        }
    }
}

# ----------------------------------------------------------------------------
# Contours of a latch's setup and hold
# ----------------------------------------------------------------------------

namespace eval ::sab::char {
    # A trial stores a value when Q - Q_N lies within this share of its
    # settled swing from that value's level
    variable trial_band 0.1

    # Points a round, most rounds and widenings, fixed so that the figures
    # do not depend on the workers.  The bound is the larger of
    # contour_floor, s, and contour_share of the value.
    variable contour_points    1
    variable contour_rounds    8
    variable contour_widenings 4
    variable contour_floor     1e-12
    variable contour_share     0.02
}

# 1 when a trial {late SHARE settle SHARE} passes, 0 when it fails.  late
# is Q - Q_N at the end as a share of its settled value for the value the
# trial should store, so 1 is that value and -1 the other.  settle is the
# trial's settling figure over its allowance.  A trial passes when it ends
# at the value and settled within the allowance, and fails when it ends at
# the other; one that ends at neither stops the search.
proc ::sab::char::trial_verdict {result where} {
    variable trial_band
    if {[catch {dict size $result}]} {
        error "$where: the trial gave '$result', which is no result"
    }
    foreach name {late settle} {
        if {![dict exists $result $name]} {
            error "$where: the trial gave no $name figure"
        }
        set value [dict get $result $name]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || abs(double($value)) == Inf} {
            error "$where: the trial's $name figure is '$value', which is no number"
        }
    }
    set late [dict get $result late]
    if {$late <= $trial_band - 1} {
        return 0
    }
    if {$late < 1 - $trial_band} {
        error "$where: the trial stores neither value, Q - Q_N ends at [format %.3f $late] of its swing"
    }
    expr {[dict get $result settle] <= 1}
}

# A width within a part in 1e9 of the bound counts as within it, so that
# rounding of the offsets cannot add a round
proc ::sab::char::within_bound {low high} {
    variable contour_floor
    variable contour_share
    expr {$high - $low <= max($contour_floor, $contour_share * abs($high)) * (1 + 1e-9)}
}

# Verdicts of a list of offset lists, one a contour
proc ::sab::char::judged {evaluate names offsets} {
    set results [{*}$evaluate $offsets]
    if {[llength $results] != [llength $offsets]} {
        error "evaluation gave [llength $results] result lists for [llength $offsets] contours"
    }
    lmap name $names points $offsets list $results {
        if {[llength $list] != [llength $points]} {
            error "$name: evaluation gave [llength $list] results for [llength $points] offsets"
        }
        lmap point $points result $list {
            trial_verdict $result "$name at [format %.4g [expr {$point * 1e12}]] ps"
        }
    }
}

# Least passing offsets, s, for trials that fail below a contour and pass
# above it, from brackets {name low high} read off the tables.  All
# contours step together, each step one call of evaluate, a command prefix
# that takes a list of offset lists, one a contour, and returns the trial
# results alike.  An end on the wrong side moves out by twice the bracket,
# at most contour_widenings times.  Each round then tries contour_points
# points evenly inside every bracket still wider than the bound.  Returns
# {offset low} of each contour: the least passing offset above the
# greatest failing one, and that failing one.  A contour that never
# passes, always passes or is still wider than the bound after
# contour_rounds rounds stops the search.
proc ::sab::char::contour_search {evaluate brackets} {
    variable contour_points
    variable contour_rounds
    variable contour_widenings
    set names [lmap bracket $brackets {lindex $bracket 0}]
    set lows [lmap bracket $brackets {lindex $bracket 1}]
    set highs [lmap bracket $brackets {lindex $bracket 2}]
    foreach name $names low $lows high $highs {
        if {!([string is double -strict $low] && [string is double -strict $high] && $high > $low)} {
            error "$name: a bracket needs low < high, not '$low' to '$high'"
        }
    }

    # Ends, widened until the low end fails and the high end passes
    set verdicts [judged $evaluate $names [lmap low $lows high $highs {list $low $high}]]
    set at_lows [lmap pair $verdicts {lindex $pair 0}]
    set at_highs [lmap pair $verdicts {lindex $pair 1}]
    for {set tries 0} {1} {incr tries} {
        set offsets {}
        set moving 0
        foreach name $names low $lows high $highs at_low $at_lows at_high $at_highs index [lsearch -all $names *] {
            set width [expr {$high - $low}]
            if {$at_low} {
                if {$tries == $contour_widenings} {
                    error "$name: every offset down to [format %.4g [expr {$low * 1e12}]] ps passes"
                }
                lset highs $index $low
                lset lows $index [expr {$low - 2.0 * $width}]
                lappend offsets [list [lindex $lows $index]]
                incr moving
            } elseif {!$at_high} {
                if {$tries == $contour_widenings} {
                    error "$name: no offset up to [format %.4g [expr {$high * 1e12}]] ps passes"
                }
                lset lows $index $high
                lset highs $index [expr {$high + 2.0 * $width}]
                lappend offsets [list [lindex $highs $index]]
                incr moving
            } else {
                lappend offsets {}
            }
        }
        if {$moving == 0} {
            break
        }
        foreach points $offsets list [judged $evaluate $names $offsets] index [lsearch -all $names *] {
            if {[llength $points] == 0} {
                continue
            }
            if {[lindex $at_lows $index]} {
                lset at_highs $index 1
                lset at_lows $index [lindex $list 0]
            } else {
                lset at_lows $index 0
                lset at_highs $index [lindex $list 0]
            }
        }
    }

    # Rounds of evenly spaced points
    for {set round 0} {$round < $contour_rounds} {incr round} {
        set offsets [lmap low $lows high $highs {
            if {[within_bound $low $high]} {
                list
            } else {
                lmap step [lrange [lsearch -all [lrepeat [expr {$contour_points + 1}] 0] *] 1 end] {
                    expr {$low + ($high - $low) * $step / ($contour_points + 1.0)}
                }
            }
        }]
        if {[llength [concat {*}$offsets]] == 0} {
            break
        }
        foreach points $offsets list [judged $evaluate $names $offsets] index [lsearch -all $names *] {
            foreach point $points verdict $list {
                if {!$verdict && $point > [lindex $lows $index]} {
                    lset lows $index $point
                }
            }
            foreach point $points verdict $list {
                if {$verdict && $point > [lindex $lows $index] && $point < [lindex $highs $index]} {
                    lset highs $index $point
                }
            }
        }
    }
    lmap name $names low $lows high $highs {
        if {![within_bound $low $high]} {
            error "$name: the contour is still [format %.3g [expr {($high - $low) * 1e12}]] ps wide\
                    after $contour_rounds rounds"
        }
        list $high $low
    }
}
