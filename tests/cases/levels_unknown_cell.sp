* ============================================================================
* levels_unknown_cell.sp    Cell with the library prefix but no model
* ============================================================================

XBUF a a_n y y_n vb vcc vee sab_cml_buf_x1
XNAND y y_n b b_n z z_n vb vcc vee sab_nand_x1
