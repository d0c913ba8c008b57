# ============================================================================
# pool.tcl    Runs ngspice decks on a fixed number of workers
# ============================================================================

namespace eval ::sab::char {
    variable workers   1
    variable simulator ngspice
    variable timer     /usr/bin/time
    variable costs     [dict create]
    variable char_dir  [file dirname [file normalize [info script]]]
}

# Writes a deck, its .spiceinit and the keys of the results it must give
# into a fresh folder
proc ::sab::char::write_deck {folder deck init} {
    lassign $deck text keys
    file delete -force $folder
    file mkdir $folder
    foreach {name content} [list run.sp $text .spiceinit $init] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $content
        close $channel
    }
    set channel [open [file join $folder expected.txt] w]
    foreach {key count} $keys {
        puts $channel "$key $count"
    }
    close $channel
    return $folder
}

# Runs every deck, each in its own folder, with at most $workers at once.
# A worker runs ngspice and then reads its results into results.tcl, each
# step under GNU time.  Any failed run or reading stops the
# characterisation.
proc ::sab::char::run_decks {folders} {
    variable workers
    variable simulator
    variable timer
    variable pool_state

    foreach tool [list $simulator $timer tclsh] {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set pool_state(queue) $folders
    set pool_state(running) 0
    set pool_state(failures) {}
    set pool_state(done) 0

    while {[llength $pool_state(queue)] > 0 || $pool_state(running) > 0} {
        while {$pool_state(running) < $workers && [llength $pool_state(queue)] > 0} {
            set pool_state(queue) [lassign $pool_state(queue) folder]
            start_deck $folder
        }
        vwait ::sab::char::pool_state(done)
    }
    if {[llength $pool_state(failures)] > 0} {
        error "ngspice failed: [join $pool_state(failures) {; }]"
    }
    lmap folder $folders {read_text [file join $folder results.tcl] results}
}

proc ::sab::char::start_deck {folder} {
    variable simulator
    variable timer
    variable pool_state
    variable char_dir
    set reader [file join $char_dir measure.tcl]
    set script "cd '$folder' && rm -f results.txt results.tcl\
            && $timer -f '%U %S' -o ngspice.cpu $simulator -b run.sp > run.log 2>&1\
            && $timer -f '%U %S' -o read.cpu tclsh '$reader' . > read.log 2>&1"
    set channel [open [list | env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder sh -c $script] r]
    fconfigure $channel -blocking 0
    incr pool_state(running)
    fileevent $channel readable [list ::sab::char::end_deck $channel $folder]
}

proc ::sab::char::end_deck {channel folder} {
    variable pool_state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    incr pool_state(running) -1

    # An error here would be lost in the event loop and leave vwait hanging
    if {[catch {record_cost $folder} message]} {
        lappend pool_state(failures) $message
    }
    if {$failed} {
        set problem [log_problem [file join $folder run.log]]
        if {$problem eq "" && [file exists [file join $folder read.log]]} {
            set problem [string trim [read_text [file join $folder read.log] log]]
        }
        lappend pool_state(failures) "$folder: [expr {$problem eq {} ? {exit status} : $problem}]"
    }
    incr pool_state(done)
}

# ----------------------------------------------------------------------------
# Cost
# ----------------------------------------------------------------------------

# CPU seconds of a folder's steps, from the last line that GNU time wrote;
# a step that did not run counts nothing
proc ::sab::char::record_cost {folder} {
    variable costs
    set seconds {}
    foreach step {ngspice read} {
        set path [file join $folder $step.cpu]
        set value 0.0
        if {[file exists $path]} {
            set line [lindex [split [string trim [read_text $path cost]] \n] end]
            if {[llength $line] != 2 || ![finite [lindex $line 0]] || ![finite [lindex $line 1]]} {
                error "$path holds no CPU times: '$line'"
            }
            set value [expr {[lindex $line 0] + [lindex $line 1]}]
        }
        lappend seconds $value
    }
    dict set costs $folder $seconds
}

# Seconds of ngspice and of reading, and runs, of a folder and every folder
# under it
proc ::sab::char::cost_under {root} {
    variable costs
    set simulating 0.0
    set reading 0.0
    set runs 0
    set root [string trimright $root /]
    dict for {folder seconds} $costs {
        if {$folder eq $root || [string first $root/ $folder] == 0} {
            set simulating [expr {$simulating + [lindex $seconds 0]}]
            set reading [expr {$reading + [lindex $seconds 1]}]
            incr runs
        }
    }
    list $simulating $reading $runs
}
