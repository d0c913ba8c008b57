# ============================================================================
# char_grid.test    Grid choice, stops, estimates and cost of the characteriser
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root char char.tcl]

close [file tempfile work sab_char_grid]
file delete $work
file mkdir $work

# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

lassign [::sab::char::grid_set] coarse dense
lassign $coarse coarse_name coarse_slews coarse_loads
lassign $dense dense_name dense_slews dense_loads

# A bilinear figure, which bilinear interpolation meets exactly, in s
proc smooth {slew load} {
    expr {(4.0 + 10.0 * $slew + 20.0 * $load + 30.0 * $slew * $load) * 1e-12}
}

# A buffer job whose every point of the dense grid and its centres holds
# the smooth figure, with the given delays moved by so many ns
proc synthetic_job {moves} {
    set job [dict create cell sab_cml_buf_x1 corner tt \
            spec [dict get $::sab::char::cells sab_cml_buf_x1] timing {}]
    set points [concat [::sab::char::grid_points $::dense_slews $::dense_loads] \
            [::sab::char::centres $::dense_slews $::dense_loads]]
    foreach point $points {
        set key [::sab::char::point_key {*}$point]
        set value [smooth {*}$point]
        foreach pin {Y Y_N} {
            foreach edge {rise fall} {
                dict set job timing $key $pin $edge [list $value $value]
            }
        }
    }
    foreach {key ns} $moves {
        lassign [dict get $job timing $key Y rise] delay transition
        dict set job timing $key Y rise [list [expr {$delay + $ns * 1e-9}] $transition]
    }
    return $job
}

# Centre of the coarse cell at rows 2-3 and columns 3-4, a dense point
set coarse_centre [::sab::char::point_key 0.0195 0.0225]
# Centre of a dense cell
set dense_centre [::sab::char::point_key 0.01 0.01875]
# The smooth figure is about 4 ps there, so the 2 ps floor is the allowance
set inside 0.00199
set past   0.00201

# ----------------------------------------------------------------------------
# Grid set
# ----------------------------------------------------------------------------

test grid-1.1 {the stated set, coarsest first} -body {
    list $coarse_name $dense_name
} -result {7x9 13x17}

test grid-1.2 {the coarse grid takes every other dense point} -body {
    list [expr {$coarse_slews eq [::sab::char::every_other $dense_slews]}] \
            [expr {$coarse_loads eq [::sab::char::every_other $dense_loads]}]
} -result {1 1}

test grid-1.3 {the coarse grid's centres are dense points} -body {
    set dense_keys [lmap point [::sab::char::grid_points $dense_slews $dense_loads] {
        ::sab::char::point_key {*}$point
    }]
    set missing 0
    foreach point [::sab::char::centres $coarse_slews $coarse_loads] {
        if {[::sab::char::point_key {*}$point] ni $dense_keys} {
            incr missing
        }
    }
    list [llength [::sab::char::centres $coarse_slews $coarse_loads]] $missing
} -result {48 0}

test grid-1.4 {the datasheet points lie on the coarse grid} -body {
    list [lsearch -exact -real $coarse_slews 0.012] [lsearch -exact -real $coarse_loads 0.015] \
            [lsearch -exact -real $coarse_loads 0.05]
} -result {1 2 4}

# ----------------------------------------------------------------------------
# Grid choice
# ----------------------------------------------------------------------------

test grid-2.1 {smooth tables take the coarse grid} -body {
    lindex [::sab::char::chosen_grid [synthetic_job {}] [list $coarse $dense]] 0
} -result 7x9

test grid-2.2 {a centre just inside the allowance keeps the coarse grid} -body {
    lindex [::sab::char::chosen_grid [synthetic_job [list $coarse_centre $inside]] \
            [list $coarse $dense]] 0
} -result 7x9

test grid-2.3 {a centre just past the allowance takes the dense grid} -body {
    lindex [::sab::char::chosen_grid [synthetic_job [list $coarse_centre $past]] \
            [list $coarse $dense]] 0
} -result 13x17

test grid-2.4 {the dense grid failing too stops the characterisation} -body {
    ::sab::char::chosen_grid [synthetic_job [list $coarse_centre $past $dense_centre $past]] \
            [list $coarse $dense]
} -returnCodes error -match glob -result {sab_cml_buf_x1 at tt: the tables need more points, Y delay rise at 0.01 ns, 0.01875 pF:*}

