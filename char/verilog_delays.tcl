# ============================================================================
# verilog_delays.tcl    Writes Liberty delays into Verilog specify blocks
# ============================================================================

set usage "usage: tclsh char/verilog_delays.tcl --lib LIBERTY --slew NS\
        --load PF MODEL.v ..."

proc fail {reason} {
    puts stderr "verilog_delays: $reason"
    exit 1
}

# Plain decimal or exponent form, which rejects NaN, Inf and hexadecimal
proc finite_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# Relative tolerance of a match between the point and an index value
set tolerance 1e-9

# Powers of ten of the Verilog time units
set time_exponents {
    s   0    ms  -3    us  -6
    ns  -9   ps  -12   fs  -15
}

# Liberty time units as {multiplier exponent}, the only ones it allows
set liberty_time_units {
    1ps   {1 -12}
    10ps  {10 -12}
    100ps {100 -12}
    1ns   {1 -9}
}

# Factor from one unit to another. Powers of ten stay integers until the
# last step, so 1ns to 1ps is exactly 1000.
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
# Arguments
# ----------------------------------------------------------------------------

set lib    ""
set slew   ""
set load   ""
set models {}

while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        --lib - --slew - --load {
            if {[llength $argv] == 0} {
                fail "$word needs a value\n$usage"
            }
            set argv [lassign $argv value]
            set [string range $word 2 end] $value
        }
        -* {
            fail "unknown option $word\n$usage"
        }
        default {
            lappend models $word
        }
    }
}

if {$lib eq ""} {
    fail "no Liberty file given\n$usage"
}
if {![finite_number $slew] || $slew <= 0} {
    fail "--slew must be a positive number of ns\n$usage"
}
if {![finite_number $load] || $load <= 0} {
    fail "--load must be a positive number of pF\n$usage"
}
if {[llength $models] == 0} {
    fail "no Verilog model given\n$usage"
}

# ----------------------------------------------------------------------------
# Liberty tokens
# ----------------------------------------------------------------------------

# Tokens are {kind text line}, with kind word, string, punct or end. The
# last branch of the pattern takes any character the others leave, so that
# a stray quote or backslash turns up as a token and is reported.
proc liberty_tokens {path text} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"[^"]*"|\\[ \t]*\r?\n|[(){}:;,]|[^\s(){}:;,"\\]+|\S}
    set tokens {}
    set line 1
    set last 0
    foreach span [regexp -all -inline -indices $pattern $text] {
        lassign $span first end
        incr line [regexp -all \n [string range $text $last [expr {$first - 1}]]]
        set last $first
        set token [string range $text $first $end]
        switch -glob -- $token {
            {/\**} {
                if {[string length $token] < 4 || ![string match {*\*/} $token]} {
                    fail "$path:$line: comment is not closed"
                }
            }
            {"*} {
                if {[string length $token] < 2} {
                    fail "$path:$line: string is not closed"
                }
                lappend tokens [list string [string range $token 1 end-1] $line]
            }
            {\\*} {
                if {![string match "*\n" $token]} {
                    fail "$path:$line: backslash is not at the end of a line"
                }
            }
            {[(){}:;,]} {
                lappend tokens [list punct $token $line]
            }
            default {
                lappend tokens [list word $token $line]
            }
        }
    }
    incr line [regexp -all \n [string range $text $last end]]
    lappend tokens [list end "" $line]
    return $tokens
}

# ----------------------------------------------------------------------------
# Liberty statements
# ----------------------------------------------------------------------------

proc next_token {} {
    set token [lindex $::tokens $::position]
    if {[lindex $token 0] ne "end"} {
        incr ::position
    }
    return $token
}

proc is_punct {token text} {
    expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $text}
}

# A statement is a dict with kind (simple, complex or group), name, line,
# and value for a simple attribute, args for the others, children for a
# group. Opening is the title and line of the enclosing group.
proc parse_statements {opening} {
    set statements {}
    while 1 {
        set token [lindex $::tokens $::position]
        if {[lindex $token 0] eq "end"} {
            if {$opening ne ""} {
                lassign $opening title line
                fail "$::lib: unbalanced braces, $title from line $line\
                        is not closed"
            }
            return $statements
        }
        if {[is_punct $token "\}"]} {
            if {$opening eq ""} {
                fail "$::lib:[lindex $token 2]: unbalanced braces, '\}' closes no group"
            }
            next_token
            return $statements
        }
        lappend statements [parse_statement]
    }
}

