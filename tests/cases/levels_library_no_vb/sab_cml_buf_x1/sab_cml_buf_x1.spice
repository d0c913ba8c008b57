* ============================================================================
* sab_cml_buf_x1.spice    Port order of the CML buffer for level tests
* ============================================================================

.subckt sab_cml_buf_x1 A A_N Y Y_N VB VCC VEE
.ends sab_cml_buf_x1
