# ============================================================================
# verilog_delays.tcl    Writes Liberty delays into Verilog specify blocks
# ============================================================================

source [file join [file dirname [file normalize [info script]]] liberty_tables.tcl]

proc fail {reason} {
    puts stderr "verilog_delays: $reason"
    exit 1
}

set usage "usage: tclsh char/verilog_delays.tcl --lib LIBERTY --slew NS --load PF MODEL.v ..."
set options [dict create --lib "" --slew "" --load ""]
set models {}
for {set at 0} {$at < $argc} {incr at} {
    set word [lindex $argv $at]
    if {[dict exists $options $word] && $at + 1 < $argc} {
        dict set options $word [lindex $argv [incr at]]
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

# The reader checks every model before any is written, so a failure leaves all of them as they were
if {[catch {dict get [::sab::liberty::tables $lib $slew $load {*}$models] models} updates]} {
    fail $updates
}
foreach {path note text} $updates {
    if {$text ne ""} {
        set channel [open $path wb]
        puts -nonewline $channel [binary decode hex $text]
        close $channel
    }
    puts $note
}
