# ============================================================================
# cells.tcl    Cells the characteriser knows, with their arcs
# ============================================================================

namespace eval ::sab::char {
    variable cells [dict create]
}

# Every logic input is one leg of a pair that switches together, so a state
# names the true leg of each pair.  An arc runs from one input leg to the
# output leg that follows it; the other pair's leg gives the other output.
dict set ::sab::char::cells sab_cml_buf_x1 {
    pairs    {{A A_N}}
    outputs  {{Y A A} {Y_N A_N A_N}}
    bias     {VB}
    rate_hz  1e9
}
