# ============================================================================
# levels.test    Level check on small SPICE and Verilog netlists
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root check levels.tcl]
set cases   [file join $root tests cases]
set library [file join $cases levels_library]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Output lines without the note that exec adds on a non-zero exit
proc report_lines {output} {
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# Exit code and all output lines. SPICE cases read the fixed library under
# tests/cases, Verilog cases the default cells folder.
proc run_levels {name args} {
    set netlist [file join $::cases $name]
    if {[file extension $name] ne ".v"} {
        lappend args --library $::library
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $netlist {*}$args \
            2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list crash [list $output]]
        }
        set code [lindex $status 2]
    }
    return [list $code [report_lines $output]]
}

# Exit code and the verdict word of the last line
proc verdict {name args} {
    lassign [run_levels $name {*}$args] code lines
    set last [lindex $lines end]
    if {![string match "levels: *" $last]} {
        return [list $code "no verdict: $last"]
    }
    return [list $code [lindex $last 1]]
}

proc findings {name} {
    lsearch -all -inline [lindex [run_levels $name] 1] "L2 into L1: *"
}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

set verdict_cases {
    clean               levels_clean.sp             {0 pass}
    clean-verilog       levels_clean.v              {0 pass}
    into-buffer         levels_ef_into_buf.sp       {1 FAIL}
    into-buffer-verilog levels_ef_into_buf.v        {1 FAIL}
    assign              levels_assign.v             {1 FAIL}
    subckt-port         levels_subckt_port.sp       {1 FAIL}
    other-leg           levels_other_leg.sp         {1 FAIL}
    vb                  levels_vb.v                 {1 FAIL}
    follower-chain      levels_follower_chain.v     {1 FAIL}
    missing             levels_missing.sp           {2 FAIL}
    empty               levels_empty.sp             {2 FAIL}
    garbled             levels_garbled.sp           {2 FAIL}
    garbled-verilog     levels_garbled.v            {2 FAIL}
    unknown-cell        levels_unknown_cell.sp      {2 FAIL}
    count               levels_count.sp             {2 FAIL}
    count-verilog       levels_count.v              {2 FAIL}
    file-type           levels_type.txt             {2 FAIL}
    no-instance         levels_no_instance.sp       {2 FAIL}
    defined-twice       levels_twice.v              {2 FAIL}
    recursive           levels_recursive.sp         {2 FAIL}
    include             levels_include.sp           {2 FAIL}
    series-resistor     levels_series_resistor.sp   {1 FAIL}
    title-line          levels_title.sp             {0 pass}
}

foreach {name netlist expected} $verdict_cases {
    test levels-$name "level check on $netlist" -body {
        verdict $netlist
    } -result $expected
}

# ----------------------------------------------------------------------------
# Findings and counts
# ----------------------------------------------------------------------------

test levels-pass-counts "instances and nets of the clean netlist" -body {
    lindex [run_levels levels_clean.sp] 1 end
} -result {levels: pass (4 instances, 11 nets)}

test levels-both-legs "one line for each leg into the buffer" -body {
    lassign [run_levels levels_ef_into_buf.sp] code lines
    list [llength [findings levels_ef_into_buf.sp]] [lindex $lines end]
} -result {2 {levels: FAIL (2 findings)}}

test levels-hierarchy-named "driver path, net and receiver through a port" -body {
    findings levels_subckt_port.sp
} -result {{L2 into L1: XDRIVE/XEF.Y (sab_ef_x2) on net mid reaches XBUF.A (sab_cml_buf_x1)}}

test levels-assign-named "net named after the assign" -body {
    findings levels_assign.v
} -result {{L2 into L1: ef.Y (sab_ef_x2) on net data reaches buf1.A (sab_cml_buf_x1)}}

test levels-other-leg-named "Y_N into A_N" -body {
    findings levels_other_leg.sp
} -result {{L2 into L1: XEF.Y_N (sab_ef_x2) on net l2_n reaches XBUF.A_N (sab_cml_buf_x1)}}

test levels-vb-named "follower output into VB" -body {
    findings levels_vb.v
} -result {{L2 into L1: ef.Y (sab_ef_x2) on net l2 reaches buf1.VB (sab_cml_buf_x1)}}

test levels-garbled-line "an unparsed line is named by its number" -body {
    string match "levels: FAIL *levels_garbled.sp:6: unparsed line*" \
            [lindex [run_levels levels_garbled.sp] 1 end]
} -result 1

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

cleanupTests
