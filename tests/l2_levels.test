# ============================================================================
# l2_levels.test    L2 window and the levels behind a library output
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char l2_levels.tcl]

close [file tempfile work sab_l2_levels]
file delete $work
file mkdir $work

# Template windows, V below VCC
set window {
    l1_drive_zero 0.35 l1_drive_one 0.05 l1_out_zero 0.30 l1_out_one 0.05
    l2_out_zero 1.05 l2_out_one 0.90
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Configuration as read_config returns
proc settings {{ef_one "vdd - 0.90"} {buffer_a_n {"vdd - 0.35" "vdd - 0.05"}}} {
    set drive {"vdd - 0.35" "vdd - 0.05"}
    dict create cells [dict create \
        sab_cml_buf_x1 [dict create levels [dict create A $drive A_N $buffer_a_n \
                Y {"vdd - 0.30" "vdd - 0.05"} Y_N {"vdd - 0.30" "vdd - 0.05"}]] \
        sab_ef_x2 [dict create levels [dict create A $drive A_N $drive \
                Y [list "vdd - 1.05" $ef_one] Y_N [list "vdd - 1.05" $ef_one]]]]
}

# ----------------------------------------------------------------------------
# Window from the follower's VBE
# ----------------------------------------------------------------------------

# VBE at tt, ss and sf is that of the extracted follower. 0.05 + 0.8384 +
# 0.010 rounds out to 0.90, and 0.30 + 0.7612 - 0.010 rounds out to 1.05.
test l2-1.1 {window of the drawn follower} -body {
    ::sab::levels::derive $window {tt {0.8384 0.8371} ss {0.7627 0.7612} sf {0.7626 0.7612}}
} -result {0.9 1.05}

test l2-1.2 {largest and smallest VBE, hot corner first} -body {
    ::sab::levels::derive $window {hot {0.76 0.75} cold {0.87 0.86}}
} -result {0.93 1.04}

test l2-1.3 {largest and smallest VBE, cold corner first} -body {
    ::sab::levels::derive $window {cold {0.87 0.86} hot {0.76 0.75}}
} -result {0.93 1.04}

test l2-1.4 {lowest 1 exactly on a step} -body {
    lindex [::sab::levels::derive $window {tt {0.84 0.84}}] 0
} -result 0.9

test l2-1.5 {lowest 1 just past a step moves out} -body {
    lindex [::sab::levels::derive $window {tt {0.8401 0.84}}] 0
} -result 0.91

test l2-1.6 {highest 0 exactly on a step} -body {
    lindex [::sab::levels::derive $window {tt {0.84 0.76}}] 1
} -result 1.05

test l2-1.7 {highest 0 just short of a step moves out} -body {
    lindex [::sab::levels::derive $window {tt {0.84 0.7599}}] 1
} -result 1.04

test l2-1.8 {no corner} -body {
    ::sab::levels::derive $window {}
} -returnCodes error -result "no corner gives the follower's VBE"

# ----------------------------------------------------------------------------
# Windows stated twice
# ----------------------------------------------------------------------------

test l2-2.1 {template and configuration agree} -body {
    dict get [::sab::levels::stated $window [settings]] l2_out_one
} -result 0.90

test l2-2.2 {configuration states another L2 window} -body {
    ::sab::levels::stated $window [settings "vdd - 0.85"]
} -returnCodes error -result "sab_ef_x2 Y is at vdd - 0.85 in the configuration, but l2_out_one is 0.90 in the template"

test l2-2.3 {configuration drives one leg at another level} -body {
    ::sab::levels::stated $window [settings "vdd - 0.90" {"vdd - 0.30" "vdd"}]
} -returnCodes error -result "sab_cml_buf_x1 A_N is at vdd - 0.3 in the configuration, but l1_drive_zero is 0.35 in the template"

test l2-2.4 {configuration without a leg} -body {
    set config [settings]
    dict unset config cells sab_ef_x2 levels Y_N
    ::sab::levels::stated $window $config
} -returnCodes error -result "the configuration gives no levels for sab_ef_x2 Y_N"

test l2-2.5 {garbled level} -body {
    ::sab::levels::stated $window [settings "vdd - 0.9O"]
} -returnCodes error -result "'vdd - 0.9O' is no voltage"

# ----------------------------------------------------------------------------
# Levels inside the window
# ----------------------------------------------------------------------------

test l2-3.1 {margins at tt} -body {
    lmap value [::sab::levels::inside $window tt {l2_one 0.8664 l2_zero 1.1730}] {format %.4f $value}
} -result {0.0336 0.1230}

test l2-3.2 {a 1 on the window's edge} -body {
    lmap value [::sab::levels::inside $window tt {l2_one 0.90 l2_zero 1.10}] {format %.4f $value}
} -result {0.0000 0.0500}

test l2-3.3 {a 1 just below the window} -body {
    ::sab::levels::inside $window tt {l2_one 0.9001 l2_zero 1.10}
} -returnCodes error -match glob -result "at tt the follower behind the buffer sits at vdd - 0.9001 *outside the L2 window"

test l2-3.4 {a 0 just above the window} -body {
    ::sab::levels::inside $window sf {l2_one 0.85 l2_zero 1.0499}
} -returnCodes error -match glob -result "at sf the follower behind the buffer sits at *vdd - 1.0499, outside the L2 window"

# ----------------------------------------------------------------------------
# Runs that cannot give levels
# ----------------------------------------------------------------------------

test l2-4.1 {missing extracted netlists} -body {
    ::sab::levels::main [list --extracted [file join $root build no_such_folder] \
            --config [file join $root signoff sab.toml] --template [file join $root tech template.tcl] \
            --work [file join $work missing] --out [file join $work missing.txt]]
} -returnCodes error -match glob -result "extracted netlist */no_such_folder/sab_cml_buf_x1.spice is missing*"

test l2-4.2 {a simulator that gives no number} -setup {
    set saved $::sab::char::simulator
    set ::sab::char::simulator [file join $root tests cases l2_levels_garbled_ngspice]
} -body {
    ::sab::levels::main [list --config [file join $root signoff sab.toml] \
            --template [file join $root tech template.tcl] --extracted [file join $root build extracted] \
            --work [file join $work garbled] --out [file join $work garbled.txt]]
} -cleanup {
    set ::sab::char::simulator $saved
} -returnCodes error -match glob -result "*'buffer_one' gives 'n/a', which is no number*"

# ----------------------------------------------------------------------------
# Levels against a hand calculation
# ----------------------------------------------------------------------------

# The follower's 1 lies one VBE below the buffer's 1, and its 0 one swing
# below its 1. The kit's typical model gives VBE of 0.92, 0.87 and 0.79 V
# at -40, 25 and 125 C for npn13G2 at 0.8 mA. VBE may be 50 mV off, about a
# third of its change from -40 to 125 C, because the drawn follower runs at
# a lower current density. The swing is 300 mV a leg, within 50 mV.
proc report_rows {} {
    set channel [open [file join $::root lib sab_l2_levels.txt] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(tt|ss|sf)\s} $line]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    if {[llength $rows] != 15} {
        error "lib/sab_l2_levels.txt holds [llength $rows] rows, not 15"
    }
    return $rows
}