test grid-2.5 {the worse of two centres is named, worse first} -body {
    set other [::sab::char::point_key 0.0435 0.04]
    lindex [::sab::char::between_check [synthetic_job [list $coarse_centre 0.003 $other 0.0025]] \
            $coarse_slews $coarse_loads] 1
} -match glob -result {Y delay rise at 0.0195 ns, 0.0225 pF:*}

test grid-2.6 {the worse of two centres is named, worse last} -body {
    set other [::sab::char::point_key 0.0435 0.04]
    lindex [::sab::char::between_check [synthetic_job [list $coarse_centre 0.0025 $other 0.003]] \
            $coarse_slews $coarse_loads] 1
} -match glob -result {Y delay rise at 0.0435 ns, 0.04 pF:*}

# ----------------------------------------------------------------------------
# Stops of a trial
# ----------------------------------------------------------------------------

# Y's window is 0.25 V wide; its settled high is 2.45 V
set trial_job [dict create cell sab_cml_buf_x1 corner tt levels {Y {2.2 2.45}}]

test grid-3.1 {a swing just wider than the window passes} -body {
    ::sab::char::check_trial $trial_job Y 2.1999 2.45 2.45 here
} -result {}

test grid-3.2 {a swing just short of the window stops} -body {
    ::sab::char::check_trial $trial_job Y 2.2001 2.45 2.45 here
} -returnCodes error -result {sab_cml_buf_x1 at tt: here swings 0.2499 V, less than its window}

test grid-3.3 {an end just within 1 % of the swing of its settled level passes} -body {
    ::sab::char::check_trial $trial_job Y 2.15 2.4471 2.45 here
} -result {}

test grid-3.4 {an end just past 1 % of the swing from its settled level stops} -body {
    ::sab::char::check_trial $trial_job Y 2.15 2.4469 2.45 here
} -returnCodes error -result {sab_cml_buf_x1 at tt: here ends 0.0031 V from its settled level}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

test grid-4.1 {datasheet points on the grid} -body {
    set options [::sab::char::options {--point 0.012,0.015 --point-l2 0.05}]
    list [dict get $options point_slew] [dict get $options point_load] [dict get $options point_l2_load]
} -result {2 4 8}

test grid-4.2 {a slew just off the grid stops} -body {
    ::sab::char::options {--point 0.0121,0.015 --point-l2 0.05}
} -returnCodes error -result {the datasheet point 0.0121 ns, 0.015 pF is not on the index grid}

test grid-4.3 {a dense point that is not on the coarse grid stops} -body {
    ::sab::char::options {--point 0.008,0.015 --point-l2 0.05}
} -returnCodes error -result {the datasheet point 0.008 ns, 0.015 pF is not on the index grid}

test grid-4.4 {an L2 cell without --point-l2 stops} -body {
    ::sab::char::options {--point 0.012,0.015}
} -returnCodes error -result {sab_ef_x2 has an L2 output and needs --point-l2 on the index grid}

test grid-4.5 {an L2 load just off the grid stops} -body {
    ::sab::char::options {--point 0.012,0.015 --point-l2 0.0501}
} -returnCodes error -result {sab_ef_x2 has an L2 output and needs --point-l2 on the index grid}

test grid-4.6 {an option without its value} -body {
    ::sab::char::options {--point}
} -returnCodes error -match glob -result {usage: char.tcl *}

# ----------------------------------------------------------------------------
# Brackets read off the tables
# ----------------------------------------------------------------------------

# A job on the coarse grid whose transitions at the datasheet slew grow by
# 1 ns a pF, one output a factor slower, and whose outputs swing 0.3 V
proc estimate_job {y_factor y_n_factor} {
    set job [dict create cell sab_cml_buf_x1 corner tt \
            spec [dict get $::sab::char::cells sab_cml_buf_x1] timing {} \
            point_slew 2 point_load 4 \
            states {true {Y 2.5 Y_N 2.2} false {Y 2.2 Y_N 2.5}} \
            grid [list 7x9 $::coarse_slews $::coarse_loads]]
    foreach load $::coarse_loads {
        set key [::sab::char::point_key 0.012 $load]
        foreach pin {Y Y_N} factor [list $y_factor $y_n_factor] {
            foreach edge {rise fall} {
                set transition [expr {$factor * $load * 1e-9}]
                dict set job timing $key $pin $edge [list [expr {$transition / 2}] $transition]
            }
        }
    }
    return $job
}

