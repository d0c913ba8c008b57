# ============================================================================
# sizing.test    Load and supply filter sizing, argument ranges
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src sizing.tcl]

proc ohm3 {value} {
    format %.3f $value
}

proc ff2 {value} {
    format %.2f $value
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

# ----------------------------------------------------------------------------
# rsil resistance
# ----------------------------------------------------------------------------

# w 1.0 um, l 6.0 um at res_wcs and 125 C, 98 K above the nominal 27 C:
#   factor = 1 + 3100e-6 * 98 + 0.3e-6 * 98^2 = 1 + 0.3038 + 0.0028812
#          = 1.3066812
#   body   = 7.98 * 6.0 / (1.0 + 0.02) = 47.88 / 1.02 = 46.941176
#   ends   = 2 * 4.5 / 1.0 = 9
#   R      = (46.941176 + 9) * 1.3066812 = 55.941176 * 1.3066812
#          = 73.097 ohm (ngspice 73.099)
test sizing-5.1 {rsil w 1.0 l 6.0 at res_wcs and 125 C} -body {
    ohm3 [::sab::sizing::rsil_ohm 1.0 6.0 wcs 125]
} -result 73.097

# Same rsil at typ and 25 C:
#   factor = 1 - 3100e-6 * 2 + 0.3e-6 * 4 = 0.9938012
#   R      = (7.0 * 6.0 / 1.02 + 9) * 0.9938012 = (41.176471 + 9) * 0.9938012
#          = 49.865 ohm (ngspice 49.866)
test sizing-5.2 {rsil w 1.0 l 6.0 typical at 25 C, the defaults} -body {
    ohm3 [::sab::sizing::rsil_ohm 1.0 6.0]
} -result 49.865

# w 1.5 um, l 6.0 um at res_wcs and 125 C:
#   R = (7.98 * 6.0 / 1.52 + 2 * 4.5 / 1.5) * 1.3066812 = (31.5 + 6) * 1.3066812
#     = 49.001 ohm (ngspice 49.002)
test sizing-5.3 {rsil w 1.5 l 6.0 at res_wcs and 125 C} -body {
    ohm3 [::sab::sizing::rsil_ohm 1.5 6.0 wcs 125]
} -result 49.001

# res_bcs lowers the body only, the ends stay at 9 ohm:
#   R = (6.02 * 6.0 / 1.02 + 9) * 0.9938012 = (35.411765 + 9) * 0.9938012
#     = 44.136 ohm (ngspice 44.137)
test sizing-5.4 {rsil w 1.0 l 6.0 at res_bcs and 25 C} -body {
    ohm3 [::sab::sizing::rsil_ohm 1.0 6.0 bcs 25]
} -result 44.136

# Typical at both ends of the range, 67 K below and 98 K above 27 C:
#   -40 C: 1 - 3100e-6 * 67 + 0.3e-6 * 67^2 = 0.7936467, R = 50.176471
#          * 0.7936467 = 39.822 ohm (ngspice 39.823)
#   125 C: 50.176471 * 1.3066812 = 65.565 ohm (ngspice 65.566)
test sizing-5.5 {temperature at -40 and 125 C passes} -body {
    list [ohm3 [::sab::sizing::rsil_ohm 1.0 6.0 typ -40]] \
            [ohm3 [::sab::sizing::rsil_ohm 1.0 6.0 typ 125]]
} -result {39.822 65.565}

test sizing-5.6 {width just below 0.5 um fails} -body {
    ::sab::sizing::rsil_ohm 0.495 6.0
} -returnCodes error -result {w_um 0.495 is out of range, expected 0.5 to 10}

test sizing-5.7 {width just above 10 um fails} -body {
    ::sab::sizing::rsil_ohm 10.005 6.0
} -returnCodes error -result {w_um 10.005 is out of range, expected 0.5 to 10}

test sizing-5.8 {length just below 0.5 um fails} -body {
    ::sab::sizing::rsil_ohm 1.0 0.495
} -returnCodes error -result {l_um 0.495 is out of range, expected 0.5 to 50}

test sizing-5.9 {length just above 50 um fails} -body {
    ::sab::sizing::rsil_ohm 1.0 50.005
} -returnCodes error -result {l_um 50.005 is out of range, expected 0.5 to 50}

test sizing-5.10 {temperature just below -40 C fails} -body {
    ::sab::sizing::rsil_ohm 1.0 6.0 typ -40.1
} -returnCodes error -result {temp_c -40.1 is out of range, expected -40 to 125}

test sizing-5.11 {temperature just above 125 C fails} -body {
    ::sab::sizing::rsil_ohm 1.0 6.0 wcs 125.1
} -returnCodes error -result {temp_c 125.1 is out of range, expected -40 to 125}

test sizing-5.12 {unknown corner fails} -body {
    ::sab::sizing::rsil_ohm 1.0 6.0 tt
} -returnCodes error -result {corner must be one of typ, bcs, wcs, got 'tt'}

test sizing-5.13 {non-numeric width fails} -body {
    ::sab::sizing::rsil_ohm 1um 6.0
} -returnCodes error -result {w_um must be a number, got '1um'}

test sizing-5.14 {non-numeric temperature fails} -body {
    ::sab::sizing::rsil_ohm 1.0 6.0 wcs hot
} -returnCodes error -result {temp_c must be a number, got 'hot'}

# ----------------------------------------------------------------------------
# rsil length for a target resistance
# ----------------------------------------------------------------------------

# 50 ohm at w 1.0 um, typ and 25 C:
#   (50 / 0.9938012 - 9) * 1.02 / 7.0 = (50.311873 - 9) * 1.02 / 7.0
#   = 6.019730 um, nearest 0.01 um step 6.02
test sizing-6.1 {50 ohm at w 1.0 is 6.02 um} -body {
    ::sab::sizing::rsil_length 50 1.0
} -result 6.02

test sizing-6.2 {length and resistance agree} -body {
    # (7.0 * 6.02 / 1.02 + 9) * 0.9938012 = 50.002 ohm
    ohm3 [::sab::sizing::rsil_ohm 1.0 [::sab::sizing::rsil_length 50 1.0]]
} -result 50.002

# 12.31 ohm: (12.31 / 0.9938012 - 9) * 1.02 / 7.0 = 0.49350 um, snapped 0.49
test sizing-6.3 {length just below 0.5 um fails, not clamped} -body {
    ::sab::sizing::rsil_length 12.31 1.0
} -returnCodes error -result {rsil length 0.4935 um for 12.31 ohm at w 1.0 um is out of range, expected 0.5 to 50}

# 12.35 ohm: 0.49937 um, snapped 0.5
test sizing-6.4 {length at 0.5 um passes} -body {
    ::sab::sizing::rsil_length 12.35 1.0
} -result 0.5

# 350 ohm: (350 / 0.9938012 - 9) * 1.02 / 7.0 = 50.00668 um, snapped 50.01
test sizing-6.5 {length just above 50 um fails, not clamped} -body {
    ::sab::sizing::rsil_length 350 1.0
} -returnCodes error -result {rsil length 50.01 um for 350 ohm at w 1.0 um is out of range, expected 0.5 to 50}

# 349.9 ohm: 49.99202 um, snapped 49.99
test sizing-6.6 {length just inside 50 um passes} -body {
    ::sab::sizing::rsil_length 349.9 1.0
} -result 49.99

test sizing-6.7 {width just below 0.5 um fails} -body {
    ::sab::sizing::rsil_length 50 0.495
} -returnCodes error -result {w_um 0.495 is out of range, expected 0.5 to 10}

test sizing-6.8 {width just above 10 um fails} -body {
    ::sab::sizing::rsil_length 50 10.005
} -returnCodes error -result {w_um 10.005 is out of range, expected 0.5 to 10}

test sizing-6.9 {non-numeric target fails} -body {
    ::sab::sizing::rsil_length 50R 1.0
} -returnCodes error -result {ohm must be a positive number, got '50R'}

test sizing-6.10 {negative target fails} -body {
    ::sab::sizing::rsil_length -50 1.0
} -returnCodes error -result {ohm must be a positive number, got '-50'}

# ----------------------------------------------------------------------------
# Drop across the filter resistor
# ----------------------------------------------------------------------------

# A 50 ohm rsil sized at tt (w 1.0, l 6.0) is 73.097 ohm at res_wcs and
# 125 C (sizing-5.1).  At 800 uA it drops 0.8e-3 * 73.097 = 58.5 mV, so Y
# high at ss would sit at vdd - 0.058, below the lowest 1 of vdd - 0.05.
test sizing-7.1 {50 ohm at tt drops 58 mV at ss and is refused} -body {
    ::sab::sizing::check_drop 800 [::sab::sizing::rsil_ohm 1.0 6.0 wcs 125] 0.05
} -returnCodes error -result {800 uA through 73.097 ohm: drop 0.0585 V at res_wcs and 125 C exceeds the window of 0.05 V}

# 800 uA through 62.49 ohm is 49.992 mV, through 62.51 ohm 50.008 mV
test sizing-7.2 {drop just inside the window is returned} -body {
    format %.6f [::sab::sizing::check_drop 800 62.49 0.05]
} -result 0.049992

test sizing-7.3 {drop just past the window fails} -body {
    ::sab::sizing::check_drop 800 62.51 0.05
} -returnCodes error -result {800 uA through 62.510 ohm: drop 0.0500 V at res_wcs and 125 C exceeds the window of 0.05 V}

test sizing-7.4 {branch current just below 100 uA fails} -body {
    ::sab::sizing::check_drop 99.9 62.49 0.05
} -returnCodes error -result {branch_ua 99.9 is out of range, expected 100 to 3200}

test sizing-7.5 {branch current just above 3200 uA fails} -body {
    ::sab::sizing::check_drop 3200.1 10 0.05
} -returnCodes error -result {branch_ua 3200.1 is out of range, expected 100 to 3200}

test sizing-7.6 {window just below 0.01 V fails} -body {
    ::sab::sizing::check_drop 800 10 0.0099
} -returnCodes error -result {window_v 0.0099 is out of range, expected 0.01 to 0.30}

test sizing-7.7 {window just above 0.30 V fails} -body {
    ::sab::sizing::check_drop 800 10 0.301
} -returnCodes error -result {window_v 0.301 is out of range, expected 0.01 to 0.30}

test sizing-7.8 {non-numeric resistance fails} -body {
    ::sab::sizing::check_drop 800 62R 0.05
} -returnCodes error -result {ohm_worst must be a positive number, got '62R'}

test sizing-7.9 {zero resistance fails} -body {
    ::sab::sizing::check_drop 800 0 0.05
} -returnCodes error -result {ohm_worst must be a positive number, got '0'}

test sizing-7.10 {non-numeric window fails} -body {
    ::sab::sizing::check_drop 800 62.49 50mV
} -returnCodes error -result {window_v must be a number, got '50mV'}

# ----------------------------------------------------------------------------
# Filter resistor for a branch current and window
# ----------------------------------------------------------------------------

proc resistor_figures {sizes} {
    dict with sizes {
        return [list $w_um $l_um [ohm3 $ohm_typ] [ohm3 $ohm_worst] \
                [format %.6f $drop_v]]
    }
}

# 800 uA and a 0.05 V window allow 0.05 / 0.8e-3 = 62.5 ohm at res_wcs
# and 125 C.  At w 1.0 um:
#   62.5 / 1.3066812 = 47.831101, less 9 ohm of ends = 38.831101
#   l = 38.831101 * 1.02 / 7.98 = 4.963374 um, snapped down to 4.96
#   worst = (7.98 * 4.96 / 1.02 + 9) * 1.3066812 = (38.804706 + 9) * 1.3066812
#         = 62.466 ohm, drop 0.8e-3 * 62.466 = 49.972 mV
#   typ   = (7.0 * 4.96 / 1.02 + 9) * 0.9938012 = 42.772 ohm
test sizing-8.1 {800 uA in 0.05 V picks w 1.0 l 4.96} -body {
    resistor_figures [::sab::sizing::filter_resistor 800 0.05 1.0]
} -result {1.0 4.96 42.772 62.466 0.049972}

# One step longer: (7.98 * 4.97 / 1.02 + 9) * 1.3066812 = (38.882941 + 9)
#   * 1.3066812 = 62.568 ohm, drop 50.054 mV
test sizing-8.2 {one step longer, 4.97 um, exceeds the window} -body {
    ::sab::sizing::check_drop 800 [::sab::sizing::rsil_ohm 1.0 4.97 wcs 125] 0.05
} -returnCodes error -result {800 uA through 62.568 ohm: drop 0.0501 V at res_wcs and 125 C exceeds the window of 0.05 V}

test sizing-8.3 {the chosen length is the longest within the window} -body {
    set chosen [dict get [::sab::sizing::filter_resistor 800 0.05 1.0] l_um]
    set next [expr {$chosen + 0.01}]
    list [expr {800e-6 * [::sab::sizing::rsil_ohm 1.0 $chosen wcs 125] <= 0.05}] \
            [expr {800e-6 * [::sab::sizing::rsil_ohm 1.0 $next wcs 125] > 0.05}]
} -result {1 1}

# 100 uA in 0.3 V allows 3000 ohm, past the longest rsil:
#   (7.98 * 50 / 1.02 + 9) * 1.3066812 = 522.903 ohm, drop 52.290 mV
test sizing-8.4 {a window past the longest rsil gives 50 um} -body {
    resistor_figures [::sab::sizing::filter_resistor 100 0.3 1.0]
} -result {1.0 50.0 349.954 522.903 0.052290}

# The shortest rsil at w 0.5: (7.98 * 0.5 / 0.52 + 2 * 4.5 / 0.5) * 1.3066812
#   = 33.547 ohm, 107 mV at 3200 uA
test sizing-8.5 {shortest length over the window fails} -body {
    ::sab::sizing::filter_resistor 3200 0.01 0.5
} -returnCodes error -result {3200 uA through 33.547 ohm: drop 0.1073 V at res_wcs and 125 C exceeds the window of 0.01 V}

test sizing-8.6 {branch current just below 100 uA fails} -body {
    ::sab::sizing::filter_resistor 99.9 0.05 1.0
} -returnCodes error -result {branch_ua 99.9 is out of range, expected 100 to 3200}

test sizing-8.7 {branch current just above 3200 uA fails} -body {
    ::sab::sizing::filter_resistor 3200.1 0.05 1.0
} -returnCodes error -result {branch_ua 3200.1 is out of range, expected 100 to 3200}

test sizing-8.8 {window just below 0.01 V fails} -body {
    ::sab::sizing::filter_resistor 800 0.0099 1.0
} -returnCodes error -result {window_v 0.0099 is out of range, expected 0.01 to 0.30}

test sizing-8.9 {window just above 0.30 V fails} -body {
    ::sab::sizing::filter_resistor 800 0.301 1.0
} -returnCodes error -result {window_v 0.301 is out of range, expected 0.01 to 0.30}

test sizing-8.10 {width just below 0.5 um fails} -body {
    ::sab::sizing::filter_resistor 800 0.05 0.495
} -returnCodes error -result {w_um 0.495 is out of range, expected 0.5 to 10}

test sizing-8.11 {width just above 10 um fails} -body {
    ::sab::sizing::filter_resistor 800 0.05 10.005
} -returnCodes error -result {w_um 10.005 is out of range, expected 0.5 to 10}

test sizing-8.12 {non-numeric branch current fails} -body {
    ::sab::sizing::filter_resistor 0.8mA 0.05 1.0
} -returnCodes error -result {branch_ua must be a number, got '0.8mA'}

# A window exactly as wide as the drop of 4.96 um (49.972 mV, sizing-8.1)
# still takes 4.96 um, and 1 pV less takes 4.95 um. The 1 pV case
# is inside the snapping tolerance, so it passes through the step back.
test sizing-8.13 {window equal to the drop of a grid length keeps it} -body {
    set window [expr {800e-6 * [::sab::sizing::rsil_ohm 1.0 4.96 wcs 125]}]
    dict get [::sab::sizing::filter_resistor 800 $window 1.0] l_um
} -result 4.96

test sizing-8.14 {window 1 pV under that drop steps back} -body {
    set window [expr {800e-6 * [::sab::sizing::rsil_ohm 1.0 4.96 wcs 125] - 1e-12}]
    dict get [::sab::sizing::filter_resistor 800 $window 1.0] l_um
} -result 4.95

# ----------------------------------------------------------------------------
# cmim capacitance
# ----------------------------------------------------------------------------

# 22 by 22 um: area 484 um2 * 1.5 fF/um2 = 726 fF, perimeter 88 um
# * 0.04 fF/um = 3.52 fF, typical 729.52 fF (ngspice 729.51)
test sizing-9.1 {cmim 22 by 22 typical} -body {
    ff2 [::sab::sizing::cmim_ff 22 22]
} -result 729.52

# 0.9 * 726 + 3.52 = 653.4 + 3.52 = 656.92 fF (ngspice 656.92)
test sizing-9.2 {cmim 22 by 22 at 0.9 of typical, cap_bcs} -body {
    ff2 [::sab::sizing::cmim_ff 22 22 bcs]
} -result 656.92

# 1.1 * 726 + 3.52 = 798.6 + 3.52 = 802.12 fF (ngspice 802.11)
test sizing-9.3 {cmim 22 by 22 at cap_wcs} -body {
    ff2 [::sab::sizing::cmim_ff 22 22 wcs]
} -result 802.12

# 10 by 20 um: 200 * 1.5 + 60 * 0.04 = 300 + 2.4 = 302.4 fF
test sizing-9.4 {cmim 10 by 20 typical} -body {
    ff2 [::sab::sizing::cmim_ff 10 20]
} -result 302.40

test sizing-9.5 {width just below 2 um fails} -body {
    ::sab::sizing::cmim_ff 1.99 22
} -returnCodes error -result {w_um 1.99 is out of range, expected 2 to 30}

test sizing-9.6 {width just above 30 um fails} -body {
    ::sab::sizing::cmim_ff 30.01 22
} -returnCodes error -result {w_um 30.01 is out of range, expected 2 to 30}

test sizing-9.7 {length just below 2 um fails} -body {
    ::sab::sizing::cmim_ff 22 1.99
} -returnCodes error -result {l_um 1.99 is out of range, expected 2 to 30}

test sizing-9.8 {length just above 30 um fails} -body {
    ::sab::sizing::cmim_ff 22 30.01
} -returnCodes error -result {l_um 30.01 is out of range, expected 2 to 30}

test sizing-9.9 {unknown corner fails} -body {
    ::sab::sizing::cmim_ff 22 22 cap_bcs
} -returnCodes error -result {corner must be one of typ, bcs, wcs, got 'cap_bcs'}

test sizing-9.10 {non-numeric width fails} -body {
    ::sab::sizing::cmim_ff 22u 22
} -returnCodes error -result {w_um must be a number, got '22u'}

# ----------------------------------------------------------------------------
# Filter capacitor
# ----------------------------------------------------------------------------

test sizing-10.1 {22 by 22 holds 656.92 fF at cap_bcs} -body {
    set sizes [::sab::sizing::filter_capacitor 22 22 650]
    list [dict get $sizes w_um] [dict get $sizes l_um] \
            [ff2 [dict get $sizes ff_typ]] [ff2 [dict get $sizes ff_design]]
} -result {22 22 729.52 656.92}

test sizing-10.2 {asking just above the cap_bcs value fails} -body {
    ::sab::sizing::filter_capacitor 22 22 656.93
} -returnCodes error -result {cmim 22 by 22 um holds 656.92 fF at cap_bcs, below the 656.93 fF asked}

test sizing-10.3 {asking just below the cap_bcs value passes} -body {
    ff2 [dict get [::sab::sizing::filter_capacitor 22 22 656.91] ff_design]
} -result 656.92

test sizing-10.4 {width just below 2 um fails} -body {
    ::sab::sizing::filter_capacitor 1.99 22 100
} -returnCodes error -result {w_um 1.99 is out of range, expected 2 to 30}

test sizing-10.5 {length just above 30 um fails} -body {
    ::sab::sizing::filter_capacitor 22 30.01 100
} -returnCodes error -result {l_um 30.01 is out of range, expected 2 to 30}

test sizing-10.6 {non-numeric minimum fails} -body {
    ::sab::sizing::filter_capacitor 22 22 0.7pF
} -returnCodes error -result {min_ff must be a positive number, got '0.7pF'}

test sizing-10.7 {negative minimum fails} -body {
    ::sab::sizing::filter_capacitor 22 22 -700
} -returnCodes error -result {min_ff must be a positive number, got '-700'}

cleanupTests
