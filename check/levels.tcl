# ============================================================================
# levels.tcl    Keeps L2 follower outputs off library inputs
# ============================================================================

set usage "usage: tclsh check/levels.tcl NETLIST ?--library DIR?"
set root  [file dirname [file dirname [file normalize [info script]]]]

# The follower shifts L1 down to L2, and a second shift saturates the
# lower tail of the cell behind it
set follower     sab_ef_x2
set supply_ports {VCC VEE}

# Verilog statements that a structural netlist has no use for
set unread_words {
    always initial reg integer real time event parameter localparam
    defparam generate genvar function task specify begin
    and or nand nor xor xnor not buf bufif0 bufif1 notif0 notif1
    pullup pulldown tran tranif0 tranif1 rtran nmos pmos cmos
}

# A netlist that cannot be judged exits with 2, one with findings with 1
proc give_up {reason {detail ""}} {
    if {$detail ne ""} {
        puts $detail
    }
    puts "levels: FAIL $reason"
    exit 2
}

proc read_text {path} {
    if {![file exists $path]} {
        give_up "cannot read $path: no such file"
    }
    if {![file isfile $path]} {
        give_up "cannot read $path: not a file"
    }
    if {[catch {open $path r} channel]} {
        give_up "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Verilog reading
# ----------------------------------------------------------------------------

# Block comments keep their newlines, so line numbers stay right
proc strip_comments {text path} {
    set result ""
    set start  0
    while {[regexp -indices -start $start {//|/\*} $text match]} {
        set first [lindex $match 0]
        append result [string range $text $start [expr {$first - 1}]]
        if {[string index $text $first+1] eq "/"} {
            set start [string first \n $text $first]
            if {$start < 0} {
                set start [string length $text]
            }
        } else {
            set end [string first */ $text $first+2]
            if {$end < 0} {
                give_up "$path: comment opened and never closed"
            }
            set comment [string range $text $first $end+1]
            append result [string repeat \n [regexp -all \n $comment]]
            set start [expr {$end + 2}]
        }
    }
    append result [string range $text $start end]
    return $result
}

# Statements as {line words}, split at semicolons. Keywords that take no
# semicolon stand alone.
proc verilog_statements {text path} {
    set pattern [join {
        {\\\S+}
        {[A-Za-z_][A-Za-z0-9_$]*}
        {[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+}
        {[0-9][0-9_]*(?:\.[0-9]+)?}
        {\S}
    } |]
    set statements {}
    set words  {}
    set first  0
    set number 0
    foreach line [split [strip_comments $text $path] \n] {
        incr number

        # directives
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "`"} {
            regexp {^`(\w*)} $trimmed -> directive
            switch -- $directive {
                timescale - celldefine - endcelldefine - default_nettype {
                    continue
                }
                include {
                    give_up "$path:$number: `include is not read, give the\
                            netlist as one file"
                }
                default {
                    give_up "$path:$number: directive `$directive is not read"
                }
            }
        }

        foreach word [regexp -all -inline $pattern $line] {
            regexp {^\\([A-Za-z_][A-Za-z0-9_$]*)$} $word -> word
            if {[llength $words] == 0} {
                set first $number
                if {$word in {endmodule specify endspecify}} {
                    lappend statements [list $number [list $word]]
                    continue
                }
            }
            lappend words $word
            if {$word eq ";"} {
                lappend statements [list $first $words]
                set words {}
            }
        }
    }
    if {[llength $words] > 0} {
        give_up "$path:$first: statement '[join $words]' has no closing ;"
    }
    return $statements
}

# Words split at commas outside brackets
proc split_items {words} {
    set items {}
    set item  {}
    set depth 0
    foreach word $words {
        if {$word in {( [ \{}} {
            incr depth
        } elseif {$word in {) ] \}}} {
            incr depth -1
        }
        if {$word eq "," && $depth == 0} {
            lappend items $item
            set item {}
        } else {
            lappend item $word
        }
    }
    lappend items $item
    return $items
}

# Words from the opening bracket at index to its match, and the index after
proc bracketed {words index where} {
    set open  [lindex $words $index]
    set close [dict get {( ) [ ] \{ \}} $open]
    set depth 0
    for {set end $index} {$end < [llength $words]} {incr end} {
        set word [lindex $words $end]
        if {$word eq $open} {
            incr depth
        } elseif {$word eq $close} {
            incr depth -1
            if {$depth == 0} {
                return [list [lrange $words $index+1 $end-1] [expr {$end + 1}]]
            }
        }
    }
    give_up "$where: '$open' is never closed"
}

# Escaped identifiers keep their backslash unless they are plain names
proc is_name {word} {
    return [regexp {^[A-Za-z_\\]} $word]
}

# Range [msb:lsb] at index as {msb lsb}, or {} when there is none
proc read_range {words indexVar where} {
    upvar 1 $indexVar index
    if {[lindex $words $index] ne "\["} {
        return {}
    }
    lassign [bracketed $words $index $where] inside index
    if {[llength $inside] != 3 || [lindex $inside 1] ne ":"
            || ![string is digit -strict [lindex $inside 0]]
            || ![string is digit -strict [lindex $inside 2]]} {
        give_up "$where: range '\[[join $inside]\]' is not two plain numbers"
    }
    return [list [lindex $inside 0] [lindex $inside 2]]
}

proc range_bits {name range} {
    if {[llength $range] == 0} {
        return [list $name]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set index $msb} {true} {incr index $step} {
        lappend bits "$name\[$index\]"
        if {$index == $lsb} {
            break
        }
    }
    return $bits
}

# Connection expression as parts {net NAME}, {bit NAME I}, {part NAME M L}
# and {const WIDTH}. No words at all is an open connection.
proc expression {words where} {
    if {[llength $words] == 0} {
        return {}
    }
    if {[lindex $words 0] eq "\{"} {
        lassign [bracketed $words 0 $where] inside after
        if {$after != [llength $words]} {
            give_up "$where: expression '[join $words]' is not read"
        }
        set parts {}
        foreach item [split_items $inside] {
            if {[lindex $item 0] eq "\{" || [llength $item] == 0} {
                give_up "$where: concatenation '[join $words]' is not read"
            }
            lappend parts {*}[expression $item $where]
        }
        return $parts
    }

    set word [lindex $words 0]
    if {[regexp {^([0-9]+)'} $word -> width] && [llength $words] == 1} {
        return [list [list const $width]]
    }
    if {![is_name $word]} {
        give_up "$where: expression '[join $words]' is not read"
    }
    if {[llength $words] == 1} {
        return [list [list net $word]]
    }
    if {[lindex $words 1] eq "\[" && [lindex $words end] eq "\]"} {
        set inside [lrange $words 2 end-1]
        if {[llength $inside] == 1 && [string is digit -strict $inside]} {
            return [list [list bit $word [lindex $inside 0]]]
        }
        if {[llength $inside] == 3 && [lindex $inside 1] eq ":"
                && [string is digit -strict [lindex $inside 0]]
                && [string is digit -strict [lindex $inside 2]]} {
            return [list [list part $word [lindex $inside 0] \
                    [lindex $inside 2]]]
        }
    }
    give_up "$where: expression '[join $words]' is not read"
}

# Local bit names of expression parts. Constant bits are empty names, since
# a tie is on no net.
proc part_bits {parts ranges} {
    set bits {}
    foreach part $parts {
        switch -- [lindex $part 0] {
            net {
                set name [lindex $part 1]
                set range {}
                if {[dict exists $ranges $name]} {
                    set range [dict get $ranges $name]
                }
                lappend bits {*}[range_bits $name $range]
            }
            bit {
                lappend bits "[lindex $part 1]\[[lindex $part 2]\]"
            }
            part {
                lappend bits {*}[range_bits [lindex $part 1] \
                        [lrange $part 2 3]]
            }
            const {
                lappend bits {*}[lrepeat [lindex $part 1] ""]
            }
        }
    }
    return $bits
}

# Port names and, for ANSI headers, their directions and ranges
proc module_header {words where} {
    set name  [lindex $words 1]
    set index 2
    if {![is_name $name]} {
        give_up "$where: module has no name"
    }
    if {[lindex $words $index] eq "#"} {
        incr index
        if {[lindex $words $index] ne "("} {
            give_up "$where: parameters of $name are not read"
        }
        lassign [bracketed $words $index $where] -> index
    }

    set ports      {}
    set directions [dict create]
    set ranges     [dict create]
    if {[lindex $words $index] eq "("} {
        lassign [bracketed $words $index $where] inside index
        set direction ""
        set range     {}
        if {[llength $inside] > 0} {
            foreach item [split_items $inside] {
                set at 0
                if {[lindex $item 0] in {input output inout}} {
                    set direction [lindex $item 0]
                    incr at
                    if {[lindex $item $at] in {wire tri}} {
                        incr at
                    }
                    if {[lindex $item $at] eq "signed"} {
                        incr at
                    }
                    set range [read_range $item at $where]
                }
                set port [lindex $item $at]
                if {$at != [llength $item] - 1 || ![is_name $port]} {
                    give_up "$where: port '[join $item]' of $name is not read"
                }
                if {$port in $ports} {
                    give_up "$where: port $port of $name is listed twice"
                }
                lappend ports $port
                if {$direction ne ""} {
                    dict set directions $port $direction
                    dict set ranges $port $range
                }
            }
        }
    }
    if {$index != [llength $words] - 1} {
        give_up "$where: header of module $name is not read"
    }
    return [list $name $ports $directions $ranges]
}

# Declared names as {name range ?expression?} of input, output, inout and
# net statements
proc declaration {words where} {
    set index 1
    if {[lindex $words $index] in {wire tri}} {
        incr index
    }
    if {[lindex $words $index] eq "signed"} {
        incr index
    }
    set range [read_range $words index $where]
    set declared {}
    foreach item [split_items [lrange $words $index end-1]] {
        set name [lindex $item 0]
        if {![is_name $name]} {
            give_up "$where: declaration '[join $words]' is not read"
        }
        if {[llength $item] == 1} {
            lappend declared [list $name $range]
        } elseif {[lindex $item 1] eq "=" && [lindex $words 0] ni
                {input output inout}} {
            lappend declared [list $name $range [lrange $item 2 end]]
        } else {
            give_up "$where: declaration '[join $words]' is not read"
        }
    }
    return $declared
}

# Instances of one statement as dicts of name, cell, line and connections
proc verilog_instances {words line where} {
    set cell  [lindex $words 0]
    set index 1
    if {[lindex $words $index] eq "#"} {
        incr index
        if {[lindex $words $index] ne "("} {
            give_up "$where: statement '[join $words]' is not read"
        }
        lassign [bracketed $words $index $where] -> index
    }

    set instances {}
    set body [lrange $words $index end-1]
    foreach item [split_items $body] {
        set name [lindex $item 0]
        if {![is_name $name] || [lindex $item 1] ne "("} {
            give_up "$where: statement '[join $words]' is not read"
        }
        lassign [bracketed $item 1 $where] inside after
        if {$after != [llength $item]} {
            give_up "$where: instance $name is not read"
        }

        set named 0
        set connections {}
        if {[llength $inside] > 0} {
            set items [split_items $inside]
            if {[lindex $items 0 0] eq "."} {
                set named 1
                set connections [dict create]
            }
            foreach connection $items {
                if {!$named} {
                    if {[lindex $connection 0] eq "."} {
                        give_up "$where: instance $name mixes named and\
                                positional connections"
                    }
                    lappend connections [expression $connection $where]
                    continue
                }
                set pin [lindex $connection 1]
                if {[lindex $connection 0] ne "." || ![is_name $pin]
                        || [lindex $connection 2] ne "("
                        || [lindex $connection end] ne ")"} {
                    give_up "$where: connection '[join $connection]' of\
                            $name is not read"
                }
                if {[dict exists $connections $pin]} {
                    give_up "$where: instance $name connects $pin twice"
                }
                dict set connections $pin \
                        [expression [lrange $connection 3 end-1] $where]
            }
        }
        lappend instances [dict create name $name cell $cell line $line \
                named $named connections $connections]
    }
    return $instances
}

proc read_verilog {path} {
    global definitions unread_words
    set statements [verilog_statements [read_text $path] $path]
    set module ""
    set modules_seen [dict create]
    foreach statement $statements {
        lassign $statement line words
        set where "$path:$line"
        set first [lindex $words 0]

        # modules
        if {$module eq ""} {
            if {$first ne "module"} {
                give_up "$where: unparsed statement '[join $words]' outside\
                        a module"
            }
            lassign [module_header $words $where] module ports directions \
                    ranges
            if {[dict exists $modules_seen $module]} {
                give_up "$where: module $module is defined twice"
            }
            dict set modules_seen $module {}
            set instances_seen [dict create]
            set skip [expr {[llength [library_cell $module]] > 0}]
            set definition [dict create name $module line $line ports $ports \
                    directions $directions ranges $ranges instances {} \
                    assigns {}]
            continue
        }
        if {$first eq "endmodule"} {
            if {$skip} {
                same_library_ports $module $ports verilog $where
            } else {
                dict set definitions $module [finish_module $definition]
            }
            set module ""
            continue
        }
        if {$skip} {
            continue
        }

        switch -- $first {
            module {
                give_up "$where: module $module has no endmodule"
            }
            input - output - inout {
                foreach declared [declaration $words $where] {
                    lassign $declared name range
                    if {$name ni [dict get $definition ports]} {
                        give_up "$where: $name is not a port of $module"
                    }
                    if {[dict exists $definition directions $name]} {
                        give_up "$where: port $name of $module is declared\
                                twice"
                    }
                    dict set definition directions $name $first
                    dict set definition ranges $name $range
                }
            }
            wire - tri - supply0 - supply1 {
                foreach declared [declaration $words $where] {
                    lassign $declared name range value
                    if {![dict exists $definition ranges $name]
                            || [llength $range] > 0} {
                        dict set definition ranges $name $range
                    }
                    if {[llength $declared] == 3} {
                        dict lappend definition assigns [list $line \
                                [list [list net $name]] \
                                [expression $value $where]]
                    }
                }
            }
            assign {
                foreach item [split_items [lrange $words 1 end-1]] {
                    set equal [lsearch -exact $item =]
                    if {$equal < 1} {
                        give_up "$where: assign '[join $words]' is not read"
                    }
                    dict lappend definition assigns [list $line \
                            [expression [lrange $item 0 $equal-1] $where] \
                            [expression [lrange $item $equal+1 end] $where]]
                }
            }
            default {
                if {$first in $unread_words || ![is_name $first]} {
                    give_up "$where: unparsed statement '[join $words]'"
                }
                foreach instance [verilog_instances $words $line $where] {
                    set name [dict get $instance name]
                    if {[dict exists $instances_seen $name]} {
                        give_up "$where: instance $name is placed twice in\
                                $module"
                    }
                    dict set instances_seen $name {}
                    dict lappend definition instances $instance
                }
            }
        }
    }
    if {$module ne ""} {
        give_up "$path: module $module has no endmodule"
    }
    return [llength $statements]
}

# Ports as bit lists and connections as bit lists, once every range is known
proc finish_module {definition} {
    global source
    set module [dict get $definition name]
    set ranges [dict get $definition ranges]
    set bits [dict create]
    foreach port [dict get $definition ports] {
        if {![dict exists $definition directions $port]} {
            give_up "$source:[dict get $definition line]: port $port of\
                    $module has no direction"
        }
        dict set bits $port [range_bits $port [dict get $ranges $port]]
    }
    dict set definition bits $bits

    set assigns {}
    foreach assign [dict get $definition assigns] {
        lassign $assign line left right
        set left  [part_bits $left $ranges]
        set right [part_bits $right $ranges]
        if {[llength $left] != [llength $right]} {
            give_up "$source:$line: assign joins [llength $left] bits to\
                    [llength $right] bits"
        }
        lappend assigns [list $line $left $right]
    }
    dict set definition assigns $assigns

    set instances {}
    foreach instance [dict get $definition instances] {
        set connections [dict get $instance connections]
        if {[dict get $instance named]} {
            dict for {pin parts} $connections {
                dict set connections $pin [part_bits $parts $ranges]
            }
        } else {
            set connections [lmap parts $connections {part_bits $parts $ranges}]
        }
        dict set instance connections $connections
        lappend instances $instance
    }
    dict set definition instances $instances
    return $definition
}

# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

# Logical lines as {line text}, with continuations joined and comments gone
proc spice_lines {text} {
    set lines  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $lines] == 0} {
                lappend lines [list $number $trimmed]
            } else {
                set joined "[lindex $lines end 1] [string range $trimmed 1 end]"
                lset lines end 1 $joined
            }
            continue
        }
        lappend lines [list $number $trimmed]
    }
    return $lines
}

# Words of a logical line, with "w = 1u" taken as one word
proc spice_words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

# Words up to the first parameter
proc before_parameters {words} {
    set kept {}
    foreach word $words {
        if {[string first = $word] >= 0
                || [string tolower $word] eq "params:"} {
            break
        }
        lappend kept $word
    }
    return $kept
}

# SPICE names are folded to lower case, as ngspice reads them
proc read_spice {path} {
    global definitions globals
    set lines [spice_lines [read_text $path]]
    set top [dict create name "" line 0 ports {} bits {} instances {} \
            assigns {}]
    set current ""
    set ended   0
    set subckts_seen   [dict create]
    set instances_seen [dict create]
    foreach entry $lines {
        lassign $entry line text
        set where "$path:$line"
        set words [spice_words $text]
        set first [string tolower [lindex $words 0]]
        if {$ended} {
            give_up "$where: line after .end"
        }

        # cards
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$current ne ""} {
                        give_up "$where: nested .subckt is not read"
                    }
                    set header [string tolower [before_parameters $words]]
                    set name [lindex $header 1]
                    set ports [lrange $header 2 end]
                    if {$name eq ""} {
                        give_up "$where: .subckt has no name"
                    }
                    if {[dict exists $subckts_seen $name]} {
                        give_up "$where: subcircuit $name is defined twice"
                    }
                    if {[llength [lsort -unique $ports]] != [llength $ports]} {
                        give_up "$where: subcircuit $name lists a port twice"
                    }
                    dict set subckts_seen $name {}
                    set current $name
                    set skip [expr {[llength [library_cell $name]] > 0}]
                    if {$skip} {
                        same_library_ports $name $ports spice $where
                    }
                    set bits [dict create]
                    foreach port $ports {
                        dict set bits $port [list $port]
                    }
                    set definition [dict create name $name line $line \
                            ports $ports bits $bits instances {} assigns {}]
                }
                .ends {
                    if {$current eq ""} {
                        give_up "$where: .ends without .subckt"
                    }
                    set closing [string tolower [lindex $words 1]]
                    if {$closing ne "" && $closing ne $current} {
                        give_up "$where: .ends $closing closes $current"
                    }
                    if {!$skip} {
                        dict set definitions $current $definition
                    }
                    set current ""
                }
                .end {
                    set ended 1
                }
                .global {
                    lappend globals {*}[string tolower [lrange $words 1 end]]
                }
                .param - .option - .options {
                }
                .include - .inc - .lib {
                    give_up "$where: $first is not read, give the netlist as\
                            one file"
                }
                default {
                    give_up "$where: card $first is not read"
                }
            }
            continue
        }
        if {$current ne "" && $skip} {
            continue
        }

        # instances
        if {[string index $first 0] ne "x"} {
            give_up "$where: unparsed line '$text', only X instances and\
                    subcircuit cards are read"
        }
        set words [before_parameters $words]
        set slash [lsearch -exact $words /]
        if {$slash >= 0} {
            if {$slash != [llength $words] - 2} {
                give_up "$where: unparsed line '$text'"
            }
            set nodes [lrange $words 1 $slash-1]
        } else {
            set nodes [lrange $words 1 end-1]
        }
        set cell [string tolower [lindex $words end]]
        if {[llength $words] < 2 || $cell eq "/"} {
            give_up "$where: instance line '$text' names no subcircuit"
        }
        foreach node $nodes {
            if {![regexp {^[^$/=]+$} $node]} {
                give_up "$where: node '$node' is not read"
            }
        }
        set folded [list $current [string tolower [lindex $words 0]]]
        if {[dict exists $instances_seen $folded]} {
            give_up "$where: instance [lindex $words 0] is placed twice"
        }
        dict set instances_seen $folded {}
        set instance [dict create name [lindex $words 0] cell $cell \
                line $line named 0 \
                connections [lmap node $nodes {list [string tolower $node]}]]
        if {$current eq ""} {
            dict lappend top instances $instance
        } else {
            dict lappend definition instances $instance
        }
    }
    if {$current ne ""} {
        give_up "$path: subcircuit $current has no .ends"
    }
    if {[llength [dict get $top instances]] > 0} {
        dict set definitions "" $top
    }
    return [llength $lines]
}

