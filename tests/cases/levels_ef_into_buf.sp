* ============================================================================
* levels_ef_into_buf.sp    Follower outputs into a buffer
* ============================================================================

XEF a a_n l2 l2_n vb vcc vee sab_ef_x2
XBUF l2 l2_n y y_n vb vcc vee sab_cml_buf_x1
