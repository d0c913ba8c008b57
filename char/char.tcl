# ============================================================================
# char.tcl    Characterises the CML cells into Liberty, one file a corner
# ============================================================================

set char_dir [file dirname [file normalize [info script]]]
foreach part {measure deck pool search cells liberty} {
    source [file join $char_dir $part.tcl]
}

namespace eval ::sab::char {
    # Dense index grid, ns and pF.  The coarse grid takes every other point,
    # and the dense points between are the centres of its cells.
    variable slews {0.004 0.008 0.012 0.0195 0.027 0.0435 0.06 0.095 0.13 0.205 0.28 0.39 0.5}
    variable loads {0.002 0.0045 0.007 0.011 0.015 0.0225 0.03 0.04 0.05 0.075 0.1 0.16 0.22 0.36 0.5 0.75 1.0}

    # Energy grid.  The energy of a constant-current cell is linear in the
    # load and barely moves with the input transition.
    variable energy_slews {0.004 0.012 0.5}
    variable energy_loads {0.002 0.05 1.0}

    # Swing that max_capacitance and the highest rate must keep, V
    variable swing_floor 0.5

    # Searches: rounds, points a round and widenings of the bracket.  Fixed,
    # so that the figures do not depend on the number of workers.  Two
    # rounds of three close a bracket of 0.8 to 1.25 times the estimate to
    # about 1 % of it.
    variable search_rounds    2
    variable search_points    3
    variable search_widenings 4
    variable highest_rate     40e9

    # Timing points a deck, taken in order of load, so that the edges of
    # each load share one transient
    variable points_a_deck 32

    # A timing trial's last value must lie this close to its settled level,
    # as a share of the swing
    variable settle_share 0.01
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

proc ::sab::char::read_config {config} {
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    if {[catch {exec $python [file join $::char_dir config.py] $config} text]} {
        error "cannot read $config: $text"
    }
    return [lindex $text 0]
}

# A level as the configuration writes it, such as "vdd - 0.30"
proc ::sab::char::volts {text vdd} {
    set expression [string map [list vdd $vdd] $text]
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression]
            || [catch {expr $expression} value]} {
        error "'$text' is no voltage"
    }
    return $value
}

proc ::sab::char::pin_levels {settings pin vdd} {
    if {![dict exists $settings levels $pin]} {
        error "the configuration gives no levels for $pin"
    }
    set pair [dict get $settings levels $pin]
    set low [volts [lindex $pair 0] $vdd]
    set high [volts [lindex $pair 1] $vdd]
    if {!($high > $low)} {
        error "levels of $pin are not low then high"
    }
    return [list $low $high]
}

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

proc ::sab::char::every_other {values} {
    lmap {value skipped} $values {set value}
}

# The stated set, coarsest first: {name slews loads}
proc ::sab::char::grid_set {} {
    variable slews
    variable loads
    set coarse_slews [every_other $slews]
    set coarse_loads [every_other $loads]
    list [list [llength $coarse_slews]x[llength $coarse_loads] $coarse_slews $coarse_loads] \
            [list [llength $slews]x[llength $loads] $slews $loads]
}

