# ============================================================================
# checks.test    Template and ring checks on synthetic cells
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set env(PYTHONDONTWRITEBYTECODE) 1

# ----------------------------------------------------------------------------
# Work folder and layouts
# ----------------------------------------------------------------------------

close [file tempfile work sab_checks]
file delete $work
file mkdir $work
exec python3 [file join $root tests cases make_layouts.py] $work

proc gds {name} {
    return [file join $::work $name.gds]
}

# Exit code, verdict word and, on exit 2, the reason after "input:".  A
# crashed check also exits 2, and only the reason tells it from a refusal.
proc run_check {check args} {
    set script [file join $::root check $check.py]
    set code 0
    if {[catch {exec python3 $script {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        set code [lindex $status 2]
    }
    set lines [report_lines $output]
    set result [list $code [lindex [lindex $lines end] 1]]
    if {$code == 2} {
        set reason [lsearch -inline $lines "input: *"]
        lappend result [string range $reason [string length "input: "] end]
    }
    return $result
}

# Report lines without notes
proc report_lines {output} {
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [lsearch -all -inline -not $lines "note: *"]
}

proc run_output {check args} {
    set script [file join $::root check $check.py]
    catch {exec python3 $script {*}$args 2>@1} output
    return [report_lines $output]
}

# Template copy with one value replaced
proc template_with {name value} {
    set channel [open [file join $::root tech template.tcl]]
    set text [read $channel]
    close $channel
    set pattern "(variable\\s+$name\\s+)\\S+"
    if {![regsub -line $pattern $text "\\1$value" text]} {
        error "no $name in the template"
    }
    set path [file join $::work template_$name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Template check
# ----------------------------------------------------------------------------

set template_cases {
    logic_clean          logic  {0 PASS}
    fill_1_clean         fill   {0 PASS}
    fill_4_clean         fill   {0 PASS}
    ptap_narrow          logic  {1 FAIL}
    psd_flush            logic  {1 FAIL}
    psd_wider            logic  {1 FAIL}
    ptap_wide            logic  {1 FAIL}
    ntap_narrow          logic  {1 FAIL}
    vee_moved            logic  {1 FAIL}
    vcc_moved            logic  {1 FAIL}
    vcc_moved_down       logic  {1 FAIL}
    vb_moved             logic  {1 FAIL}
    ptap_gap             logic  {1 FAIL}
    ntap_gap             logic  {1 FAIL}
    ptap_two_pieces      logic  {1 FAIL}
    ntap_two_pieces      logic  {1 FAIL}
    cont_under_vcc       logic  {1 FAIL}
    cont_side_gap        logic  {0 PASS}
    cont_near_vcc        logic  {1 FAIL}
    cont_near_vcc_top    logic  {1 FAIL}
    outline_wide         logic  {1 FAIL}
    outline_low          logic  {1 FAIL}
    metal2_outside       logic  {1 FAIL}
    fill_nwell           fill   {1 FAIL}
    fill_cont_under_vcc  fill   {1 FAIL}
    no_outline           logic  {2 FAIL {layer prBoundary (189/4) missing in no_outline}}
    garbled              logic  {2 FAIL {cannot read */garbled.gds: *}}
    text                 logic  {2 FAIL {not a GDS file: */text.gds}}
    missing              logic  {2 FAIL {no such file: */missing.gds}}
}

foreach {name kind expected} $template_cases {
    test template-$name "template check on $name" -body {
        run_check template [gds $name] --kind $kind
    } -match glob -result $expected
}

test template-no-such-cell "template check on a cell that does not exist" -body {
    run_check template [gds logic_clean] --cell nosuch
} -match glob -result {2 FAIL {no cell nosuch in */logic_clean.gds}}

test template-two-tops "template check without --cell on two top cells" -body {
    run_check template [gds two_tops]
} -match glob -result {2 FAIL {*/two_tops.gds has top cells *, give --cell}}

test template-named-cell "template check on a named top cell" -body {
    list [run_check template [gds two_tops] --cell first] \
         [run_check template [gds two_tops] --cell second --kind fill]
} -result {{0 PASS} {0 PASS}}

test template-ring-wider "clean cell against a template ring 5 nm narrower" -body {
    run_check template [gds logic_clean] --template [template_with ptap_width 0.995]
} -result {1 FAIL}

test template-ring-narrower "clean cell against a template ring 5 nm wider" -body {
    run_check template [gds logic_clean] --template [template_with ptap_width 1.005]
} -result {1 FAIL}

test template-vb-offset "clean cell against a VB centre one step higher" -body {
    run_check template [gds logic_clean] --template [template_with vb_center 13.235]
} -result {1 FAIL}

test template-garbled-template "template value that is not a number" -body {
    run_check template [gds logic_clean] --template [template_with ntap_width 1.0x]
} -match glob -result {2 FAIL {template unreadable: template: ntap_width in */template_ntap_width.tcl is not a number: '1.0x'}}

test template-missing-template "template file that does not exist" -body {
    run_check template [gds logic_clean] --template [file join $work nokit.tcl]
} -match glob -result {2 FAIL {template unreadable: template: cannot read */nokit.tcl}}

test template-finding-count "one line for each finding before the verdict" -body {
    set lines [run_output template [gds ptap_two_pieces]]
    if {![regexp {\((\d+) findings\)} [lindex $lines end] -> count]} {
        return [lindex $lines end]
    }
    expr {$count == [llength $lines] - 1 && $count > 0}
} -result 1

test template-short-named "Cont under the VCC rail is named as a short" -body {
    set lines [run_output template [gds cont_under_vcc]]
    llength [lsearch -all $lines "*shorts VCC to VEE*"]
} -result 1

# ----------------------------------------------------------------------------
# Ring check
# ----------------------------------------------------------------------------

set ring_cases {
    logic_clean          {0 PASS}
    fill_1_clean         {0 PASS}
    fill_4_clean         {0 PASS}
    ptap_gap             {1 FAIL}
    ntap_gap             {1 FAIL}
    ptap_two_pieces      {1 FAIL}
    ntap_two_pieces      {1 FAIL}
    device_on_ring       {1 FAIL}
    fill_device          {1 FAIL}
    no_outline           {2 FAIL {layer prBoundary (189/4) missing in no_outline}}
    garbled              {2 FAIL {cannot read */garbled.gds: *}}
    text                 {2 FAIL {not a GDS file: */text.gds}}
    missing              {2 FAIL {no such file: */missing.gds}}
}

foreach {name expected} $ring_cases {
    test rings-$name "ring check on $name" -body {
        run_check rings [gds $name]
    } -match glob -result $expected
}

test rings-no-such-cell "ring check on a cell that does not exist" -body {
    run_check rings [gds logic_clean] --cell nosuch
} -match glob -result {2 FAIL {no cell nosuch in */logic_clean.gds}}

test rings-two-tops "ring check without --cell on two top cells" -body {
    run_check rings [gds two_tops]
} -match glob -result {2 FAIL {*/two_tops.gds has top cells *, give --cell}}

test rings-named-cell "ring check on a named top cell" -body {
    run_check rings [gds two_tops] --cell first
} -result {0 PASS}

test rings-finding-count "one line for each finding before the verdict" -body {
    set lines [run_output rings [gds ptap_two_pieces]]
    if {![regexp {\((\d+) findings\)} [lindex $lines end] -> count]} {
        return [lindex $lines end]
    }
    expr {$count == [llength $lines] - 1 && $count > 0}
} -result 1

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $work
cleanupTests
