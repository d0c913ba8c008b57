# ============================================================================
# lef.test    Reserved layers in the finished LEF abstract
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root src finish_lef.tcl]

# Work folder
close [file tempfile work sab_lef]
file delete $work
file mkdir $work

# Exit code and finished text or message
proc finish {name {in ""}} {
    if {$in eq ""} {
        set in [file join $::cases $name.lef]
    }
    set out [file join $::work $name.out.lef]
    file delete $out
    if {[catch {exec [info nameofexecutable] $::script $in $out 2>@1} message options]} {
        regsub {\n?child process exited abnormally$} [string trim $message] {} message
        return [list [lindex [dict get $options -errorcode] 2] $message]
    }
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return [list 0 $text]
}

# Shapes listed under a layer
proc section {text layer} {
    set lines [split $text \n]
    set found {}
    foreach index [lsearch -all -regexp $lines "^\\s*LAYER $layer ;"] {
        foreach line [lrange $lines $index+1 end] {
            if {[regexp {^\s*(LAYER|END|OBS|PORT)\M} $line]} {
                break
            }
            lappend found [string trim $line]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Plates moved out of the pins
# ----------------------------------------------------------------------------

test lef-1.1 {reserved layers leave the VEE pin} -body {
    lassign [finish lef_plates] code text
    regexp {PIN VEE(.*)END VEE} $text -> pin
    list $code [regexp {Metal5|TopMetal1} $pin] [regexp {LAYER Metal1} $pin]
} -result {0 0 1}

# Metal5 island 4.0..5.0 by 0.3..1.98 and plate 0.3..9.7 by 2.28..26.16
test lef-1.2 {one Metal5 obstruction over all Metal5 shapes} -body {
    lassign [finish lef_plates] code text
    section $text Metal5
} -result {{RECT 0.300 0.300 9.700 26.160 ;}}

test lef-1.3 {TopMetal1 and TopVia1 obstructed over the TopMetal1 extent} -body {
    lassign [finish lef_plates] code text
    list [section $text TopMetal1] [section $text TopVia1]
} -result {{{RECT 1.100 0.850 8.900 25.360 ;}} {{RECT 1.100 0.850 8.900 25.360 ;}}}

test lef-1.4 {other obstructions and the antenna line} -body {
    lassign [finish lef_plates] code text
    list [section $text Metal2] [regexp {ANTENNA} $text]
} -result {{{RECT 2.000 2.000 3.000 20.000 ;}} 0}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test lef-2.1 {a polygon on a reserved layer fails} -body {
    finish lef_polygon
} -result {1 {finish_lef: */lef_polygon.lef has a TopMetal1 shape that is no RECT: 'POLYGON 1 1 5 1 5 5 1 5 ;'}} -match glob

test lef-2.2 {a file with no MACRO fails} -body {
    finish garbled [file join $cases template_garbled.tcl]
} -match glob -result {1 {finish_lef: * holds no MACRO}}

test lef-2.3 {a missing file fails} -body {
    finish lef_absent
} -match glob -result {1 {couldn't open "*/lef_absent.lef": no such file or directory}}

file delete -force $work
cleanupTests
