# ============================================================================
# liberty_tables.tcl    Reads a Liberty file through liberty-parser
# ============================================================================

namespace eval ::sab::liberty {variable script [file rootname [file normalize [info script]]].py}

# Any stderr text fails the read. A traceback ends with the exception, a warning starts with its text.
proc ::sab::liberty::tables {path args} {
    variable script
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    close [file tempfile errors_path]
    set failed [catch {exec $python $script $path {*}$args 2> $errors_path} output]
    set said [string trim [read [set errors [open $errors_path]]]]
    close $errors
    file delete $errors_path
    set traceback [string match "Traceback (most recent call last):*" $said]
    set first [lindex [split $said \n] [expr {$traceback ? "end" : 0}]]
    if {$failed} {
        error [expr {$said eq "" ? "liberty_tables.py failed on $path: $output" : $first}]
    } elseif {$said ne ""} {
        error "the Liberty reader warned on $path: $first"
    } elseif {![dict exists $output cells] || ![dict exists $output units time]
            || ![dict exists $output units capacitance]} {
        error "liberty_tables.py printed no units and cells for $path"
    }
    return $output
}
