# ============================================================================
# verilog_delays.tcl    Writes Liberty delays into Verilog specify blocks
# ============================================================================

source [file join [file dirname [file normalize [info script]]] liberty_tables.tcl]

set usage "usage: tclsh char/verilog_delays.tcl --lib LIBERTY --slew NS\
        --load PF MODEL.v ..."

# Relative tolerance of a match between the point and an index value
set tolerance 1e-9
set time_exponents {s 0 ms -3 us -6 ns -9 ps -12 fs -15}

proc fail {reason} {
    puts stderr "verilog_delays: $reason"
    exit 1
}

# Plain decimal or exponent form, which rejects NaN, Inf and hexadecimal
proc finite_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            && abs(double($text)) < Inf}
}

# Factor from one {multiplier exponent} unit to another. Powers of ten stay
# integers until the last step, so 1ns to 1ps is exactly 1000.
proc unit_ratio {from to} {
    lassign $from from_multiplier from_exponent
    lassign $to to_multiplier to_exponent
    set shift [expr {$from_exponent - $to_exponent}]
    if {$shift >= 0} {
        return [expr {double($from_multiplier) * 10**$shift / $to_multiplier}]
    }
    return [expr {double($from_multiplier) / (10**(-$shift) * $to_multiplier)}]
}

proc read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Arguments and Liberty
# ----------------------------------------------------------------------------

set options [dict create --lib "" --slew "" --load ""]
set models {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    if {[dict exists $options $word] && [llength $argv] > 0} {
        set argv [lassign $argv value]
        dict set options $word $value
    } elseif {[string match -* $word]} {
        fail "unknown option or missing value: $word\n$usage"
    } else {
        lappend models $word
    }
}
lassign [dict values $options] lib slew load

if {$lib eq "" || [llength $models] == 0} {
    fail "no Liberty file or no Verilog model given\n$usage"
}
foreach {name value unit} [list slew $slew ns load $load pF] {
    if {![finite_number $value] || $value <= 0} {
        fail "--$name must be a positive number of $unit\n$usage"
    }
}

if {![file isfile $lib] || ![file readable $lib]} {
    fail "cannot read $lib"
}
if {[catch {::sab::liberty::tables $lib} liberty]} {
    fail $liberty
}
set liberty_time [dict get $liberty units time]
set scales [list [unit_ratio $liberty_time {1 -9}] \
        [unit_ratio [dict get $liberty units capacitance] {1 -12}]]

# ----------------------------------------------------------------------------
# Entries at the point
# ----------------------------------------------------------------------------

# Row and column with their index values in ns and pF, and the entry in
# Liberty units. Table entries are copied, never interpolated.
proc entry {arc name cell} {
    set place "$name of $cell ([dict get $arc related] => [dict get $arc pin])"
    if {![dict exists $arc tables $name]} {
        fail "$::lib has no $place"
    }
    set table [dict get $arc tables $name]
    set found {}
    foreach index {index_1 index_2} option {slew load} unit {ns pF} scale $::scales {
        set point [set ::$option]
        set grid [lmap value [dict get $table $index] {expr {$value * $scale}}]
        set position [lsearch -exact [lmap value $grid {
            expr {abs($value - $point) <= $::tolerance * max(abs($value), $point)}
        }] 1]
        if {$position < 0} {
            fail "--$option $point $unit is not a value of $index of $place\
                    in $::lib: [join $grid {, }] $unit. Table entries are\
                    copied, never interpolated."
        }
        lappend found $position [lindex $grid $position]
    }
    lassign $found row slew column load
    set place [format "index_1 %.10g ns (row %d), index_2 %.10g pF (column %d)" \
            $slew $row $load $column]
    dict create place $place value [lindex [dict get $table values] $row $column]
}

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

