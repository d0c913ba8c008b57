* ============================================================================
* levels_clean.sp    Buffer chain and a follower to the pads
* ============================================================================

.global vcc vee

.SUBCKT chain IN IN_N OUT OUT_N VB
XB1 IN IN_N mid mid_n VB vcc vee sab_cml_buf_x1
XB2 mid mid_n OUT OUT_N VB vcc vee sab_cml_buf_x1
.ENDS chain

XCHAIN a a_n l1 l1_n vb chain
XEF L1 L1_N pad pad_n vb vcc vee
+ sab_ef_x2
XPAD pad pad_n vcc vee pad_driver
.end
