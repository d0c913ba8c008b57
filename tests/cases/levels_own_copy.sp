* ============================================================================
* levels_own_copy.sp    Netlist with its own copy of the follower
* ============================================================================

.subckt sab_ef_x2 A A_N Y Y_N VB VCC VEE
XQ1 VCC A   Y   VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 VCC A_N Y_N VEE npn13G2 Nx=2 le=0.9u we=0.07u
.ends sab_ef_x2

XEF a a_n l2 l2_n vb vcc vee sab_ef_x2
XBUF l2 l2_n y y_n vb vcc vee sab_cml_buf_x1
