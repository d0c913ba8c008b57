# ============================================================================
# template.tcl    Reads the cell template into a dictionary
# ============================================================================

namespace eval ::sab::template {
    variable required {
        site_width site_height place_pitch_x m2_pitch m2_offset m3_pitch
        m3_offset grid ptap_width psd_overhang ntap_width nwell_enclosure nwell_tie_space
        ntap_side_offset ntap_rail_offset m1_ma_per_um vee_rail_width
        vcc_rail_width vcc_rail_offset ptap_side_gap jumper_width
        vb_width vb_center pin_width device_space vcc_typ vcc_slow
        vcc_soa_max temp_soa_min temp_soa_max swing_leg swing_diff_min
        vce_max vbc_fwd_max vbe_cold vbe_typ vbe_hot tail_degen_drop
        tail_series_drop two_level_vce_min l1_drive_zero l1_drive_one
        l1_out_zero l1_out_one l2_out_zero l2_out_one tail_ua tail_nx degen_ohm
        m5_edge_space tm1_edge_space m5_island_space mim_enclosure
        filter_drop_max input_edge_ps follower_drop
    }
    variable required_names {reserved_layers}
}

# The template is evaluated in a safe interpreter to keep it to setting
# values.
proc ::sab::template::read_file {path} {
    variable required
    variable required_names
    if {![file readable $path]} {
        error "template: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set child [interp create -safe]
    try {
        $child eval {namespace eval ::sab::template {}}
        if {[catch {$child eval $text} message]} {
            error "template: $path does not evaluate: $message"
        }
        set values [dict create]
        # Numeric values
        foreach name $required {
            if {![$child eval [list info exists ::sab::template::$name]]} {
                error "template: $path has no value for $name"
            }
            set value [$child eval [list set ::sab::template::$name]]
            if {![string is double -strict $value]} {
                error "template: $name in $path is not a number: '$value'"
            }
            dict set values $name $value
        }
        # Layer name lists
        foreach name $required_names {
            if {![$child eval [list info exists ::sab::template::$name]]} {
                error "template: $path has no value for $name"
            }
            set value [$child eval [list set ::sab::template::$name]]
            if {[catch {llength $value} count] || $count == 0} {
                error "template: $name in $path is not a list of layer names: '$value'"
            }
            foreach word $value {
                if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $word]} {
                    error "template: $name in $path is not a list of layer names: '$value'"
                }
            }
            dict set values $name $value
        }
    } finally {
        interp delete $child
    }
    return $values
}

# Dump for the KLayout checks
if {[info exists argv0] && [file tail $argv0] eq "template.tcl"} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "dump"} {
        puts stderr "usage: tclsh src/template.tcl dump TEMPLATE"
        exit 2
    }
    if {[catch {::sab::template::read_file [lindex $argv 1]} values]} {
        puts stderr $values
        exit 1
    }
    foreach name $::sab::template::required {
        puts "$name [dict get $values $name]"
    }
}
