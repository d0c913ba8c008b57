# ============================================================================
# char.tcl    Characterises the CML cells into Liberty, one file a corner
# ============================================================================

set char_dir [file dirname [file normalize [info script]]]
foreach part {measure deck pool search latch cells liberty} {
    source [file join $char_dir $part.tcl]
}

namespace eval ::sab::char {
    # Dense index grid, ns and pF.  The coarse grid takes every other point,
    # so the centres of its cells are dense points.
    variable slews {0.004 0.008 0.012 0.0195 0.027 0.0435 0.06 0.095 0.13 0.205 0.28 0.39 0.5}
    variable loads {0.002 0.0045 0.007 0.011 0.015 0.0225 0.03 0.04 0.05 0.075 0.1 0.16 0.22 0.36 0.5 0.75 1.0}

    # Energy grid.  The energy of a constant-current cell is linear in the
    # load and barely moves with the input transition.
    variable energy_slews {0.004 0.012 0.5}
    variable energy_loads {0.002 0.05 1.0}

    # Timing points a deck, taken in order of load
    variable points_a_deck 32

    # Farthest end of a trial from its settled level, share of the swing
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
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression] || [catch {expr $expression} value]} {
        error "'$text' is no voltage"
    }
    return $value
}

proc ::sab::char::pin_levels {settings pin vdd} {
    if {![dict exists $settings levels $pin]} {
        error "the configuration gives no levels for $pin"
    }
    lassign [lmap text [dict get $settings levels $pin] {volts $text $vdd}] low high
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
    lmap grid_slews [list [every_other $slews] $slews] grid_loads [list [every_other $loads] $loads] {
        list [llength $grid_slews]x[llength $grid_loads] $grid_slews $grid_loads
    }
}

proc ::sab::char::grid_points {slews loads} {
    concat {*}[lmap slew $slews {lmap load $loads {list $slew $load}}]
}

