# ============================================================================
# char_latch.test    Setup and hold search, decks and views of the latch
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
cd $root
source [file join $root char char.tcl]
source [file join $root char liberty_tables.tcl]

close [file tempfile work sab_char_latch]
file delete $work
file mkdir $work

# ----------------------------------------------------------------------------
# Synthetic trials
# ----------------------------------------------------------------------------

# A trial passes at and above its contour's boundary, s, and stores the
# other value below it
proc boundary_trials {boundaries offsets} {
    lmap boundary $boundaries points $offsets {
        lmap point $points {
            expr {$point >= $boundary ? {late 1.0 settle 0.5} : {late -1.0 settle 2.0}}
        }
    }
}

# Keeps every offset list handed to the evaluation
proc recorded {inner offsets} {
    lappend ::calls $offsets
    {*}$inner $offsets
}

# One trial result in place of the first, in the given call only
proc spoiled {call result inner offsets} {
    set results [{*}$inner $offsets]
    if {[incr ::spoil_count] == $call} {
        lset results 0 0 $result
    }
    return $results
}

proc always {result offsets} {
    lmap points $offsets {lmap point $points {set result}}
}

proc search_one {evaluate low high} {
    lindex [::sab::char::contour_search $evaluate [list [list contour $low $high]]] 0
}

# Bound of the search at a value, s
proc bound_at {value} {
    expr {max($::sab::char::contour_floor, $::sab::char::contour_share * abs($value))}
}

# ----------------------------------------------------------------------------
# Contour search
# ----------------------------------------------------------------------------

# 3.3 ps inside a bracket of 0 to 10 ps
test latch-1.1 {the boundary is found no lower than it lies} -body {
    lassign [search_one {boundary_trials 3.3e-12} 0.0 10e-12] found failing
    list [expr {$found >= 3.3e-12}] [expr {$failing < 3.3e-12}]
} -result {1 1}

test latch-1.2 {the boundary is found within the bound above it} -body {
    lassign [search_one {boundary_trials 3.3e-12} 0.0 10e-12] found failing
    list [expr {$found - 3.3e-12 <= [bound_at $found]}] [expr {$found - $failing <= [bound_at $found]}]
} -result {1 1}

# The same boundary near each end of the bracket
test latch-1.3 {a boundary near the low end is found within the bound} -body {
    lassign [search_one {boundary_trials 0.2e-12} 0.0 10e-12] found
    list [expr {$found >= 0.2e-12}] [expr {$found - 0.2e-12 <= [bound_at $found]}]
} -result {1 1}

test latch-1.4 {a boundary near the high end is found within the bound} -body {
    lassign [search_one {boundary_trials 9.9e-12} 0.0 10e-12] found
    list [expr {$found >= 9.9e-12}] [expr {$found - 9.9e-12 <= [bound_at $found]}]
} -result {1 1}

# At 100 ps the 2 % share, 2 ps, is the bound
test latch-1.5 {a large boundary is found within 2 % of its value} -body {
    lassign [search_one {boundary_trials 100e-12} 60e-12 130e-12] found failing
    list [expr {$found >= 100e-12}] [expr {$found - $failing <= 2e-12 + 1e-24}] \
            [expr {$found - $failing > 1e-12}]
} -result {1 1 1}

test latch-1.6 {a negative boundary is found} -body {
    lassign [search_one {boundary_trials -4.5e-12} -10e-12 5e-12] found
    list [expr {$found >= -4.5e-12}] [expr {$found + 4.5e-12 <= [bound_at $found]}]
} -result {1 1}

test latch-1.7 {each round tries one point a contour, after both ends} -setup {
    set calls {}
} -body {
    search_one {recorded {boundary_trials 3.3e-12}} 0.0 8e-12
    lmap call $calls {llength [lindex $call 0]}
} -result {2 1 1 1}

test latch-1.8 {the offsets tried do not depend on the workers} -setup {
    set runs {}
} -body {
    foreach count {1 3} {
        set ::sab::char::workers $count
        set calls {}
        search_one {recorded {boundary_trials 3.3e-12}} 0.0 8e-12
        lappend runs $calls
    }
    expr {[lindex $runs 0] eq [lindex $runs 1]}
} -cleanup {
    set ::sab::char::workers 1
} -result 1

