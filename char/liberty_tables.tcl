# ============================================================================
# liberty_tables.tcl    Reads a Liberty file through liberty-parser
# ============================================================================

namespace eval ::sab::liberty {
    variable script [file join [file dirname [file normalize [info script]]] \
            liberty_tables.py]
}

# Units, cells, pins and arcs as char/liberty_tables.py prints them. The
# reader runs in its own process, and any text it writes to stderr fails
# the read, so that a warning of the reader is never passed over.
proc ::sab::liberty::tables {path} {
    variable script
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set errors [file tempfile errors_path]
    set failed [catch {exec $python $script $path 2>@ $errors} output]
    seek $errors 0
    set said [string trim [::read $errors]]
    close $errors
    file delete $errors_path

    # A traceback ends with the exception, a warning starts with its text
    set lines [split $said \n]
    if {[lindex $lines 0] eq "Traceback (most recent call last):"} {
        set lines [lreverse $lines]
    }
    if {$failed && $said ne ""} {
        error [lindex $lines 0]
    }
    if {$failed} {
        error "liberty_tables.py failed on $path: $output"
    }
    if {$said ne ""} {
        error "the Liberty reader warned on $path: [lindex $lines 0]"
    }
    if {[catch {dict size $output}] || ![dict exists $output cells]
            || ![dict exists $output units time]
            || ![dict exists $output units capacitance]} {
        error "liberty_tables.py printed no units and cells for $path"
    }
    return $output
}
