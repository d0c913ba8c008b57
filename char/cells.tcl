# ============================================================================
# cells.tcl    Cells the characteriser knows, with their arcs
# ============================================================================

namespace eval ::sab::char {
    variable cells [dict create]
}

# Every logic input is one leg of a pair that switches together, so a state
# names the true leg of each pair.  An arc runs from one input leg to the
# output leg that follows it; the other pair's leg gives the other output.
# The highest rate is searched with one input of the same cell plus 5 fF as
# the load, or with rate_load_ff on each output where the cell must not
# drive a library input.  An L2 output is given its datasheet point at the
# L2 load.
dict set ::sab::char::cells sab_cml_buf_x1 {
    kind     logic
    level    L1
    pairs    {{A A_N}}
    outputs  {{Y A A} {Y_N A_N A_N}}
    bias     {VB}
    rate_hz  1e9
}

dict set ::sab::char::cells sab_ef_x2 {
    kind          logic
    level         L2
    pairs         {{A A_N}}
    outputs       {{Y A A} {Y_N A_N A_N}}
    bias          {VB}
    rate_hz       1e9
    rate_load_ff  50
}

# The latch's second pair is its clock, held at its true level (open)
# for the D to Q tables.  Its rate is that of CK, with D toggling at half
# of it, and its rated load is one input leg of load_cell plus 5 fF.  Its
# timing windows take settle_extra, s, in place of the buffer's 25 ps: on
# the extracted latch at ss, 4 ps and 2 fF, Q_N stood 3.3 mV from its
# settled level 112 ps after CK began to rise, more than 1 % of its
# swing.  After 200 ps every point of the tables lies within 1 %.
dict set ::sab::char::cells sab_cml_latch_x1 {
    kind          latch
    level         L1
    pairs         {{D D_N} {CK CK_N}}
    outputs       {{Q D IQ} {Q_N D_N IQN}}
    bias          {VB}
    rate_hz       1e9
    load_cell     sab_cml_buf_x1
    settle_extra  200e-12
}

# The reference has no arcs.  IREF is fed its 800 uA from ground, so that
# the VCC current is the cell's own.  Its admittance falls with frequency,
# so its capacitance is taken from the admittance at the rated 1 GHz.
dict set ::sab::char::cells sab_bias_ref {
    kind           bias
    pairs          {}
    outputs        {}
    bias           {IREF}
    fixture        "iref 0 IREF 800u\ncfeed IREF 0 1u"
    analog         {VB}
    capacitance_hz 1e9
}
