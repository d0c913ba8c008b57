// ============================================================================
// levels_garbled.v    Buffer instance with a broken connection list
// ============================================================================

module top (a, a_n, vb, y, y_n);

  input  a, a_n, vb;
  output y, y_n;

  sab_cml_buf_x1 buf1 .A(a), .A_N(a_n), .VB(vb), .Y(y), .Y_N(y_n));

endmodule
