# ============================================================================
# verilog_delays.test    Liberty delays in the Verilog specify blocks
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root char verilog_delays.tcl]
set case_lib [file join $cases verilog_lib.lib]

# Datasheet point of the Makefile
set makefile [open [file join $root Makefile] r]
set make_text [read $makefile]
close $makefile
regexp -line {^DATASHEET_SLEW_NS\s*:=\s*(\S+)} $make_text -> datasheet_slew
regexp -line {^DATASHEET_LOAD_PF\s*:=\s*(\S+)} $make_text -> datasheet_load
set datasheet_point [list --slew $datasheet_slew --load $datasheet_load]

# Point of the synthetic Liberty case, on its own grid
set case_slew 0.012
set case_load 0.013
set point [list --slew $case_slew --load $case_load]

# ----------------------------------------------------------------------------
# Work folder and runs
# ----------------------------------------------------------------------------

close [file tempfile work sab_verilog]
file delete $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Fresh copy of a case, optionally edited by a string map
proc case_copy {name {edits {}} {target ""}} {
    if {$target eq ""} {
        set target $name
    }
    write_text $target [string map $edits [read_text [file join $::cases $name]]]
}

# Exit code and the first line on stderr. What the run printed on stdout
# is kept in printed.
proc generate {args} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args \
            2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        set code [lindex $status 2]
    }
    set ::printed $output
    set said [lindex [split [string trim [read_text $errors]] \n] 0]
    return [list $code $said]
}

# ----------------------------------------------------------------------------
# Liberty entries, read apart from the generator
# ----------------------------------------------------------------------------

# Bodies of the groups "kind (name) {", matched to their closing brace
proc group_bodies {text kind name} {
    set bodies {}
    set pattern "\\m${kind}\\s*\\(\\s*${name}\\s*\\)\\s*\\\{"
    foreach span [regexp -all -inline -indices $pattern $text] {
        set open [lindex $span 1]
        set depth 0
        foreach brace [regexp -all -inline -indices {[{}]} \
                [string range $text $open end]] {
            set at [expr {$open + [lindex $brace 0]}]
            if {[string index $text $at] eq "\{"} {
                incr depth
            } else {
                incr depth -1
            }
            if {$depth == 0} {
                lappend bodies [string range $text $open+1 $at-1]
                break
            }
        }
    }
    return $bodies
}

proc quoted_numbers {text} {
    lmap field [split $text ,] {string trim $field}
}

# Timing groups of a cell as {pin related_pins body}
proc timing_groups {text cell} {
    set groups {}
    set cell_body [lindex [group_bodies $text cell $cell] 0]
    foreach {-> pin} [regexp -all -inline {\mpin\s*\(\s*(\w+)\s*\)} $cell_body] {
        set pin_body [lindex [group_bodies $cell_body pin $pin] 0]
        foreach body [group_bodies $pin_body timing {}] {
            if {[regexp {\mcell_rise\s*\(} $body]
                    && [regexp {related_pin\s*:\s*"([^"]*)"} $body -> related]} {
                lappend groups [list $pin $related $body]
            }
        }
    }
    return $groups
}

# Index values at the row and column, and the table entry there
proc table_entry {text cell related pin table row column} {
    foreach group [timing_groups $text $cell] {
        lassign $group group_pin related_pins body
        if {$group_pin ne $pin || $related ni $related_pins} {
            continue
        }
        regexp "\\m$table\\s*\\(\\s*(\\w+)\\s*\\)" $body -> template
        set table_body [lindex [group_bodies $body $table $template] 0]
        set template_body [lindex \
                [group_bodies $text lu_table_template $template] 0]
        set found {}
        foreach index {index_1 index_2} {
            set pattern "\\m$index\\s*\\(\\s*\"(\[^\"\]*)\""
            if {![regexp $pattern $table_body -> values]} {
                regexp $pattern $template_body -> values
            }
            lappend found [quoted_numbers $values]
        }
        lassign $found index_1 index_2
        regexp {values\s*\(([^)]*)\)} $table_body -> rows
        set rows [lmap {-> quoted} [regexp -all -inline {"([^"]*)"} $rows] {
            set quoted
        }]
        return [list [lindex $index_1 $row] [lindex $index_2 $column] \
                [lindex [quoted_numbers [lindex $rows $row]] $column]]
    }
    error "no $table for ($related => $pin) of $cell"
}

