# ============================================================================
# supply_sim.test    Supply figures against ngspice measures at tt
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root check supply_deviation.tcl]
set bench  [file join $root bench sab_cml_buf_x1.sp]
set cells  [list \
    [file join $root cells sab_cml_buf_x1 sab_cml_buf_x1.spice] \
    [file join $root cells sab_bias_ref sab_bias_ref.spice] \
]
unset -nocomplain env(SIGNOFF_DIR) env(SPICE_USERINIT_DIR)

# ----------------------------------------------------------------------------
# Kit and window
# ----------------------------------------------------------------------------

if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}

# Model sections of the tt corner, as signoff loads them
set sections {
    cornerMOSlv.lib  mos_tt
    cornerMOShv.lib  mos_tt
    cornerRES.lib    res_typ
    cornerCAP.lib    cap_typ
    cornerHBT.lib    hbt_typ
    cornerDIO.lib    dio_tt
}
set osdi_models {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}

# The fourth period of the 1 GHz drive, settled as in the bench
set period 1e-9
set start  3e-9
set stop   4e-9

# Agreement asked of the two tools, relative. Both read the same time
# points, so only the edge interpolation and the printed digits differ,
# while a factor of 2 or a slip of units is far outside it.
set tolerance 0.01

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Elements and parameters of the bench, without its title, analysis and
# control block. A bench laid out otherwise stops the test, so that a
# changed bench is never simulated half read.
proc bench_circuit {path} {
    set lines [lrange [split [read_text $path] \n] 1 end]
    set circuit  {}
    set inside   0
    set controls 0
    set analyses 0
    foreach line $lines {
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        switch -- $word {
            .control {
                set inside 1
                incr controls
                continue
            }
            .endc {
                set inside 0
                continue
            }
            .tran {
                incr analyses
                continue
            }
            .end {
                break
            }
        }
        if {!$inside} {
            lappend circuit $line
        }
    }
    if {$controls != 1 || $analyses != 1 || $inside} {
        error "$path: expected one .tran line and one closed .control block"
    }
    return [join $circuit \n]
}

proc deck_text {pdk_root} {
    global sections cells bench start stop
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]

    set text "sab_cml_buf_x1 supply current, one settled period at tt\n"
    foreach {library section} $sections {
        set path [file join $models $library]
        if {![file readable $path]} {
            error "model library $path is missing"
        }
        append text ".lib $path $section\n"
    }
    append text ".option seed=1\n.temp 25\n.param vdd=2.5\n"
    foreach path $cells {
        if {![file readable $path]} {
            error "cell netlist $path is missing"
        }
        append text ".include $path\n"
    }
    append text [bench_circuit $bench] \n

    append text [string map [list @start $start @stop $stop] {
.tran 0.5p @stop 0 1p

.control
set num_threads=1
run
meas tran idd_max MAX i(VM) from=@start to=@stop
meas tran idd_min MIN i(VM) from=@start to=@stop
meas tran idd_avg AVG i(VM) from=@start to=@stop
let meas_pp_ua  = (idd_max - idd_min) * 1e6
let meas_pp_pct = (idd_max - idd_min) / abs(idd_avg) * 100
print meas_pp_ua meas_pp_pct
unset wr_vecnames
wrdata idd.txt i(VM)
.endc

.end
}]
    return $text
}

# The kit's OSDI models are loaded before the deck is read, as in the
# .spiceinit that signoff writes into its run folder
proc spiceinit_text {pdk_root} {
    global osdi_models
    set folder [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach name $osdi_models {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "OSDI model $path is missing"
        }
        append text "osdi $path\n"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Runs the deck in a folder of its own and returns the figures of both
# tools as a dictionary. Every missing part raises an error.
proc simulate {pdk_root simulator} {
    global script period start

    if {[auto_execok $simulator] eq ""} {
        error "$simulator is not on the PATH"
    }
    close [file tempfile folder sab_supply_sim]
    file delete $folder
    file mkdir $folder
    try {
        write_text [file join $folder run.sp] [deck_text $pdk_root]
        write_text [file join $folder .spiceinit] [spiceinit_text $pdk_root]

        set here [pwd]
        cd $folder
        try {
            exec $simulator -b run.sp >& run.log
        } finally {
            cd $here
        }

        set figures [dict create]
        set log [read_text [file join $folder run.log]]
        foreach name {meas_pp_ua meas_pp_pct} {
            if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]
                    || ![string is double -strict $value]} {
                error "ngspice printed no $name"
            }
            dict set figures $name $value
        }

        set output [exec [info nameofexecutable] $script \
                [file join $folder idd.txt] --period $period \
                --settle $start --periods 1]
        foreach name {idd_pp_pct idd_pp_ua} {
            if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
                error "supply_deviation printed no $name"
            }
            dict set figures $name $value
        }
        return $figures
    } finally {
        file delete -force $folder
    }
}

# A peak to peak of zero means that the bench stopped toggling, and two
# zeros must not agree
proc agrees {expected actual} {
    expr {$expected > 0 && abs($actual - $expected) <= $::tolerance * $expected}
}

# ----------------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------------

test supply_sim-1.1 {ngspice is on the PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test supply_sim-1.2 {kit models and OSDI files are present} -body {
    deck_text $pdk_root
    spiceinit_text $pdk_root
    return present
} -result present

test supply_sim-1.3 {a missing kit stops the run} -body {
    simulate [file join $root no_kit_here] ngspice
} -returnCodes error -match glob -result {model library * is missing}

test supply_sim-1.4 {a missing simulator stops the run} -body {
    simulate $pdk_root [file join $root no_simulator_here]
} -returnCodes error -match glob -result {* is not on the PATH}

test supply_sim-1.5 {a bench without its control block stops the run} -body {
    close [file tempfile broken sab_bench]
    write_text $broken "title\nVM a b 0\n.tran 1p 1n\n.end\n"
    try {
        bench_circuit $broken
    } finally {
        file delete $broken
    }
} -returnCodes error -match glob -result {*expected one .tran line*}

# ----------------------------------------------------------------------------
# One settled period, both tools
# ----------------------------------------------------------------------------

set outcome [catch {simulate $pdk_root ngspice} figures]

test supply_sim-2.1 {simulation and both measurements complete} -body {
    if {$outcome} {
        return $figures
    }
    return done
} -result done

test supply_sim-2.2 {idd_pp_ua agrees with the ngspice measure} -body {
    if {$outcome} {
        return $figures
    }
    set ngspice [dict get $figures meas_pp_ua]
    set tcl     [dict get $figures idd_pp_ua]
    if {[agrees $ngspice $tcl]} {
        return agrees
    }
    return "ngspice $ngspice uA, supply_deviation $tcl uA"
} -result agrees

test supply_sim-2.3 {idd_pp_pct agrees with the ngspice measure} -body {
    if {$outcome} {
        return $figures
    }
    set ngspice [dict get $figures meas_pp_pct]
    set tcl     [dict get $figures idd_pp_pct]
    if {[agrees $ngspice $tcl]} {
        return agrees
    }
    return "ngspice $ngspice %, supply_deviation $tcl %"
} -result agrees

# Figures of this run, for the log
if {!$outcome} {
    puts [format "supply_sim: ngspice %.4f uA %.4f %%, supply_deviation\
            %s uA %s %%" [dict get $figures meas_pp_ua] \
            [dict get $figures meas_pp_pct] [dict get $figures idd_pp_ua] \
            [dict get $figures idd_pp_pct]]
}

cleanupTests
