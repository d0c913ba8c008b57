# ============================================================================
# l2_levels.tcl    L2 window and levels behind a library output
# ============================================================================

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir char.tcl]
source [file join [file dirname $char_dir] src template.tcl]

namespace eval ::sab::levels {
    # Window margin and step, V
    variable kept 0.010
    variable step 0.010

    # Rated L2 output load, F
    variable load 50e-15

    variable columns {buffer_one buffer_zero l2_one l2_zero vbe_one vbe_zero}
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Buffer chains and lone follower
proc ::sab::levels::deck {window header includes vdd} {
    variable load
    set text "* L2 levels behind sab_cml_buf_x1\n$header$includes"
    append text "vvcc vcc 0 $vdd\n"
    append text "iref vcc iref 800u\nxref iref vb vcc 0 sab_bias_ref\n"
    append text "vhi hi 0 [expr {$vdd - [dict get $window l1_drive_one]}]\n"
    append text "vlo lo 0 [expr {$vdd - [dict get $window l1_drive_zero]}]\n"
    foreach {state plus minus} {1 hi lo 0 lo hi} {
        append text "xb$state $plus $minus m$state m${state}_n vb vcc 0 sab_cml_buf_x1\n"
        append text "xe$state m$state m${state}_n y$state y${state}_n vb vcc 0 sab_ef_x2\n"
        append text "cy$state y$state 0 $load\ncyn$state y${state}_n 0 $load\n"
    }
    append text "vwone wone 0 [expr {$vdd - [dict get $window l1_out_one]}]\n"
    append text "vwzero wzero 0 [expr {$vdd - [dict get $window l1_out_zero]}]\n"
    append text "xf wone wzero f f_n vb vcc 0 sab_ef_x2\n"
    append text "$::sab::char::options\n.control\nop\n"

    set figures {
        buffer_one  {v(vcc) - min(v(m1), v(m0_n))}
        buffer_zero {v(vcc) - max(v(m1_n), v(m0))}
        l2_one      {v(vcc) - min(v(y1), v(y0_n))}
        l2_zero     {v(vcc) - max(v(y1_n), v(y0))}
        vbe_one     {v(wone) - v(f)}
        vbe_zero    {v(wzero) - v(f_n)}
    }
    set keys {}
    foreach {name expression} $figures {
        append text "let $name = $expression\necho \"$name : \$&$name\" >> results.txt\n"
        lappend keys $name 1
    }
    append text "quit\n.endc\n.end\n"
    list $text $keys
}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

proc ::sab::levels::round_away {value step direction} {
    set steps [expr {$value / $step}]
    set whole [expr {$direction > 0 ? ceil($steps - 1e-9) : floor($steps + 1e-9)}]
    expr {round($whole) * $step}
}

# L2 window from corner VBE
proc ::sab::levels::derive {window vbes} {
    variable kept
    variable step
    if {[dict size $vbes] == 0} {
        error "no corner gives the follower's VBE"
    }
    set largest [tcl::mathfunc::max {*}[lmap pair [dict values $vbes] {lindex $pair 0}]]
    set smallest [tcl::mathfunc::min {*}[lmap pair [dict values $vbes] {lindex $pair 1}]]
    set one [round_away [expr {[dict get $window l1_out_one] + $largest + $kept}] $step 1]
    set zero [round_away [expr {[dict get $window l1_out_zero] + $smallest - $kept}] $step -1]
    list $one $zero
}

# Template windows against configuration
proc ::sab::levels::stated {template settings} {
    set window [dict filter $template key l1_* l2_*]
    set expected [dict create \
        sab_cml_buf_x1 {A {l1_drive_zero l1_drive_one} Y {l1_out_zero l1_out_one}} \
        sab_ef_x2      {A {l1_drive_zero l1_drive_one} Y {l2_out_zero l2_out_one}}]
    dict for {cell pins} $expected {
        if {![dict exists $settings cells $cell levels]} {
            error "the configuration gives no levels for $cell"
        }
        set levels [dict get $settings cells $cell levels]
        dict for {pin names} $pins {
            foreach leg [list $pin ${pin}_N] {
                if {![dict exists $levels $leg]} {
                    error "the configuration gives no levels for $cell $leg"
                }
                foreach text [dict get $levels $leg] name $names {
                    set below [expr {-[::sab::char::volts $text 0]}]
                    if {abs($below - [dict get $window $name]) > 1e-9} {
                        error "$cell $leg is at vdd - $below in the configuration, but $name is [dict get $window $name] in the template"
                    }
                }
            }
        }
    }
    return $window
}

# Margins inside L2 window, V
proc ::sab::levels::margins {window one zero} {
    list [expr {[dict get $window l2_out_one] - $one}] [expr {$zero - [dict get $window l2_out_zero]}]
}

proc ::sab::levels::inside {window corner figures} {
    set one [dict get $figures l2_one]
    set zero [dict get $figures l2_zero]
    lassign [margins $window $one $zero] keep_one keep_zero
    if {$keep_one < 0 || $keep_zero < 0} {
        error "at $corner the follower behind the buffer sits at vdd - $one and vdd - $zero,\
                outside the L2 window"
    }
    list $keep_one $keep_zero
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::sab::levels::millivolts {value} {
    format %.1f [expr {$value * 1e3}]
}

proc ::sab::levels::report {path window corners box} {
    variable columns
    lassign [list [dict get $window l2_out_one] [dict get $window l2_out_zero]] one zero
    set channel [open $path w]
    puts $channel "# Generated by char/l2_levels.tcl; do not edit."
    puts $channel "# Levels in mV below VCC, DC, extracted netlists, sab_cml_buf_x1 driven at the"
    puts $channel "# L1 input drive into sab_ef_x2 with 50 fF on each leg.  VBE is that of a lone"
    puts $channel "# sab_ef_x2 driven at the edges of the L1 output window."
    puts $channel [format "window  lowest_1 %s  highest_0 %s" [millivolts $one] [millivolts $zero]]
    puts $channel [format "%-8s %6s %5s %10s %11s %8s %8s %8s %9s %8s %8s" \
            point vdd temp {*}$columns margin_1 margin_0]
    foreach {name list} [list corner $corners box $box] {
        foreach row $list {
            lassign $row corner vdd temp figures
            set cells [lmap column $columns {millivolts [dict get $figures $column]}]
            set margin {- -}
            if {$name eq "corner"} {
                set margin [lmap value [margins $window [dict get $figures l2_one] \
                        [dict get $figures l2_zero]] {millivolts $value}]
            }
            puts $channel [format "%-8s %6.3f %5d %10s %11s %8s %8s %8s %9s %8s %8s" \
                    $corner $vdd $temp {*}$cells {*}$margin]
        }
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc ::sab::levels::main {argv} {
    set options [dict create -j 1 --config signoff/sab.toml --template tech/template.tcl \
            --extracted build/extracted --work build/l2 --out build/lib/sab_l2_levels.txt]
    if {[llength $argv] % 2 != 0} {
        error "usage: l2_levels.tcl ?-j N? ?--config FILE? ?--template FILE? ?--extracted DIR? ?--work DIR? ?--out FILE?"
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    set ::sab::char::workers [dict get $options -j]
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set template [::sab::template::read_file [dict get $options --template]]
    set settings [::sab::char::read_config [dict get $options --config]]
    set window [stated $template $settings]

    # Corners, then their boxes
    set points {}
    foreach corner {tt ss sf} {
        if {![dict exists $settings corners $corner]} {
            error "the configuration has no corner $corner"
        }
        set corner_settings [dict get $settings corners $corner]
        lappend points [list corner $corner $corner_settings]
        foreach vdd [list [dict get $template vcc_slow] [dict get $template vcc_soa_max]] {
            foreach temp [list [dict get $template temp_soa_min] [dict get $template temp_soa_max]] {
                lappend points [list box $corner [dict merge $corner_settings [dict create vdd $vdd temp $temp]]]
            }
        }
    }

    # Run the decks
    set init [::sab::char::spiceinit $pdk_root]
    set includes [::sab::char::includes [dict get $options --extracted] sab_cml_buf_x1 \
            "x sab_ef_x2\nx sab_bias_ref"]
    set folders [lmap point $points index [lsearch -all $points *] {
        lassign $point kind corner corner_settings
        ::sab::char::write_deck [file join [dict get $options --work] $index] \
                [deck $window [::sab::char::header $pdk_root $corner $corner_settings] $includes \
                [dict get $corner_settings vdd]] $init
    }]
    set results [::sab::char::run_decks $folders]

    # Window and margins
    set rows [dict create corner {} box {}]
    set vbes [dict create]
    foreach point $points figures $results {
        lassign $point kind corner corner_settings
        set figures [dict map {name values} $figures {lindex $values 0}]
        dict lappend rows $kind [list $corner [dict get $corner_settings vdd] [dict get $corner_settings temp] $figures]
        if {$kind eq "corner"} {
            dict set vbes $corner [list [dict get $figures vbe_one] [dict get $figures vbe_zero]]
        }
    }
    lassign [derive $window $vbes] one zero
    if {abs($one - [dict get $window l2_out_one]) > 1e-9 || abs($zero - [dict get $window l2_out_zero]) > 1e-9} {
        error "the follower's VBE gives an L2 window of vdd - $one and vdd - $zero, but the template states\
                vdd - [dict get $window l2_out_one] and vdd - [dict get $window l2_out_zero]"
    }
    foreach row [dict get $rows corner] {
        lassign $row corner - - figures
        inside $window $corner $figures
    }
    file mkdir [file dirname [dict get $options --out]]
    report [dict get $options --out] $window [dict get $rows corner] [dict get $rows box]
    puts "l2_levels: L2 window vdd - $one to vdd - $zero holds at tt, ss and sf; wrote [dict get $options --out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sab::levels::main $argv} message]} {
        puts stderr "l2_levels: $message"
        exit 1
    }
}
