# ============================================================================
# deck.tcl    ngspice decks of the characteriser
# ============================================================================

namespace eval ::sab::char {
    variable osdi_models {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
    variable options     ".option noinit noopiter method=gear reltol=1e-4 trtol=1 chgtol=1e-16 abstol=1e-10"

    # Thresholds, shares of a swing
    variable thresholds {0.2 0.5 0.8}

    # Output resistance that sets the windows, ohm.  It bounds the buffer's
    # loads and the follower's slewing sink at 0.8 mA.
    variable drive_ohm 400

    # Edges of one load follow each other in one transient, 100 ns apart,
    # because every operating point takes gmin stepping at 125 C.  By then
    # the HBTs' self-heating has settled: at ss an edge 100 ns after the
    # last lay within 0.003 ps of one from its own operating point, and
    # 0.7 ps off after 30 ns.  Steps are left to the truncation error with
    # trtol = 1 and breakpoints that cut each input ramp in four; every tt
    # entry then lay within 1 % or 0.1 ps of trials of their own with 200
    # steps an edge.
    variable edge_spacing 100e-9
    variable longest_step 10e-9
    variable ramp_pieces  4

    # Timing window after the input edge, which ends once the outputs have
    # settled to within e^-6 of the swing.  The follower's self-heating
    # moves its level on by about 1 mV over the next tens of nanoseconds,
    # which the window leaves out.
    variable settle_taus  6
    variable settle_extra 25e-12

    # Energy window after the input edge, in which the filters settle too
    variable energy_extra 2e-9

    # Step of the bias pin's capacitance measure, V
    variable bias_step 0.01
}

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

# Model sections of a corner, in the order signoff loads them
proc ::sab::char::header {pdk_root corner settings} {
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $settings process]
    set sections [list \
        cornerMOSlv.lib mos_$process \
        cornerMOShv.lib mos_$process \
        cornerRES.lib   res_[dict get $settings res] \
        cornerCAP.lib   cap_[dict get $settings cap] \
        cornerHBT.lib   hbt_[dict get $settings hbt] \
        cornerDIO.lib   dio_$process \
    ]
    set text ""
    foreach {library section} $sections {
        set path [file join $models $library]
        if {![file readable $path]} {
            error "model library $path is missing"
        }
        append text ".lib $path $section\n"
    }
    set bondpad [file join $models sg13g2_bondpad.lib]
    if {![file readable $bondpad]} {
        error "model library $bondpad is missing"
    }
    append text ".include $bondpad\n"
    append text ".option seed=1\n"
    append text ".temp [dict get $settings temp]\n"
    append text ".param vdd=[dict get $settings vdd]\n"
    return $text
}

proc ::sab::char::spiceinit {pdk_root} {
    variable osdi_models
    set folder [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach name $osdi_models {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "OSDI model $path is missing"
        }
        append text "osdi $path\n"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

proc ::sab::char::subckt_ports {path cell} {
    if {![file readable $path]} {
        error "extracted netlist $path is missing; run signoff extract"
    }
    set text [read_text $path "extracted netlist"]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$path has no .subckt $cell"
}

# The cell's netlist and that of every subcircuit the fixture instantiates
proc ::sab::char::includes {extracted cell fixture} {
    set names [list $cell]
    foreach line [split $fixture \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] ni $names} {
            lappend names [lindex $words end]
        }
    }
    set text ""
    foreach name $names {
        set path [file join $extracted $name.spice]
        if {![file readable $path]} {
            error "extracted netlist $path is missing; run signoff extract"
        }
        append text ".include [file normalize $path]\n"
    }
    return $text
}

