* ============================================================================
* levels_recursive.sp    Two subcircuits that place each other
* ============================================================================

.subckt ping A Y VB
XBUF A A Y Y VB VCC VEE sab_cml_buf_x1
XPONG Y A VB pong
.ends ping

.subckt pong A Y VB
XPING A Y VB ping
.ends pong

XTOP a y vb ping
