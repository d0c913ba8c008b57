# ============================================================================
# sizing.test    Load sizing and argument ranges
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src sizing.tcl]

proc ohm3 {value} {
    format %.3f $value
}

# ----------------------------------------------------------------------------
# Load from tail current and swing
# ----------------------------------------------------------------------------

test sizing-1.1 {0.8 mA and 0.3 V give 375 ohm} -body {
    ::sab::sizing::load_ohm 800 0.3
} -result 375.0

test sizing-1.2 {3.2 mA and 0.1 V give 31.25 ohm} -body {
    ::sab::sizing::load_ohm 3200 0.1
} -result 31.25

test sizing-1.3 {100 uA and 0.45 V give 4500 ohm} -body {
    ::sab::sizing::load_ohm 100 0.45
} -result 4500.0

test sizing-1.4 {tail just below 100 uA fails} -body {
    ::sab::sizing::load_ohm 99.9 0.3
} -returnCodes error -result {tail_ua 99.9 is out of range, expected 100 to 3200}

test sizing-1.5 {tail just above 3200 uA fails} -body {
    ::sab::sizing::load_ohm 3200.1 0.3
} -returnCodes error -result {tail_ua 3200.1 is out of range, expected 100 to 3200}

test sizing-1.6 {swing just below 0.1 V fails} -body {
    ::sab::sizing::load_ohm 800 0.099
} -returnCodes error -result {swing_v 0.099 is out of range, expected 0.1 to 0.45}

test sizing-1.7 {swing just above 0.45 V fails} -body {
    ::sab::sizing::load_ohm 800 0.451
} -returnCodes error -result {swing_v 0.451 is out of range, expected 0.1 to 0.45}

test sizing-1.8 {non-numeric tail fails} -body {
    ::sab::sizing::load_ohm 0.8mA 0.3
} -returnCodes error -result {tail_ua must be a number, got '0.8mA'}

# ----------------------------------------------------------------------------
# rppd resistance
# ----------------------------------------------------------------------------

# w 1 um, l 1.18 um, typical: 260 * 1.18 / 1.006 + 2 * 35 / 1
#   = 306.8 / 1.006 + 70 = 304.970 + 70 = 374.970 ohm
test sizing-2.1 {rppd w 1 l 1.18 typical} -body {
    ohm3 [::sab::sizing::rppd_ohm 1 1.18]
} -result 374.970

# w 2 um, l 5 um, worst case: 286 * 5 / 2.006 + 2 * 35 / 2
#   = 1430 / 2.006 + 35 = 712.861 + 35 = 747.861 ohm
test sizing-2.2 {rppd w 2 l 5 at res_wcs} -body {
    ohm3 [::sab::sizing::rppd_ohm 2 5 286]
} -result 747.861

test sizing-2.3 {width just below 0.5 um fails} -body {
    ::sab::sizing::rppd_ohm 0.495 2
} -returnCodes error -result {w_um 0.495 is out of range, expected 0.5 to 10}

test sizing-2.4 {width just above 10 um fails} -body {
    ::sab::sizing::rppd_ohm 10.005 2
} -returnCodes error -result {w_um 10.005 is out of range, expected 0.5 to 10}

test sizing-2.5 {length just below 0.5 um fails} -body {
    ::sab::sizing::rppd_ohm 1 0.495
} -returnCodes error -result {l_um 0.495 is out of range, expected 0.5 to 50}

test sizing-2.6 {length just above 50 um fails} -body {
    ::sab::sizing::rppd_ohm 1 50.005
} -returnCodes error -result {l_um 50.005 is out of range, expected 0.5 to 50}

test sizing-2.7 {negative sheet resistance fails} -body {
    ::sab::sizing::rppd_ohm 1 2 -260
} -returnCodes error -result {rsh must be a positive number, got '-260'}

# ----------------------------------------------------------------------------
# rppd length for a target resistance
# ----------------------------------------------------------------------------

