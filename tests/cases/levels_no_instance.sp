* ============================================================================
* levels_no_instance.sp    Subcircuit with nothing placed in it
* ============================================================================

.subckt spare A B
.ends spare