test latch-1.9 {contours step together, each found within its bound} -setup {
    set calls {}
} -body {
    set found [::sab::char::contour_search {recorded {boundary_trials {2e-12 7e-12}}} \
            {{first 0.0 5e-12} {second 0.0 12e-12}}]
    list [expr {[lindex $found 0 0] >= 2e-12 && [lindex $found 0 0] - 2e-12 <= 1e-12}] \
            [expr {[lindex $found 1 0] >= 7e-12 && [lindex $found 1 0] - 7e-12 <= 1e-12}] \
            [lmap call $calls {lmap list $call {llength $list}}]
} -result {1 1 {{2 2} {1 1} {1 1} {1 1} {0 1}}}

# ----------------------------------------------------------------------------
# Bracket widening and searches that fail
# ----------------------------------------------------------------------------

test latch-2.1 {a boundary above the bracket is found after widening} -setup {
    set calls {}
} -body {
    lassign [search_one {recorded {boundary_trials 25e-12}} 0.0 10e-12] found
    list [lindex $calls 1] [expr {$found >= 25e-12 && $found - 25e-12 <= 1e-12}]
} -result {3e-11 1}

test latch-2.2 {a boundary below the bracket is found after widening} -setup {
    set calls {}
} -body {
    lassign [search_one {recorded {boundary_trials -12e-12}} 0.0 10e-12] found
    list [lindex $calls 1] [expr {$found >= -12e-12 && $found + 12e-12 <= 1e-12}]
} -result {-2e-11 1}

test latch-2.3 {a search that never finds a passing point fails} -body {
    search_one {always {late -1.0 settle 2.0}} 0.0 10e-12
} -returnCodes error -result {contour: no offset up to 310 ps passes}

test latch-2.4 {a search whose every point passes fails} -body {
    search_one {always {late 1.0 settle 0.5}} 0.0 10e-12
} -returnCodes error -result {contour: every offset down to -300 ps passes}

test latch-2.5 {a bracket the wrong way round fails} -body {
    search_one {boundary_trials 3e-12} 5e-12 1e-12
} -returnCodes error -result {contour: a bracket needs low < high, not '5e-12' to '1e-12'}

test latch-2.6 {a contour still wider than the bound after every round fails} -setup {
    set saved $::sab::char::contour_rounds
    set ::sab::char::contour_rounds 2
} -body {
    search_one {boundary_trials 3.3e-12} 0.0 10e-12
} -cleanup {
    set ::sab::char::contour_rounds $saved
} -returnCodes error -result {contour: the contour is still 2.5 ps wide after 2 rounds}

# ----------------------------------------------------------------------------
# Trial results that must fail
# ----------------------------------------------------------------------------

