* ============================================================================
* levels_garbled.sp    Buffer with a line that is no netlist
* ============================================================================

XBUF a a_n y y_n vb vcc vee sab_cml_buf_x1
@@ y y_n ?? 3 %%
