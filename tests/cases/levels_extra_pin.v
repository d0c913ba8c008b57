// ============================================================================
// levels_extra_pin.v    Buffer instance with a pin the cell lacks
// ============================================================================

module top (a, a_n, vb, vcc, y, y_n);

  input  a, a_n, vb, vcc;
  output y, y_n;

  sab_cml_buf_x1 buf1 (.A(a), .A_N(a_n), .VB(vb), .VCC(vcc), .Y(y),
                       .Y_N(y_n));

endmodule
