# ============================================================================
# measure.tcl    Waveform measures of the characteriser
# ============================================================================

namespace eval ::sab::char {}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# Whole text of a file, or an error naming what it should have been
proc ::sab::char::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a file of ngspice's wrdata with wr_singlescale set: a time column,
# then one column a vector, as named.  An empty file, a short or non-numeric
# line, or time that does not rise stops the characterisation.
proc ::sab::char::read_waves {path names} {
    set text [read_text $path "waveform file"]

    if {[regexp -indices {[^-+0-9.eE \t\n]} $text at]} {
        set number [llength [split [string range $text 0 [lindex $at 0]] \n]]
        error "$path:$number: a field is not a number"
    }
    set columns [expr {[llength $names] + 1}]
    set number 0
    set times {}
    set rows {}
    foreach line [split $text \n] {
        incr number
        if {[llength $line] == 0} {
            continue
        }
        if {[llength $line] != $columns} {
            error "$path:$number: [llength $line] columns, expected $columns"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        if {[llength $times] > 0 && [lindex $line 0] < [lindex $times end]} {
            error "$path:$number: time runs backwards"
        }
        lappend times [lindex $line 0]
        lappend rows [lrange $line 1 end]
    }
    set waves [dict create time $times]
    set index 0
    foreach name $names {
        dict set waves $name [lsearch -all -inline -index $index -subindices $rows *]
        incr index
    }
    if {[llength [dict get $waves time]] < 2} {
        error "waveform file $path holds fewer than two time points"
    }
    return $waves
}

# ----------------------------------------------------------------------------
# Crossings, delay and transition
# ----------------------------------------------------------------------------

# Times at which values cross level in the given sense, linearly interpolated
proc ::sab::char::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set found {}
    set t0 [lindex $times 0]
    set over0 [expr {$sign * ([lindex $values 0] - $level)}]
    foreach t1 [lrange $times 1 end] value [lrange $values 1 end] {
        set over1 [expr {$sign * ($value - $level)}]
        if {$over0 < 0 && $over1 >= 0} {
            lappend found [expr {$t0 + ($t1 - $t0) * $over0 / ($over0 - $over1)}]
        }
        set t0 $t1
        set over0 $over1
    }
    return $found
}

proc ::sab::char::first_crossing {times values level edge what} {
    set found [crossings $times $values $level $edge]
    if {[llength $found] == 0} {
        error "$what never crosses [format %.4g $level] V ($edge)"
    }
    return [lindex $found 0]
}

# Delay and transition of one output edge.  The input's middle is taken
# between its stated levels, the output's thresholds between its own first
# and last values, so a reduced-swing output is judged on its own swing.
# Thresholds are shares: {lower middle upper}.
proc ::sab::char::edge_times {waves input output edge input_levels thresholds} {
    lassign $input_levels input_low input_high
    lassign $thresholds lower middle upper
    if {!($input_high > $input_low) || !(0 < $lower && $lower < $middle
            && $middle < $upper && $upper < 1)} {
        error "input levels or thresholds out of order"
    }
    set times [dict get $waves time]
    set in_values [dict get $waves $input]
    set out_values [dict get $waves $output]

    # Input sense from its own first and last values
    set in_first [lindex $in_values 0]
    set in_last [lindex $in_values end]
    set in_edge [expr {$in_last > $in_first ? "rise" : "fall"}]
    set in_level [expr {$input_low + $middle * ($input_high - $input_low)}]
    set start [first_crossing $times $in_values $in_level $in_edge "input $input"]

    set first [lindex $out_values 0]
    set last [lindex $out_values end]
    if {($edge eq "rise") != ($last > $first)} {
        error "output $output does not $edge: [format %.4g $first] V to [format %.4g $last] V"
    }
    set bottom [expr {min($first, $last)}]
    set span [expr {abs($last - $first)}]
    set at_middle [first_crossing $times $out_values \
            [expr {$bottom + $middle * $span}] $edge "output $output"]
    set at_lower [first_crossing $times $out_values \
            [expr {$bottom + $lower * $span}] $edge "output $output"]
    set at_upper [first_crossing $times $out_values \
            [expr {$bottom + $upper * $span}] $edge "output $output"]
    return [dict create delay [expr {$at_middle - $start}] \
            transition [expr {abs($at_upper - $at_lower)}] \
            swing $span]
}

