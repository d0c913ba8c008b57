* ============================================================================
* sab_ef_x2.spice    Port order of the emitter follower for level tests
* ============================================================================

.subckt sab_ef_x2 A A_N Y Y_N VB VCC VEE
.ends sab_ef_x2