# ----------------------------------------------------------------------------
# Library port models
# ----------------------------------------------------------------------------

# Ports, directions and SPICE order of DIR/NAME, or an empty dict when the
# library has no such cell
proc library_cell {name} {
    global library models supply_ports
    if {[info exists models($name)]} {
        return $models($name)
    }
    set path [file join $library $name $name.v]
    if {![file isfile $path]} {
        set models($name) {}
        return {}
    }

    # Verilog port model
    set ports {}
    set directions [dict create]
    set inside 0
    foreach statement [verilog_statements [read_text $path] $path] {
        lassign $statement line words
        set where "$path:$line"
        if {!$inside} {
            if {[lindex $words 0] eq "module" && [lindex $words 1] eq $name} {
                lassign [module_header $words $where] -> ports directions \
                        ranges
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq "endmodule"} {
            break
        }
        if {[lindex $words 0] in {input output inout}} {
            foreach declared [declaration $words $where] {
                lassign $declared port range
                if {$port ni $ports} {
                    give_up "$where: $port is not a port of $name"
                }
                dict set directions $port [lindex $words 0]
                dict set ranges $port $range
            }
        }
    }
    if {!$inside} {
        give_up "$path holds no module $name"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            give_up "$path: port $port of $name has no direction"
        }
        if {[llength [dict get $ranges $port]] > 0} {
            give_up "$path: port $port of $name is a vector"
        }
    }

    # SPICE port order, which only a SPICE netlist needs
    set order {}
    set spice [file join $library $name $name.spice]
    if {[file isfile $spice]} {
        foreach entry [spice_lines [read_text $spice]] {
            set words [before_parameters [spice_words [lindex $entry 1]]]
            if {[string tolower [lindex $words 0]] eq ".subckt"
                    && [string tolower [lindex $words 1]] eq $name} {
                set order [lrange $words 2 end]
                break
            }
        }
        if {[llength $order] == 0} {
            give_up "$spice holds no .subckt $name"
        }
        set signals [lmap port $order {
            expr {$port in $supply_ports ? [continue] : $port}
        }]
        if {[lsort $signals] ne [lsort $ports]} {
            give_up "ports of $name disagree: $spice has [join $order],\
                    $path has [join $ports]"
        }
    }

    set models($name) [dict create ports $ports directions $directions \
            order $order spice $spice]
    return $models($name)
}

