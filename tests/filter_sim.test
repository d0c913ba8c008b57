# ============================================================================
# filter_sim.test    Filter rsil and cmim formulas against ngspice
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src sizing.tcl]

if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}

# ----------------------------------------------------------------------------
# Deck, run and measured values
# ----------------------------------------------------------------------------

proc kit_files {pdk_root} {
    set ngspice_dir [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
    set files [dict create \
            resistors  [file join $ngspice_dir models cornerRES.lib] \
            capacitors [file join $ngspice_dir models cornerCAP.lib] \
            r3_cmc     [file join $ngspice_dir osdi r3_cmc.osdi]]
    dict for {name path} $files {
        if {![file isfile $path]} {
            error "kit file missing: $path"
        }
    }
    return $files
}

# One wide rsil, one short narrow rsil whose ends dominate, and one cmim.
# r3_cmc is loaded with pre_osdi so that no .spiceinit is needed.
proc write_deck {folder files} {
    set path [file join $folder filter.sp]
    set channel [open $path w]
    puts $channel [string map [list \
            @resistors@  [dict get $files resistors] \
            @capacitors@ [dict get $files capacitors] \
            @r3_cmc@     [dict get $files r3_cmc]] {* filter rsil and cmim at res_wcs, cap_bcs and 125 C
.lib @resistors@ res_wcs
.lib @capacitors@ cap_bcs
.temp 125
.option seed=1

VWIDE  wide  0 dc 1
XWIDE  wide  0 0 rsil w=1.0e-6 l=6.0e-6
VSHORT short 0 dc 1
XSHORT short 0 0 rsil w=0.5e-6 l=0.5e-6
VCAP   top   0 dc 0 ac 1
XCAP   top   0 cap_cmim w=22e-6 l=22e-6

.control
pre_osdi @r3_cmc@
set num_threads=1
op
let wide_ohm = 1 / (-i(VWIDE))
let short_ohm = 1 / (-i(VSHORT))
print wide_ohm short_ohm
ac lin 1 1e9 1e9
let cmim_ff = mag(i(VCAP)) / (2 * pi * 1e9) * 1e15
print cmim_ff
.endc
.end}]
    close $channel
    return $path
}

proc run_ngspice {program deck} {
    if {[auto_execok $program] eq ""} {
        error "$program not found"
    }
    if {[catch {exec $program -b $deck 2>@1} output]} {
        set lines [split $output \n]
        set first [lsearch -inline -nocase $lines *error*]
        if {$first eq ""} {
            set first [lindex $lines end]
        }
        error "$program failed on $deck: [string trim $first]"
    }
    return $output
}

# Each name must appear once as "name = number" with a positive, finite value
proc measured {output names} {
    set values [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
        if {[llength $lines] != 2} {
            error "no single value of $name in the ngspice output"
        }
        set value [lindex $lines 1]
        if {![string is double -strict $value]
                || !($value > 0 && $value < 1e30)} {
            error "value of $name is not a positive number: '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# Empty when measured is within the share tolerance of expected
proc disagreement {measured expected tolerance} {
    set off [expr {($measured - $expected) / $expected}]
    if {abs($off) <= $tolerance} {
        return {}
    }
    return [format "%.4g against %.4g, %.2f %% off" $measured $expected \
            [expr {$off * 100}]]
}

close [file tempfile work sab_filter_sim]
file delete $work
file mkdir $work

set simulated [catch {
    set deck [write_deck $work [kit_files $pdk_root]]
    measured [run_ngspice ngspice $deck] {wide_ohm short_ohm cmim_ff}
} values]

proc figure {name} {
    if {$::simulated} {
        error "simulation did not run: $::values"
    }
    return [dict get $::values $name]
}

# ----------------------------------------------------------------------------
# Formulas against the simulation, within 1 %
# ----------------------------------------------------------------------------

test filter-1.1 {rsil w 1.0 l 6.0 at res_wcs and 125 C} -body {
    disagreement [figure wide_ohm] [::sab::sizing::rsil_ohm 1.0 6.0 wcs 125] 0.01
} -result {}

test filter-1.2 {rsil w 0.5 l 0.5, ends dominating, at res_wcs and 125 C} -body {
    disagreement [figure short_ohm] [::sab::sizing::rsil_ohm 0.5 0.5 wcs 125] 0.01
} -result {}

test filter-1.3 {cmim 22 by 22 at cap_bcs} -body {
    disagreement [figure cmim_ff] [::sab::sizing::cmim_ff 22 22 bcs] 0.01
} -result {}

test filter-1.4 {the rsil corner and temperature are told apart} -body {
    list [disagreement [figure wide_ohm] [::sab::sizing::rsil_ohm 1.0 6.0 typ 125] 0.01] \
            [disagreement [figure wide_ohm] [::sab::sizing::rsil_ohm 1.0 6.0 wcs 25] 0.01]
} -match glob -result {{*off} {*off}}

test filter-1.5 {the cmim corner is told apart} -body {
    disagreement [figure cmim_ff] [::sab::sizing::cmim_ff 22 22 typ] 0.01
} -match glob -result {*off}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test filter-2.1 {a missing simulator fails} -body {
    run_ngspice sab_no_such_ngspice [file join $work filter.sp]
} -returnCodes error -result {sab_no_such_ngspice not found}

test filter-2.2 {missing kit models fail} -body {
    kit_files [file join $work no_pdk]
} -returnCodes error -match glob -result {kit file missing: *cornerRES.lib}

test filter-2.3 {output without the value fails} -body {
    measured "wide_ohm = 7.309884e+01\n" {wide_ohm cmim_ff}
} -returnCodes error -result {no single value of cmim_ff in the ngspice output}

test filter-2.4 {a garbled value fails} -body {
    measured "wide_ohm = 7.30e+0x\n" {wide_ohm}
} -returnCodes error -result {value of wide_ohm is not a positive number: '7.30e+0x'}

test filter-2.5 {a NaN value fails} -body {
    measured "wide_ohm = nan\n" {wide_ohm}
} -returnCodes error -result {value of wide_ohm is not a positive number: 'nan'}

test filter-2.6 {a value printed twice fails} -body {
    measured "wide_ohm = 73.1\nwide_ohm = 49.9\n" {wide_ohm}
} -returnCodes error -result {no single value of wide_ohm in the ngspice output}

test filter-2.7 {a deck that ngspice refuses fails} -body {
    set broken [file join $work broken.sp]
    set channel [open $broken w]
    puts $channel "* broken\n.lib [file join $work missing.lib] res_wcs\n.end"
    close $channel
    measured [run_ngspice ngspice $broken] {wide_ohm}
} -returnCodes error -match glob -result {ngspice failed on *broken.sp: *missing.lib*}

test filter-2.8 {a deck that runs without printing the value fails} -body {
    set silent [file join $work silent.sp]
    set channel [open $silent w]
    puts $channel "* silent\nV1 a 0 dc 1\nR1 a 0 50\n.control\nop\n.endc\n.end"
    close $channel
    measured [run_ngspice ngspice $silent] {wide_ohm}
} -returnCodes error -result {no single value of wide_ohm in the ngspice output}

# 1.1 % off fails from above and below, 0.9 % passes
test filter-2.9 {tolerance just past 1 % in both directions} -body {
    list [disagreement 101.1 100 0.01] [disagreement 98.9 100 0.01] \
            [disagreement 100.9 100 0.01] [disagreement 99.1 100 0.01]
} -result {{101.1 against 100, 1.10 % off} {98.9 against 100, -1.10 % off} {} {}}

file delete -force $work
cleanupTests
