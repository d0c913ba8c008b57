// ============================================================================
// levels_count.v    Buffer with VB left out of its named pins
// ============================================================================

module top (a, a_n, y, y_n);

  input  a, a_n;
  output y, y_n;

  sab_cml_buf_x1 buf1 (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n));

endmodule
