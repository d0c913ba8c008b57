# ============================================================================
# char_sim_shared.tcl    Liberty reads, decks and runs of second simulations
# ============================================================================

# The sourcing suite sets root, cell, lib_dir and corners first.

if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}

# PDK model libraries by kind
set model_libraries {
    hbt {cornerHBT.lib}
    res {cornerRES.lib}
    cap {cornerCAP.lib}
    mos {cornerMOSlv.lib cornerMOShv.lib}
    dio {cornerDIO.lib}
}
set osdi_models {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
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

# Finite plain numbers only
proc finite_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Subcircuit ports in any order
proc subckt_ports {path name expected} {
    set text [read_text $path "extracted netlist"]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            if {[lsort $ports] ne [lsort $expected]} {
                error "$path gives $name the ports $ports, expected $expected"
            }
            return $ports
        }
    }
    error "$path has no .subckt $name"
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

source [file join $root char liberty_tables.tcl]

# Reads are cached by path and time stamp because each one starts Python.
set liberty_reads [dict create]

# Liberty cell with SI units
proc read_liberty {path {name ""}} {
    if {$name eq ""} {
        set name $::cell
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "Liberty file $path is missing"
    }
    set key [list $path [file mtime $path] [file size $path]]
    if {![dict exists $::liberty_reads $key]} {
        dict set ::liberty_reads $key [::sab::liberty::tables $path]
    }
    set tables [dict get $::liberty_reads $key]
    if {![dict exists $tables cells $name]} {
        error "$path holds no cell $name"
    }

    set liberty [dict create cell [dict get $tables cells $name] where $path]
    foreach kind {time capacitance power} {
        if {![dict exists $tables units $kind]} {
            error "$path gives no $kind unit"
        }
        lassign [dict get $tables units $kind] multiplier exponent
        dict set liberty $kind [expr {$multiplier * 10.0 ** $exponent}]
    }
    return $liberty
}

# Scaled Liberty number
proc liberty_number {attributes name where scale} {
    if {![dict exists $attributes $name]} {
        error "$where has no single $name"
    }
    set value [dict get $attributes $name]
    if {![finite_number $value]} {
        error "$name of $where is no number: '$value'"
    }
    expr {$value * $scale}
}

# Pin capacitance in farads
proc pin_capacitance {liberty pin name} {
    set where "pin $pin of [dict get $liberty where]"
    if {![dict exists $liberty cell pins $pin]} {
        error "$where is missing"
    }
    liberty_number [dict get $liberty cell pins $pin] $name $where \
            [dict get $liberty capacitance]
}

proc max_capacitance {liberty pin} {
    pin_capacitance $liberty $pin max_capacitance
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc corner_setting {corner name} {
    global corners
    if {![dict exists $corners $corner]} {
        error "no corner $corner"
    }
    dict get $corners $corner $name
}

proc lib_path {corner} {
    file join $::lib_dir sab_$corner.lib
}

# Corner models, temperature, supply
proc model_head {corner title} {
    global pdk_root model_libraries
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set vdd [corner_setting $corner vdd]

    set text "* $title\n"
    foreach section [corner_setting $corner sections] {
        set kind [lindex [split $section _] 0]
        foreach library [dict get $model_libraries $kind] {
            set path [file join $models $library]
            if {![file readable $path]} {
                error "model library $path is missing"
            }
            append text ".lib $path $section\n"
        }
    }
    append text ".option seed=1\n"
    append text ".temp [corner_setting $corner temp]\n"
    append text ".param vdd=$vdd\n"
    return $text
}

# OSDI models before the deck
proc spiceinit_text {} {
    global pdk_root osdi_models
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
# Runs
# ----------------------------------------------------------------------------

# Overlapping background runs
proc start_run {deck {simulator ngspice}} {
    if {[auto_execok $simulator] eq ""} {
        error "$simulator is not on the PATH"
    }
    close [file tempfile folder sab_char_sim]
    file delete $folder
    file mkdir $folder
    try {
        write_text [file join $folder run.sp] $deck
        write_text [file join $folder .spiceinit] [spiceinit_text]
        set here [pwd]
        cd $folder
        try {
            set channel [open |[list env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder \
                    $simulator -b run.sp 2>@1] r]
        } finally {
            cd $here
        }
    } on error {message options} {
        file delete -force $folder
        return -options $options $message
    }
    return [list $folder $channel]
}

# The output is also searched for errors because ngspice leaves batch mode
# with status 0 after most of them.
proc finish_run {run} {
    lassign $run folder channel
    try {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            error "ngspice failed: [string trim [lindex [split $message \n] 0]]"
        }
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|failed!} $line]} {
                error "ngspice: [string trim $line]"
            }
        }
        return $output
    } finally {
        file delete -force $folder
    }
}

# Printed figures, each once
proc measured {output names} {
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $output]
        if {[llength $found] != 2} {
            error "ngspice printed no single $name"
        }
        set value [lindex $found 1]
        if {![finite_number $value]} {
            error "ngspice printed $name as '$value', which is no number"
        }
        dict set values $name $value
    }
    return $values
}
