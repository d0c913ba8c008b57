# ============================================================================
# recipes.test    Argument limits of the cell recipes
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {template sizing grid} {
    source [file join $root src $part.tcl]
}
set template [::sab::template::read_file [file join $root tech template.tcl]]
foreach cell {sab_cml_buf_x1 sab_bias_ref sab_ef_x2 sab_cml_latch_x1} {
    source [file join $root cells $cell $cell.tcl]
}

# The recipes check every argument before they draw, so a call outside a
# range stops in plain tclsh with the range error and no Magic command runs.
proc limit_error {cell args} {
    if {[catch {$cell $::template {*}$args} message]} {
        return $message
    }
    return "no error"
}

# ----------------------------------------------------------------------------
# One step past each end of each range
# ----------------------------------------------------------------------------

set cases {
    sab_cml_buf_x1 tail_ua     779    1201
    sab_cml_buf_x1 nx          0      2
    sab_cml_buf_x1 swing_v     0.249  0.401
    sab_cml_buf_x1 width_um    0.799  1.201
    sab_cml_buf_x1 filter_width_um 0.999 1.501
    sab_cml_buf_x1 filter_min_ff   99.9  900.1
    sab_bias_ref   width_um    0.799  1.201
    sab_bias_ref   helper_ohm  399    1001
    sab_bias_ref   bleed_ohm   1499   2751
    sab_ef_x2      sink_ua     699    1001
    sab_ef_x2      load_ff     4.9    100.1
    sab_ef_x2      width_um    0.799  1.201
    sab_ef_x2      filter_min_ff 99.9 950.1
    sab_cml_latch_x1 tail_ua         779    1201
    sab_cml_latch_x1 nx              0      2
    sab_cml_latch_x1 swing_v         0.249  0.401
    sab_cml_latch_x1 width_um        0.799  1.201
    sab_cml_latch_x1 filter_width_um 0.999  1.501
    sab_cml_latch_x1 filter_min_ff   99.9   1000.1
    sab_cml_latch_x1 follower_min_ff 99.9   1000.1
    sab_cml_latch_x1 sink_ua         299    401
    sab_cml_latch_x1 sink_width_um   0.499  0.601
}

foreach {cell name low high} $cases {
    test recipes-$cell-$name-low "$cell rejects $name $low" -body {
        limit_error $cell $name $low
    } -match glob -result "$name $low is out of range*"

    test recipes-$cell-$name-high "$cell rejects $name $high" -body {
        limit_error $cell $name $high
    } -match glob -result "$name $high is out of range*"
}

# ----------------------------------------------------------------------------
# Follower sink against its load
# ----------------------------------------------------------------------------

# 800 uA slews 53.3 fF over the 300 mV swing in 20 ps.  A call that passes
# every check goes on to draw and stops at ::sab::rails::frame, which plain
# tclsh does not load.
test recipes-ef-load-over "a load that needs more than the sink is refused" -body {
    limit_error sab_ef_x2 sink_ua 800 load_ff 54
} -result "sink_ua 800 is below the 810 uA that 54 fF needs under a 20 ps edge"

test recipes-ef-load-under "a load just inside the sink passes the sizing" -body {
    limit_error sab_ef_x2 sink_ua 800 load_ff 53
} -result {invalid command name "::sab::rails::frame"}

test recipes-ef-sink-over "a larger sink carries the larger load" -body {
    limit_error sab_ef_x2 sink_ua 820 load_ff 54
} -result {invalid command name "::sab::rails::frame"}

test recipes-garbled "a value that is no number is refused" -body {
    limit_error sab_cml_buf_x1 tail_ua 0.8mA
} -result "tail_ua must be a number, got '0.8mA'"

test recipes-unknown "a misspelt argument is refused" -body {
    limit_error sab_cml_buf_x1 tial_ua 800
} -match glob -result "unknown argument tial_ua*"

test recipes-ref-ohm "the reference has no collector resistor to size" -body {
    limit_error sab_bias_ref ref_ohm 626
} -match glob -result "unknown argument ref_ohm*"

test recipes-odd "an argument without a value is refused" -body {
    limit_error sab_bias_ref bleed_ohm
} -match glob -result "arguments must be name value pairs*"

cleanupTests
