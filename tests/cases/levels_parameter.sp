* ============================================================================
* levels_parameter.sp    Buffer given a multiplier it does not take
* ============================================================================

XBUF a a_n y y_n vb vcc vee sab_cml_buf_x1 m=2
