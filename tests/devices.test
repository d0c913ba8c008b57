# ============================================================================
# devices.test    Device footprints and anchors on the grids
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {template grid devices} {
    source [file join $root src $part.tcl]
}
::sab::grid::init [::sab::template::read_file [file join $root tech template.tcl]]

# ----------------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------------

# npn13G2 pSD 7.11 um tall, 1422 steps of 5 nm
test devices-1.1 {npn13G2 footprint} -body {
    ::sab::devices::npn_footprint
} -result {15 1422}

# rppd l 1.22 um, pSD 1.22 + 1.22 = 2.44 um, 488 steps
test devices-1.2 {rppd footprint, even height} -body {
    ::sab::devices::rppd_footprint 1.22
} -result {3 488}

# l 1.215 um gives 487 steps, rounded up to 488 to keep the centre on grid
test devices-1.3 {rppd footprint, odd height rounded up} -body {
    ::sab::devices::rppd_footprint 1.215
} -result {3 488}

# rsil w 1.5 um has a salicide block 1.86 um across, 4 sites (1.92 um),
# and l 6.14 um makes it 7.20 um tall, 1440 steps
test devices-1.4 {rsil footprint} -body {
    ::sab::devices::rsil_footprint 1.5 6.14
} -result {4 1440}

# w 1.56 um gives a block of 1.92 um, 4 sites, and l 6.145 um gives 1441
# steps, rounded up to 1442
test devices-1.5 {rsil footprint on a site edge, odd height rounded up} -body {
    ::sab::devices::rsil_footprint 1.56 6.145
} -result {4 1442}

test devices-1.6 {rsil footprint just past a site edge} -body {
    ::sab::devices::rsil_footprint 1.565 6.14
} -result {5 1440}

# ----------------------------------------------------------------------------
# Anchors
# ----------------------------------------------------------------------------

# Column at site 6 (2.88 um), 15 sites wide, centre 2.88 + 3.60 = 6.48 um.
# Bottom at step 1534 (7.67 um), pSD 3.33 below the emitter, so 11.00.
test devices-2.1 {npn anchor, N} -body {
    ::sab::devices::anchor {Q {6 1534 15 1422}} Q N
} -result {6.48 11.0}

# Site 36 (17.28 um), centre 20.88.  Bottom 7.22 and, flipped, the pSD
# 3.78 below the emitter, so 11.00.
test devices-2.2 {npn anchor, MX} -body {
    ::sab::devices::anchor {T {36 1444 15 1422}} T MX
} -result {20.88 11.0}

# Site 12 (5.76 um), 3 sites, centre 6.48.  Bottom 17.28, 488 steps, 18.50.
test devices-2.3 {rppd anchor} -body {
    ::sab::devices::anchor {R {12 3456 3 488}} R rppd
} -result {6.48 18.5}

test devices-2.4 {unknown kind is refused} -body {
    ::sab::devices::anchor {R {12 3456 3 488}} R R90
} -returnCodes error -match glob -result "devices: no anchor for kind 'R90'"

test devices-2.5 {unknown instance is refused} -body {
    ::sab::devices::anchor {R {12 3456 3 488}} Q N
} -returnCodes error -result {devices: no instance 'Q' in the placement}

# ----------------------------------------------------------------------------
# Tail placement by relplace
# ----------------------------------------------------------------------------

# Collector resistor on top, 590 steps clear, at 1444 + 1422 + 590 = 3456.
# Degeneration (l 0.70, 384 steps) below, 132 steps clear, at
# 1444 - 384 - 132 = 928.  Both centred, (15 - 3) / 2 = 6 sites in.
test devices-3.1 {tail unit placement} -body {
    set placement [::sab::devices::place_tail {} T 1.18 0.70 -xy {36 1444}]
    list [dict get $placement TRC] [dict get $placement TRE]
} -result {{42 3456 3 480} {42 928 3 384}}

cleanupTests
