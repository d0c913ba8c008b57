# ============================================================================
# char_config.test    Configuration, levels and deck header of the characteriser
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root char char.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]

close [file tempfile work sab_char_config]
file delete $work
file mkdir $work

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

test config-1.1 {corners merged by name, lib left out} -body {
    set settings [::sab::char::read_config tests/cases/char_config.toml]
    dict get $settings corners tt
} -result {process tt hbt typ res typ cap typ vdd 2.5 temp 25}

test config-1.2 {every corner of the included limits} -body {
    dict keys [dict get [::sab::char::read_config tests/cases/char_config.toml] corners]
} -result {tt ss}

test config-1.3 {library defaults under a cell's own keys} -body {
    set settings [::sab::char::read_config tests/cases/char_config.toml]
    list [dict get $settings cells sab_cml_buf_x1 fixture] \
            [dict get $settings cells sab_bias_ref fixture]
} -result {{xbias sab_iref VB sab_vcc VEE sab_bias_ref} {}}

test config-1.4 {corner without a temperature} -body {
    ::sab::char::read_config tests/cases/char_config_no_temp.toml
} -returnCodes error -match glob -result {*corner tt: no temp*}

test config-1.5 {garbled TOML} -body {
    ::sab::char::read_config tests/cases/char_config_garbled.toml
} -returnCodes error -match glob -result {cannot read *}

test config-1.6 {unbalanced braces in a fixture} -body {
    ::sab::char::read_config tests/cases/char_config_braces.toml
} -returnCodes error -match glob -result {*unbalanced braces*}

test config-1.7 {missing configuration} -body {
    ::sab::char::read_config tests/cases/char_config_missing.toml
} -returnCodes error -match glob -result {cannot read *}

test config-1.8 {the project's own configuration has the three corners} -body {
    dict keys [dict get [::sab::char::read_config signoff/sab.toml] corners]
} -result {tt ss sf}

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

test config-2.1 {level below vdd} -body {
    ::sab::char::volts "vdd - 0.30" 2.375
} -match glob -result 2.07*

test config-2.2 {level at vdd} -body {
    ::sab::char::volts vdd 2.5
} -result 2.5

test config-2.3 {words that are no voltage} -body {
    ::sab::char::volts {[exit 3]} 2.5
} -returnCodes error -result {'[exit 3]' is no voltage}

test config-2.4 {pin levels low then high} -body {
    ::sab::char::pin_levels {levels {A {{vdd - 0.30} vdd}}} A 2.5
} -result {2.2 2.5}

test config-2.5 {pin levels high then low} -body {
    ::sab::char::pin_levels {levels {A {vdd {vdd - 0.30}}}} A 2.5
} -returnCodes error -result {levels of A are not low then high}

test config-2.6 {pin levels equal} -body {
    ::sab::char::pin_levels {levels {A {vdd vdd}}} A 2.5
} -returnCodes error -result {levels of A are not low then high}

test config-2.7 {pin without levels} -body {
    ::sab::char::pin_levels {levels {A {{vdd - 0.30} vdd}}} A_N 2.5
} -returnCodes error -result {the configuration gives no levels for A_N}

# ----------------------------------------------------------------------------
# Deck header and netlists
# ----------------------------------------------------------------------------

# The sections of ss, as signoff's own logic decks load them
test config-3.1 {model sections of ss} -body {
    set text [::sab::char::header $pdk_root ss \
            {process ss hbt wcs res wcs cap wcs vdd 2.375 temp 125}]
    lmap line [split [string trim $text] \n] {lrange $line 0 end}
} -result [list \
    [list .lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss] \
    [list .lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss] \
    [list .lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs] \
    [list .lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs] \
    [list .lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs] \
    [list .lib $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss] \
    [list .include $pdk_root/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib] \
    {.option seed=1} {.temp 125} {.param vdd=2.375}]

test config-3.2 {least-swing corner mixes slow HBT and low resistance} -body {
    set text [::sab::char::header $pdk_root sf \
            {process ss hbt wcs res bcs cap typ vdd 2.375 temp 125}]
    regexp -all -inline {(?:mos|res|cap|hbt|dio)_\w+} $text
} -result {mos_ss mos_ss res_bcs cap_typ hbt_wcs dio_ss}

test config-3.3 {kit that is not installed} -body {
    ::sab::char::header [file join $work nokit] tt \
            {process tt hbt typ res typ cap typ vdd 2.5 temp 25}
} -returnCodes error -match glob -result {model library *nokit* is missing}

test config-3.4 {ports from the subcircuit line} -setup {
    set path [file join $work cell.spice]
    set channel [open $path w]
    puts $channel "* cell\n.subckt other X Y\n.ends\n.SUBCKT sab_cml_buf_x1 A A_N\n+ Y Y_N VB VCC VEE\n.ends"
    close $channel
} -body {
    ::sab::char::subckt_ports $path sab_cml_buf_x1
} -result {A A_N Y Y_N VB VCC VEE}

test config-3.5 {netlist without the cell} -body {
    ::sab::char::subckt_ports [file join $work cell.spice] sab_cml_latch_x1
} -returnCodes error -match glob -result {*has no .subckt sab_cml_latch_x1}

test config-3.6 {missing netlist} -body {
    ::sab::char::subckt_ports [file join $work none.spice] sab_cml_buf_x1
} -returnCodes error -match glob -result {extracted netlist * is missing; run signoff extract}

test config-3.7 {the fixture's cell is included, others are not} -setup {
    foreach name {sab_cml_buf_x1 sab_bias_ref sab_bias_ref_x2} {
        close [open [file join $work $name.spice] w]
    }
} -body {
    set text [::sab::char::includes $work sab_cml_buf_x1 \
            "xbias sab_iref VB sab_vcc VEE sab_bias_ref\niref sab_vcc sab_iref 800u"]
    lmap line [split [string trim $text] \n] {file tail [lindex $line 1]}
} -result {sab_cml_buf_x1.spice sab_bias_ref.spice}

test config-3.8 {a fixture's cell with no extracted netlist fails} -body {
    file delete [file join $work sab_bias_ref.spice]
    ::sab::char::includes $work sab_cml_buf_x1 \
            "xbias sab_iref VB sab_vcc VEE sab_bias_ref\niref sab_vcc sab_iref 800u"
} -returnCodes error -match glob -result {extracted netlist *sab_bias_ref.spice is missing; run signoff extract}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $work
cleanupTests