proc same {first second} {
    expr {abs($first - $second) <= 1e-9 * max(abs($first), abs($second))}
}

# ----------------------------------------------------------------------------
# Delays of a model against the Liberty its comment names
# ----------------------------------------------------------------------------

# Problems found, a line each, or the count of arcs that agree
proc check_model {path slew load} {
    set lines [split [read_text $path] \n]
    set problems {}

    regexp {\mmodule\s+(\w+)} [join $lines \n] -> cell
    if {![regexp {`timescale\s+1\s*(ps|ns)\s*/} [join $lines \n] -> unit]} {
        return "no timescale of 1ps or 1ns"
    }
    set factor [expr {$unit eq "ps" ? 1000.0 : 1.0}]

    # Comment lines
    set generated {// Generated by char/verilog_delays.tcl from (\S+), do not edit}
    set named {// \((\w+) => (\w+)\): (cell_rise and cell_fall|cell_rise|cell_fall)}
    append named { at index_1 (\S+) ns \(row (\d+)\),}
    append named { index_2 (\S+) pF \(column (\d+)\)$}
    set lib ""
    set places [dict create]
    foreach line $lines {
        if {[regexp $generated $line -> lib]} {
            continue
        }
        if {[regexp $named $line -> related pin tables \
                named_slew row named_load column]} {
            foreach table [regexp -all -inline {cell_\w+} $tables] {
                dict set places "$related $pin" $table \
                        [list $row $column $named_slew $named_load]
            }
        }
    }
    if {$lib eq ""} {
        return "no comment naming the Liberty file"
    }
    if {[file pathtype $lib] eq "relative"} {
        set lib [file join $::root $lib]
    }
    set text [string map [list "\\\n" " "] [read_text $lib]]

    # Path delay lines
    set path_delay {^\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(([^,]+),([^)]+)\);$}
    set count 0
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*specify\s*$} $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\s*endspecify} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp $path_delay $line -> related pin rise fall]} {
            continue
        }
        set rise [string trim $rise]
        set fall [string trim $fall]
        incr count
        foreach table {cell_rise cell_fall} delay [list $rise $fall] {
            if {![dict exists $places "$related $pin" $table]} {
                lappend problems "($related => $pin) names no $table entry"
                continue
            }
            lassign [dict get $places "$related $pin" $table] \
                    row column named_slew named_load
            lassign [table_entry $text $cell $related $pin $table $row $column] \
                    index_1 index_2 entry
            if {![same $named_slew $slew] || ![same $named_load $load]} {
                lappend problems "($related => $pin) $table is named at\
                        $named_slew ns, $named_load pF"
            }
            if {![same $index_1 $named_slew] || ![same $index_2 $named_load]} {
                lappend problems "($related => $pin) $table row $row, column\
                        $column is at $index_1 ns, $index_2 pF"
            }

            # Half a step of the last digit written
            set decimals [string length [lindex [split $delay .] 1]]
            set step [expr {0.5 * 10.0**(-$decimals) + 1e-9}]
            if {abs($delay - $entry * $factor) > $step} {
                lappend problems "($related => $pin) $table is $delay in the\
                        model and $entry ns in the Liberty"
            }
        }
    }

    set arcs 0
    foreach group [timing_groups $text $cell] {
        incr arcs [llength [lindex $group 1]]
    }
    if {$count != $arcs} {
        lappend problems "$count path delays for $arcs arcs"
    }
    if {[llength $problems] > 0} {
        return [join $problems \n]
    }
    return "$count arcs agree"
}

proc specify_lines {path} {
    lsearch -all -inline -regexp [split [read_text $path] \n] {=>.*;$}
}

# ----------------------------------------------------------------------------
# Synthetic Liberty case
# ----------------------------------------------------------------------------

test verilog-1.1 {written delays agree with the Liberty entries} -body {
    set model [case_copy verilog_model.v]
    list [generate --lib $case_lib {*}$point $model] \
            [check_model $model $case_slew $case_load]
} -result {{0 {}} {4 arcs agree}}

# Row 1, column 2 of the template tables, and row 0, column 0 of the own
# indexes of the B cell_fall, times 1000 from ns to ps
test verilog-1.2 {delays are the case table entries, rise first} -body {
    set model [case_copy verilog_model.v]
    generate --lib $case_lib {*}$point $model
    specify_lines $model
} -result [list \
    "    (A   => Y)   = (6.570, 7.030);" \
    "    (B   => Y)   = (8.350, 4.630);" \
    "    (A_N => Y_N) = (6.690, 7.170);" \
    "    (B_N => Y_N) = (6.690, 7.170);" \
]

test verilog-1.3 {comment names each table entry} -body {
    set model [case_copy verilog_model.v]
    generate --lib $case_lib {*}$point $model
    lsearch -all -inline -regexp [split [read_text $model] \n] {^\s*// \(B => Y\)}
} -result [list \
    "  // (B => Y): cell_rise at index_1 0.012 ns (row 1), index_2 0.013 pF (column 2)" \
    "  // (B => Y): cell_fall at index_1 0.012 ns (row 0), index_2 0.013 pF (column 0)" \
]

test verilog-1.4 {a second run leaves the model as it was} -body {
    set model [case_copy verilog_model.v]
    generate --lib $case_lib {*}$point $model
    set first [read_text $model]
    generate --lib $case_lib {*}$point $model
    expr {[read_text $model] eq $first}
} -result 1

# Lines before the comment over the specify block and after endspecify
proc outside_block {path} {
    set lines [split [read_text $path] \n]
    set first [lsearch -regexp $lines {^\s*specify\s*$}]
    set last [lsearch -regexp $lines {^\s*endspecify}]
    while {[regexp {^\s*//} [lindex $lines $first-1]]} {
        incr first -1
    }
    list [lrange $lines 0 $first-1] [lrange $lines $last+1 end]
}

test verilog-1.5 {only the block and its comment change} -body {
    set model [case_copy verilog_model.v]
    generate --lib $case_lib {*}$point $model
    list [expr {[outside_block $model] eq
            [outside_block [file join $cases verilog_model.v]]}] \
            [regexp {Placeholder} [read_text $model]]
} -result {1 0}

test verilog-1.6 {a cell without arcs keeps its model and says so} -body {
    set bias [case_copy verilog_bias.v]
    set bias_text [read_text $bias]
    list [generate --lib $case_lib {*}$point $bias] \
            [expr {[read_text $bias] eq $bias_text}] $printed
} -match glob -result {{0 {}} 1 {*verilog_bias.v: verilog_bias has no timing arcs in *verilog_lib.lib, model left as it is}}

# 0.012 in units of 100 ps is 0.0012 ns, and 0.00657 is 0.657 ps
test verilog-1.7 {Liberty time unit of 100ps} -body {
    set lib [case_copy verilog_lib.lib {"1ns" "100ps"}]
    set model [case_copy verilog_model.v]
    list [generate --lib $lib --slew 0.0012 --load $case_load $model] \
            [lindex [specify_lines $model] 0]
} -result {{0 {}} {    (A   => Y)   = (0.657, 0.703);}}

test verilog-1.8 {capacitance unit of ff} -body {
    set lib [case_copy verilog_lib.lib {"(1, pf)" "(1000, ff)"}]
    set model [case_copy verilog_model.v]
    generate --lib $lib {*}$point $model
    lindex [specify_lines $model] 0
} -result {    (A   => Y)   = (6.570, 7.030);}

test verilog-1.9 {timescale of 1ns writes ns to the fs} -body {
    set model [case_copy verilog_model.v {"1ps / 1fs" "1ns / 1fs"}]
    list [generate --lib $case_lib {*}$point $model] \
            [lindex [specify_lines $model] 0] \
            [check_model $model $case_slew $case_load]
} -result {{0 {}} {    (A   => Y)   = (0.006570, 0.007030);} {4 arcs agree}}

test verilog-1.10 {a model of a cell absent from the Liberty fails} -body {
    set bias [case_copy verilog_bias.v]
    set absent [case_copy verilog_model.v {verilog_gate verilog_absent}]
    set absent_text [read_text $absent]
    list [generate --lib $case_lib {*}$point $bias $absent] \
            [expr {[read_text $absent] eq $absent_text}]
} -match glob -result {{1 {verilog_delays: *verilog_model.v models verilog_absent, which *verilog_lib.lib does not hold}} 1}

# ----------------------------------------------------------------------------
# The check catches a wrong delay
# ----------------------------------------------------------------------------

# Each edit stands for a generator fault on a correct model. The row and
# column faults take the entries of row 2, column 2 and row 1, column 1.
set faults {
    swapped {{(6.570, 7.030)} {(7.030, 6.570)}}
        {(A => Y) cell_rise is 7.030 in the model and 0.00657 ns*}
    row     {{(6.570, 7.030)} {(9.610, 10.070)}}
        {(A => Y) cell_rise is 9.610 in the model and 0.00657 ns*}
    column  {{(6.570, 7.030)} {(5.860, 6.320)}}
        {(A => Y) cell_rise is 5.860 in the model and 0.00657 ns*}
    unit    {{(6.570, 7.030)} {(0.007, 0.007)}}
        {(A => Y) cell_rise is 0.007 in the model and 0.00657 ns*}
    named   {{(A => Y): cell_rise and cell_fall at index_1 0.012 ns (row 1)}
             {(A => Y): cell_rise and cell_fall at index_1 0.03 ns (row 2)}}
        {(A => Y) cell_rise is named at 0.03 ns, 0.013 pF*}
}
foreach {name edit reason} $faults {
    test verilog-2.$name "check catches a $name fault" -body {
        set model [case_copy verilog_model.v]
        generate --lib $case_lib {*}$point $model
        write_text faulty.v [string map $edit [read_text $model]]
        check_model [file join $work faulty.v] $case_slew $case_load
    } -match glob -result $reason
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

# The last two points lie 2e-9 of their value off the grid, just past the
# tolerance of 1e-9
set option_failures [list \
    slew_off      [list --lib $case_lib --slew 0.013 --load 0.013] \
        "--slew 0.013 ns is not a value of index_1 of cell_rise of verilog_gate (A => Y) in *never interpolated." \
    load_off      [list --lib $case_lib --slew 0.012 --load 0.012] \
        "--load 0.012 pF is not a value of index_2 of cell_rise of verilog_gate (A => Y) in *never interpolated." \
    missing_lib   [list --lib [file join $work absent.lib] {*}$point] \
        "cannot read *absent.lib" \
    missing_model [list --lib $case_lib {*}$point [file join $work absent.v]] \
        "cannot read *absent.v" \
    slew_past     [list --lib $case_lib --slew 0.012000000024 --load 0.013] \
        "--slew 0.012000000024 ns is not a value of index_1 *" \
    load_past     [list --lib $case_lib --slew 0.012 --load 0.012999999974] \
        "--load 0.012999999974 pF is not a value of index_2 *" \
]

foreach {name arguments reason} $option_failures {
    test verilog-3.$name "$name fails" -body {
        set model [case_copy verilog_model.v]
        set before [read_text $model]
        list [generate {*}$arguments $model] [expr {[read_text $model] eq $before}]
    } -match glob -result [list [list 1 "verilog_delays: $reason"] 1]
}

# Points 5e-10 of their value off the grid, inside the tolerance
test verilog-3.inside {a point within the tolerance takes the grid entry} -body {
    set model [case_copy verilog_model.v]
    list [generate --lib $case_lib --slew 0.012000000006 --load 0.012999999994 \
            $model] [lindex [specify_lines $model] 0]
} -result {{0 {}} {    (A   => Y)   = (6.570, 7.030);}}

# Edits of the Liberty case, each leaving it garbled or out of what the
# generator takes. The cell_rise table of (A => Y) is the first one read.
set middle_row "\"0.00515, 0.00586, 0.00657, 0.00728\", \\\n          "
set file_end "    \}\n  \}\n\}"
set own_fall "/* Own indexes, which put the point at row 0, column 0 */\n        cell_fall"
set liberty_failures [list \
    short_row      {"0.00586, 0.00657" "0.00586"} \
        "*short_row.lib: cell_rise of verilog_gate pin Y has 3 values in row 1, but index_2 has 4" \
    missing_row    [list $middle_row ""] \
        "*missing_row.lib: cell_rise of verilog_gate pin Y has 2 rows, but index_1 has 3 values" \
    not_number     {0.00657 0.0o657} \
        "*not_number.lib: cell_rise of verilog_gate pin Y, values: '0.0o657' is not a number" \
    empty_field    {"0.00657, " ", "} \
        "*empty_field.lib: cell_rise of verilog_gate pin Y, values: '' is not a number" \
    nan            {0.00657 nan} \
        "*nan.lib: cell_rise of verilog_gate pin Y, values: 'nan' is not a number" \
    overflow       {0.00657 1e999} \
        "*overflow.lib: cell_rise of verilog_gate pin Y, values: '1e999' is not a number" \
    index_text     {"0.004, 0.012, 0.03" "0.004, 0.012, x"} \
        "*index_text.lib: cell_rise of verilog_gate pin Y, index_1: 'x' is not a number" \
    short_index    {{"0.002, 0.005, 0.013, 0.03"} {"0.002, 0.005, 0.013"}} \
        "*short_index.lib: cell_rise of verilog_gate pin Y has 4 values in row 0, but index_2 has 3" \
    unbalanced     [list $file_end "    \}\n  \}\n"] \
        "*unbalanced.lib:*: the file ends inside a group or statement, so the braces are unbalanced" \
    stray_brace    [list $file_end "$file_end\n\}"] \
        "*stray_brace.lib:*: the file ends inside a group or statement, so the braces are unbalanced" \
    open_comment   [list $file_end "$file_end\n/* end"] \
        "*open_comment.lib:*: a comment is not closed" \
    open_string    {{"A & B";} {"A & B;}} \
        "*open_string.lib:*: a string is not closed" \
    hash_comment   {{area : 900.0;} {area : 900.0 # 1;}} \
        "*hash_comment.lib:*: '#' is neither Liberty nor a number" \
    slash_comment  {{area : 900.0;} {area : 900.0; // 1}} \
        "*slash_comment.lib:*: '//' is neither Liberty nor a number" \
    underscore     {{area : 900.0;} {area : 9_00.0;}} \
        "*underscore.lib:*: '9_' is neither Liberty nor a number" \
    two_libraries  {{library (verilog_case)} {library (other) {}
library (verilog_case)}} \
        "*two_libraries.lib: the top-level groups are library, library, not one library" \
    two_units      {{time_unit : "1ns";} {time_unit : "1ns"; time_unit : "1ps";}} \
        "*two_units.lib: the library has time_unit twice" \
    time_unit      {"1ns" "1us"} \
        "*time_unit.lib: time_unit '1us' is not one of 1ps, 10ps, 100ps, 1ns" \
    load_unit      {{capacitive_load_unit (1, pf);} {}} \
        "*load_unit.lib: there is no capacitive_load_unit of a number of pf or ff" \
    template       {{cell_rise (delay_3x4)} {cell_rise (delay_9x9)}} \
        "*template.lib: cell_rise of verilog_gate pin Y names no lu_table_template of the library" \
    second_timing  {{related_pin : "B";} {related_pin : "A";}} \
        "*second_timing.lib: verilog_gate has a second timing group for (A => Y)" \
    no_cell_fall   [list $own_fall "/* Own indexes */\n        fall_transition"] \
        "*no_cell_fall.lib has no cell_fall of verilog_gate (B => Y)" \
    timing_type    {{timing_type : combinational;} {timing_type : rising_edge;}} \
        "the arc (A => Y) of verilog_gate in *timing_type.lib has timing_type rising_edge, *" \
]

foreach {name edits reason} $liberty_failures {
    test verilog-3.$name "Liberty with $name fails" -body {
        set lib [case_copy verilog_lib.lib $edits $name.lib]
        set model [case_copy verilog_model.v]
        set before [read_text $model]
        list [generate --lib $lib {*}$point $model] \
                [expr {[read_text $model] eq $before}]
    } -match glob -result [list [list 1 "verilog_delays: $reason"] 1]
}

test verilog-3.empty {an empty Liberty file fails} -body {
    set lib [write_text empty.lib ""]
    set model [case_copy verilog_model.v]
    generate --lib $lib {*}$point $model
} -match glob -result {1 {verilog_delays: *empty.lib: the file holds no Liberty}}

set no_block [list \
    "  specify\n"                      "" \
    "    (A   => Y)   = (4, 4);\n"     "" \
    "    (A_N => Y_N) = (4, 4);\n"     "" \
    "  endspecify\n"                   "" \
]
set model_failures [list \
    no_timescale {"`timescale 1ps / 1fs" ""} \
        "* has no `timescale before module verilog_gate" \
    no_specify   $no_block \
        "* has no specify block for the 4 arcs of verilog_gate in *" \
    no_port      {"input  B_N;" "input  C;"} \
        "* has no input port B_N for the arc (B_N => Y_N) of verilog_gate in *" \
    input_output {"output Y;" "input  Y;"} \
        "* has no output port Y for the arc (A => Y) of verilog_gate in *" \
]

foreach {name edits reason} $model_failures {
    test verilog-4.$name "model with $name fails" -body {
        set model [case_copy verilog_model.v $edits]
        set before [read_text $model]
        list [generate --lib $case_lib {*}$point $model] \
                [expr {[read_text $model] eq $before}]
    } -match glob -result [list [list 1 "verilog_delays: $reason"] 1]
}

test verilog-4.partial {a failing model leaves the others unwritten} -body {
    set good [case_copy verilog_model.v]
    set before [read_text $good]
    set bad [write_text bad.v [string map {"`timescale 1ps / 1fs" ""} $before]]
    list [lindex [generate --lib $case_lib {*}$point $good $bad] 0] \
            [expr {[read_text $good] eq $before}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Reader process
# ----------------------------------------------------------------------------

# Runs the generator with PYTHON set to a shell script, which stands for a
# reader that warns, raises or prints garbage
proc with_reader {command} {
    set reader [write_text reader.sh "#!/bin/sh\n$command\n"]
    file attributes $reader -permissions 0755
    set saved [array get ::env PYTHON]
    set ::env(PYTHON) $reader
    try {
        set model [case_copy verilog_model.v]
        set before [read_text $model]
        list [generate --lib $::case_lib {*}$::point $model] \
                [expr {[read_text $model] eq $before}]
    } finally {
        unset ::env(PYTHON)
        array set ::env $saved
    }
}

set reader_failures {
    warning   {echo "UserWarning: table read in part" >&2; exec python3 "$@"}
        {verilog_delays: the Liberty reader warned on *: UserWarning: table read in part}
    exception {exec python3 -c 'raise ValueError("garbled table")'}
        {verilog_delays: ValueError: garbled table}
    silent    {exit 3}
        {verilog_delays: liberty_tables.py failed on *: child process exited abnormally}
    garbage   {echo "units \{"}
        {verilog_delays: liberty_tables.py printed no units and cells for *}
}

foreach {name command reason} $reader_failures {
    test verilog-6.$name "a reader's $name fails the run" -body {
        with_reader $command
    } -match glob -result [list [list 1 $reason] 1]
}

test verilog-6.plain {the same wrapper around the reader alone passes} -body {
    with_reader {exec python3 "$@"}
} -result {{0 {}} 0}

# ----------------------------------------------------------------------------
# Committed models
# ----------------------------------------------------------------------------

# The buffer model must be what the generator writes from the committed tt
# Liberty at the Makefile's point, and its delays must agree with that file
test verilog-5.1 {buffer model agrees with lib/sab_tt.lib} -body {
    set lib [file join $root lib sab_tt.lib]
    if {![file exists $lib]} {
        return "committed Liberty lib/sab_tt.lib is missing"
    }
    set committed [file join $root cells sab_cml_buf_x1 sab_cml_buf_x1.v]
    set model [write_text sab_cml_buf_x1.v [read_text $committed]]
    set pwd [pwd]
    cd $root
    set run [generate --lib lib/sab_tt.lib {*}$datasheet_point $model]
    cd $pwd
    if {[read_text $model] eq [read_text $committed]} {
        set state "as generated"
    } else {
        set state "differs from a run on lib/sab_tt.lib"
    }
    list $run $state [check_model $committed $datasheet_slew $datasheet_load]
} -result {{0 {}} {as generated} {2 arcs agree}}

file delete -force $work
cleanupTests