set garbled {
    nan      {late NaN settle 0.5}                 {contour at 0 ps: the trial's late figure is 'NaN', which is no number}
    text     {late 1.0 settle stored}              {contour at 0 ps: the trial's settle figure is 'stored', which is no number}
    infinite {late 1.0 settle Inf}                 {contour at 0 ps: the trial's settle figure is 'Inf', which is no number}
    missing  {late 1.0}                            {contour at 0 ps: the trial gave no settle figure}
    odd      {late 1.0 settle}                     {contour at 0 ps: the trial gave 'late 1.0 settle', which is no result}
    neither  {late 0.2 settle 0.5}                 {contour at 0 ps: the trial stores neither value, Q - Q_N ends at 0.200 of its swing}
}
foreach {name result message} $garbled {
    test latch-3.$name "a trial result ($name) stops the search" -setup {
        set spoil_count 0
    } -body {
        search_one [list spoiled 1 $result {boundary_trials 3.3e-12}] 0.0 10e-12
    } -returnCodes error -result $message
}

test latch-3.count {a result list one short stops the search} -body {
    search_one {apply {{offsets} {list [lrange [lindex [boundary_trials 3e-12 $offsets] 0] 1 end]}}} 0.0 10e-12
} -returnCodes error -result {contour: evaluation gave 1 results for 2 offsets}

# ----------------------------------------------------------------------------
# Verdict limits
# ----------------------------------------------------------------------------

# A band of 0.1: late at 0.9 of the wanted value stores it
set verdicts {
    stored        {late 0.9 settle 1.0}      1
    settled_late  {late 1.0 settle 1.0001}   0
    other         {late -0.9 settle 0.5}     0
}
foreach {name result verdict} $verdicts {
    test latch-4.$name "verdict of a trial ($name)" -body {
        ::sab::char::trial_verdict $result here
    } -result $verdict
}

test latch-4.short_of_stored {late just short of the band stores neither} -body {
    ::sab::char::trial_verdict {late 0.8999 settle 0.5} here
} -returnCodes error -result {here: the trial stores neither value, Q - Q_N ends at 0.900 of its swing}

test latch-4.short_of_other {late just short of the other band stores neither} -body {
    ::sab::char::trial_verdict {late -0.8999 settle 0.5} here
} -returnCodes error -result {here: the trial stores neither value, Q - Q_N ends at -0.900 of its swing}

test latch-4.floor {a bracket of exactly 1 ps is within the bound} -body {
    list [::sab::char::within_bound 2e-12 3e-12] [::sab::char::within_bound 2e-12 3.001e-12]
} -result {1 0}

test latch-4.share {at 100 ps the bound is 2 ps} -body {
    list [::sab::char::within_bound 98e-12 100e-12] [::sab::char::within_bound 97.99e-12 100e-12]
} -result {1 0}

# ----------------------------------------------------------------------------
# A synthetic latch job
# ----------------------------------------------------------------------------

lassign [::sab::char::grid_set] coarse
lassign $coarse grid_name grid_slews grid_loads

# Delay of 4 ps plus 10 ps a ns of slew and 20 ps a pF, clock arcs 3 ps
# later, transitions twice that; each output edge 0.1 ps apart
proc synthetic_latch {} {
    set job [dict create cell sab_cml_latch_x1 corner tt vdd 2.5 \
            spec [dict get $::sab::char::cells sab_cml_latch_x1] \
            lef [file join $::cases char_latch_stand_in.lef] \
            grid [list $::grid_name $::grid_slews $::grid_loads] \
            clock_grid [list $::grid_name $::grid_slews $::grid_loads] \
            point_slew 2 point_load 4 max_capacitance 0.5 \
            levels {D {2.15 2.45} D_N {2.15 2.45} CK {2.15 2.45} CK_N {2.15 2.45} Q {2.2 2.45} Q_N {2.2 2.45}} \
            states {true {Q 2.47 Q_N 2.17} false {Q 2.17 Q_N 2.47}} \
            standing {true 0.006 false 0.006} hold {1 {1 0.0061 0 0.0062} 0 {1 0.0063 0 0.0060}} \
            capacitance {D {7e-15 7e-15} D_N {7e-15 7e-15} CK {4e-15 4e-15} CK_N {4e-15 4e-15} VB 15e-15}]
    foreach slew $::grid_slews {
        foreach load $::grid_loads {
            set key [::sab::char::point_key $slew $load]
            foreach source {timing clock} extra {0 3e-12} {
                foreach pin {Q Q_N} shift {0 0.1e-12} {
                    foreach edge {rise fall} step {0 0.2e-12} {
                        set delay [expr {4e-12 + 10e-12 * $slew + 20e-12 * $load + $extra + $shift + $step}]
                        dict set job $source $key $pin $edge [list $delay [expr {2 * $delay}]]
                    }
                }
            }
        }
    }
    foreach source {energy clock_energy} {
        foreach edge {rise fall} {
            foreach row {0 1 2} {
                foreach column {0 1 2} {
                    dict set job $source $edge $row $column -20e-15
                }
            }
        }
    }

    # D's rise and fall set apart, so that D_N's tables show them swapped
    foreach kind {setup hold} base {3e-12 8e-12} {
        foreach edge {rise fall} step {0 1e-12} {
            foreach row {0 1} {
                foreach column {0 1} {
                    dict set job constraints $kind $edge $row $column \
                            [expr {$base + $step + 2e-12 * $row + 0.5e-12 * $column}]
                }
            }
        }
    }
    return $job
}

set settings {hbt typ res typ cap typ process tt vdd 2.5 temp 25}
set lib [file join $work latch_tt.lib]
::sab::char::write_library $lib tt $settings [list [synthetic_latch]]
set channel [open $lib]
set lib_text [read $channel]
close $channel

# ----------------------------------------------------------------------------
# Liberty of the latch
# ----------------------------------------------------------------------------

test latch-5.1 {the latch group stores D while CK is high} -body {
    regexp {latch \(IQ, IQN\) \{\s*enable : "CK";\s*data_in : "D";\s*\}} $lib_text
} -result 1

test latch-5.2 {the Liberty reader takes the file, with every arc} -body {
    set cell [dict get [::sab::liberty::tables $lib] cells sab_cml_latch_x1]
    lsort [lmap arc [dict get $cell arcs] {list [dict get $arc related] [dict get $arc pin] [dict get $arc timing_type]}]
} -result {{CK D hold_falling} {CK D setup_falling} {CK D_N hold_falling} {CK D_N setup_falling} {CK Q rising_edge} {CK Q_N rising_edge} {D Q combinational} {D_N Q_N combinational}}

test latch-5.3 {the constraint template runs over both transitions} -body {
    regexp {lu_table_template \(constraint_2x2\) \{\s*variable_1 : constrained_pin_transition;\s*variable_2 : related_pin_transition;\s*index_1 \("0.012, 0.13"\);\s*index_2 \("0.012, 0.13"\);} $lib_text
} -result 1

# D's setup rises from 3 ps, falls from 4 ps; D_N takes them swapped
test latch-5.4 {D_N's rise constraint is D's fall} -body {
    set cell [dict get [::sab::liberty::tables $lib] cells sab_cml_latch_x1]
    set found {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc timing_type] eq "setup_falling"} {
            dict set found [dict get $arc pin] [lmap name {rise_constraint fall_constraint} {
                lindex [dict get $arc tables $name values] 0 0
            }]
        }
    }
    list [dict get $found D] [dict get $found D_N]
} -result {{0.003 0.004} {0.004 0.003}}

test latch-5.5 {a hold state stands at the larger of its two stored values} -body {
    regexp -all -inline {when : "[^"]*";\s*value : [0-9.]+} $lib_text
} -result {{when : "D & !D_N & CK & !CK_N";
      value : 6000.0000} {when : "!D & D_N & CK & !CK_N";
      value : 6000.0000} {when : "D & !D_N & !CK & CK_N";
      value : 6300.0000} {when : "!D & D_N & !CK & CK_N";
      value : 6200.0000}}

test latch-5.6 {CK is the clock and CK_N a plain input} -body {
    list [regexp {pin \(CK\) \{\s*direction : input;\s*clock : true;} $lib_text] \
            [regexp {pin \(CK_N\) \{\s*direction : input;\s*capacitance} $lib_text]
} -result {1 1}

# ----------------------------------------------------------------------------
# Verilog model of the latch
# ----------------------------------------------------------------------------

proc specify_block {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp {\n(\s*specify\n.*endspecify)} $text -> block
    return $block
}

test latch-6.1 {the model takes its paths and checks from the Liberty} -setup {
    set model [file join $work char_latch_model.v]
    file copy -force [file join $cases char_latch_model.v] $model
} -body {
    exec [info nameofexecutable] char/verilog_delays.tcl --lib $lib --slew 0.012 --load 0.015 $model
    specify_block $model
} -result {  specify
    (D   => Q)   = (4.420, 4.620);
    (D_N => Q_N) = (4.520, 4.720);
    (posedge CK => (Q +: D)) = (7.420, 7.620);
    (posedge CK => (Q_N +: D_N)) = (7.520, 7.720);
    $setup(D, negedge CK, 4.000);
    $hold(negedge CK, D, 9.000);
    $setup(D_N, negedge CK, 4.000);
    $hold(negedge CK, D_N, 9.000);
  endspecify}

test latch-6.2 {a negative hold goes into $setuphold} -setup {
    set job [synthetic_latch]
    foreach edge {rise fall} {
        foreach row {0 1} {
            foreach column {0 1} {
                dict set job constraints hold $edge $row $column -2e-12
            }
        }
    }
    set negative [file join $work negative.lib]
    ::sab::char::write_library $negative tt $settings [list $job]
    set model [file join $work char_latch_model.v]
    file copy -force [file join $cases char_latch_model.v] $model
} -body {
    exec [info nameofexecutable] char/verilog_delays.tcl --lib $negative --slew 0.012 --load 0.015 $model
    lsearch -all -inline -regexp [split [specify_block $model] \n] {\$}
} -result {{    $setuphold(negedge CK, D, 4.000, -2.000);} {    $setuphold(negedge CK, D_N, 4.000, -2.000);}}

test latch-6.3 {a datasheet slew off the constraint grid fails} -setup {
    set model [file join $work char_latch_model.v]
    file copy -force [file join $cases char_latch_model.v] $model
} -body {
    catch {exec [info nameofexecutable] char/verilog_delays.tcl --lib $lib --slew 0.004 --load 0.015 $model} message
    set message
} -match glob -result {verilog_delays: --slew 0.004 ns is not a value of index_1 of rise_constraint of sab_cml_latch_x1 (CK => D)*}

test latch-6.4 {a model without the clock port fails and stays as it was} -setup {
    set model [file join $work char_latch_model.v]
    set channel [open [file join $cases char_latch_model.v]]
    set text [string map {"  input  CK;\n" ""} [read $channel]]
    close $channel
    set channel [open $model w]
    puts -nonewline $channel $text
    close $channel
} -body {
    set failed [catch {exec [info nameofexecutable] char/verilog_delays.tcl --lib $lib --slew 0.012 --load 0.015 $model} message]
    set channel [open $model]
    set after [read $channel]
    close $channel
    list $failed $message [expr {$after eq $text}]
} -match glob -result {1 {verilog_delays: *char_latch_model.v has no input port CK for the arc (CK => *) of sab_cml_latch_x1 in *} 1}

# ----------------------------------------------------------------------------
# Grid choice with the clock arcs
# ----------------------------------------------------------------------------

# The synthetic tables at the coarse centres too, with the given delays of
# a source moved by so many ns
proc centred_latch {moves} {
    set job [synthetic_latch]
    foreach point [::sab::char::centres $::grid_slews $::grid_loads] {
        lassign $point slew load
        foreach source {timing clock} extra {0 3e-12} {
            foreach pin {Q Q_N} shift {0 0.1e-12} {
                foreach edge {rise fall} step {0 0.2e-12} {
                    set delay [expr {4e-12 + 10e-12 * $slew + 20e-12 * $load + $extra + $shift + $step}]
                    dict set job $source [::sab::char::point_key $slew $load] $pin $edge [list $delay [expr {2 * $delay}]]
                }
            }
        }
    }
    foreach {source key ns} $moves {
        lassign [dict get $job $source $key Q rise] delay transition
        dict set job $source $key Q rise [list [expr {$delay + $ns * 1e-9}] $transition]
    }
    return $job
}

# The centre delays are about 4.5 ps, so the 2 ps floor is the allowance
set centre [::sab::char::point_key 0.0195 0.0225]
set other [::sab::char::point_key 0.0435 0.04]

test latch-8.1 {a clock centre just inside the allowance passes} -body {
    lindex [::sab::char::between_check [centred_latch [list clock $centre 0.00199]] $grid_slews $grid_loads] 0
} -match glob -result {0.99*}

test latch-8.2 {a clock centre just past the allowance fails the coarse grid} -body {
    lindex [::sab::char::between_check [centred_latch [list clock $centre 0.00201]] $grid_slews $grid_loads] 0
} -match glob -result {1.00*}

test latch-8.3 {the worse of a D and a CK centre is named, D's worse} -body {
    lindex [::sab::char::between_check [centred_latch [list timing $centre 0.0015 clock $other 0.001]] \
            $grid_slews $grid_loads] 1
} -match glob -result {Q delay rise at 0.0195 ns, 0.0225 pF:*}

test latch-8.4 {the worse of a D and a CK centre is named, CK's worse} -body {
    lindex [::sab::char::between_check [centred_latch [list timing $centre 0.001 clock $other 0.0015]] \
            $grid_slews $grid_loads] 1
} -match glob -result {Q from CK delay rise at 0.0435 ns, 0.04 pF:*}

test latch-8.5 {a clock centre past the allowance leaves the D tables on the coarse grid} -body {
    set job [centred_latch [list clock $centre 0.00201]]
    list [expr {[lindex [::sab::char::between_check $job $grid_slews $grid_loads timing] 0] <= 1}] \
            [expr {[lindex [::sab::char::between_check $job $grid_slews $grid_loads clock] 0] > 1}]
} -result {1 1}

test latch-8.6 {each source takes its own grid, and a source that fails every grid stops} -body {
    set job [centred_latch [list clock $centre 0.00201]]
    list [lindex [::sab::char::chosen_grid $job [list $coarse] timing] 0] \
            [catch {::sab::char::chosen_grid $job [list $coarse] clock} message] $message
} -match glob -result {7x9 1 {sab_cml_latch_x1 at tt: the tables need more points, Q from CK delay rise*}}

# ----------------------------------------------------------------------------
# Trial deck and figures
# ----------------------------------------------------------------------------

# PWL points of a source in a deck
proc pwl_points {deck source} {
    regexp "alter @$source\\\[pwl\\\] = \\\[ (\[^\\\]\]*)\\\]" $deck -> values
    return $values
}

# Middles of the full swings between two rails, each with its sense
proc ramp_middles {values low high} {
    set found {}
    set rail {}
    foreach {time value} $values {
        if {$value == $low || $value == $high} {
            if {$rail ne "" && $value != [lindex $rail 1]} {
                lappend found [list [expr {([lindex $rail 0] + $time) / 2.0}] \
                        [expr {$value == $high ? "rise" : "fall"}]]
            }
            set rail [list $time $value]
        }
    }
    return $found
}

set deck_job [dict merge [synthetic_latch] [dict create header "" includes "" init "" fixture "" \
        ports {D D_N CK CK_N Q Q_N VB VCC VEE}]]

# Each run's closing is CK's falling middle, and its D edge the D middle
# nearest to it
test latch-7.1 {each run puts D's middle the given time after CK's} -body {
    lassign [::sab::char::constraint_deck $deck_job {{rise 0.012 0.012 5e-12} {fall 0.13 0.012 -3e-12}}] deck keys
    set data [lmap middle [ramp_middles [pwl_points $deck va_t] 2.15 2.45] {lindex $middle 0}]
    set times {}
    foreach crossing [ramp_middles [pwl_points $deck vh_CK] 2.15 2.45] {
        lassign $crossing closing sense
        if {$sense eq "fall"} {
            set nearest [lindex $data 0]
            foreach time $data {
                if {abs($time - $closing) < abs($nearest - $closing)} {
                    set nearest $time
                }
            }
            lappend times [format %.3f [expr {($nearest - $closing) * 1e12}]]
        }
    }
    list $times $keys
} -result {{5.000 -3.000} {{trial 0} 6 {trial 1} 6}}

test latch-7.2 {trials run at the least load of the delay grid} -body {
    lassign [::sab::char::constraint_deck $deck_job {{rise 0.012 0.012 5e-12}}] deck
    regexp -all -inline {alter cload_\w+ = \S+} $deck
} -result {{alter cload_Q = 2e-15} {alter cload_Q_N = 2e-15}}

# Raw figures: pushed and late Q - Q_N, then rise and fall of Q and Q_N
test latch-7.6 {a setup and a hold at zero share one run} -body {
    list [::sab::char::run_time setup 0.0] [::sab::char::run_time hold 0.0] \
            [::sab::char::run_time setup 2e-12] [::sab::char::run_time hold 2e-12]
} -result {0.0 0.0 -2e-12 2e-12}

proc rounded {result} {
    dict map {name value} $result {format %.4f $value}
}

# A move of 0.12 V of a 0.3 V swing is the allowance of 40 %
test latch-7.3 {hold reads the larger move, Q's first} -body {
    rounded [::sab::char::trial_result $deck_job hold rise {0.1 -0.3 0.12 0.0 0.0 0.06}]
} -result {late 1.0000 settle 1.0000}

test latch-7.4 {hold reads the larger move, Q_N's first} -body {
    rounded [::sab::char::trial_result $deck_job hold rise {0.1 -0.3 0.06 0.0 0.0 0.12}]
} -result {late 1.0000 settle 1.0000}

test latch-7.5 {setup settles once Q - Q_N has crossed zero} -body {
    list [rounded [::sab::char::trial_result $deck_job setup rise {0.03 0.3 0 0 0 0}]] \
            [rounded [::sab::char::trial_result $deck_job setup fall {0.03 -0.3 0 0 0 0}]]
} -result {{late 1.0000 settle 0.9000} {late 1.0000 settle 1.1000}}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $work
cleanupTests