proc parse_statement {} {
    lassign [next_token] kind name line
    if {$kind ne "word"} {
        fail "$::lib:$line: expected an attribute or group, found '$name'"
    }

    set token [next_token]
    if {[is_punct $token :]} {
        set words {}
        while 1 {
            set token [next_token]
            if {[is_punct $token ";"]} {
                break
            }
            if {[lindex $token 0] eq "end" || [is_punct $token :]
                    || [is_punct $token "\{"] || [is_punct $token "\}"]} {
                fail "$::lib:$line: attribute $name has no closing ';'"
            }
            lappend words [lindex $token 1]
        }
        return [dict create kind simple name $name line $line \
                value [join $words " "]]
    }
    if {![is_punct $token (]} {
        fail "$::lib:$line: expected ':' or '(' after $name"
    }

    set args {}
    while 1 {
        set token [next_token]
        if {[is_punct $token )]} {
            break
        }
        if {[is_punct $token ,]} {
            continue
        }
        if {[lindex $token 0] ni {word string}} {
            fail "$::lib:$line: arguments of $name are not closed by ')'"
        }
        lappend args [lindex $token 1]
    }

    # Some writers leave out the semicolon after a complex attribute
    set token [lindex $::tokens $::position]
    if {[is_punct $token "\{"]} {
        next_token
        set title "group $name ([join $args {, }])"
        set children [parse_statements [list $title $line]]
        return [dict create kind group name $name line $line args $args \
                children $children]
    }
    if {[is_punct $token ";"]} {
        next_token
    }
    return [dict create kind complex name $name line $line args $args]
}

# Children of one kind and name
proc children {group kind name} {
    set found {}
    foreach child [dict get $group children] {
        if {[dict get $child kind] eq $kind && [dict get $child name] eq $name} {
            lappend found $child
        }
    }
    return $found
}

proc simple_value {group name} {
    set found [children $group simple $name]
    if {[llength $found] == 0} {
        return ""
    }
    dict get [lindex $found 0] value
}

# Comma-separated numbers of one or more quoted strings
proc number_list {texts where} {
    set numbers {}
    foreach field [split [string map {"\\\n" " "} [join $texts ,]] ,] {
        set field [string trim $field]
        if {![finite_number $field]} {
            fail "$where: '$field' is not a number"
        }
        lappend numbers [expr {double($field)}]
    }
    return $numbers
}

# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

# Index lists, rows of values and the line of a delay table. Own index_1
# and index_2 of the table take precedence over the template's.
proc read_table {table templates where} {
    set line [dict get $table line]
    set where "$::lib:$line: [dict get $table name] of $where"
    set template_name [lindex [dict get $table args] 0]
    if {![dict exists $templates $template_name]} {
        fail "$where uses template '$template_name', which the library\
                does not define"
    }
    set template [dict get $templates $template_name]

    set first  [simple_value $template variable_1]
    set second [simple_value $template variable_2]
    if {$first ne "input_net_transition"
            || $second ne "total_output_net_capacitance"} {
        fail "$where has variables '$first' and '$second', where\
                input_net_transition and total_output_net_capacitance are read"
    }

    set result [dict create line $line]
    foreach index {index_1 index_2} {
        set found [children $table complex $index]
        if {[llength $found] == 0} {
            set found [children $template complex $index]
        }
        if {[llength $found] == 0} {
            fail "$where has no $index"
        }
        dict set result $index [number_list [dict get [lindex $found 0] args] \
                "$where, $index"]
    }

    set found [children $table complex values]
    if {[llength $found] != 1} {
        fail "$where has [llength $found] values attributes"
    }
    set rows [dict get [lindex $found 0] args]
    set row_count [llength [dict get $result index_1]]
    set column_count [llength [dict get $result index_2]]
    if {[llength $rows] != $row_count} {
        fail "$where has [llength $rows] rows, but index_1 has $row_count values"
    }
    set values {}
    set row 0
    foreach text $rows {
        set numbers [number_list [list $text] "$where, row $row"]
        if {[llength $numbers] != $column_count} {
            fail "$where has [llength $numbers] values in row $row, but\
                    index_2 has $column_count"
        }
        lappend values $numbers
        incr row
    }
    dict set result values $values
    return $result
}

# ----------------------------------------------------------------------------
# Liberty arcs
# ----------------------------------------------------------------------------

set liberty_text [read_text $lib]
set tokens [liberty_tokens $lib $liberty_text]
set position 0
set libraries {}
foreach statement [parse_statements ""] {
    if {[dict get $statement kind] eq "group"
            && [dict get $statement name] eq "library"} {
        lappend libraries $statement
    }
}
if {[llength $libraries] != 1} {
    fail "$lib holds [llength $libraries] library groups, not one"
}
set library [lindex $libraries 0]

