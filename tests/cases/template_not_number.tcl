# ============================================================================
# template_not_number.tcl    Template case with a unit on a value
# ============================================================================

namespace eval ::sab::template {
    variable site_width        0.48um
}
