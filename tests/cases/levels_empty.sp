* ============================================================================
* levels_empty.sp    Comments and nothing else
* ============================================================================
