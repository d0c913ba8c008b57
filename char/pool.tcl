# ============================================================================
# pool.tcl    Runs ngspice decks on a fixed number of workers
# ============================================================================

namespace eval ::sab::char {
    variable workers 1
    variable simulator ngspice
}

# Runs every deck, each in its own folder as run.sp with its .spiceinit,
# with at most $workers at once.  Returns when all have ended; any run that
# exits non-zero or prints an ngspice error stops the characterisation.
proc ::sab::char::run_decks {folders} {
    variable workers
    variable simulator
    variable pool_state

    if {[auto_execok $simulator] eq ""} {
        error "$simulator is not on the PATH"
    }
    set pool_state(queue) $folders
    set pool_state(running) 0
    set pool_state(failures) {}
    set pool_state(done) 0

    while {[llength $pool_state(queue)] > 0 || $pool_state(running) > 0} {
        while {$pool_state(running) < $workers && [llength $pool_state(queue)] > 0} {
            set folder [lindex $pool_state(queue) 0]
            set pool_state(queue) [lrange $pool_state(queue) 1 end]
            start_deck $folder
        }
        vwait ::sab::char::pool_state(done)
    }
    if {[llength $pool_state(failures)] > 0} {
        error "ngspice failed: [join $pool_state(failures) {; }]"
    }
}

proc ::sab::char::start_deck {folder} {
    variable simulator
    variable pool_state
    set command [list env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder \
            sh -c "cd '$folder' && exec $simulator -b run.sp > run.log 2>&1"]
    set channel [open "|$command" r]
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
    set failed [catch {close $channel} message]
    incr pool_state(running) -1
    if {$failed} {
        lappend pool_state(failures) "$folder: exit status ([string trim $message])"
    } elseif {[set problem [log_problem [file join $folder run.log]]] ne ""} {
        lappend pool_state(failures) "$folder: $problem"
    }
    incr pool_state(done)
}

# The first line of a run log that tells of a failed run, or ""
proc ::sab::char::log_problem {path} {
    if {[catch {read_text $path log} text]} {
        return "no log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|could not find} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Writes a deck and its .spiceinit into a fresh folder
proc ::sab::char::write_deck {folder text init} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    close $channel
    return $folder
}
