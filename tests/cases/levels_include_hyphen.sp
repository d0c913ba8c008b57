* ============================================================================
* levels_include_hyphen.sp    Include of an unquoted path with a hyphen
* ============================================================================

.include levels_ef_into_buf.sp-draft
XBUF a a_n y y_n vb vcc vee sab_cml_buf_x1
