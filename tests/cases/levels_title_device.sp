Mixed follower and buffer test deck
* ============================================================================
* levels_title_device.sp    Title line that reads as a MOS device
* ============================================================================

XBUF a a_n y y_n vb vcc vee sab_cml_buf_x1
XEF y y_n pad pad_n vb vcc vee sab_ef_x2
