* ============================================================================
* levels_include.sp    Netlist that pulls in another file
* ============================================================================

.include levels_clean.sp
XBUF a a_n y y_n vb vcc vee sab_cml_buf_x1
