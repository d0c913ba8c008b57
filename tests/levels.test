# ============================================================================
# levels.test    Level check on small SPICE and Verilog netlists
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root check levels.py]
set cases   [file join $root tests cases]
set library [file join $cases levels_library]
set env(PYTHONDONTWRITEBYTECODE) 1

# The interpreter by its own path, so that a test can run it with a PATH
# that lacks a tool
set python [exec python3 -c "import sys; print(sys.executable)"]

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
# tests/cases unless another is given, Verilog cases the default cells folder.
proc run_levels {name args} {
    set netlist [file join $::cases $name]
    if {[file extension $name] ne ".v" && "--library" ni $args} {
        lappend args --library $::library
    }
    set code 0
    if {[catch {exec $::python $::script $netlist {*}$args 2>@1} output \
            options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list crash [list $output]]
        }
        set code [lindex $status 2]
    }
    return [list $code [report_lines $output]]
}

# Exit code and the verdict word of the last line. A crashed check also
# exits 2 with FAIL, so it is told apart here.
proc verdict {name args} {
    lassign [run_levels $name {*}$args] code lines
    set last [lindex $lines end]
    if {![string match "levels: *" $last]} {
        return [list $code "no verdict: $last"]
    }
    if {[string match "levels: FAIL internal error:*" $last]} {
        return [list $code "crash: $last"]
    }
    return [list $code [lindex $last 1]]
}

# Exit code and whether the last line matches the pattern
proc refusal {name pattern args} {
    lassign [run_levels $name {*}$args] code lines
    return [list $code [string match $pattern [lindex $lines end]]]
}

# Library folder under tests/cases
proc library {name} {
    return [list --library [file join $::cases $name]]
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
    title-device        levels_title_device.sp      {0 pass}
    foreign-block       levels_foreign.v            {0 pass}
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

test levels-title-counts "a title that reads as a device places nothing" -body {
    lindex [run_levels levels_title_device.sp] 1 end
} -result {levels: pass (2 instances, 9 nets)}

# ----------------------------------------------------------------------------
# Refusals and their reasons
# ----------------------------------------------------------------------------

set refusal_cases {
    reader-refuses      levels_count.sp           {}
        "levels: FAIL *levels_count.sp:5: Pin count mismatch*"
    reader-warns        levels_parameter.sp       {}
        "levels: FAIL *levels_parameter.sp:5: unparsed line, Not a known parameter*"
    unknown-cell        levels_unknown_cell.sp    {}
        "levels: FAIL sab_nand_x1 has no port model in *"
    unknown-verilog     levels_unknown_cell.v     {}
        "levels: FAIL sab_nand_x1 has no port model in *"
    include-hyphen      levels_include_hyphen.sp  {}
        "levels: FAIL *levels_include_hyphen.sp:5: .include is not read*"
    own-copy            levels_own_copy.sp        {}
        "levels: FAIL *levels_own_copy.sp:5: sab_ef_x2 is a library cell*"
    own-copy-verilog    levels_own_copy.v         {}
        "levels: FAIL *levels_own_copy.v: sab_ef_x2 is a library cell*"
    extra-pin           levels_extra_pin.v        {}
        "levels: FAIL yosys: *cell `buf1' does not have a port named 'VCC'*"
    missing-pin         levels_count.v            {}
        "levels: FAIL *levels_count.v:10: buf1 connects A A_N Y Y_N, but*"
    model-without-vb    levels_vb.v               levels_library_no_vb
        "levels: FAIL ports of sab_cml_buf_x1 disagree:*"
    spice-without-vb    levels_ef_into_buf.sp     levels_library_no_vb
        "levels: FAIL ports of sab_cml_buf_x1 disagree:*"
    no-model            levels_ef_into_buf.v      levels_library_gaps
        "levels: FAIL sab_ef_x2 has no port model in *levels_library_gaps"
    no-model-spice      levels_ef_into_buf.sp     levels_library_gaps
        "levels: FAIL sab_ef_x2 has no port model in *levels_library_gaps"
    no-subckt           levels_title.sp           levels_library_gaps
        "levels: FAIL *XBUF connects 1 2 3 4 5 6 7, but sab_cml_buf_x1 *"
}

foreach {name netlist folder pattern} $refusal_cases {
    set arguments {}
    if {$folder ne ""} {
        set arguments [library $folder]
    }
    test levels-refuse-$name "reason for refusing $netlist" -body {
        refusal $netlist $pattern {*}$arguments
    } -result {2 1}
}

# Runs the check with a PATH of one empty folder, so that yosys is missing
proc without_tools {name} {
    set saved $::env(PATH)
    close [file tempfile empty levels_path]
    file delete $empty
    file mkdir $empty
    set ::env(PATH) $empty
    try {
        refusal $name "levels: FAIL yosys is not on PATH*"
    } finally {
        set ::env(PATH) $saved
        file delete $empty
    }
}

test levels-no-yosys "Verilog without yosys on PATH" -body {
    without_tools levels_clean.v
} -result {2 1}

test levels-no-yosys-spice "SPICE without yosys for the cell models" -body {
    without_tools levels_clean.sp
} -result {2 1}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

cleanupTests
