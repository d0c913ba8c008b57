# ============================================================================
# template_exec.tcl    Template case that runs a command
# ============================================================================

namespace eval ::sab::template {
    variable site_width        [exec echo 0.48]
}
