# ============================================================================
# char_wave.test    ngspice measures against waveforms and known circuits
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root char char.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]

close [file tempfile work sab_char_wave]
file delete $work
file mkdir $work

# The same run's waveform, read on its own time points, agrees with meas
# to well under 0.05 ps.  The rise and fall delays of each cell differ by
# 0.4 ps or more at the datasheet point, and a shift of 2 ps is forty
# times the tolerance.
set tolerance_ps 0.05

# ----------------------------------------------------------------------------
# Waveform measure
# ----------------------------------------------------------------------------

proc read_columns {path} {
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] > 0} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

# Value of a column at a time, linearly between points
proc value_at {rows column time} {
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        if {[lindex $next 0] >= $time} {
            set t0 [lindex $row 0]
            set t1 [lindex $next 0]
            set v0 [lindex $row $column]
            set v1 [lindex $next $column]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "no point at [format %.4g $time] s"
}

# First crossing of a level after a time, in the sense given
proc crossing {rows column level after edge} {
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        if {[lindex $next 0] <= $after} {
            continue
        }
        set over0 [expr {$sign * ([lindex $row $column] - $level)}]
        set over1 [expr {$sign * ([lindex $next $column] - $level)}]
        if {$over0 < 0 && $over1 >= 0} {
            set t0 [lindex $row 0]
            return [expr {$t0 + ([lindex $next 0] - $t0) * $over0 / ($over0 - $over1)}]
        }
    }
    error "no $edge crossing of [format %.4g $level] V"
}

# Delays of Y from the deck's meas and from its own waveform, in ps
proc both_delays {cell load_pf} {
    set options [::sab::char::options [list --point 0.012,0.015 --point-l2 0.05 \
            --work [file join $::work $cell]]]
    set settings [::sab::char::read_config signoff/sab.toml]
    set init [::sab::char::spiceinit $::pdk_root]
    set job [::sab::char::make_job $options $settings tt $cell $::pdk_root $init]
    lassign [::sab::char::timing_deck $job [list [list 0.012 $load_pf]]] text keys
    lassign [::sab::char::edge_chain $job $load_pf {0.012}] - edges

    # Waveform written after the meas lines of the one transient
    set text [string map [list "destroy all\nquit" \
            "set wr_singlescale\nwrdata wave.txt v(A) v(Y)\ndestroy all\nquit"] $text]
    set folder [::sab::char::write_deck [file join $::work $cell deck] [list $text $keys] $init]
    set ::sab::char::workers 1
    set results [lindex [::sab::char::run_decks [list $folder]] 0]
    set rows [read_columns [file join $folder wave.txt]]

    lassign [dict get $job levels A] low high
    set span [expr {[lindex $::sab::char::thresholds 2] - [lindex $::sab::char::thresholds 0]}]
    set figures {}
    foreach edge $edges {
        lassign $edge slew trial start
        set settled [expr {$start + $slew * 1e-9 / $span + $::sab::char::settle_extra
                + $::sab::char::settle_taus * $::sab::char::drive_ohm * $load_pf * 1e-12}]
        set before [value_at $rows 2 [expr {$start - 1e-12}]]
        set after [value_at $rows 2 $settled]
        set input [crossing $rows 1 [expr {($low + $high) / 2.0}] $start $trial]
        set output [crossing $rows 2 [expr {($before + $after) / 2.0}] $start $trial]
        lappend figures $trial \
                [expr {[lindex [dict get $results "timing [::sab::char::point_key 0.012 $load_pf] $trial Y"] 0] * 1e12}] \
                [expr {($output - $input) * 1e12}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set buffer   [both_delays sab_cml_buf_x1 0.015]
set follower [both_delays sab_ef_x2 0.05]

foreach {name figures} [list sab_cml_buf_x1 $buffer sab_ef_x2 $follower] {
    foreach {edge meas wave} $figures {
        puts [format "char_wave: %s Y %s, meas %.4f ps, waveform %.4f ps" $name $edge $meas $wave]
    }
}

proc agree {figures} {
    set off {}
    foreach {edge meas wave} $figures {
        if {abs($meas - $wave) > $::tolerance_ps} {
            lappend off $edge
        }
    }
    return $off
}

test wave-1.1 {buffer delays from meas against the waveform} -body {
    agree $buffer
} -result {}

test wave-1.2 {follower delays from meas against the waveform} -body {
    agree $follower
} -result {}

test wave-1.3 {a swapped edge of the buffer is told apart} -body {
    lassign $buffer - rise_meas - - fall_meas
    agree [list rise $rise_meas $fall_meas fall $fall_meas $rise_meas]
} -result {rise fall}

test wave-1.4 {a swapped edge of the follower is told apart} -body {
    lassign $follower - rise_meas - - fall_meas
    agree [list rise $rise_meas $fall_meas fall $fall_meas $rise_meas]
} -result {rise fall}

test wave-1.5 {a 2 ps shift is told apart} -body {
    lassign $buffer - rise_meas rise_wave
    lassign $follower - follower_meas follower_wave
    agree [list buffer [expr {$rise_meas + 2.0}] $rise_wave follower \
            [expr {$follower_meas - 2.0}] $follower_wave]
} -result {buffer follower}

# ----------------------------------------------------------------------------
# Bias pin capacitance on known circuits
# ----------------------------------------------------------------------------

# A pin that holds a capacitor and a conductance to VEE, fed through the
# step from a 1 V source.  The conductance is that of IREF, 3 mS.
proc pin_capacitance {farad siemens {feed "vfeed VB VEE 1"}} {
    set cell known_pin
    set body ".subckt $cell VB VCC VEE\ncpin VB VEE $farad\n"
    if {$siemens > 0} {
        append body "rpin VB VEE [expr {1.0 / $siemens}]\n"
    }
    append body ".ends\n"
    set job [dict create cell $cell corner tt vdd 2.5 ports {VB VCC VEE} header "" \
            includes $body fixture $feed init "" levels {} \
            spec {kind logic pairs {} outputs {} bias {VB}}]
    set folder [::sab::char::write_deck [file join $::work known [incr ::known]] \
            [::sab::char::bias_deck $job VB] ""]
    set ::sab::char::workers 1
    set results [::sab::char::run_decks [list $folder]]
    dict get [::sab::char::store_bias $job $results] capacitance VB
}

test wave-2.1 {a pure capacitance reads its value} -body {
    expr {abs([pin_capacitance 10e-15 0] / 10e-15 - 1) < 0.01}
} -result 1

test wave-2.2 {a conductive pin reads its capacitance alone} -body {
    expr {abs([pin_capacitance 10e-15 3e-3] / 10e-15 - 1) < 0.01}
} -result 1

test wave-2.3 {twice the capacitance reads twice} -body {
    expr {abs([pin_capacitance 20e-15 3e-3] / [pin_capacitance 10e-15 3e-3] - 2) < 0.02}
} -result 1

# 1 uF behind 1 kohm moves about 20 nV in the 2 ns of the step
test wave-2.4 {a pin that does not move fails} -body {
    pin_capacitance 1e-6 0 "vfeed feed VEE 1\nrfeed feed VB 1k"
} -returnCodes error -match glob -result {VB moved * V under its step}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $work
cleanupTests
