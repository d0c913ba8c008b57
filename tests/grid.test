# ============================================================================
# grid.test    Grid conversions and relative placement
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src template.tcl]
source [file join $root src grid.tcl]
::sab::grid::init [::sab::template::read_file [file join $root tech template.tcl]]

# ----------------------------------------------------------------------------
# Abstract to physical
# ----------------------------------------------------------------------------

test grid-1.1 {placex index 5 is 5 * 0.48} -body {
    ::sab::grid::phys placex 5
} -result 2.4

test grid-1.2 {placey index 2 is two rows} -body {
    ::sab::grid::phys placey 2
} -result 52.92

test grid-1.3 {m2 track 0 sits on the offset} -body {
    ::sab::grid::phys m2 0
} -result 0.24

test grid-1.4 {m2 track 3 is 0.24 + 3 * 0.48} -body {
    ::sab::grid::phys m2 3
} -result 1.68

test grid-1.5 {m3 track 3 is 0.21 + 3 * 0.42} -body {
    ::sab::grid::phys m3 3
} -result 1.47

test grid-1.6 {m3 track -1 lies below the origin} -body {
    ::sab::grid::phys m3 -1
} -result -0.21

test grid-1.7 {mfg index 2646 is 13.23} -body {
    ::sab::grid::phys mfg 2646
} -result 13.23

test grid-1.8 {fractional index fails} -body {
    ::sab::grid::phys m2 1.5
} -returnCodes error -match glob -result {*not an integer*}

test grid-1.9 {unknown grid fails} -body {
    ::sab::grid::phys m5 1
} -returnCodes error -match glob -result {*unknown grid 'm5'*}

# ----------------------------------------------------------------------------
# Physical to abstract
# ----------------------------------------------------------------------------

test grid-2.1 {placex 2.4 is index 5} -body {
    ::sab::grid::index placex 2.4
} -result 5

test grid-2.2 {placex 2.41 is off the grid} -body {
    ::sab::grid::index placex 2.41
} -returnCodes error -match glob -result {*not on grid placex*}

test grid-2.3 {placey 26.46 is index 1} -body {
    ::sab::grid::index placey 26.46
} -result 1

test grid-2.4 {placey 13.23 is off the grid} -body {
    ::sab::grid::index placey 13.23
} -returnCodes error -match glob -result {*not on grid placey*}

test grid-2.5 {m2 1.68 is track 3} -body {
    ::sab::grid::index m2 1.68
} -result 3

test grid-2.6 {m2 0.48 lies between tracks} -body {
    ::sab::grid::index m2 0.48
} -returnCodes error -match glob -result {*not on grid m2*}

test grid-2.7 {m3 1.47 is track 3} -body {
    ::sab::grid::index m3 1.47
} -result 3

test grid-2.8 {m3 0.42 lies between tracks} -body {
    ::sab::grid::index m3 0.42
} -returnCodes error -match glob -result {*not on grid m3*}

test grid-2.9 {mfg 13.23 is index 2646} -body {
    ::sab::grid::index mfg 13.23
} -result 2646

test grid-2.10 {mfg 0.0025 is half a step} -body {
    ::sab::grid::index mfg 0.0025
} -returnCodes error -match glob -result {*not on grid mfg*}

test grid-2.11 {within 1e-6 um counts as on the grid} -body {
    ::sab::grid::index m3 1.4700009
} -result 3

test grid-2.12 {just past 1e-6 um is off the grid} -body {
    ::sab::grid::index m3 1.4700011
} -returnCodes error -match glob -result {*not on grid m3*}

