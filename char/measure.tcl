# ============================================================================
# measure.tcl    Results of the characteriser's ngspice runs
# ============================================================================

namespace eval ::sab::char {}

proc ::sab::char::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

# The first line of a run log that tells of a failed run, or ""
proc ::sab::char::log_problem {path} {
    if {[catch {read_text $path log} text]} {
        return "no log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|could not find} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc ::sab::char::finite {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            && abs(double($text)) < Inf}
}

# Results of one folder as a dict from key to values.  Each key that the
# deck expects must stand exactly once, with its count of finite numbers,
# and nothing else may stand.
proc ::sab::char::read_results {folder} {
    set problem [log_problem [file join $folder run.log]]
    if {$problem ne ""} {
        error "$folder: $problem"
    }
    set expected [read_text [file join $folder expected.txt] "expected results"]
    set text [read_text [file join $folder results.txt] "ngspice results"]
    set counts [dict create]
    foreach line [split [string trim $expected] \n] {
        dict set counts [lrange $line 0 end-1] [lindex $line end]
    }
    set results [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([^:]+):(.*)$} $line -> key values]} {
            error "$folder/results.txt:$number: no key"
        }
        set key [string trim $key]
        if {![dict exists $counts $key]} {
            error "$folder/results.txt:$number: unexpected result '$key'"
        }
        if {[dict exists $results $key]} {
            error "$folder/results.txt:$number: '$key' stands twice"
        }
        set values [regexp -all -inline {\S+} $values]
        if {[llength $values] != [dict get $counts $key]} {
            error "$folder/results.txt:$number: '$key' has [llength $values] values, not [dict get $counts $key]"
        }
        foreach value $values {
            if {![finite $value]} {
                error "$folder/results.txt:$number: '$key' gives '$value', which is no number"
            }
        }
        dict set results $key $values
    }
    foreach key [dict keys $counts] {
        if {![dict exists $results $key]} {
            error "$folder: no result '$key'"
        }
    }
    return $results
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Energy of one input change beyond the standing power: the charge that VCC
# delivered times VCC, less the full-rail CV2/2 of every switching output's
# load, which a library's switching power already counts
proc ::sab::char::transition_energy {delivered vdd load outputs} {
    expr {$vdd * $delivered - $outputs * 0.5 * $load * $vdd * $vdd}
}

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

# Worst of {share where} pairs; the first of equal shares stands
proc ::sab::char::worst_share {pairs} {
    set worst {0 {}}
    foreach pair $pairs {
        if {[lindex $pair 0] > [lindex $worst 0]} {
            set worst $pair
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Worker side
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: measure.tcl FOLDER"
        exit 1
    }
    if {[catch {::sab::char::read_results [lindex $argv 0]} results]} {
        puts stderr $results
        exit 1
    }
    set channel [open [file join [lindex $argv 0] results.tcl] w]
    puts $channel $results
    close $channel
}
