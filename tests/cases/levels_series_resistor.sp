* ============================================================================
* levels_series_resistor.sp    Follower outputs through series rppd
* ============================================================================

XEF a a_n l2 l2_n vb vcc vee sab_ef_x2
XR1 l2 mid vee rppd w=1u l=1u b=0 m=1
XR2 l2_n mid_n vee rppd w=1u l=1u b=0 m=1
XBUF mid mid_n y y_n vb vcc vee sab_cml_buf_x1