proc ::sab::char::grid_points {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Centres of the grid's cells, halfway in both axes
proc ::sab::char::centres {slews loads} {
    set points {}
    foreach slew_0 [lrange $slews 0 end-1] slew_1 [lrange $slews 1 end] {
        foreach load_0 [lrange $loads 0 end-1] load_1 [lrange $loads 1 end] {
            lappend points [list [format %.6g [expr {($slew_0 + $slew_1) / 2.0}]] \
                    [format %.6g [expr {($load_0 + $load_1) / 2.0}]]]
        }
    }
    return $points
}

# ----------------------------------------------------------------------------
# Timing results
# ----------------------------------------------------------------------------

# Timing decks of the points not simulated yet, a deck for each
# points_a_deck
proc ::sab::char::timing_folders {job points} {
    variable points_a_deck
    set wanted {}
    foreach point $points {
        set key [point_key {*}$point]
        if {![dict exists $job timing $key] && $key ni [lmap p $wanted {point_key {*}$p}]} {
            lappend wanted $point
        }
    }
    set wanted [lsort -real -index 1 [lsort -real -index 0 $wanted]]
    set folders {}
    for {set first 0} {$first < [llength $wanted]} {incr first $points_a_deck} {
        set chunk [lrange $wanted $first [expr {$first + $points_a_deck - 1}]]
        set folder [file join [dict get $job work] timing-[dict size [dict get $job timing]]-$first]
        lappend folders [write_deck $folder [timing_deck $job $chunk] [dict get $job init]]
    }
    return $folders
}

# Stores the results of timing decks in the job, by point, edge and pin:
# {delay transition first final}.  A trial whose output made less than its
# window or has not settled stops the characterisation.
proc ::sab::char::store_timing {job results} {
    variable settle_share
    set spec [dict get $job spec]
    set pins [lmap output [dict get $spec outputs] {lindex $output 0}]
    foreach result $results {
        set states [dict create]
        foreach state {true false} {
            set values [dict get $result "state $state"]
            dict set job standing $state [lindex $values 0]
            foreach pin $pins level [lrange $values 1 end] {
                dict set states $state $pin $level
            }
        }
        dict set job states $states
        dict for {key values} $result {
            if {[lindex $key 0] ne "timing"} {
                continue
            }
            lassign $key - slew_ns load_pf edge pin
            lassign $values delay transition first final
            set point [point_key $slew_ns $load_pf]
            check_trial $job $pin $edge $first $final \
                    [dict get $states [expr {$edge eq "rise" ? "true" : "false"}] $pin] \
                    "$pin at $slew_ns ns, $load_pf pF, $edge"
            dict set job timing $point $edge $pin [list $delay $transition]
        }
    }
    return $job
}

proc ::sab::char::check_trial {job pin edge first final settled where} {
    variable settle_share
    lassign [dict get $job levels $pin] highest_zero lowest_one
    set swing [expr {abs($final - $first)}]
    if {$swing < $lowest_one - $highest_zero} {
        error "[dict get $job cell] at [dict get $job corner]: $where swings\
                [format %.4f $swing] V, less than its window"
    }
    if {abs($final - $settled) > $settle_share * $swing} {
        error "[dict get $job cell] at [dict get $job corner]: $where ends\
                [format %.4f [expr {abs($final - $settled)}]] V from its settled level"
    }
}

# Table of one figure on a grid, row by column, in ns
proc ::sab::char::timing_table {job pin kind edge slews loads} {
    set which [expr {$kind eq "delay" ? 0 : 1}]
    set on_rise [dict create]
    foreach {output related output_edge} [output_edges [dict get $job spec] rise] {
        dict set on_rise $output $output_edge
    }
    set table [dict create]
    foreach slew $slews row [lsearch -all $slews *] {
        foreach load $loads column [lsearch -all $loads *] {
            set point [point_key $slew $load]
            # The trial named by the true leg's edge in which pin makes edge
            set trial [expr {[dict get $on_rise $pin] eq $edge ? "rise" : "fall"}]
            dict set table $row $column \
                    [expr {[lindex [dict get $job timing $point $trial $pin] $which] * 1e9}]
        }
    }
    return $table
}

# Worst share of the allowance at the centres of a grid's cells
proc ::sab::char::between_check {job slews loads} {
    set pairs {}
    foreach output [dict get $job spec outputs] {
        set pin [lindex $output 0]
        foreach kind {delay transition} {
            foreach edge {rise fall} {
                set table [timing_table $job $pin $kind $edge $slews $loads]
                set rows [lrange [lsearch -all $slews *] 1 end]
                set columns [lrange [lsearch -all $loads *] 1 end]
                foreach {centre_slew centre_load} [join [centres $slews $loads]] \
                        {row column} [join [grid_points $rows $columns]] {
                    set simulated [dict get [timing_table $job $pin $kind $edge \
                            [list $centre_slew] [list $centre_load]] 0 0]
                    set corners {}
                    foreach r [list [expr {$row - 1}] $row] {
                        foreach c [list [expr {$column - 1}] $column] {
                            lappend corners [dict get $table $r $c]
                        }
                    }
                    lappend pairs [list [between_share $simulated $corners] \
                            [format "%s %s %s at %s ns, %s pF: %.4g ns simulated, %.4g ns interpolated" \
                            $pin $kind $edge $centre_slew $centre_load $simulated \
                            [expr {[tcl::mathop::+ {*}$corners] / 4.0}]]]
                }
            }
        }
    }
    worst_share $pairs
}

# The coarsest grid of the set whose centres pass, as {name slews loads
# worst}; the densest grid that still fails stops the characterisation
proc ::sab::char::chosen_grid {job grids} {
    foreach grid $grids {
        lassign $grid name slews loads
        set worst [between_check $job $slews $loads]
        if {[lindex $worst 0] <= 1} {
            return [list $name $slews $loads $worst]
        }
    }
    error "[dict get $job cell] at [dict get $job corner]: the tables need more points, [lindex $worst 1]"
}

# ----------------------------------------------------------------------------
# Energy, bias pins and capacitance
# ----------------------------------------------------------------------------

proc ::sab::char::energy_folders {job} {
    variable energy_slews
    variable energy_loads
    set folders {}
    foreach slew $energy_slews index [lsearch -all $energy_slews *] {
        set points [lmap load $energy_loads {list $slew $load}]
        lappend folders [write_deck [file join [dict get $job work] energy-$index] \
                [energy_deck $job $points] [dict get $job init]]
    }
    return $folders
}

# Energy tables by the true leg's edge, and the input legs' capacitance at
# the datasheet slew and the least load
proc ::sab::char::store_energy {job results} {
    variable energy_slews
    variable energy_loads
    variable slews
    variable loads
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg false_leg
    set switching [llength [dict get $spec outputs]]
    set merged [dict merge {*}$results]
    foreach slew $energy_slews row [lsearch -all $energy_slews *] {
        foreach load $energy_loads column [lsearch -all $energy_loads *] {
            foreach edge {rise fall} {
                set values [dict get $merged "energy [point_key $slew $load] $edge"]
                dict set job energy $edge $row $column [transition_energy \
                        [lindex $values 0] [dict get $job vdd] [expr {$load * 1e-12}] $switching]
            }
        }
    }
    set point [point_key [lindex $slews [dict get $job point_slew]] [lindex $loads 0]]
    foreach leg [list $true_leg $false_leg] index {1 2} {
        lassign [dict get $job levels $leg] low high
        dict set job capacitance $leg [lmap edge {rise fall} {
            expr {abs([lindex [dict get $merged "energy $point $edge"] $index]) / ($high - $low)}
        }]
    }
    return $job
}

proc ::sab::char::bias_capacitance {results pin} {
    set values {}
    foreach name {up down} {
        lassign [dict get $results "bias $pin $name"] capacitance change
        if {abs($change) < 1e-4} {
            error "$pin moved [format %.3g $change] V under its step"
        }
        lappend values $capacitance
    }
    expr {([lindex $values 0] + [lindex $values 1]) / 2.0}
}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

variable ::sab::char::search_count 0

# Swings of a list of points {rate load} in one deck.  Called inside a
# search's coroutine, which yields the deck's folder to the driver and
# resumes with its results.
proc ::sab::char::swings {job points load_text cycles} {
    variable search_count
    set folder [file join [dict get $job work] search-[incr search_count]]
    write_deck $folder [swing_deck $job $points $load_text $cycles] [dict get $job init]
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
# plus the wire of the datasheet load, or by the cell's rated load
proc ::sab::char::swings_at_rates {job wire_farad rates} {
    set spec [dict get $job spec]
    set pairs [lindex [dict get $spec pairs] 0]
    set outputs [lmap output [dict get $spec outputs] {lindex $output 0}]
    if {[dict exists $spec rate_load_ff]} {
        set text ""
        foreach pin $outputs {
            append text "crated_$pin $pin 0 [dict get $spec rate_load_ff]f\n"
        }
    } else {
        # The load cell's outputs go to their own wires, so that its input
        # sees a working stage
        set nodes {}
        foreach port [dict get $job ports] {
            if {[set at [lsearch -exact $pairs $port]] >= 0} {
                lappend nodes [lindex $outputs $at]
            } elseif {$port in $outputs} {
                lappend nodes load_$port
            } else {
                lappend nodes $port
            }
        }
        set text "xload [join $nodes { }] [dict get $job cell]\n"
        foreach pin $outputs {
            append text "cwire_$pin $pin 0 $wire_farad\ncnext_$pin load_$pin 0 $wire_farad\n"
        }
    }
    swings $job [lmap rate $rates {list $rate {}}] $text 5
}

# Single-ended swing of the pair's first output, V
proc ::sab::char::output_swing {job} {
    set pin [lindex [dict get $job spec outputs] 0 0]
    expr {abs([dict get $job states true $pin] - [dict get $job states false $pin])}
}

# Time constant of an RC output whose differential swing just meets the
# floor when toggled with a half period of half, s
proc ::sab::char::limit_tau {job half} {
    variable swing_floor
    set share [expr {$swing_floor / (2.0 * [output_swing $job])}]
    if {$share >= 1} {
        error "[dict get $job cell] at [dict get $job corner] swings less than $swing_floor V even when settled"
    }
    expr {$half / (2.0 * 0.5 * log((1.0 + $share) / (1.0 - $share)))}
}

# Largest load whose transition at the datasheet slew stays within the
# floor's time constant, read off the tables, pF
proc ::sab::char::max_load_estimate {job} {
    set limit [expr {log(4.0) * [limit_tau $job [expr {0.5 / [dict get $job spec rate_hz]}]] * 1e9}]
    lassign [dict get $job grid] name slews loads
    set row [lindex $::sab::char::slews [dict get $job point_slew]]
    set previous_load 0
    set previous 0
    foreach load $loads {
        set worst 0
        foreach output [dict get $job spec outputs] {
            foreach edge {rise fall} {
                set worst [expr {max($worst, [dict get [timing_table $job [lindex $output 0] \
                        transition $edge [list $row] [list $load]] 0 0])}]
            }
        }
        if {$worst > $limit} {
            return [expr {$previous_load + ($load - $previous_load) * ($limit - $previous) / ($worst - $previous)}]
        }
        set previous_load $load
        set previous $worst
    }
    return [lindex $loads end]
}

# Highest rate at which the datasheet point's transition and delay still
# leave the floor's swing, read off the tables, Hz
proc ::sab::char::max_rate_estimate {job} {
    set point [point_key [lindex $::sab::char::slews [dict get $job point_slew]] \
            [lindex $::sab::char::loads [dict get $job point_load]]]
    set worst_delay 0
    set worst_transition 0
    foreach output [dict get $job spec outputs] {
        foreach edge {rise fall} {
            lassign [dict get $job timing $point $edge [lindex $output 0]] delay transition
            set worst_delay [expr {max($worst_delay, $delay)}]
            set worst_transition [expr {max($worst_transition, $transition)}]
        }
    }
    set tau [expr {$worst_transition / log(4.0)}]
    set share [expr {$::sab::char::swing_floor / (2.0 * [output_swing $job])}]
    expr {1.0 / (2.0 * (2.0 * $tau * 0.5 * log((1.0 + $share) / (1.0 - $share)) + $worst_delay))}
}

proc ::sab::char::search_load {job} {
    variable loads
    variable swing_floor
    variable search_rounds
    variable search_points
    variable search_widenings
    set estimate [expr {[max_load_estimate $job] * 1e-12}]
    lassign [bracketed_search [list ::sab::char::swings_at_loads $job] $swing_floor \
            [expr {0.8 * $estimate}] [expr {1.25 * $estimate}] [expr {[lindex $loads end] * 1e-12}] \
            $search_rounds $search_points $search_widenings] max_load capped
    list done [dict create max_capacitance [expr {floor($max_load * 1e15) / 1000.0}] \
            load_capped $capped]
}

proc ::sab::char::search_rate {job} {
    variable swing_floor
    variable search_rounds
    variable search_points
    variable search_widenings
    variable highest_rate
    set estimate [max_rate_estimate $job]
    lassign [bracketed_search [list ::sab::char::swings_at_rates $job 5e-15] $swing_floor \
            [expr {0.8 * $estimate}] [expr {1.6 * $estimate}] $highest_rate \
            $search_rounds $search_points $search_widenings] max_rate capped
    list done [dict create max_rate_ghz [expr {floor($max_rate / 1e8) / 10.0}] rate_capped $capped]
}

# Every search of every job as a coroutine; each step runs the decks that
# the searches yield, all at once
proc ::sab::char::run_searches {jobs_name} {
    upvar $jobs_name jobs
    set pending [dict create]
    set count 0
    dict for {key job} $jobs {
        if {[dict get $job spec kind] ne "logic"} {
            continue
        }
        foreach kind {load rate} {
            set name ::sab::char::search_[incr count]
            dict set pending $name [list $key [coroutine $name ::sab::char::search_$kind $job]]
        }
    }
    while {[dict size $pending] > 0} {
        set waiting [dict create]
        dict for {name entry} $pending {
            lassign $entry key state
            lassign $state word value
            if {$word eq "done"} {
                dict set jobs $key [dict merge [dict get $jobs $key] $value]
            } else {
                dict set waiting $name [list $key $value]
            }
        }
        set folders [lmap entry [dict values $waiting] {lindex $entry 1}]
        set results [run_decks $folders]
        set pending [dict create]
        foreach name [dict keys $waiting] result $results {
            set key [lindex [dict get $waiting $name] 0]
            dict set pending $name [list $key [$name [list $result]]]
        }
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc ::sab::char::usage {} {
    return "usage: char.tcl ?-j N? ?--config FILE? ?--corners LIST? ?--out DIR? ?--work DIR? ?--extracted DIR? ?--lef DIR? --point SLEW_NS,LOAD_PF ?--point-l2 LOAD_PF?"
}

# Options, with the datasheet points as indices of the dense grid.  Every
# point must lie on the coarse grid, so that it is an entry of any grid.
proc ::sab::char::options {argv} {
    variable workers
    variable slews
    variable loads
    variable cells
    set options [dict create config signoff/sab.toml corners {} out build/lib \
            work build/char extracted build/extracted lef build/lef point {} point_l2 {}]
    if {[llength $argv] % 2 != 0} {
        error [usage]
    }
    foreach {option value} $argv {
        switch -- $option {
            -j          { set workers $value }
            --config    { dict set options config $value }
            --corners   { dict set options corners [split $value ,] }
            --out       { dict set options out $value }
            --work      { dict set options work $value }
            --extracted { dict set options extracted $value }
            --lef       { dict set options lef $value }
            --point     { dict set options point [split $value ,] }
            --point-l2  { dict set options point_l2 $value }
            default     { error [usage] }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1
            || [llength [dict get $options point]] != 2} {
        error [usage]
    }
    lassign [lindex [grid_set] 0] - coarse_slews coarse_loads
    lassign [dict get $options point] slew load
    if {[lsearch -exact -real $coarse_slews $slew] < 0 || [lsearch -exact -real $coarse_loads $load] < 0} {
        error "the datasheet point $slew ns, $load pF is not on the index grid"
    }
    dict set options point_slew [lsearch -exact -real $slews $slew]
    dict set options point_load [lsearch -exact -real $loads $load]
    set point_l2 [dict get $options point_l2]
    dict for {cell spec} $cells {
        if {[dict exists $spec level] && [dict get $spec level] eq "L2"} {
            if {$point_l2 eq "" || [lsearch -exact -real $coarse_loads $point_l2] < 0} {
                error "$cell has an L2 output and needs --point-l2 on the index grid"
            }
        }
    }
    if {$point_l2 ne ""} {
        dict set options point_l2_load [lsearch -exact -real $loads $point_l2]
    }
    return $options
}

proc ::sab::char::make_job {options settings corner cell pdk_root init} {
    variable cells
    set corner_settings [dict get $settings corners $corner]
    set vdd [dict get $corner_settings vdd]
    if {![dict exists $settings cells $cell]} {
        error "the configuration has no \[\[cell\]\] $cell"
    }
    set cell_settings [dict get $settings cells $cell]
    set spec [dict get $cells $cell]
    set levels [dict create]
    foreach pin [concat {*}[dict get $spec pairs] [lmap output [dict get $spec outputs] {lindex $output 0}]] {
        dict set levels $pin [pin_levels $cell_settings $pin $vdd]
    }
    set fixture [expr {[dict exists $cell_settings fixture] ? [dict get $cell_settings fixture] : ""}]
    if {[dict exists $spec fixture]} {
        set fixture [dict get $spec fixture]
    }
    set point_load [dict get $options point_load]
    if {[dict exists $spec level] && [dict get $spec level] eq "L2"} {
        set point_load [dict get $options point_l2_load]
    }
    set extracted [dict get $options extracted]
    set work [file join [dict get $options work] $corner $cell]
    file delete -force $work
    file mkdir $work
    dict create cell $cell corner $corner vdd $vdd spec $spec levels $levels \
        ports [subckt_ports [file join $extracted $cell.spice] $cell] \
        fixture $fixture header [header $pdk_root $corner $corner_settings] \
        includes [includes $extracted $cell $fixture] init $init \
        point_slew [dict get $options point_slew] point_load $point_load \
        work $work lef [file join [dict get $options lef] $cell.lef] \
        timing {} settings $corner_settings
}

# Runs the folders of every job at once and hands each job the results of
# each kind of folder: folders is a dict from job key to kind to folders
proc ::sab::char::run_stage {jobs_name folders} {
    upvar $jobs_name jobs
    set all {}
    dict for {key kinds} $folders {
        dict for {kind list} $kinds {
            lappend all {*}$list
        }
    }
    set results [run_decks $all]
    dict for {key kinds} $folders {
        set job [dict get $jobs $key]
        dict for {kind list} $kinds {
            set mine [lrange $results 0 [expr {[llength $list] - 1}]]
            set results [lrange $results [llength $list] end]
            set job [store_$kind $job $mine]
        }
        dict set jobs $key $job
    }
}

proc ::sab::char::store_bias {job results} {
    set merged [dict merge {*}$results]
    if {[dict get $job spec kind] eq "bias"} {
        dict set job leakage [dict get $merged standing]
        foreach pin [dict get $job spec bias] {
            dict set job capacitance $pin [dict get $merged "admittance $pin"]
        }
    } else {
        foreach pin [dict get $job spec bias] {
            dict set job capacitance $pin [bias_capacitance $merged $pin]
        }
    }
    return $job
}

proc ::sab::char::main {argv} {
    variable cells
    set options [options $argv]
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set settings [read_config [dict get $options config]]
    set corners [dict get $options corners]
    if {[llength $corners] == 0} {
        set corners [dict keys [dict get $settings corners]]
    }
    foreach corner $corners {
        if {![dict exists $settings corners $corner]} {
            error "the configuration has no corner $corner"
        }
    }
    file mkdir [dict get $options out]
    set init [spiceinit $pdk_root]
    set started [clock milliseconds]

    # Jobs, one a corner and cell
    set jobs [dict create]
    foreach corner $corners {
        foreach cell [dict keys $cells] {
            dict set jobs "$corner $cell" [make_job $options $settings $corner $cell $pdk_root $init]
        }
    }
    set logic [dict filter $jobs script {key job} {expr {[dict get $job spec kind] eq "logic"}}]
    lassign [grid_set] coarse dense

    # Coarse grid with its centres, energy and bias pins, every job at once
    set folders [dict create]
    dict for {key job} $jobs {
        if {[dict get $job spec kind] eq "bias"} {
            dict set folders $key bias [lmap pin [dict get $job spec bias] {
                write_deck [file join [dict get $job work] admittance-$pin] \
                        [admittance_deck $job $pin [dict get $job spec capacitance_hz]] $init
            }]
            continue
        }
        lassign $coarse - slews loads
        dict set folders $key timing [timing_folders $job \
                [concat [grid_points $slews $loads] [centres $slews $loads]]]
        dict set folders $key energy [energy_folders $job]
        dict set folders $key bias [lmap pin [dict get $job spec bias] {
            write_deck [file join [dict get $job work] bias-$pin] [bias_deck $job $pin] $init
        }]
    }
    run_stage jobs $folders
    puts "char: coarse grid of [dict size $logic] cell corners in [expr {([clock milliseconds] - $started) / 1000}] s"

    # Dense grid where the coarse one fails its centres
    set timing {}
    dict for {key job} [dict filter $jobs script {key job} {expr {[dict get $job spec kind] eq "logic"}}] {
        lassign $coarse - slews loads
        if {[lindex [between_check $job $slews $loads] 0] > 1} {
            lassign $dense - slews loads
            dict set timing $key timing [timing_folders $job \
                    [concat [grid_points $slews $loads] [centres $slews $loads]]]
        }
    }
    run_stage jobs $timing
    dict for {key job} $jobs {
        if {[dict get $job spec kind] eq "logic"} {
            dict set jobs $key grid [chosen_grid $job [list $coarse $dense]]
            puts "char: [dict get $job cell] at [dict get $job corner] takes the [lindex [dict get $jobs $key grid] 0] grid"
        }
    }

    # Searches, from brackets read off the tables
    run_searches jobs
    puts "char: searches done at [expr {([clock milliseconds] - $started) / 1000}] s"

    # Views
    foreach corner $corners {
        set entries [dict values [dict filter $jobs key "$corner *"]]
        set path [file join [dict get $options out] sab_$corner.lib]
        write_library $path $corner [dict get $settings corners $corner] $entries
        puts "char: wrote $path"
    }
    write_figures [file join [dict get $options out] sab_char.txt] $jobs
    write_cost [file join [dict get $options out] sab_char_cost.txt] $jobs $corners
    puts "char: done in [expr {([clock milliseconds] - $started) / 1000}] s"
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Figures for the datasheet that Liberty does not hold, with the delay
# and transition at the datasheet point
proc ::sab::char::write_figures {path jobs} {
    variable slews
    variable loads
    set channel [open $path w]
    puts $channel "# Generated by char/char.tcl; do not edit."
    dict for {key job} $jobs {
        set prefix [join $key .]
        if {[dict get $job spec kind] eq "bias"} {
            foreach pin [dict get $job spec bias] {
                puts $channel "$prefix.${pin}_capacitance_ff = [format %.2f [expr {[dict get $job capacitance $pin] * 1e15}]]"
            }
            puts $channel "$prefix.leakage_uw = [format %.1f [expr {[dict get $job leakage] * 1e6}]]"
            continue
        }
        set slew [lindex $slews [dict get $job point_slew]]
        set load [lindex $loads [dict get $job point_load]]
        puts $channel "$prefix.grid = [lindex [dict get $job grid] 0]"
        puts $channel "$prefix.point_slew_ps = [format %g [expr {$slew * 1e3}]]"
        puts $channel "$prefix.point_load_ff = [format %g [expr {$load * 1e3}]]"
        foreach output [dict get $job spec outputs] {
            set pin [lindex $output 0]
            foreach kind {delay transition} {
                foreach edge {rise fall} {
                    set value [dict get [timing_table $job $pin $kind $edge [list $slew] [list $load]] 0 0]
                    puts $channel "$prefix.$pin.${kind}_${edge}_ps = [format %.2f [expr {$value * 1e3}]]"
                }
            }
        }
        lassign [dict get $job grid] - - - worst
        puts $channel "$prefix.between_worst_share = [format %.3f [lindex $worst 0]]"
        puts $channel "# [lindex $worst 1]"
        puts $channel "$prefix.max_capacitance_ff = [format %g [expr {[dict get $job max_capacitance] * 1e3}]]"
        puts $channel "$prefix.max_capacitance_at_search_bound = [dict get $job load_capped]"
        puts $channel "$prefix.max_rate_ghz = [dict get $job max_rate_ghz]"
        puts $channel "$prefix.max_rate_at_search_bound = [dict get $job rate_capped]"
    }
    close $channel
}

# CPU seconds of this process, from the kernel's count of clock ticks
proc ::sab::char::own_cpu {} {
    set fields [split [lindex [split [read_text /proc/self/stat "process status"] )] end] " "]
    expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}
}

# CPU seconds of every cell and corner, with sab_bias_ref's share spread
# over the logic cells of its corner
proc ::sab::char::write_cost {path jobs corners} {
    set channel [open $path w]
    puts $channel "# Generated by char/char.tcl; CPU seconds, user plus system"
    puts $channel [format "%-6s %-16s %5s %10s %10s %10s" corner cell runs ngspice reading total]
    set total 0.0
    set logic_count 0
    dict for {key job} $jobs {
        lassign [cost_under [dict get $job work]] simulating reading runs
        set sum [expr {$simulating + $reading}]
        set total [expr {$total + $sum}]
        if {[dict get $job spec kind] eq "logic"} {
            incr logic_count
        }
        puts $channel [format "%-6s %-16s %5d %10.1f %10.1f %10.1f" {*}$key $runs $simulating $reading $sum]
    }
    set main [own_cpu]
    set total [expr {$total + $main}]
    puts $channel [format "%-23s %5s %10s %10s %10.1f" "main process" "" "" "" $main]
    puts $channel [format "%-23s %5s %10s %10s %10.1f" total "" "" "" $total]
    if {$logic_count > 0} {
        puts $channel [format "per logic cell and corner, all shares included: %.1f s" \
                [expr {$total / $logic_count}]]
    }
    close $channel
    puts "char: [format %.1f $total] CPU seconds in all, [format %.1f [expr {$logic_count ? $total / $logic_count : 0}]] a logic cell and corner; see $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sab::char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