# Centres of the grid's cells, halfway in both axes
proc ::sab::char::centres {slews loads} {
    set halves {}
    foreach values [list $slews $loads] {
        lappend halves [lmap first [lrange $values 0 end-1] second [lrange $values 1 end] {
            format %.6g [expr {($first + $second) / 2.0}]
        }]
    }
    grid_points {*}$halves
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

# Decks of the points not simulated yet.  A source is timing, the arcs
# from the first pair, or clock, a latch's arcs from CK.
proc ::sab::char::timing_folders {job points {source timing}} {
    variable points_a_deck
    set wanted [dict create]
    set done {}
    if {[dict exists $job $source]} {
        set done [dict get $job $source]
    }
    foreach point $points {
        if {![dict exists $done [point_key {*}$point]]} {
            dict set wanted [point_key {*}$point] $point
        }
    }
    set wanted [lsort -real -index 1 [lsort -real -index 0 [dict values $wanted]]]
    set folders {}
    for {set first 0} {$first < [llength $wanted]} {incr first $points_a_deck} {
        set chunk [lrange $wanted $first [expr {$first + $points_a_deck - 1}]]
        set folder [file join [dict get $job work] $source-[dict size $done]-$first]
        lappend folders [write_deck $folder [${source}_deck $job $chunk] [dict get $job init]]
    }
    return $folders
}

# Results by point, pin and the pin's own edge: {delay transition}, s.
# A clock result names Q's edge, which maps onto the outputs as the first
# pair's true leg does.
proc ::sab::char::store_timing {job results} {
    set spec [dict get $job spec]
    set pins [lmap output [dict get $spec outputs] {lindex $output 0}]
    foreach result $results {
        foreach state {true false} {
            if {![dict exists $result "state $state"]} {
                continue
            }
            set values [dict get $result "state $state"]
            dict set job standing $state [lindex $values 0]
            foreach pin $pins level [lrange $values 1 end] {
                dict set job states $state $pin $level
            }
        }
        dict for {key values} $result {
            if {[lindex $key 0] in {timing clock}} {
                lassign $key source slew load trial pin
                lassign $values delay transition first final
                set settled [dict get $job states [expr {$trial eq "rise" ? "true" : "false"}] $pin]
                set where [expr {$source eq "clock" ? "$pin from CK" : $pin}]
                check_trial $job $pin $first $final $settled "$where at $slew ns, $load pF"
                set edge [lindex [dict get [output_edges $spec $trial] $pin] 1]
                dict set job $source [point_key $slew $load] $pin $edge [list $delay $transition]
            }
        }
    }
    return $job
}

proc ::sab::char::store_clock {job results} {
    store_timing $job $results
}

# Stops on an output that made less than its window or has not settled
proc ::sab::char::check_trial {job pin first final settled where} {
    variable settle_share
    lassign [dict get $job levels $pin] highest_zero lowest_one
    set swing [expr {abs($final - $first)}]
    set name "[dict get $job cell] at [dict get $job corner]: $where"
    if {$swing < $lowest_one - $highest_zero} {
        error "$name swings [format %.4f $swing] V, less than its window"
    }
    if {abs($final - $settled) > $settle_share * $swing} {
        error "$name ends [format %.4f [expr {abs($final - $settled)}]] V from its settled level"
    }
}

# Table of one figure on a grid, row by column, ns
proc ::sab::char::timing_table {job pin kind edge slews loads {source timing}} {
    set which [expr {$kind eq "delay" ? 0 : 1}]
    set table [dict create]
    foreach slew $slews row [lsearch -all $slews *] {
        foreach load $loads column [lsearch -all $loads *] {
            set values [dict get $job $source [point_key $slew $load] $pin $edge]
            dict set table $row $column [expr {[lindex $values $which] * 1e9}]
        }
    }
    return $table
}

# Sources of a job's timing tables
proc ::sab::char::timing_sources {job} {
    expr {[dict get $job spec kind] eq "latch" ? {timing clock} : {timing}}
}

# Worst share of the allowance at the centres of a grid's cells, over the
# tables of the sources given or of all the job's sources
proc ::sab::char::between_check {job slews loads {sources {}}} {
    set pairs {}
    set cells [grid_points [lrange [lsearch -all $slews *] 1 end] [lrange [lsearch -all $loads *] 1 end]]
    if {[llength $sources] == 0} {
        set sources [timing_sources $job]
    }
    foreach source $sources {
        foreach pin [lmap output [dict get $job spec outputs] {lindex $output 0}] {
            set label [expr {$source eq "clock" ? "$pin from CK" : $pin}]
            foreach kind {delay transition} {
                foreach edge {rise fall} {
                    set table [timing_table $job $pin $kind $edge $slews $loads $source]
                    foreach centre [centres $slews $loads] cell $cells {
                        lassign $centre slew load
                        lassign $cell row column
                        set simulated [dict get [timing_table $job $pin $kind $edge $slew $load $source] 0 0]
                        set corners [lmap {r c} [list [expr {$row - 1}] [expr {$column - 1}] [expr {$row - 1}] \
                                $column $row [expr {$column - 1}] $row $column] {dict get $table $r $c}]
                        lappend pairs [list [between_share $simulated $corners] [format \
                                "%s %s %s at %s ns, %s pF: %.4g ns simulated, %.4g ns interpolated" $label $kind \
                                $edge $slew $load $simulated [expr {[tcl::mathop::+ {*}$corners] / 4.0}]]]
                    }
                }
            }
        }
    }
    worst_share $pairs
}

# The coarsest grid of the set whose centres pass, as {name slews loads
# worst}; the densest that still fails stops the characterisation.  Each
# source of a latch takes a grid of its own.
proc ::sab::char::chosen_grid {job grids {sources {}}} {
    foreach grid $grids {
        set worst [between_check $job {*}[lrange $grid 1 2] $sources]
        if {[lindex $worst 0] <= 1} {
            return [concat $grid [list $worst]]
        }
    }
    error "[dict get $job cell] at [dict get $job corner]: the tables need more points, [lindex $worst 1]"
}

# ----------------------------------------------------------------------------
# Energy and bias pins
# ----------------------------------------------------------------------------

proc ::sab::char::energy_folders {job} {
    variable energy_slews
    variable energy_loads
    lmap slew $energy_slews index [lsearch -all $energy_slews *] {
        write_deck [file join [dict get $job work] energy-$index] \
                [energy_deck $job [lmap load $energy_loads {list $slew $load}]] [dict get $job init]
    }
}

# Energy tables by the true leg's edge, and the input legs' capacitance at
# the datasheet slew and the least load
proc ::sab::char::store_energy {job results} {
    variable energy_slews
    variable energy_loads
    set spec [dict get $job spec]
    set merged [dict merge {*}$results]
    foreach slew $energy_slews row [lsearch -all $energy_slews *] {
        foreach load $energy_loads column [lsearch -all $energy_loads *] {
            foreach edge {rise fall} {
                set charge [lindex [dict get $merged "energy [point_key $slew $load] $edge"] 0]
                dict set job energy $edge $row $column [transition_energy $charge [dict get $job vdd] \
                        [expr {$load * 1e-12}] [llength [dict get $spec outputs]]]
            }
        }
    }
    set point [point_key [lindex $::sab::char::slews [dict get $job point_slew]] [lindex $::sab::char::loads 0]]
    foreach leg [lindex [dict get $spec pairs] 0] index {1 2} {
        lassign [dict get $job levels $leg] low high
        dict set job capacitance $leg [lmap edge {rise fall} {
            expr {abs([lindex [dict get $merged "energy $point $edge"] $index]) / ($high - $low)}
        }]
    }
    return $job
}

# Bias pins' capacitance, and a bias cell's standing power
proc ::sab::char::store_bias {job results} {
    set merged [dict merge {*}$results]
    foreach pin [dict get $job spec bias] {
        if {[dict get $job spec kind] eq "bias"} {
            dict set job leakage [dict get $merged standing]
            dict set job capacitance $pin [dict get $merged "admittance $pin"]
            continue
        }
        set values {}
        foreach name {up down} {
            lassign [dict get $merged "bias $pin $name"] capacitance change
            if {abs($change) < 1e-4} {
                error "$pin moved [format %.3g $change] V under its step"
            }
            lappend values $capacitance
        }
        dict set job capacitance $pin [expr {([lindex $values 0] + [lindex $values 1]) / 2.0}]
    }
    return $job
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc ::sab::char::usage {} {
    return "usage: char.tcl ?-j N? ?--config FILE? ?--corners LIST? ?--out DIR? ?--work DIR?\
            ?--extracted DIR? ?--lef DIR? --point SLEW_NS,LOAD_PF ?--point-l2 LOAD_PF?"
}

# Options, with the datasheet points as indices of the dense grid.  Every
# point must lie on the coarse grid, so that it is an entry of any grid.
proc ::sab::char::options {argv} {
    variable workers
    variable slews
    variable loads
    variable cells
    set options [dict create config signoff/sab.toml corners {} out build/lib work build/char \
            extracted build/extracted lef build/lef point {} point-l2 {}]
    if {[llength $argv] % 2 != 0} {
        error [usage]
    }
    foreach {option value} $argv {
        if {$option eq "-j"} {
            set workers $value
        } elseif {[string match --* $option] && [dict exists $options [string range $option 2 end]]} {
            dict set options [string range $option 2 end] $value
        } else {
            error [usage]
        }
    }
    lassign [split [dict get $options point] ,] slew load
    if {![string is integer -strict $workers] || $workers < 1 || [llength [split [dict get $options point] ,]] != 2} {
        error [usage]
    }
    lassign [lindex [grid_set] 0] - coarse_slews coarse_loads
    if {[lsearch -exact -real $coarse_slews $slew] < 0 || [lsearch -exact -real $coarse_loads $load] < 0} {
        error "the datasheet point $slew ns, $load pF is not on the index grid"
    }
    dict set options point_slew [lsearch -exact -real $slews $slew]
    dict set options point_load [lsearch -exact -real $loads $load]
    set l2 [dict get $options point-l2]
    dict for {cell spec} $cells {
        if {[dict exists $spec level] && [dict get $spec level] eq "L2"
                && ($l2 eq "" || [lsearch -exact -real $coarse_loads $l2] < 0)} {
            error "$cell has an L2 output and needs --point-l2 on the index grid"
        }
    }
    if {$l2 ne ""} {
        dict set options point_l2_load [lsearch -exact -real $loads $l2]
    }

    # A latch's constraint grid reads the delay tables at its slews
    variable constraint_slews
    if {[lsearch -exact [lmap spec [dict values $cells] {dict get $spec kind}] latch] >= 0} {
        foreach constraint $constraint_slews {
            if {[lsearch -exact -real $coarse_slews $constraint] < 0} {
                error "the constraint slew $constraint ns is not on the index grid"
            }
        }
        if {[lsearch -exact -real $constraint_slews $slew] < 0} {
            error "the datasheet slew $slew ns is not on the constraint grid"
        }
    }
    dict set options corners [split [dict get $options corners] ,]
    return $options
}

proc ::sab::char::make_job {options settings corner cell pdk_root init} {
    variable cells
    if {![dict exists $settings cells $cell]} {
        error "the configuration has no \[\[cell\]\] $cell"
    }
    set corner_settings [dict get $settings corners $corner]
    set cell_settings [dict get $settings cells $cell]
    set spec [dict get $cells $cell]
    set vdd [dict get $corner_settings vdd]
    set levels [dict create]
    foreach pin [concat {*}[dict get $spec pairs] [lmap output [dict get $spec outputs] {lindex $output 0}]] {
        dict set levels $pin [pin_levels $cell_settings $pin $vdd]
    }
    set fixture [dict merge {fixture ""} [dict filter $cell_settings key fixture] [dict filter $spec key fixture]]
    set fixture [dict get $fixture fixture]
    set point_load [dict get $options point_load]
    if {[dict exists $spec level] && [dict get $spec level] eq "L2"} {
        set point_load [dict get $options point_l2_load]
    }
    set extracted [dict get $options extracted]
    set work [file join [dict get $options work] $corner $cell]
    file delete -force $work
    file mkdir $work
    set job [dict create cell $cell corner $corner vdd $vdd spec $spec levels $levels \
        ports [subckt_ports [file join $extracted $cell.spice] $cell] fixture $fixture \
        header [header $pdk_root $corner $corner_settings] includes [includes $extracted $cell $fixture] \
        init $init point_slew [dict get $options point_slew] point_load $point_load work $work \
        lef [file join [dict get $options lef] $cell.lef] timing {}]
    if {[dict exists $spec load_cell]} {
        set load_cell [dict get $spec load_cell]
        dict set job load_ports [subckt_ports [file join $extracted $load_cell.spice] $load_cell]
        dict append job includes [includes $extracted $load_cell ""]
    }
    if {[dict get $spec kind] eq "latch"} {
        dict set job clock {}
    }
    return $job
}

# Runs the folders of every job at once and hands each job the results of
# each kind: folders is a dict from job key to kind to folders
proc ::sab::char::run_stage {jobs_name folders} {
    upvar $jobs_name jobs
    set results [run_decks [concat {*}[lmap kinds [dict values $folders] {concat {*}[dict values $kinds]}]]]
    dict for {key kinds} $folders {
        dict for {kind list} $kinds {
            set mine [lrange $results 0 [expr {[llength $list] - 1}]]
            set results [lrange $results [llength $list] end]
            dict set jobs $key [store_$kind [dict get $jobs $key] $mine]
        }
    }
}

proc ::sab::char::elapsed {started} {
    expr {([clock milliseconds] - $started) / 1000}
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
    set logic [dict keys [dict filter $jobs script {key job} {expr {[dict get $job spec kind] in {logic latch}}}]]
    lassign [grid_set] coarse dense

    # Coarse grid with its centres, energy and bias pins
    set folders [dict create]
    dict for {key job} $jobs {
        set work [dict get $job work]
        if {[dict get $job spec kind] eq "bias"} {
            dict set folders $key bias [lmap pin [dict get $job spec bias] {write_deck $work/admittance-$pin \
                    [admittance_deck $job $pin [dict get $job spec capacitance_hz]] $init}]
            continue
        }
        foreach source [timing_sources $job] {
            dict set folders $key $source [timing_folders $job \
                    [concat [grid_points {*}[lrange $coarse 1 2]] [centres {*}[lrange $coarse 1 2]]] $source]
        }
        dict set folders $key energy [energy_folders $job]
        if {[dict get $job spec kind] eq "latch"} {
            dict set folders $key clock_energy [clock_energy_folders $job]
            dict set folders $key hold [list [write_deck $work/hold [hold_deck $job] $init]]
        }
        dict set folders $key bias [lmap pin [dict get $job spec bias] {
            write_deck $work/bias-$pin [bias_deck $job $pin] $init
        }]
    }
    run_stage jobs $folders
    puts "char: coarse grid of [llength $logic] cell corners in [elapsed $started] s"

    # Dense grid for each source whose coarse centres fail
    set folders [dict create]
    foreach key $logic {
        foreach source [timing_sources [dict get $jobs $key]] {
            set worst [lindex [between_check [dict get $jobs $key] {*}[lrange $coarse 1 2] $source] 0]
            if {$worst > 1} {
                puts "char: [join $key { }]: the [lindex $coarse 0] centres of its $source tables reach\
                        [format %.2f $worst] of the allowance"
                dict set folders $key $source [timing_folders [dict get $jobs $key] \
                        [concat [grid_points {*}[lrange $dense 1 2]] [centres {*}[lrange $dense 1 2]]] $source]
            }
        }
    }
    run_stage jobs $folders
    foreach key $logic {
        set sources [timing_sources [dict get $jobs $key]]
        foreach source $sources name [lrange {grid clock_grid} 0 [llength $sources]-1] {
            dict set jobs $key $name [chosen_grid [dict get $jobs $key] [list $coarse $dense] $source]
            puts "char: [join $key { }] takes the [lindex [dict get $jobs $key $name] 0] grid for its $source tables"
        }
    }

    # Searches, from brackets read off the tables
    run_searches jobs
    puts "char: searches done at [elapsed $started] s"

    # Views
    foreach corner $corners {
        set path [file join [dict get $options out] sab_$corner.lib]
        write_library $path $corner [dict get $settings corners $corner] \
                [dict values [dict filter $jobs key "$corner *"]]
        puts "char: wrote $path"
    }
    write_figures [file join [dict get $options out] sab_char.txt] $jobs
    write_cost [file join [dict get $options out] sab_char_cost.txt] $jobs
    puts "char: done in [elapsed $started] s"
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Figures for the datasheet that Liberty does not hold, with the delay
# and transition at the datasheet point
proc ::sab::char::write_figures {path jobs} {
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
        set slew [lindex $::sab::char::slews [dict get $job point_slew]]
        set load [lindex $::sab::char::loads [dict get $job point_load]]
        lassign [dict get $job grid] name - - worst
        puts $channel "$prefix.grid = $name"
        puts $channel "$prefix.point_slew_ps = [format %g [expr {$slew * 1e3}]]"
        puts $channel "$prefix.point_load_ff = [format %g [expr {$load * 1e3}]]"
        foreach pin [lmap output [dict get $job spec outputs] {lindex $output 0}] {
            foreach kind {delay transition} {
                foreach edge {rise fall} {
                    set value [dict get [timing_table $job $pin $kind $edge $slew $load] 0 0]
                    puts $channel "$prefix.$pin.${kind}_${edge}_ps = [format %.2f [expr {$value * 1e3}]]"
                }
            }
        }
        if {[dict get $job spec kind] eq "latch"} {
            foreach pin [lmap output [dict get $job spec outputs] {lindex $output 0}] {
                foreach kind {delay transition} {
                    foreach edge {rise fall} {
                        set value [dict get [timing_table $job $pin $kind $edge $slew $load clock] 0 0]
                        puts $channel "$prefix.$pin.from_CK.${kind}_${edge}_ps = [format %.2f [expr {$value * 1e3}]]"
                    }
                }
            }
            lassign [dict get $job clock_grid] clock_name - - clock_worst
            puts $channel "$prefix.clock_grid = $clock_name"
            puts $channel "$prefix.clock_between_worst_share = [format %.3f [lindex $clock_worst 0]]"
            puts $channel "# [lindex $clock_worst 1]"
            set at [lsearch -exact -real $::sab::char::constraint_slews $slew]
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    set value [dict get $job constraints $kind $edge $at $at]
                    puts $channel "$prefix.D.${kind}_${edge}_ps = [format %.2f [expr {$value * 1e12}]]"
                }
            }
        }
        puts $channel "$prefix.between_worst_share = [format %.3f [lindex $worst 0]]"
        puts $channel "# [lindex $worst 1]"
        puts $channel "$prefix.max_capacitance_ff = [format %g [expr {[dict get $job max_capacitance] * 1e3}]]"
        foreach name {load_capped max_rate_ghz rate_capped} label {
            max_capacitance_at_search_bound max_rate_ghz max_rate_at_search_bound
        } {
            puts $channel "$prefix.$label = [dict get $job $name]"
        }
    }
    close $channel
}