# New text of a model, or "" when the cell has no arcs
proc model_text {path} {
    set text [read_text $path]
    regsub -all {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*} $text " " code

    set names [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $code]
    if {[llength $names] != 2} {
        fail "$path holds [expr {[llength $names] / 2}] modules, not one"
    }
    set cell [lindex $names 1]
    if {![dict exists $::liberty cells $cell]} {
        fail "$path models $cell, which $::lib does not hold"
    }
    set arcs [dict get $::liberty cells $cell arcs]
    if {[llength $arcs] == 0} {
        puts "$path: $cell has no timing arcs in $::lib, model left as it is"
        return ""
    }

    # Timescale in force at the module. Decimals stop at its precision,
    # where the simulator rounds.
    set time {(1|10|100)\s*(s|ms|us|ns|ps|fs)\M}
    regexp -indices {\mmodule\M} $code module_at
    set scales [regexp -all -inline "`timescale\\s+$time\\s*/\\s*$time" \
            [string range $code 0 [lindex $module_at 0]]]
    if {[llength $scales] == 0} {
        fail "$path has no `timescale before module $cell"
    }
    lassign [lrange $scales end-4 end] -> multiplier unit step_multiplier step
    set scale_unit [list $multiplier [dict get $::time_exponents $unit]]
    set factor [unit_ratio $::liberty_time $scale_unit]
    set steps [unit_ratio $scale_unit \
            [list $step_multiplier [dict get $::time_exponents $step]]]
    if {$steps < 1} {
        fail "$path has a `timescale precision coarser than its unit"
    }
    set decimals [expr {round(log10($steps))}]

    # Ports. A name list stops at the next direction keyword, so that an
    # ANSI header such as (input A, output Y) is read right.
    set name {[A-Za-z_][A-Za-z0-9_$]*}
    set next_name "\\s*,\\s*(?!(?:input|output|inout)\\M)$name"
    set pattern "\\m(input|output|inout)\\s+(?:wire\\s+)?(${name}(?:$next_name)*)"
    set directions [dict create]
    foreach {-> direction list} [regexp -all -inline $pattern $code] {
        foreach port [split $list ,] {
            dict set directions [string trim $port] $direction
        }
    }
    foreach arc $arcs {
        set label "([dict get $arc related] => [dict get $arc pin]) of $cell in $::lib"
        if {[dict get $arc timing_type] ne "combinational"} {
            fail "the arc $label has timing_type [dict get $arc timing_type],\
                    and only combinational arcs go into a model"
        }
        foreach {role pin wanted} [list input [dict get $arc related] {input inout} \
                output [dict get $arc pin] {output inout}] {
            if {![dict exists $directions $pin]
                    || [dict get $directions $pin] ni $wanted} {
                fail "$path has no $role port $pin for the arc $label"
            }
        }
    }

    # Specify block. Comment lines right above it are taken as its own and
    # replaced with it, which drops a placeholder note and keeps a second
    # run from stacking comments.
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines {^\s*specify\s*(//.*)?$}]
    set ends [lsearch -all -regexp $lines {^\s*endspecify\M}]
    if {[llength $starts] == 0} {
        fail "$path has no specify block for the [llength $arcs] arcs\
                of $cell in $::lib"
    }
    if {[llength $starts] != 1 || [llength $ends] != 1
            || [lindex $ends 0] < [lindex $starts 0]} {
        fail "$path has [llength $starts] specify and [llength $ends]\
                endspecify lines, not one block"
    }
    set first [lindex $starts 0]
    regexp {^\s*} [lindex $lines $first] indent
    while {$first > 0 && [regexp {^\s*//} [lindex $lines $first-1]]} {
        incr first -1
    }

    # Generated block. Verilog reads (rise, fall) as the delays of the
    # output rising and falling, which are cell_rise and cell_fall.
    set related_width [tcl::mathfunc::max {*}[lmap arc $arcs {
        string length [dict get $arc related]
    }]]
    set pin_width [tcl::mathfunc::max {*}[lmap arc $arcs {
        string length [dict get $arc pin]
    }]]
    set block [list "$indent// Generated by char/verilog_delays.tcl from\
            $::lib, do not edit"]
    set paths {}
    foreach arc $arcs {
        set related [dict get $arc related]
        set pin [dict get $arc pin]
        set rise [entry $arc cell_rise $cell]
        set fall [entry $arc cell_fall $cell]
        set label "$indent// ($related => $pin):"
        if {[dict get $rise place] eq [dict get $fall place]} {
            lappend block "$label cell_rise and cell_fall at [dict get $rise place]"
        } else {
            lappend block "$label cell_rise at [dict get $rise place]" \
                    "$label cell_fall at [dict get $fall place]"
        }
        lappend paths [format "%s  (%-*s => %s)%*s = (%.*f, %.*f);" $indent \
                $related_width $related $pin \
                [expr {$pin_width - [string length $pin]}] "" \
                $decimals [expr {[dict get $rise value] * $factor}] \
                $decimals [expr {[dict get $fall value] * $factor}]]
    }
    lappend block "${indent}specify" {*}$paths "${indent}endspecify"

    join [lreplace $lines $first [lindex $ends 0] {*}$block] \n
}

# Every model is read and checked before any is written, so a failure
# leaves all of them as they were. An unchanged model keeps its time stamp.
set updates {}
foreach path $models {
    lappend updates $path [model_text $path]
}
foreach {path text} $updates {
    if {$text eq ""} {
        continue
    }
    if {$text eq [read_text $path]} {
        puts "$path: delays unchanged"
        continue
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "$path: delays written"
}
