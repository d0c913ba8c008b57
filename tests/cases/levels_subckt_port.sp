* ============================================================================
* levels_subckt_port.sp    Follower inside a subcircuit, port into a buffer
* ============================================================================

.subckt drive IN IN_N OUT OUT_N BIAS SUPPLY GROUND
XEF IN IN_N OUT OUT_N BIAS SUPPLY GROUND sab_ef_x2
.ends drive

XDRIVE a a_n mid pad_n vb vcc vee drive
XBUF mid a_n y y_n vb vcc vee sab_cml_buf_x1
.end