# CPU seconds of this process, from the kernel's count of clock ticks
proc ::sab::char::own_cpu {} {
    set fields [split [lindex [split [read_text /proc/self/stat "process status"] )] end] " "]
    expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}
}

# CPU seconds of every cell and corner, and in all.  The main process and
# the bias cells are shared by the logic cells, and a latch counts alone.
proc ::sab::char::write_cost {path jobs} {
    set channel [open $path w]
    puts $channel "# Generated by char/char.tcl; CPU seconds, user plus system"
    puts $channel [format "%-6s %-16s %5s %10s %10s %10s" corner cell runs ngspice reading total]
    set main [own_cpu]
    set total $main
    set shared $main
    set logic 0
    set latches 0
    set latch_total 0.0
    dict for {key job} $jobs {
        lassign [cost_under [dict get $job work]] simulating reading runs
        set seconds [expr {$simulating + $reading}]
        set total [expr {$total + $seconds}]
        if {[dict get $job spec kind] eq "latch"} {
            incr latches
            set latch_total [expr {$latch_total + $seconds}]
        } else {
            set shared [expr {$shared + $seconds}]
            incr logic [expr {[dict get $job spec kind] eq "logic"}]
        }
        puts $channel [format "%-6s %-16s %5d %10.1f %10.1f %10.1f" {*}$key $runs $simulating \
                $reading $seconds]
    }
    puts $channel [format "%-23s %38.1f" "main process" $main]
    puts $channel [format "%-23s %38.1f" total $total]
    set share [expr {$logic > 0 ? $shared / $logic : 0}]
    puts $channel [format "per logic cell and corner, all shares included: %.1f s" $share]
    set summary "[format %.1f $total] CPU seconds in all, [format %.1f $share] a logic cell and corner"
    if {$latches > 0} {
        set latch_share [expr {$latch_total / $latches}]
        puts $channel [format "per latch and corner: %.1f s" $latch_share]
        append summary ", [format %.1f $latch_share] a latch and corner"
    }
    close $channel
    puts "char: $summary; see $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sab::char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
