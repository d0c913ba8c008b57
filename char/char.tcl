# ============================================================================
# char.tcl    Characterises the CML cells into Liberty, one file a corner
# ============================================================================

set char_dir [file dirname [file normalize [info script]]]
foreach part {measure deck pool search cells liberty} {
    source [file join $char_dir $part.tcl]
}

namespace eval ::sab::char {
    # Index points, ns and pF
    variable slews {0.004 0.008 0.012 0.018 0.027 0.04 0.06 0.09 0.13 0.19 0.28 0.4 0.5}
    variable loads {0.002 0.005 0.01 0.015 0.025 0.035 0.05 0.07 0.1 0.14 0.2 0.28 0.4 0.56 0.75 1.0}

    # Thresholds, shares of a swing
    variable thresholds {0.2 0.5 0.8}

    # Swing that max_capacitance and the highest rate must keep, V
    variable swing_floor 0.5

    # Step of the bias pin's capacitance measure, V
    variable bias_step 0.01

    # Searches: rounds, and points a round.  Fixed, so that the figures
    # do not depend on the number of workers.
    variable search_rounds 3
    variable search_points 7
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
# Circuit around the cell
# ----------------------------------------------------------------------------

# Cell instance, supplies and fixture; nodes are named as the ports, and
# the ports given in rename are tied to other nodes.
proc ::sab::char::circuit {job {rename {}}} {
    set cell [dict get $job cell]
    set nodes {}
    foreach port [dict get $job ports] {
        lappend nodes [expr {[dict exists $rename $port] ? [dict get $rename $port] : $port}]
    }
    set vdd [dict get $job vdd]
    set text "xdut [join $nodes { }] $cell\n"
    append text "vvcc VCC 0 $vdd\nvvee VEE 0 0\n"
    append text [string trim [dict get $job fixture]] \n
    return $text
}

proc ::sab::char::deck_head {job title {rename {}}} {
    set text "* $title\n"
    append text [dict get $job header]
    append text [dict get $job includes]
    append text [circuit $job $rename]
    return $text
}

# ----------------------------------------------------------------------------
# Timing and energy decks
# ----------------------------------------------------------------------------

# One deck for each input transition: every load, with the true leg of
# the pair rising and falling, each trial from its own operating point
proc ::sab::char::arc_deck {job slew_ns loads_pf} {
    variable thresholds
    variable options

    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg false_leg
    lassign [dict get $job levels $true_leg] low high
    set span [expr {[lindex $thresholds 2] - [lindex $thresholds 0]}]
    set slew [expr {$slew_ns * 1e-9}]
    set start 20e-12

    set text [deck_head $job "arcs of [dict get $job cell] at [dict get $job corner], slew $slew_ns ns"]
    append text "va_t $true_leg 0 pwl([ramp $low $high $start $slew $span])\n"
    append text "va_f $false_leg 0 pwl([ramp $high $low $start $slew $span])\n"
    set outputs {}
    foreach output [dict get $spec outputs] {
        set pin [lindex $output 0]
        lappend outputs $pin
        append text "cload_$pin $pin 0 1f\n"
    }
    append text "$options\n.control\nset wr_singlescale\n"
    set vectors [list v($true_leg) v($false_leg)]
    foreach pin $outputs {
        lappend vectors v($pin)
    }
    lappend vectors i(vvcc) i(va_t) i(va_f)

    foreach load_pf $loads_pf load_index [lsearch -all $loads_pf *] {
        set load [expr {$load_pf * 1e-12}]
        set stop [expr {$start + $slew / $span + 2e-9 + 8 * 400 * $load}]
        set step_limit [expr {max(0.5e-12, ($slew / $span + 400 * $load) / 100)}]
        foreach edge {rise fall} {
            if {$edge eq "rise"} {
                set true_wave [ramp $low $high $start $slew $span]
                set false_wave [ramp $high $low $start $slew $span]
            } else {
                set true_wave [ramp $high $low $start $slew $span]
                set false_wave [ramp $low $high $start $slew $span]
            }
            foreach pin $outputs {
                append text "alter cload_$pin = $load\n"
            }
            append text "alter @va_t\[pwl\] = \[ $true_wave \]\n"
            append text "alter @va_f\[pwl\] = \[ $false_wave \]\n"
            append text "tran 0.1p [format %.6g $stop] 0 [format %.4g $step_limit]\n"
            append text "wrdata trial-$load_index-$edge.txt [join $vectors { }]\n"
            append text "destroy all\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Capacitance of a bias pin: the pin is stepped up and down by a small
# voltage in series with what feeds it, and the charge that the step source
# delivers beyond the pin's resistive current is taken over its own change
proc ::sab::char::bias_deck {job pin} {
    variable bias_step
    variable options
    set spec [dict get $job spec]

    set text [deck_head $job "$pin capacitance of [dict get $job cell] at [dict get $job corner]" \
            [list $pin ${pin}_pin]]
    append text "vstep ${pin}_pin $pin pwl(0 0 20p 0 30p $bias_step 1000 $bias_step)\n"
    foreach pair [dict get $spec pairs] {
        lassign $pair true_leg false_leg
        lassign [dict get $job levels $true_leg] low high
        append text "va_$true_leg $true_leg 0 $high\nva_$false_leg $false_leg 0 $low\n"
    }
    append text "$options\n.control\nset wr_singlescale\n"
    foreach {name step} [list up $bias_step down -$bias_step] {
        append text "alter @vstep\[pwl\] = \[ 0 0 20p 0 30p $step 1000 $step \]\n"
        append text "tran 0.1p 2n 0 0.5p\n"
        append text "wrdata bias-$name.txt v(${pin}_pin) i(vstep)\n"
        append text "destroy all\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Standing power from the operating point, and the capacitance of a pin
# from its admittance to a unit AC source in series with its feed
proc ::sab::char::admittance_deck {job pin hz} {
    variable options
    set vdd [dict get $job vdd]
    set text [deck_head $job "$pin admittance of [dict get $job cell] at [dict get $job corner]" \
            [list $pin ${pin}_pin]]
    append text "vac ${pin}_pin $pin dc 0 ac 1\n"
    append text "$options\n.control\nop\n"
    append text "let standing_w = -$vdd * i(vvcc)\n"
    append text "print standing_w > figures.txt\n"
    append text "ac lin 1 $hz $hz\n"
    append text "let capacitance_f = imag(-i(vac)) / (2 * pi * $hz)\n"
    append text "print capacitance_f >> figures.txt\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# A toggling pair at a rate, each output loaded by a capacitor or by the
# true and false inputs of a load cell, for the settled differential swing
proc ::sab::char::swing_deck {job rate load_text cycles} {
    variable options
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg false_leg
    lassign [dict get $job levels $true_leg] low high
    set period [expr {1.0 / $rate}]
    set edge [expr {min(20e-12, $period / 5.0)}]

    set text [deck_head $job "swing of [dict get $job cell] at [dict get $job corner]"]
    append text "va_t $true_leg 0 [toggle $low $high $period $edge $cycles 0]\n"
    append text "va_f $false_leg 0 [toggle $low $high $period $edge $cycles 1]\n"
    append text $load_text
    set outputs [lmap output [dict get $spec outputs] {lindex $output 0}]
    append text "$options\n.control\nset wr_singlescale\n"
    append text "tran 0.1p [format %.6g [expr {$cycles * $period}]] 0 [format %.4g [expr {min(1e-12, $period / 200)}]]\n"
    append text "wrdata swing.txt [join [lmap pin $outputs {string cat v( $pin )}] { }]\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

proc ::sab::char::settled_swing {folder job rate cycles} {
    set outputs [lmap output [dict get $job spec outputs] {lindex $output 0}]
    set waves [read_waves [file join $folder swing.txt] $outputs]
    set period [expr {1.0 / $rate}]
    set times [dict get $waves time]
    set diff [difference [dict get $waves [lindex $outputs 0]] \
            [dict get $waves [lindex $outputs 1]]]
    peak_to_peak $times $diff [expr {($cycles - 2) * $period}] \
            [expr {$cycles * $period}]
}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

variable ::sab::char::search_count 0

# Figures for a list of capacitive loads, at the cell's rated rate
proc ::sab::char::swings_at_loads {job loads_farad} {
    variable search_count
    set rate [dict get $job spec rate_hz]
    set cycles 6
    set folders {}
    foreach load $loads_farad {
        set text ""
        foreach output [dict get $job spec outputs] {
            set pin [lindex $output 0]
            append text "cload_$pin $pin 0 $load\n"
        }
        set folder [file join [dict get $job work] maxcap-[incr search_count]]
        lappend folders [write_deck $folder [swing_deck $job $rate $text $cycles] [dict get $job init]]
    }
    run_decks $folders
    lmap folder $folders {settled_swing $folder $job $rate $cycles}
}

# Figures for a list of rates, each output loaded by one input leg of
# the same cell plus the wire of the datasheet load, or by the cell's rated
# load capacitor
proc ::sab::char::swings_at_rates {job wire_farad rates} {
    variable search_count
    set cycles 8
    set cell [dict get $job cell]
    set ports [dict get $job ports]
    set spec [dict get $job spec]
    set folders {}
    foreach rate $rates {
        # The load cell's outputs go to its own small loads, so that its
        # input sees a working stage
        set load_nodes {}
        set pairs [lindex [dict get $spec pairs] 0]
        set outputs [lmap output [dict get $spec outputs] {lindex $output 0}]
        foreach port $ports {
            set at [lsearch -exact $pairs $port]
            set out_at [lsearch -exact $outputs $port]
            if {$at >= 0} {
                lappend load_nodes [lindex $outputs $at]
            } elseif {$out_at >= 0} {
                lappend load_nodes load_$port
            } else {
                lappend load_nodes $port
            }
        }
        if {[dict exists $spec rate_load_ff]} {
            set text ""
            foreach pin $outputs {
                append text "crated_$pin $pin 0 [dict get $spec rate_load_ff]f\n"
            }
        } else {
            set text "xload [join $load_nodes { }] $cell\n"
            foreach pin $outputs {
                append text "cwire_$pin $pin 0 $wire_farad\n"
                append text "cnext_$pin load_$pin 0 $wire_farad\n"
            }
        }
        set folder [file join [dict get $job work] rate-[incr search_count]]
        lappend folders [write_deck $folder [swing_deck $job $rate $text $cycles] [dict get $job init]]
    }
    run_decks $folders
    set figures {}
    foreach folder $folders rate $rates {
        lappend figures [settled_swing $folder $job $rate $cycles]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Delay, transition and energy of every trial in one folder, by load index
proc ::sab::char::trial_results {job folder loads_pf} {
    variable thresholds

    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg false_leg
    set outputs [dict get $spec outputs]
    set vdd [dict get $job vdd]
    set names [list $true_leg $false_leg]
    foreach output $outputs {
        lappend names [lindex $output 0]
    }
    lappend names vcc_current true_current false_current

    set results [dict create]
    foreach load_pf $loads_pf load_index [lsearch -all $loads_pf *] {
        set load [expr {$load_pf * 1e-12}]
        foreach edge {rise fall} {
            set path [file join $folder trial-$load_index-$edge.txt]
            set waves [read_waves $path $names]
            set times [dict get $waves time]

            foreach output $outputs {
                lassign $output pin related
                # A positive-unate output moves as its related leg
                set leg_edge [expr {$related eq $true_leg ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
                set measured [edge_times $waves $related $pin $leg_edge \
                        [dict get $job levels $related] $thresholds]

                # An output that stays inside its window has made no edge
                lassign [dict get $job levels $pin] highest_zero lowest_one
                if {[dict get $measured swing] < $lowest_one - $highest_zero} {
                    error "$pin swings [format %.3f [dict get $measured swing]] V in $path, less than its window"
                }
                dict set results $pin delay $leg_edge $load_index \
                        [expr {[dict get $measured delay] * 1e9}]
                dict set results $pin transition $leg_edge $load_index \
                        [expr {[dict get $measured transition] * 1e9}]
            }

            set delivered [lmap current [dict get $waves vcc_current] {expr {-$current}}]
            dict set results energy $edge $load_index \
                    [transition_energy [charge $times $delivered] $vdd $load [llength $outputs]]
            dict set results standing $edge $load_index [expr {$vdd * [lindex $delivered end]}]
            foreach leg [list $true_leg $false_leg] name {true_current false_current} {
                lassign [dict get $job levels $leg] low high
                dict set results capacitance $leg $edge $load_index \
                        [expr {abs([charge $times [dict get $waves $name]]) / ($high - $low)}]
            }
        }
    }
    return $results
}

# Grid tables, standing power of each state and input capacitance, the
# last two at the datasheet slew and the lightest load
proc ::sab::char::arc_results {job} {
    variable slews
    variable loads

    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg false_leg
    set results [dict create]
    foreach slew_index [lsearch -all $slews *] {
        set trials [trial_results $job \
                [file join [dict get $job work] arcs-$slew_index] $loads]
        foreach output [dict get $spec outputs] {
            set pin [lindex $output 0]
            foreach kind {delay transition} {
                foreach edge {rise fall} {
                    dict for {load_index value} [dict get $trials $pin $kind $edge] {
                        dict set results $pin $kind $edge $slew_index $load_index $value
                    }
                }
            }
        }
        foreach edge {rise fall} {
            dict for {load_index value} [dict get $trials energy $edge] {
                dict set results energy $edge $slew_index $load_index $value
            }
        }
        if {$slew_index == [dict get $job point_slew]} {
            dict set results leakage true [dict get $trials standing rise 0]
            dict set results leakage false [dict get $trials standing fall 0]
            foreach leg [list $true_leg $false_leg] {
                dict set results capacitance $leg [list \
                        [dict get $trials capacitance $leg rise 0] \
                        [dict get $trials capacitance $leg fall 0]]
            }
        }
    }
    return $results
}

proc ::sab::char::bias_capacitance {folder pin} {
    set values {}
    foreach name {up down} {
        set waves [read_waves [file join $folder bias-$name.txt] [list volts current]]
        if {[catch {step_capacitance [dict get $waves time] [dict get $waves volts] \
                [dict get $waves current]} value]} {
            error "$pin: $value"
        }
        lappend values $value
    }
    expr {([lindex $values 0] + [lindex $values 1]) / 2.0}
}

proc ::sab::char::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# ----------------------------------------------------------------------------
# Table density
# ----------------------------------------------------------------------------

# Halfway between an index point and the one before it
proc ::sab::char::midpoint {values index} {
    expr {([lindex $values [expr {$index - 1}]] + [lindex $values $index]) / 2.0}
}

proc ::sab::char::midpoints {values} {
    lmap index [lrange [lsearch -all $values *] 1 end] {midpoint $values $index}
}

# Simulates the delay and transition halfway between grid points in both
# axes and compares them with the tables' interpolation.  Returns the
# worst share of the allowance and where it lies; a share above 1 stops
# the characterisation, because the tables would then need more points.
proc ::sab::char::between_check {job results} {
    variable slews
    variable loads
    set worst {0 {}}
    foreach slew_index [lrange [lsearch -all $slews *] 1 end] {
        set trials [trial_results $job \
                [file join [dict get $job work] between-$slew_index] [midpoints $loads]]
        foreach output [dict get $job spec outputs] {
            set pin [lindex $output 0]
            foreach kind {delay transition} {
                foreach edge {rise fall} {
                    dict for {load_index simulated} [dict get $trials $pin $kind $edge] {
                        set corners {}
                        foreach row [list [expr {$slew_index - 1}] $slew_index] {
                            foreach column [list $load_index [expr {$load_index + 1}]] {
                                lappend corners [dict get $results $pin $kind $edge $row $column]
                            }
                        }
                        set share [between_share $simulated $corners]
                        if {$share > [lindex $worst 0]} {
                            set worst [list $share [format "%s %s %s at %.4g ns, %.4g pF: %.4g ns simulated, %.4g ns interpolated" \
                                    $pin $kind $edge [midpoint $slews $slew_index] \
                                    [lindex [midpoints $loads] $load_index] $simulated \
                                    [expr {[tcl::mathop::+ {*}$corners] / 4.0}]]]
                        }
                    }
                }
            }
        }
    }
    if {[lindex $worst 0] > 1} {
        error "[dict get $job cell] at [dict get $job corner]: the tables need more points, [lindex $worst 1]"
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc ::sab::char::usage {} {
    return "usage: char.tcl ?-j N? ?--config FILE? ?--corners LIST? ?--out DIR? ?--work DIR? ?--extracted DIR? ?--lef DIR? --point SLEW_NS,LOAD_PF ?--point-l2 LOAD_PF?"
}

proc ::sab::char::main {argv} {
    variable workers
    variable slews
    variable loads
    variable cells
    variable swing_floor
    variable search_rounds
    variable search_points

    set config signoff/sab.toml
    set chosen {}
    set out build/lib
    set work build/char
    set extracted build/extracted
    set lef_dir build/lef
    set point {}
    set point_l2 {}
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]

    foreach {option value} $argv {
        switch -- $option {
            -j          { set workers $value }
            --config    { set config $value }
            --corners   { set chosen [split $value ,] }
            --out       { set out $value }
            --work      { set work $value }
            --extracted { set extracted $value }
            --lef       { set lef_dir $value }
            --point     { set point [split $value ,] }
            --point-l2  { set point_l2 $value }
            default     { error [usage] }
        }
    }
    if {[llength $argv] % 2 != 0 || ![string is integer -strict $workers] || $workers < 1
            || [llength $point] != 2} {
        error [usage]
    }
    set point_slew [lsearch -exact -real $slews [lindex $point 0]]
    set point_load [lsearch -exact -real $loads [lindex $point 1]]
    if {$point_slew < 0 || $point_load < 0} {
        error "the datasheet point $point is not on the index grid"
    }

    set settings [read_config $config]
    set corners [dict get $settings corners]
    if {[llength $chosen] == 0} {
        set chosen [dict keys $corners]
    }
    file mkdir $out
    set init [spiceinit $pdk_root]
    set start_all [clock milliseconds]

    # Jobs, one a corner and cell
    set jobs {}
    foreach corner $chosen {
        if {![dict exists $corners $corner]} {
            error "the configuration has no corner $corner"
        }
        set corner_settings [dict get $corners $corner]
        set vdd [dict get $corner_settings vdd]
        foreach cell [dict keys $cells] {
            if {![dict exists $settings cells $cell]} {
                error "the configuration has no \[\[cell\]\] $cell"
            }
            set cell_settings [dict get $settings cells $cell]
            set spec [dict get $cells $cell]
            set levels [dict create]
            foreach pair [dict get $spec pairs] {
                foreach leg $pair {
                    dict set levels $leg [pin_levels $cell_settings $leg $vdd]
                }
            }
            foreach output [dict get $spec outputs] {
                set pin [lindex $output 0]
                dict set levels $pin [pin_levels $cell_settings $pin $vdd]
            }
            set fixture [expr {[dict exists $cell_settings fixture] ? [dict get $cell_settings fixture] : ""}]
            if {[dict exists $spec fixture]} {
                set fixture [dict get $spec fixture]
            }
            set cell_load $point_load
            if {[dict exists $spec level] && [dict get $spec level] eq "L2"} {
                set cell_load [lsearch -exact -real $loads $point_l2]
                if {$point_l2 eq "" || $cell_load < 0} {
                    error "$cell has an L2 output and needs --point-l2 on the index grid"
                }
            }
            set job [dict create \
                cell $cell corner $corner vdd $vdd spec $spec levels $levels \
                ports [subckt_ports [file join $extracted $cell.spice] $cell] \
                fixture $fixture \
                header [header $pdk_root $corner $corner_settings] \
                includes [includes $extracted $cell $fixture] \
                init $init point_slew $point_slew point_load $cell_load \
                work [file join $work $corner $cell] \
                lef [file join $lef_dir $cell.lef] \
                temp [dict get $corner_settings temp] \
                settings $corner_settings]
            file delete -force [dict get $job work]
            file mkdir [dict get $job work]
            lappend jobs $job
        }
    }

    # Index grid and bias pins, every corner at once
    set folders {}
    foreach job $jobs {
        if {[dict get $job spec kind] eq "bias"} {
            foreach pin [dict get $job spec bias] {
                lappend folders [write_deck [file join [dict get $job work] admittance-$pin] \
                        [admittance_deck $job $pin [dict get $job spec capacitance_hz]] $init]
            }
            continue
        }
        foreach slew_index [lsearch -all $slews *] {
            lappend folders [write_deck [file join [dict get $job work] arcs-$slew_index] \
                    [arc_deck $job [lindex $slews $slew_index] $loads] $init]
        }
        foreach slew_index [lrange [lsearch -all $slews *] 1 end] {
            lappend folders [write_deck [file join [dict get $job work] between-$slew_index] \
                    [arc_deck $job [midpoint $slews $slew_index] [midpoints $loads]] $init]
        }
        foreach pin [dict get $job spec bias] {
            lappend folders [write_deck [file join [dict get $job work] bias-$pin] \
                    [bias_deck $job $pin] $init]
        }
    }
    set started [clock milliseconds]
    run_decks $folders
    puts "char: index grid of [llength $jobs] cell corners in [expr {([clock milliseconds] - $started) / 1000}] s"

    # Searches, one corner after the other, each spread over the workers
    foreach job $jobs {
        if {[dict get $job spec kind] eq "bias"} {
            dict set finished [dict get $job corner] [dict get $job cell] $job
            continue
        }
        set started [clock milliseconds]
        lassign [largest_meeting [list ::sab::char::swings_at_loads $job] \
                $swing_floor 1e-15 [expr {[lindex $loads end] * 1e-12}] $search_rounds $search_points] \
                max_load capped
        dict set job max_capacitance [expr {floor($max_load * 1e15) / 1000.0}]
        if {$capped} {
            puts "char: [dict get $job cell] at [dict get $job corner] keeps its swing up to the largest index load"
        }
        lassign [largest_meeting [list ::sab::char::swings_at_rates $job 5e-15] \
                $swing_floor [dict get $job spec rate_hz] 40e9 $search_rounds $search_points] \
                max_rate capped
        dict set job max_rate_ghz [expr {floor($max_rate / 1e8) / 10.0}]
        dict set job rate_capped $capped
        puts "char: searches of [dict get $job cell] at [dict get $job corner] in [expr {([clock milliseconds] - $started) / 1000}] s"
        dict set finished [dict get $job corner] [dict get $job cell] $job
    }

    # Liberty, one file a corner
    foreach corner $chosen {
        set entries {}
        foreach cell [dict keys [dict get $finished $corner]] {
            set job [dict get $finished $corner $cell]
            if {[dict get $job spec kind] eq "bias"} {
                set results [dict create]
                foreach pin [dict get $job spec bias] {
                    set figures [printed_figures \
                            [file join [dict get $job work] admittance-$pin figures.txt] \
                            {standing_w capacitance_f}]
                    dict set results leakage [dict get $figures standing_w]
                    dict set results capacitance $pin [dict get $figures capacitance_f]
                }
            } else {
                set results [arc_results $job]
                foreach pin [dict get $job spec bias] {
                    dict set results capacitance $pin \
                            [bias_capacitance [file join [dict get $job work] bias-$pin] $pin]
                }
                dict set job between [between_check $job $results]
            }
            lappend entries [list $job $results]
        }
        set path [file join $out sab_$corner.lib]
        write_library $path $corner [dict get $corners $corner] $entries
        dict set reported $corner $entries
        puts "char: wrote $path"
    }
    write_figures [file join $out sab_char.txt] $reported
    puts "char: done in [expr {([clock milliseconds] - $start_all) / 1000}] s"
}

# Figures for the datasheet that Liberty does not hold, with the delay
# and transition at the datasheet point
proc ::sab::char::write_figures {path reported} {
    variable slews
    variable loads
    set channel [open $path w]
    puts $channel "# Generated by char/char.tcl; do not edit."
    dict for {corner entries} $reported {
        foreach entry $entries {
            lassign $entry job results
            set prefix "$corner.[dict get $job cell]"
            if {[dict get $job spec kind] eq "bias"} {
                foreach pin [dict get $job spec bias] {
                    puts $channel "$prefix.${pin}_capacitance_ff = [format %.2f [expr {[dict get $results capacitance $pin] * 1e15}]]"
                }
                puts $channel "$prefix.leakage_uw = [format %.1f [expr {[dict get $results leakage] * 1e6}]]"
                continue
            }
            set row [dict get $job point_slew]
            set column [dict get $job point_load]
            puts $channel "$prefix.point_slew_ps = [format %g [expr {[lindex $slews $row] * 1e3}]]"
            puts $channel "$prefix.point_load_ff = [format %g [expr {[lindex $loads $column] * 1e3}]]"
            foreach output [dict get $job spec outputs] {
                set pin [lindex $output 0]
                foreach kind {delay transition} {
                    foreach edge {rise fall} {
                        puts $channel "$prefix.$pin.${kind}_${edge}_ps = [format %.2f [expr {[dict get $results $pin $kind $edge $row $column] * 1e3}]]"
                    }
                }
            }
            puts $channel "$prefix.between_worst_share = [format %.3f [lindex [dict get $job between] 0]]"
            puts $channel "# [lindex [dict get $job between] 1]"
            puts $channel "$prefix.max_capacitance_ff = [format %g [expr {[dict get $job max_capacitance] * 1e3}]]"
            puts $channel "$prefix.max_rate_ghz = [dict get $job max_rate_ghz]"
            puts $channel "$prefix.max_rate_at_search_bound = [dict get $job rate_capped]"
        }
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sab::char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