# The time constant that leaves 0.5 V of 0.6 V is 0.5 ns / (2 atanh(5/6)),
# 0.1051 ns; its 20-80 % transition is 0.1457 ns.
set limit_ns [expr {log(4.0) * 0.5 / log(11.0)}]

test grid-5.1 {the largest load is read at the slower output, Y first} -body {
    expr {abs([::sab::char::max_load_estimate [estimate_job 2.0 1.0]] - $limit_ns / 2.0) < 1e-9}
} -result 1

test grid-5.2 {the largest load is read at the slower output, Y_N first} -body {
    expr {abs([::sab::char::max_load_estimate [estimate_job 1.0 2.0]] - $limit_ns / 2.0) < 1e-9}
} -result 1

test grid-5.3 {the highest rate is read at the slower output, in both orders} -body {
    set slow_first [::sab::char::max_rate_estimate [estimate_job 2.0 1.0]]
    set slow_last [::sab::char::max_rate_estimate [estimate_job 1.0 2.0]]
    set both_fast [::sab::char::max_rate_estimate [estimate_job 1.0 1.0]]
    list [expr {$slow_first == $slow_last}] [expr {$slow_first < 0.9 * $both_fast}]
} -result {1 1}

test grid-5.4 {transitions that stay within the limit read the last load} -body {
    ::sab::char::max_load_estimate [estimate_job 0.1 0.1]
} -result 1.0

# ----------------------------------------------------------------------------
# Cost on a synthetic pool
# ----------------------------------------------------------------------------

test grid-6.1 {every run is counted, and the report adds up its folders} -setup {
    set ::sab::char::simulator [file join $root tests cases fake_ngspice]
    set ::sab::char::workers 2
    set ::sab::char::costs [dict create]
    set folders {}
    foreach index {1 2 3 4 5} {
        lappend folders [::sab::char::write_deck [file join $work pool job_$index] \
                [list "* stand-in\n" [list "swing 0" 1]] ""]
    }
} -body {
    ::sab::char::run_decks $folders
    lassign [::sab::char::cost_under [file join $work pool]] simulating reading runs
    set sum 0.0
    foreach folder $folders {
        foreach step {ngspice read} {
            set channel [open [file join $folder $step.cpu]]
            set line [lindex [split [string trim [read $channel]] \n] end]
            close $channel
            set sum [expr {$sum + [lindex $line 0] + [lindex $line 1]}]
        }
    }
    list $runs [expr {abs($simulating + $reading - $sum) < 1e-9}] [expr {$simulating > 0}]
} -cleanup {
    set ::sab::char::simulator ngspice
} -result {5 1 1}

test grid-6.2 {a folder beside the one asked for is not counted} -body {
    list [lindex [::sab::char::cost_under [file join $work pool job_1]] 2] \
            [lindex [::sab::char::cost_under [file join $work pool job]] 2]
} -result {1 0}

test grid-6.3 {a CPU file that holds no times fails} -setup {
    set folder [file join $work pool job_1]
    set channel [open [file join $folder ngspice.cpu] w]
    puts $channel "Command terminated by signal 9"
    close $channel
} -body {
    ::sab::char::record_cost $folder
} -returnCodes error -match glob -result {*ngspice.cpu holds no CPU times: 'Command terminated by signal 9'}

test grid-6.5 {a garbled CPU file fails the pool rather than hanging it} -setup {
    set ::sab::char::simulator [file join $root tests cases fake_ngspice]
    set ::sab::char::timer [file join $root tests cases garbled_time]
    set folder [::sab::char::write_deck [file join $work pool garbled_time] \
            [list "* stand-in\n" [list "swing 0" 1]] ""]
} -body {
    ::sab::char::run_decks [list $folder]
} -cleanup {
    set ::sab::char::simulator ngspice
    set ::sab::char::timer /usr/bin/time
} -returnCodes error -match glob -result {ngspice failed: *ngspice.cpu holds no CPU times: 'no times'*}

test grid-6.4 {a stand-in that gives no results fails the pool} -setup {
    set ::sab::char::simulator true
    set folder [::sab::char::write_deck [file join $work pool silent] \
            [list "* stand-in\n" [list "swing 0" 1]] ""]
} -body {
    ::sab::char::run_decks [list $folder]
} -cleanup {
    set ::sab::char::simulator ngspice
} -returnCodes error -match glob -result {ngspice failed: *silent: *results.txt is missing}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $work
cleanupTests
