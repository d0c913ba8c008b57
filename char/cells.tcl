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