# Units
set time_unit [simple_value $library time_unit]
if {![dict exists $liberty_time_units $time_unit]} {
    fail "$lib has time_unit '$time_unit', which is not one of\
            [join [dict keys $liberty_time_units] {, }]"
}
set liberty_time [dict get $liberty_time_units $time_unit]
set time_ns [unit_ratio $liberty_time {1 -9}]

set found [children $library complex capacitive_load_unit]
if {[llength $found] == 0} {
    fail "$lib has no capacitive_load_unit"
}
lassign [dict get [lindex $found 0] args] multiplier unit
set unit [string tolower $unit]
if {![finite_number $multiplier] || $multiplier <= 0 || $unit ni {pf ff}} {
    fail "$lib has capacitive_load_unit ($multiplier, $unit), which is not\
            a number of pf or ff"
}
set load_pf [expr {$multiplier * ($unit eq "pf" ? 1.0 : 1e-3)}]

# Templates
set templates [dict create]
foreach template [children $library group lu_table_template] {
    dict set templates [lindex [dict get $template args] 0] $template
}

# Arcs of each cell as dicts of related, pin, cell_rise and cell_fall, in
# the order of the file
set arcs [dict create]
foreach cell [children $library group cell] {
    set cell_name [lindex [dict get $cell args] 0]
    dict set arcs $cell_name {}
    foreach pin [children $cell group pin] {
        foreach timing [children $pin group timing] {
            set pin_names [dict get $pin args]
            set where "$cell_name pin [join $pin_names {, }]"
            set rise [children $timing group cell_rise]
            set fall [children $timing group cell_fall]
            if {[llength $rise] == 0 && [llength $fall] == 0} {
                continue
            }
            if {[llength $rise] != 1 || [llength $fall] != 1} {
                fail "$lib:[dict get $timing line]: timing of $where has\
                        [llength $rise] cell_rise and [llength $fall] cell_fall\
                        tables, not one of each"
            }
            set type [simple_value $timing timing_type]
            if {$type ni {"" combinational}} {
                fail "$lib:[dict get $timing line]: timing of $where has\
                        timing_type $type, and only combinational arcs go\
                        into a model"
            }
            set related_pins [simple_value $timing related_pin]
            if {[llength $related_pins] == 0} {
                fail "$lib:[dict get $timing line]: timing of $where has no\
                        related_pin"
            }
            set tables [dict create]
            foreach table [list {*}$rise {*}$fall] {
                dict set tables [dict get $table name] \
                        [read_table $table $templates $where]
            }
            foreach pin_name $pin_names {
                foreach related $related_pins {
                    foreach arc [dict get $arcs $cell_name] {
                        if {[dict get $arc related] eq $related
                                && [dict get $arc pin] eq $pin_name} {
                            fail "$lib:[dict get $timing line]: $cell_name\
                                    has a second timing group for\
                                    ($related => $pin_name), which one\
                                    model line cannot hold"
                        }
                    }
                    dict lappend arcs $cell_name [dict merge $tables \
                            [dict create related $related pin $pin_name]]
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Entries at the point
# ----------------------------------------------------------------------------

proc on_grid {value index} {
    expr {abs($value - $index) <= $::tolerance * max(abs($value), abs($index))}
}

# Row, column, index values in ns and pF, and the entry in Liberty units
proc entry {table name arc cell} {
    set place "$name of $cell ([dict get $arc related] => [dict get $arc pin])"
    set row_index [lmap value [dict get $table index_1] {
        expr {$value * $::time_ns}
    }]
    set column_index [lmap value [dict get $table index_2] {
        expr {$value * $::load_pf}
    }]

    set row -1
    foreach slew $row_index {
        incr row
        if {[on_grid $::slew $slew]} {
            set column -1
            foreach load $column_index {
                incr column
                if {[on_grid $::load $load]} {
                    return [dict create row $row column $column slew $slew \
                            load $load value \
                            [lindex [dict get $table values] $row $column]]
                }
            }
            fail "--load $::load pF is not a value of index_2 of $place\
                    (line [dict get $table line]): [join $column_index {, }] pF.\
                    Table entries are copied, never interpolated."
        }
    }
    fail "--slew $::slew ns is not a value of index_1 of $place\
            (line [dict get $table line]): [join $row_index {, }] ns.\
            Table entries are copied, never interpolated."
}

proc entry_place {entry} {
    format "index_1 %.10g ns (row %d), index_2 %.10g pF (column %d)" \
            [dict get $entry slew] [dict get $entry row] \
            [dict get $entry load] [dict get $entry column]
}

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

# Code without comments, for finding the module, ports and timescale
proc verilog_code {text} {
    regsub -all {/\*(?:[^*]|\*+[^*/])*\*+/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    return $text
}

# New text of a model, or "" when the cell has no arcs
proc model_text {path} {
    set text [read_text $path]
    set code [verilog_code $text]

    set names [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $code]
    if {[llength $names] != 2} {
        fail "$path holds [expr {[llength $names] / 2}] modules, not one"
    }
    set cell [lindex $names 1]
    if {![dict exists $::arcs $cell] || [llength [dict get $::arcs $cell]] == 0} {
        puts "$path: $cell has no timing arcs in $::lib, model left as it is"
        return ""
    }
    set cell_arcs [dict get $::arcs $cell]

    # Timescale in force at the module
    set time {(1|10|100)\s*(s|ms|us|ns|ps|fs)\M}
    regexp -indices {\mmodule\M} $code module_at
    set header [string range $code 0 [lindex $module_at 0]]
    set scales [regexp -all -inline "`timescale\\s+$time\\s*/\\s*$time" $header]
    if {[llength $scales] == 0} {
        fail "$path has no `timescale before module $cell"
    }
    lassign [lrange $scales end-4 end] -> unit_multiplier unit precision_multiplier precision
    set scale_unit [list $unit_multiplier \
            [dict get $::time_exponents $unit]]
    set scale_precision [list $precision_multiplier \
            [dict get $::time_exponents $precision]]
    set factor [unit_ratio $::liberty_time $scale_unit]
    set steps [unit_ratio $scale_unit $scale_precision]
    if {$steps < 1} {
        fail "$path has a `timescale precision coarser than its unit"
    }

    # Decimals stop at the timescale precision, where the simulator rounds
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
    foreach arc $cell_arcs {
        foreach {role pin wanted} [list input [dict get $arc related] {input inout} \
                output [dict get $arc pin] {output inout}] {
            if {![dict exists $directions $pin]
                    || [dict get $directions $pin] ni $wanted} {
                fail "$path has no $role port $pin for the arc\
                        ([dict get $arc related] => [dict get $arc pin])\
                        of $cell in $::lib"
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
        fail "$path has no specify block for the [llength $cell_arcs] arcs\
                of $cell in $::lib"
    }
    if {[llength $starts] != 1 || [llength $ends] != 1
            || [lindex $ends 0] < [lindex $starts 0]} {
        fail "$path has [llength $starts] specify and [llength $ends]\
                endspecify lines, not one block"
    }
    set start [lindex $starts 0]
    set end [lindex $ends 0]
    regexp {^\s*} [lindex $lines $start] indent
    set first $start
    while {$first > 0 && [regexp {^\s*//} [lindex $lines $first-1]]} {
        incr first -1
    }

    # Generated block
    set related_width 0
    set pin_width 0
    foreach arc $cell_arcs {
        set related_width [expr {max($related_width,
                [string length [dict get $arc related]])}]
        set pin_width [expr {max($pin_width,
                [string length [dict get $arc pin]])}]
    }
    set block [list "$indent// Generated by char/verilog_delays.tcl from\
            $::lib, do not edit"]
    set paths {}
    foreach arc $cell_arcs {
        set related [dict get $arc related]
        set pin [dict get $arc pin]
        set rise [entry [dict get $arc cell_rise] cell_rise $arc $cell]
        set fall [entry [dict get $arc cell_fall] cell_fall $arc $cell]
        set rise_place [entry_place $rise]
        set fall_place [entry_place $fall]
        set label "$indent// ($related => $pin):"
        if {$rise_place eq $fall_place} {
            lappend block "$label cell_rise and cell_fall at $rise_place"
        } else {
            lappend block "$label cell_rise at $rise_place"
            lappend block "$label cell_fall at $fall_place"
        }

        # Verilog reads (rise, fall) as the delays of the output rising and
        # falling, which are cell_rise and cell_fall
        lappend paths [format "%s  (%-*s => %s)%s = (%.*f, %.*f);" $indent \
                $related_width $related $pin \
                [string repeat " " [expr {$pin_width - [string length $pin]}]] \
                $decimals [expr {[dict get $rise value] * $factor}] \
                $decimals [expr {[dict get $fall value] * $factor}]]
    }
    lappend block "${indent}specify" {*}$paths "${indent}endspecify"

    join [lreplace $lines $first $end {*}$block] \n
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