# 375 ohm at w 1 um, typical: (375 - 70) * 1.006 / 260 = 306.83 / 260
#   = 1.18012 um, nearest 0.01 um step 1.18 (rounded down)
test sizing-3.1 {375 ohm at w 1 typical is 1.18 um} -body {
    ::sab::sizing::rppd_length 375 1
} -result 1.18

# 375 ohm at w 1 um, res_wcs: 305 * 1.006 / 286 = 1.07283 um, nearest
# 0.01 um step 1.07 (rounded down)
test sizing-3.2 {375 ohm at w 1 worst case is 1.07 um} -body {
    ::sab::sizing::rppd_length 375 1 286
} -result 1.07

# 375 ohm at w 1 um, res_bcs: 305 * 1.006 / 234 = 1.31124 um, nearest 1.31
test sizing-3.3 {375 ohm at w 1 best case is 1.31 um} -body {
    ::sab::sizing::rppd_length 375 1 234
} -result 1.31

# 197 ohm: 127 * 1.006 / 260 = 0.49139 um, snapped 0.49
test sizing-3.4 {length just below 0.5 um fails, not clamped} -body {
    ::sab::sizing::rppd_length 197 1
} -returnCodes error -match glob -result {rppd length 0.4914 um for 197 ohm at w 1 um is out of range*}

# 199.3 ohm: 129.3 * 1.006 / 260 = 0.50029 um, snapped 0.5
test sizing-3.5 {length at 0.5 um passes} -body {
    ::sab::sizing::rppd_length 199.3 1
} -result 0.5

# 12995 ohm: 12925 * 1.006 / 260 = 50.0098 um, snapped 50.01
test sizing-3.6 {length just above 50 um fails, not clamped} -body {
    ::sab::sizing::rppd_length 12995 1
} -returnCodes error -match glob -result {rppd length 50.01 um for 12995 ohm*out of range*}

# 12990 ohm: 12920 * 1.006 / 260 = 49.9905 um, snapped 49.99
test sizing-3.7 {length just inside 50 um passes} -body {
    ::sab::sizing::rppd_length 12990 1
} -result 49.99

test sizing-3.8 {target below the end resistance fails} -body {
    ::sab::sizing::rppd_length 50 1
} -returnCodes error -match glob -result {rppd length * out of range*}

test sizing-3.9 {width just below 0.5 um fails} -body {
    ::sab::sizing::rppd_length 375 0.495
} -returnCodes error -result {w_um 0.495 is out of range, expected 0.5 to 10}

test sizing-3.10 {width just above 10 um fails} -body {
    ::sab::sizing::rppd_length 375 10.005
} -returnCodes error -result {w_um 10.005 is out of range, expected 0.5 to 10}

test sizing-3.11 {non-numeric target fails} -body {
    ::sab::sizing::rppd_length 375R 1
} -returnCodes error -result {ohm must be a positive number, got '375R'}

test sizing-3.12 {length and resistance agree} -body {
    # 1.18 um back through the model is 374.970 ohm (sizing-2.1)
    ohm3 [::sab::sizing::rppd_ohm 1 [::sab::sizing::rppd_length 375 1]]
} -result 374.970

# ----------------------------------------------------------------------------
# Range check used by recipes
# ----------------------------------------------------------------------------

test sizing-4.1 {value inside the range is returned} -body {
    ::sab::sizing::check_range nx 2 1 8
} -result 2

test sizing-4.2 {value at both ends passes} -body {
    list [::sab::sizing::check_range nx 1 1 8] [::sab::sizing::check_range nx 8 1 8]
} -result {1 8}

test sizing-4.3 {value below the range names argument and range} -body {
    ::sab::sizing::check_range nx 0 1 8
} -returnCodes error -result {nx 0 is out of range, expected 1 to 8}

test sizing-4.4 {value above the range names argument and range} -body {
    ::sab::sizing::check_range nx 9 1 8
} -returnCodes error -result {nx 9 is out of range, expected 1 to 8}

test sizing-4.5 {empty value fails} -body {
    ::sab::sizing::check_range nx {} 1 8
} -returnCodes error -result {nx must be a number, got ''}

cleanupTests