# SPICE port order of a library cell, which must exist for a SPICE netlist
proc spice_order {name where} {
    set model [library_cell $name]
    if {[llength [dict get $model order]] == 0} {
        give_up "$where: no SPICE port order for $name,\
                [dict get $model spice] does not exist"
    }
    return [dict get $model order]
}

# A netlist's own copy of a library cell must list the library's ports
proc same_library_ports {name ports format where} {
    if {$format eq "spice"} {
        set expected [string tolower [spice_order $name $where]]
    } else {
        set expected [dict get [library_cell $name] ports]
    }
    if {$ports ne $expected} {
        give_up "$where: $name is defined with ports [join $ports], the\
                library has [join $expected]"
    }
}

# library, own or foreign
proc cell_kind {cell where} {
    global definitions
    if {[llength [library_cell $cell]] > 0} {
        return library
    }
    if {[string match -nocase sab_* $cell]} {
        give_up "$where: $cell has no port model in $::library"
    }
    if {[dict exists $definitions $cell]} {
        return own
    }
    return foreign
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc read_arguments {words} {
    global usage root netlist library format
    set netlist ""
    set library [file join $root cells]
    while {[llength $words] > 0} {
        set words [lassign $words word]
        switch -glob -- $word {
            --library {
                if {[llength $words] == 0} {
                    give_up "--library needs a folder" $usage
                }
                set words [lassign $words library]
            }
            -* {
                give_up "unknown option $word" $usage
            }
            default {
                if {$netlist ne ""} {
                    give_up "more than one netlist given" $usage
                }
                set netlist $word
            }
        }
    }

    if {$netlist eq ""} {
        give_up "no netlist given" $usage
    }
    if {![file isdirectory $library]} {
        give_up "library folder $library does not exist"
    }
    switch -- [string tolower [file extension $netlist]] {
        .sp - .spice - .cir - .cdl {
            set format spice
        }
        .v {
            set format verilog
        }
        default {
            give_up "unknown file type of $netlist, expected .sp, .spice,\
                    .cir, .cdl or .v"
        }
    }
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc read_netlist {} {
    global netlist format source definitions globals
    set source      $netlist
    set definitions [dict create]
    set globals     {}
    if {$format eq "spice"} {
        lappend globals 0
        set statements [read_spice $netlist]
    } else {
        set statements [read_verilog $netlist]
    }
    if {$statements == 0} {
        give_up "$netlist is empty"
    }
}

# Connections of an instance by port, checked against the cell's ports and
# their widths
proc pin_connections {instance ports widths where} {
    set name        [dict get $instance name]
    set cell        [dict get $instance cell]
    set connections [dict get $instance connections]
    set pins [dict create]
    if {[dict get $instance named]} {
        foreach pin [dict keys $connections] {
            if {$pin ni $ports} {
                give_up "$where: $cell has no port $pin, which $name connects"
            }
        }
        set missing [lmap port $ports {
            expr {[dict exists $connections $port] ? [continue] : $port}
        }]
        if {[llength $missing] > 0} {
            give_up "$where: $name connects [dict size $connections] of the\
                    [llength $ports] ports of $cell, not [join $missing]"
        }
        set pins $connections
    } else {
        if {[llength $connections] != [llength $ports]} {
            give_up "$where: $name has [llength $connections] connections,\
                    but $cell has [llength $ports] ports"
        }
        foreach port $ports connection $connections {
            dict set pins $port $connection
        }
    }
    dict for {port bits} $pins {
        set width [dict get $widths $port]
        if {[llength $bits] > 0 && [llength $bits] != $width} {
            give_up "$where: $name connects [llength $bits] bits to $port of\
                    $cell, which has $width"
        }
    }
    return $pins
}

# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------

proc visit {name trail} {
    global children visited
    set seen [lsearch -exact $trail $name]
    if {$seen >= 0} {
        give_up "recursive hierarchy\
                [join [concat [lrange $trail $seen end] $name] { -> }]"
    }
    if {[info exists visited($name)]} {
        return
    }
    foreach child [lsort -unique [dict get $children $name]] {
        visit $child [concat $trail [list $name]]
    }
    set visited($name) 1
}

# Tops are the SPICE deck's own level and every definition that nobody places
proc find_roots {} {
    global definitions source children
    set children [dict create]
    dict for {name definition} $definitions {
        dict set children $name {}
        foreach instance [dict get $definition instances] {
            set where "$source:[dict get $instance line]"
            set cell [dict get $instance cell]
            if {[cell_kind $cell $where] eq "own"} {
                dict lappend children $name $cell
            }
        }
    }
    foreach name [dict keys $definitions] {
        visit $name {}
    }

    set used [concat {*}[dict values $children]]
    return [lmap name [dict keys $definitions] {
        expr {$name in $used ? [continue] : $name}
    }]
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# A net is the list of instance names above it and its local name
proc net_of {path bindings local} {
    global parent globals
    if {[dict exists $bindings $local]} {
        return [dict get $bindings $local]
    }
    if {$local in $globals} {
        set id [list $local]
    } else {
        set id [concat $path [list $local]]
    }
    if {![info exists parent($id)]} {
        set parent($id) $id
    }
    return $id
}

proc find {id} {
    global parent
    set top $id
    while {$parent($top) ne $top} {
        set top $parent($top)
    }
    while {$parent($id) ne $top} {
        set next $parent($id)
        set parent($id) $top
        set id $next
    }
    return $top
}

proc join_nets {first second} {
    global parent
    set first  [find $first]
    set second [find $second]
    if {$first ne $second} {
        set parent($second) $first
    }
}

# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

proc elaborate {name path bindings} {
    global definitions format pins leaves source
    set definition [dict get $definitions $name]

    foreach port [dict get $definition ports] {
        foreach bit [dict get $definition bits $port] {
            net_of $path $bindings $bit
        }
    }
    foreach assign [dict get $definition assigns] {
        lassign $assign line left right
        foreach first $left second $right {
            if {$first ne "" && $second ne ""} {
                join_nets [net_of $path $bindings $first] \
                        [net_of $path $bindings $second]
            }
        }
    }

    foreach instance [dict get $definition instances] {
        set where "$source:[dict get $instance line]"
        set cell  [dict get $instance cell]
        set inner [concat $path [list [dict get $instance name]]]
        switch -- [cell_kind $cell $where] {
            library {
                incr leaves
                set model [library_cell $cell]
                if {$format eq "spice"} {
                    set ports [spice_order $cell $where]
                } else {
                    set ports [dict get $model ports]
                }
                set widths [dict create]
                foreach port $ports {
                    dict set widths $port 1
                }
                dict for {pin bits} [pin_connections $instance $ports \
                        $widths $where] {
                    set bit [lindex $bits 0]
                    if {$bit eq ""} {
                        continue
                    }
                    set net [net_of $path $bindings $bit]
                    if {[dict exists $model directions $pin]} {
                        lappend pins [list $inner $cell $pin \
                                [dict get $model directions $pin] $net]
                    }
                }
            }
            own {
                set child [dict get $definitions $cell]
                set child_bindings [dict create]
                dict for {port bits} [pin_connections $instance \
                        [dict get $child ports] \
                        [dict map {port bits} [dict get $child bits] {
                            llength $bits
                        }] $where] {
                    foreach inner_bit [dict get $child bits $port] bit $bits {
                        if {$bit ne ""} {
                            dict set child_bindings $inner_bit \
                                    [net_of $path $bindings $bit]
                        }
                    }
                }
                elaborate $cell $inner $child_bindings
            }
            foreign {
                incr leaves
                set connections [dict get $instance connections]
                if {[dict get $instance named]} {
                    set connections [dict values $connections]
                }
                foreach bits $connections {
                    foreach bit $bits {
                        if {$bit ne ""} {
                            net_of $path $bindings $bit
                        }
                    }
                }
            }
        }
    }
}

# Library pins are kept as {path cell pin direction net}
proc flatten {roots} {
    global netlist pins leaves
    set pins   {}
    set leaves 0
    foreach name $roots {
        if {[llength $roots] == 1 || $name eq ""} {
            set path {}
        } else {
            set path [list $name]
        }
        elaborate $name $path {}
    }
    if {$leaves == 0} {
        give_up "$netlist holds no instance"
    }
}

# ----------------------------------------------------------------------------
# Findings
# ----------------------------------------------------------------------------

proc report {} {
    global parent pins follower leaves

    # each net by its highest-level name
    set names [dict create]
    foreach id [array names parent] {
        set net [find $id]
        if {![dict exists $names $net]} {
            dict set names $net $id
            continue
        }
        set best [dict get $names $net]
        if {[llength $id] < [llength $best]
                || ([llength $id] == [llength $best]
                    && [string compare $id $best] < 0)} {
            dict set names $net $id
        }
    }

    set receivers [dict create]
    foreach pin $pins {
        lassign $pin path cell port direction net
        if {$direction in {input inout}} {
            dict lappend receivers [find $net] [list $path $cell $port]
        }
    }

    set findings {}
    foreach pin $pins {
        lassign $pin path cell port direction net
        set net [find $net]
        if {$cell ne $follower || $direction ne "output"
                || ![dict exists $receivers $net]} {
            continue
        }
        foreach receiver [dict get $receivers $net] {
            lassign $receiver to_path to_cell to_port
            lappend findings [format "L2 into L1: %s.%s (%s) on net %s\
                    reaches %s.%s (%s)" [join $path /] $port $cell \
                    [join [dict get $names $net] /] [join $to_path /] \
                    $to_port $to_cell]
        }
    }

    set findings [lsort -unique $findings]
    foreach finding $findings {
        puts $finding
    }
    set count [llength $findings]
    if {$count > 0} {
        set noun [expr {$count == 1 ? "finding" : "findings"}]
        puts "levels: FAIL ($count $noun)"
        exit 1
    }
    puts "levels: pass ($leaves instances, [dict size $names] nets)"
    exit 0
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# A Tcl error ends in a verdict line as well, never in a bare stack trace
if {[catch {
    read_arguments $argv
    read_netlist
    flatten [find_roots]
    report
} message]} {
    give_up "internal error: $message"
}