test grid-2.13 {non-numeric value fails} -body {
    ::sab::grid::index m3 abc
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Initialisation
# ----------------------------------------------------------------------------

test grid-3.1 {template without m3_offset fails} -body {
    set template [::sab::template::read_file [file join $root tech template.tcl]]
    ::sab::grid::init [dict remove $template m3_offset]
} -returnCodes error -match glob -result {*no value for m3_offset*}

test grid-3.2 {pitch off the 5 nm grid fails} -body {
    set template [::sab::template::read_file [file join $root tech template.tcl]]
    ::sab::grid::init [dict replace $template m2_pitch 0.482]
} -returnCodes error -match glob -result {*off the 5 nm grid*}

::sab::grid::init [::sab::template::read_file [file join $root tech template.tcl]]

# ----------------------------------------------------------------------------
# Relative placement
# ----------------------------------------------------------------------------

# Reference a at {2 10}, size {4 100}.  With Mt = Mti = identity the rule is
#   p = xy + ref + (ref_size + Md (ref_size + size) - size) / 2
# For b of size {2 60}, (ref_size + size) = {6 160}:
#   right   Md {{1 0} {0 0}}   x = 2 + (4 + 6 - 2)/2 = 6      y = 10 + (100 - 60)/2 = 30
#   left    Md {{-1 0} {0 0}}  x = 2 + (4 - 6 - 2)/2 = 0      y = 30
#   top     Md {{0 0} {0 1}}   x = 2 + (4 - 2)/2 = 3          y = 10 + (100 + 160 - 60)/2 = 110
#   bottom  Md {{0 0} {0 -1}}  x = 3                          y = 10 + (100 - 160 - 60)/2 = -50
set reference [dict create a {2 10 4 100}]

test grid-4.1 {right abuts and centres} -body {
    dict get [::sab::grid::relplace $reference b {2 60} -ref a -direction right] b
} -result {6 30 2 60}

test grid-4.2 {left abuts and centres} -body {
    dict get [::sab::grid::relplace $reference b {2 60} -ref a -direction left] b
} -result {0 30 2 60}

test grid-4.3 {top abuts and centres} -body {
    dict get [::sab::grid::relplace $reference b {2 60} -ref a -direction top] b
} -result {3 110 2 60}

test grid-4.4 {bottom abuts and centres} -body {
    dict get [::sab::grid::relplace $reference b {2 60} -ref a -direction bottom] b
} -result {3 -50 2 60}

test grid-4.5 {right is the default direction} -body {
    dict get [::sab::grid::relplace $reference b {2 60} -ref a] b
} -result {6 30 2 60}

test grid-4.6 {xy offset adds to the position} -body {
    dict get [::sab::grid::relplace $reference b {2 60} -ref a \
            -direction top -xy {1 -4}] b
} -result {4 106 2 60}

test grid-4.7 {no reference places at the origin plus xy} -body {
    ::sab::grid::relplace {} a {4 100} -direction left -xy {3 7}
} -result {a {3 7 4 100}}

test grid-4.8 {larger instance right of a smaller one} -body {
    # a' at {0 0} size {2 60}, new size {4 100}: x = (2 + 6 - 4)/2 = 2,
    # y = (60 - 100)/2 = -20
    dict get [::sab::grid::relplace {a {0 0 2 60}} b {4 100} -ref a] b
} -result {2 -20 4 100}

test grid-4.9 {placement keeps the earlier instances} -body {
    dict keys [::sab::grid::relplace $reference b {2 60} -ref a]
} -result {a b}

test grid-4.10 {centring on half a step fails} -body {
    ::sab::grid::relplace $reference b {3 60} -ref a -direction top
} -returnCodes error -match glob -result {*half a step*}

test grid-4.11 {unknown direction fails} -body {
    ::sab::grid::relplace $reference b {2 60} -ref a -direction up
} -returnCodes error -match glob -result {*unknown direction 'up'*}

test grid-4.12 {unknown reference fails} -body {
    ::sab::grid::relplace $reference b {2 60} -ref z
} -returnCodes error -match glob -result {*unknown reference instance 'z'*}

test grid-4.13 {duplicate name fails} -body {
    ::sab::grid::relplace $reference a {2 60}
} -returnCodes error -match glob -result {*'a' is already placed*}

test grid-4.14 {fractional size fails} -body {
    ::sab::grid::relplace $reference b {2.5 60} -ref a
} -returnCodes error -match glob -result {*two positive integers*}

test grid-4.15 {size with one value fails} -body {
    ::sab::grid::relplace $reference b {2} -ref a
} -returnCodes error -match glob -result {*must be {w h}*}

test grid-4.16 {zero size fails} -body {
    ::sab::grid::relplace $reference b {0 60} -ref a
} -returnCodes error -match glob -result {*two positive integers*}

test grid-4.17 {unknown option fails} -body {
    ::sab::grid::relplace $reference b {2 60} -mirror x
} -returnCodes error -match glob -result {*unknown option '-mirror'*}

test grid-4.18 {fractional xy fails} -body {
    ::sab::grid::relplace $reference b {2 60} -ref a -xy {0.5 0}
} -returnCodes error -match glob -result {*-xy must be two integers*}

cleanupTests
