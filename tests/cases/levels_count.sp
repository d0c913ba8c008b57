* ============================================================================
* levels_count.sp    Buffer with VEE left out
* ============================================================================

XBUF a a_n y y_n vb vcc sab_cml_buf_x1
