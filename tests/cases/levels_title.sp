levels_title.sp clean netlist under a SPICE title line
XBUF a a_n y y_n vb vcc vee sab_cml_buf_x1
XNEXT y y_n z z_n vb vcc vee sab_cml_buf_x1