test l2-5.1 {a corner row and four box rows at each corner} -body {
    lmap row [report_rows] {lrange $row 0 2}
} -result {{tt 2.500 25} {ss 2.375 125} {sf 2.375 125} {tt 2.375 -40} {tt 2.375 125} {tt 2.625 -40} {tt 2.625 125} {ss 2.375 -40} {ss 2.375 125} {ss 2.625 -40} {ss 2.625 125} {sf 2.375 -40} {sf 2.375 125} {sf 2.625 -40} {sf 2.625 125}}

test l2-5.2 {follower's shift against VBE of the kit's model} -body {
    set off {}
    foreach row [report_rows] {
        lassign $row corner vdd temp buffer_one buffer_zero l2_one l2_zero vbe_one
        set vbe [dict get {-40 920 25 870 125 790} $temp]
        foreach shift [list [expr {$l2_one - $buffer_one}] $vbe_one] {
            if {![near $shift $vbe 50]} {
                lappend off "$corner $vdd $temp: $shift mV against $vbe"
            }
        }
    }
    return $off
} -result {}

test l2-5.3 {follower's swing against the nominal swing} -body {
    set off {}
    foreach row [report_rows] {
        lassign $row corner vdd temp buffer_one buffer_zero l2_one l2_zero
        if {![near [expr {$l2_zero - $l2_one}] 300 50]} {
            lappend off "$corner $vdd $temp: [expr {$l2_zero - $l2_one}] mV"
        }
    }
    return $off
} -result {}

file delete -force $work
cleanupTests
