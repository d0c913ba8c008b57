# ============================================================================
# template.test    Reading the cell template
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Shipped template less one line
proc without_line {name} {
    set channel [open [file join $::root tech template.tcl] r]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines "^\\s*variable\\s+$name\\s"]
    if {[llength $kept] != [llength $lines] - 1} {
        error "template has no single line for $name"
    }
    set path [::tcltest::makeFile [join $kept \n] template_without_$name.tcl]
    return $path
}

source [file join $root src template.tcl]

# Exit code and output of the dump
proc dump {path} {
    global root
    set status [catch {exec [info nameofexecutable] \
            [file join $root src template.tcl] dump $path 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    } else {
        set code 0
    }
    list $code $output
}

# ----------------------------------------------------------------------------
# Shipped template
# ----------------------------------------------------------------------------

test template-1.1 {shipped template reads every required value} -body {
    set values [::sab::template::read_file [file join $root tech template.tcl]]
    expr {[dict size $values] == [llength $::sab::template::required]
            + [llength $::sab::template::required_names]}
} -result 1

test template-1.2 {shipped template values} -body {
    set values [::sab::template::read_file [file join $root tech template.tcl]]
    dict with values {
        list $site_height $place_pitch_x $m2_offset $m3_pitch $grid
    }
} -result {26.46 0.48 0.24 0.42 0.005}

test template-1.3 {dump prints one name and value a line} -body {
    lassign [dump [file join $root tech template.tcl]] code output
    list $code [lsearch -inline [split $output \n] {site_height *}]
} -result {0 {site_height 26.46}}

# ----------------------------------------------------------------------------
# Faulty templates
# ----------------------------------------------------------------------------

test template-2.1 {missing file fails} -body {
    ::sab::template::read_file [file join $cases template_absent.tcl]
} -returnCodes error -match glob -result {template: cannot read *template_absent.tcl}

test template-2.2 {Tcl syntax error fails} -body {
    ::sab::template::read_file [file join $cases template_garbled.tcl]
} -returnCodes error -match glob -result {template: *template_garbled.tcl does not evaluate: *}

test template-2.3 {value with a unit fails} -body {
    ::sab::template::read_file [file join $cases template_not_number.tcl]
} -returnCodes error -match glob -result {template: site_width in * is not a number: '0.48um'}

test template-2.4 {missing key fails} -body {
    ::sab::template::read_file [without_line m3_offset]
} -returnCodes error -match glob -result {template: * has no value for m3_offset}

test template-2.5 {command outside the safe set fails} -body {
    ::sab::template::read_file [file join $cases template_exec.tcl]
} -returnCodes error -match glob -result {*does not evaluate: invalid command name "exec"}

# Shipped template, other reserved layers
proc with_layers {value} {
    set channel [open [file join $::root tech template.tcl] r]
    set text [read $channel]
    close $channel
    set changed [regsub -line {^(\s*variable\s+reserved_layers\s+).*$} $text "\\1$value" text]
    if {$changed != 1} {
        error "template has no single line for reserved_layers"
    }
    return [::tcltest::makeFile $text template_layers.tcl]
}

test template-2.8 {missing reserved layers fail} -body {
    ::sab::template::read_file [without_line reserved_layers]
} -returnCodes error -match glob -result {template: * has no value for reserved_layers}

test template-2.9 {empty reserved layers fail} -body {
    ::sab::template::read_file [with_layers "{}"]
} -returnCodes error -match glob -result {template: reserved_layers in * is not a list of layer names: ''}

test template-2.10 {a number among the reserved layers fails} -body {
    ::sab::template::read_file [with_layers "{Metal5 67 TopMetal1}"]
} -returnCodes error -match glob -result {template: reserved_layers in * is not a list of layer names: 'Metal5 67 TopMetal1'}

test template-2.11 {a layer with a datatype fails} -body {
    ::sab::template::read_file [with_layers "{Metal5/0}"]
} -returnCodes error -match glob -result {template: reserved_layers in * is not a list of layer names: 'Metal5/0'}

test template-1.4 {shipped reserved layers} -body {
    dict get [::sab::template::read_file [file join $root tech template.tcl]] reserved_layers
} -result {Metal5 TopVia1 TopMetal1}

test template-1.5 {dump prints numbers only} -body {
    lassign [dump [file join $root tech template.tcl]] code output
    list $code [llength [lsearch -all -regexp [split $output \n] {^reserved_layers}]]
} -result {0 0}

test template-2.6 {dump of a missing file exits 1} -body {
    dump [file join $cases template_absent.tcl]
} -match glob -result {1 {template: cannot read */template_absent.tcl}}

test template-2.7 {dump of a garbled file exits 1} -body {
    dump [file join $cases template_garbled.tcl]
} -match glob -result {1 {template: */template_garbled.tcl does not evaluate: missing close-brace}}

cleanupTests
