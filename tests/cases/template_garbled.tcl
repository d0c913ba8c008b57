# ============================================================================
# template_garbled.tcl    Template case with an unclosed brace
# ============================================================================

namespace eval ::sab::template {
    variable site_width        0.48
    variable site_height       {26.46
}
