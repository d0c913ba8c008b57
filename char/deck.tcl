# ============================================================================
# deck.tcl    ngspice decks of the characteriser
# ============================================================================

namespace eval ::sab::char {
    variable osdi_models {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi}
    variable options     ".option noinit klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-10"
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

# Ports of a subcircuit, from its .subckt line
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

# The cell's netlist, and each other extracted netlist that the fixture
# instantiates
proc ::sab::char::includes {extracted cell fixture} {
    set paths [list [file join $extracted $cell.spice]]
    foreach path [lsort [glob -nocomplain -directory $extracted *.spice]] {
        set name [file rootname [file tail $path]]
        if {$name ne $cell && [regexp "(^|\\s)${name}(\\s|\$)" $fixture]} {
            lappend paths $path
        }
    }
    set text ""
    foreach path $paths {
        if {![file readable $path]} {
            error "extracted netlist $path is missing; run signoff extract"
        }
        append text ".include [file normalize $path]\n"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# PWL points of a straight ramp from one level to another, starting at
# start, with the 20-80 % transition given.  Times are rounded to 0.01 fs.
proc ::sab::char::ramp {from to start transition span} {
    set length [expr {$transition / $span}]
    format "0 %.6g %.15g %.6g %.15g %.6g 1000 %.6g" \
        $from [expr {round($start * 1e17) / 1e17}] $from \
        [expr {round(($start + $length) * 1e17) / 1e17}] $to $to
}

# Square wave of a pair at a rate, with straight edges of a full length
proc ::sab::char::toggle {low high period edge cycles inverted} {
    set points [list 0 [expr {$inverted ? $high : $low}]]
    set half [expr {$period / 2.0}]
    for {set index 1} {$index <= 2 * $cycles} {incr index} {
        set at [expr {$index * $half - $edge / 2.0}]
        set rising [expr {($index % 2 == 1) != $inverted}]
        set before [expr {$rising ? $low : $high}]
        set after [expr {$rising ? $high : $low}]
        lappend points [format %.6g $at] $before \
                [format %.6g [expr {$at + $edge}]] $after
    }
    return "pwl([join $points { }])"
}