# ----------------------------------------------------------------------------
# Charge and energy
# ----------------------------------------------------------------------------

# What a source delivered over the whole window, less its standing current,
# which is its last value
proc ::sab::char::charge {times currents} {
    set standing [lindex $currents end]
    set total 0.0
    set t0 [lindex $times 0]
    set i0 [expr {[lindex $currents 0] - $standing}]
    foreach t1 [lrange $times 1 end] current [lrange $currents 1 end] {
        set i1 [expr {$current - $standing}]
        set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        set t0 $t1
        set i0 $i1
    }
    return $total
}

# Figures that ngspice printed as "name = value", each exactly once
proc ::sab::char::printed_figures {path names} {
    set text [read_text $path "ngspice figures"]
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path holds no single $name"
        }
        set value [lindex $found 1]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path gives $name as '$value', which is no number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Capacitance of a pin under a small voltage step: the charge that its
# source delivers beyond the resistive current, over the pin's change.  The
# resistive part follows the pin's voltage with the conductance that the
# settled ends give, because a biased pin such as IREF draws more current
# after the step and charge less the end current alone would count it.
proc ::sab::char::step_capacitance {times volts currents} {
    set change [expr {[lindex $volts end] - [lindex $volts 0]}]
    if {abs($change) < 1e-4} {
        error "the pin moved [format %.3g $change] V under its step"
    }
    set v0 [lindex $volts 0]
    set i0 [lindex $currents 0]
    set conductance [expr {([lindex $currents end] - $i0) / $change}]
    set beyond {}
    foreach volt $volts current $currents {
        lappend beyond [expr {$current - $i0 - $conductance * ($volt - $v0)}]
    }
    set standing [lindex $beyond end]
    set total 0.0
    set t0 [lindex $times 0]
    set b0 [lindex $beyond 0]
    foreach t1 [lrange $times 1 end] b1 [lrange $beyond 1 end] {
        set total [expr {$total + 0.5 * ($b0 + $b1) * ($t1 - $t0)}]
        set t0 $t1
        set b0 $b1
    }
    expr {abs($total / $change)}
}

# Energy of one input change beyond the standing power: the charge that VCC
# delivered times VCC, less the full-rail CV2/2 of every switching output's
# load, which a library's switching power already counts.
proc ::sab::char::transition_energy {delivered vdd load outputs} {
    expr {$vdd * $delivered - $outputs * 0.5 * $load * $vdd * $vdd}
}

# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

# Peak-to-peak of values between two times
proc ::sab::char::peak_to_peak {times values from to} {
    if {!($to > $from)} {
        error "window from $from to $to is empty"
    }
    set low Inf
    set high -Inf
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
            incr count
        }
    }
    if {$count < 2} {
        error "fewer than two points between $from and $to"
    }
    expr {$high - $low}
}

# Differential of two vectors, point by point
proc ::sab::char::difference {plus minus} {
    if {[llength $plus] != [llength $minus]} {
        error "vectors differ in length"
    }
    set result {}
    foreach a $plus b $minus {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Table density
# ----------------------------------------------------------------------------

# How far a value simulated halfway between four grid entries lies from
# their bilinear interpolation, as a share of what the arcs check allows:
# 5 % of the simulated value or 2 ps, whichever is larger.  Values in ns.
proc ::sab::char::between_share {simulated corners} {
    if {[llength $corners] != 4} {
        error "a grid cell has four corners, not [llength $corners]"
    }
    set interpolated [expr {[tcl::mathop::+ {*}$corners] / 4.0}]
    set allowed [expr {max(0.05 * abs($simulated), 0.002)}]
    expr {abs($simulated - $interpolated) / $allowed}
}
