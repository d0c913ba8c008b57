* ============================================================================
* levels_other_leg.sp    Follower Y_N into the buffer's A_N
* ============================================================================

XEF a a_n pad l2_n vb vcc vee sab_ef_x2
XBUF a l2_n y y_n vb vcc vee sab_cml_buf_x1