# Cell instance, supplies and fixture; the ports given in rename are tied
# to other nodes
proc ::sab::char::deck_head {job title {rename {}}} {
    set nodes [lmap port [dict get $job ports] {
        expr {[dict exists $rename $port] ? [dict get $rename $port] : $port}
    }]
    set text "* $title of [dict get $job cell] at [dict get $job corner]\n"
    append text [dict get $job header] [dict get $job includes]
    append text "xdut [join $nodes { }] [dict get $job cell]\n"
    append text "vvcc VCC 0 [dict get $job vdd]\nvvee VEE 0 0\n"
    append text [string trim [dict get $job fixture]] \n
    return $text
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# Square wave of a pair at a rate, with straight edges of a full length,
# each edge's middle at a whole half period plus shift
proc ::sab::char::toggle {low high period edge cycles inverted {shift 0}} {
    set points [list 0 [expr {$inverted ? $high : $low}]]
    set half [expr {$period / 2.0}]
    for {set index 1} {$index <= 2 * $cycles} {incr index} {
        set at [expr {$index * $half - $edge / 2.0 + $shift}]
        set rising [expr {($index % 2 == 1) != $inverted}]
        set before [expr {$rising ? $low : $high}]
        set after [expr {$rising ? $high : $low}]
        lappend points [format %.6g $at] $before \
                [format %.6g [expr {$at + $edge}]] $after
    }
    join $points " "
}

# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

# Point names as the result keys write them
proc ::sab::char::point_key {slew_ns load_pf} {
    format "%.6g %.6g" $slew_ns $load_pf
}

# Related leg and edge of each output when the true leg makes edge
proc ::sab::char::output_edges {spec edge} {
    set true_leg [lindex [dict get $spec pairs] 0 0]
    set edges [dict create]
    foreach output [dict get $spec outputs] {
        lassign $output pin related
        dict set edges $pin [list $related [expr {$related eq $true_leg ? $edge : [opposite $edge]}]]
    }
    return $edges
}

proc ::sab::char::opposite {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

# Source and load lines that every trial deck alters.  Every pair after
# the first is held at its true level, which keeps a latch open.
proc ::sab::char::trial_sources {job} {
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg false_leg
    lassign [dict get $job levels $true_leg] low high
    set text "va_t $true_leg 0 pwl(0 $low 1 $low)\nva_f $false_leg 0 pwl(0 $high 1 $high)\n"
    append text [held_sources $job]
    foreach output [dict get $spec outputs] {
        append text "cload_[lindex $output 0] [lindex $output 0] 0 1f\n"
    }
    return $text
}

proc ::sab::char::held_sources {job} {
    set text ""
    foreach pair [lrange [dict get $job spec pairs] 1 end] {
        lassign $pair true_leg false_leg
        lassign [dict get $job levels $true_leg] low high
        append text "vh_$true_leg $true_leg 0 pwl(0 $high 1 $high)\nvh_$false_leg $false_leg 0 pwl(0 $low 1 $low)\n"
    }
    return $text
}

# Slews of each load, from points {slew load}
proc ::sab::char::by_load {points} {
    set loads [dict create]
    foreach point $points {
        dict lappend loads [lindex $point 1] [lindex $point 0]
    }
    return $loads
}

# One transient for a load: for each slew the true leg rises and then
# falls, each edge a straight ramp of the 20-80 % transition given.
# Returns the control lines and the edges as {slew edge start next}, next
# being where the following edge starts or the transient ends.
proc ::sab::char::edge_chain {job load_pf slews} {
    variable thresholds
    variable edge_spacing
    variable longest_step
    variable ramp_pieces
    set spec [dict get $job spec]
    lassign [dict get $job levels [lindex [dict get $spec pairs] 0 0]] low high
    set span [expr {[lindex $thresholds 2] - [lindex $thresholds 0]}]

    set at 5e-12
    set true_points [list 0 $low]
    set false_points [list 0 $high]
    set edges {}
    foreach slew $slews {
        set length [expr {$slew * 1e-9 / $span}]
        foreach edge {rise fall} from [list $low $high] to [list $high $low] {
            for {set piece 0} {$piece <= $ramp_pieces} {incr piece} {
                set share [expr {double($piece) / $ramp_pieces}]
                set time [expr {round(($at + $share * $length) * 1e17) / 1e17}]
                lappend true_points $time [expr {$from + $share * ($to - $from)}]
                lappend false_points $time [expr {$to + $share * ($from - $to)}]
            }
            set start [expr {round($at * 1e17) / 1e17}]
            lappend edges [list $slew $edge $start]
            set at [expr {$at + $length + $edge_spacing}]
        }
    }
    set stop [expr {round($at * 1e17) / 1e17}]
    lappend true_points [expr {$stop + 1e-9}] $low
    lappend false_points [expr {$stop + 1e-9}] $high
    set chained {}
    foreach edge $edges next [concat [lrange [lmap edge $edges {lindex $edge 2}] 1 end] $stop] {
        lappend chained [concat $edge [list $next]]
    }

    set text ""
    foreach output [dict get $spec outputs] {
        append text "alter cload_[lindex $output 0] = [expr {$load_pf * 1e-12}]\n"
    }
    foreach source {va_t va_f} points [list $true_points $false_points] {
        append text "alter @$source\[pwl\] = \[ [join [lmap point $points {format %.15g $point}] { }] \]\n"
    }
    append text "tran 1p [format %.15g $stop] 0 $longest_step\n"
    list $text $chained
}

# Settled output levels of both states, by operating point
proc ::sab::char::state_levels {job} {
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg
    lassign [dict get $job levels $true_leg] low high
    set pins [lmap output [dict get $spec outputs] {lindex $output 0}]
    set text ""
    set keys {}
    foreach state {true false} {
        set true_value [expr {$state eq "true" ? $high : $low}]
        set false_value [expr {$state eq "true" ? $low : $high}]
        append text "alter @va_t\[pwl\] = \[ 0 $true_value 1 $true_value \]\n"
        append text "alter @va_f\[pwl\] = \[ 0 $false_value 1 $false_value \]\n"
        append text "op\nlet standing = -[dict get $job vdd] * i(vvcc)\n"
        set fields {$&standing}
        foreach pin $pins {
            append text "let level_$pin = v($pin)\n"
            lappend fields "\$&level_$pin"
        }
        append text "echo \"state $state : [join $fields { }]\" >> results.txt\n"
        append text "destroy all\n"
        lappend keys "state $state" [expr {1 + [llength $pins]}]
    }
    list $text $keys
}

# Length of a straight ramp whose 20 to 80 % transition is slew_ns, s
proc ::sab::char::ramp_length {slew_ns} {
    variable thresholds
    expr {$slew_ns * 1e-9 / ([lindex $thresholds 2] - [lindex $thresholds 0])}
}

# Window after an edge's start in which a timing or an energy measure
# reads it, s.  A cell may state a settling time of its own.
proc ::sab::char::edge_window {job purpose slew_ns load_pf} {
    variable settle_taus
    variable settle_extra
    variable energy_extra
    variable drive_ohm
    if {$purpose eq "timing"} {
        set spec [dict get $job spec]
        set extra [expr {[dict exists $spec settle_extra] ? [dict get $spec settle_extra] : $settle_extra}]
        expr {[ramp_length $slew_ns] + $extra + $settle_taus * $drive_ohm * $load_pf * 1e-12}
    } else {
        expr {[ramp_length $slew_ns] + $energy_extra + 8 * $drive_ohm * $load_pf * 1e-12}
    }
}

# Delay and transition of one output edge, with thresholds from the
# output's level before the edge and at the end of its window
proc ::sab::char::edge_measures {pin start settled trigger trigger_value trigger_edge out_edge key} {
    variable thresholds
    set td "td=[format %.15g [expr {$start - 1e-12}]]"
    set text "meas tran before find v($pin) at=[format %.15g [expr {$start - 1e-12}]]\n"
    append text "meas tran after find v($pin) at=[format %.15g $settled]\n"
    foreach name {lower middle upper} share $thresholds {
        append text "let at_$name = before + $share * (after - before)\n"
    }
    append text "meas tran delay trig v($trigger) val=$trigger_value $td $trigger_edge=1\
            targ v($pin) val=\$&at_middle $td $out_edge=1\n"
    append text "meas tran transition trig v($pin) val=\$&at_lower $td $out_edge=1\
            targ v($pin) val=\$&at_upper $td $out_edge=1\n"
    append text "echo \"$key : \$&delay \$&transition \$&before \$&after\" >> results.txt\n"
}

# Delay and transition of every output, by meas in a window that ends once
# the outputs have settled.  Thresholds are taken from each output's values
# before its edge and at the end of the window.  Both figures are taken as
# meas intervals, because meas keeps six digits of a time, which is 1 ps
# at the far end of a long transient.  points are {slew load}.  Returns {deck keys}.
proc ::sab::char::timing_deck {job points} {
    variable thresholds
    variable options
    set spec [dict get $job spec]
    set true_leg [lindex [dict get $spec pairs] 0 0]
    set middle [lindex $thresholds 1]

    set text [deck_head $job timing]
    append text [trial_sources $job] "$options\n.control\n"
    lassign [state_levels $job] ops keys
    append text $ops
    dict for {load_pf slews} [by_load $points] {
        lassign [edge_chain $job $load_pf $slews] chain_text edges
        append text $chain_text
        dict for {pin entry} [output_edges $spec rise] {
            lassign $entry related pin_rise
            lassign [dict get $job levels $related] low high
            set input_middle [expr {$low + $middle * ($high - $low)}]
            set related_rise [expr {$related eq $true_leg ? "rise" : "fall"}]
            foreach edge $edges {
                lassign $edge slew_ns trial start next
                set in_edge [expr {$trial eq "rise" ? $related_rise : [opposite $related_rise]}]
                set out_edge [expr {$trial eq "rise" ? $pin_rise : [opposite $pin_rise]}]
                set settled [expr {min($start + [edge_window $job timing $slew_ns $load_pf], $next - 2e-12)}]
                set key "timing [point_key $slew_ns $load_pf] $trial $pin"
                append text [edge_measures $pin $start $settled $related $input_middle $in_edge $out_edge $key]
                lappend keys $key 4
            }
        }
        append text "destroy all\n"
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# Charge that VCC and each input leg deliver over an edge, less their
# currents at the end of a window in which the filters have settled too
proc ::sab::char::energy_deck {job points} {
    variable options
    variable thresholds
    variable drive_ohm
    variable energy_extra
    set span [expr {[lindex $thresholds 2] - [lindex $thresholds 0]}]
    set text [deck_head $job energy]
    append text [trial_sources $job] "$options\n.control\n"
    set keys {}
    dict for {load_pf slews} [by_load $points] {
        lassign [edge_chain $job $load_pf $slews] chain_text edges
        append text $chain_text
        foreach edge $edges {
            lassign $edge slew_ns trial start
            set end [format %.15g [expr {$start + $slew_ns * 1e-9 / $span + $energy_extra
                    + 8 * $drive_ohm * $load_pf * 1e-12}]]
            set fields {}
            foreach source {vvcc va_t va_f} {
                append text "meas tran total_$source integ i($source) from=[format %.15g $start] to=$end\n"
                append text "meas tran settled_$source find i($source) at=$end\n"
                append text "let charge_$source = -(total_$source - settled_$source * ($end - [format %.15g $start]))\n"
                lappend fields "\$&charge_$source"
            }
            set key "energy [point_key $slew_ns $load_pf] $trial"
            append text "echo \"$key : [join $fields { }]\" >> results.txt\n"
            lappend keys $key 3
        }
        append text "destroy all\n"
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# Capacitance of a bias pin: a small step in series with its feed, and the
# charge beyond the resistive current that the settled ends give, over the
# pin's change
proc ::sab::char::bias_deck {job pin} {
    variable bias_step
    variable options
    set spec [dict get $job spec]
    set text [deck_head $job "$pin capacitance" [list $pin ${pin}_pin]]
    append text "vstep ${pin}_pin $pin pwl(0 0 20p 0 30p $bias_step 1000 $bias_step)\n"
    foreach pair [dict get $spec pairs] {
        lassign $pair true_leg false_leg
        lassign [dict get $job levels $true_leg] low high
        append text "va_$true_leg $true_leg 0 $high\nva_$false_leg $false_leg 0 $low\n"
    }
    append text "$options\n.control\n"
    set keys {}
    foreach {name step} [list up $bias_step down -$bias_step] {
        append text "alter @vstep\[pwl\] = \[ 0 0 20p 0 30p $step 1000 $step \]\n"
        append text "tran 2p 2n 0 2p\nlet last = length(time) - 1\n"
        append text "let change = v(${pin}_pin)\[last\] - v(${pin}_pin)\[0\]\n"
        append text "let conductance = (i(vstep)\[last\] - i(vstep)\[0\]) / change\n"
        append text "let beyond = i(vstep) - i(vstep)\[0\] - conductance * (v(${pin}_pin) - v(${pin}_pin)\[0\])\n"
        append text "meas tran charge integ beyond from=0 to=2n\n"
        append text "let capacitance = abs(charge / change)\n"
        append text "echo \"bias $pin $name : \$&capacitance \$&change\" >> results.txt\n"
        append text "destroy all\n"
        lappend keys "bias $pin $name" 2
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# Standing power from the operating point, and the capacitance of a pin
# from its admittance to a unit AC source in series with its feed
proc ::sab::char::admittance_deck {job pin hz} {
    variable options
    set text [deck_head $job "$pin admittance" [list $pin ${pin}_pin]]
    append text "vac ${pin}_pin $pin dc 0 ac 1\n"
    append text "$options\n.control\nop\n"
    append text "let standing = -[dict get $job vdd] * i(vvcc)\n"
    append text "echo \"standing : \$&standing\" >> results.txt\n"
    append text "ac lin 1 $hz $hz\n"
    append text "let capacitance = imag(-i(vac)) / (2 * pi * $hz)\n"
    append text "echo \"admittance $pin : \$&capacitance\" >> results.txt\n"
    append text "quit\n.endc\n.end\n"
    list $text [list standing 1 "admittance $pin" 1]
}

# A toggling pair, for the settled differential swing over the last period
# of each point {rate load}; load_text holds the loads, and a point's load,
# where given, is set on every cload_ capacitor
proc ::sab::char::swing_deck {job points load_text cycles} {
    variable options
    set spec [dict get $job spec]
    lassign [lindex [dict get $spec pairs] 0] true_leg false_leg
    lassign [dict get $job levels $true_leg] low high
    set outputs [lmap output [dict get $spec outputs] {lindex $output 0}]
    lassign $outputs plus minus

    set text [deck_head $job swing]
    append text "va_t $true_leg 0 pwl(0 $low 1 $low)\nva_f $false_leg 0 pwl(0 $high 1 $high)\n"
    append text $load_text "$options\n.control\n"
    set keys {}
    foreach point $points index [lsearch -all $points *] {
        lassign $point rate load
        set period [expr {1.0 / $rate}]
        set edge [expr {min(20e-12, $period / 5.0)}]
        set stop [format %.6g [expr {$cycles * $period}]]
        set from [format %.6g [expr {($cycles - 1) * $period}]]
        set step [format %.4g [expr {min(2e-12, $period / 100)}]]
        if {$load ne ""} {
            foreach pin $outputs {
                append text "alter cload_$pin = $load\n"
            }
        }
        append text "alter @va_t\[pwl\] = \[ [toggle $low $high $period $edge $cycles 0] \]\n"
        append text "alter @va_f\[pwl\] = \[ [toggle $low $high $period $edge $cycles 1] \]\n"
        append text [swing_run $step $stop $from $plus $minus $index]
        lappend keys "swing $index" 1
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# Transient of one swing point and its peak-to-peak differential swing
# from a time on
proc ::sab::char::swing_run {step stop from plus minus index} {
    set text "tran $step $stop 0 $step\n"
    append text "let difference = v($plus) - v($minus)\n"
    append text "meas tran top max difference from=$from to=$stop\n"
    append text "meas tran bottom min difference from=$from to=$stop\n"
    append text "let swing = top - bottom\n"
    append text "echo \"swing $index : \$&swing\" >> results.txt\n"
    append text "destroy all\n"
}
