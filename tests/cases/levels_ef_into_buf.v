// ============================================================================
// levels_ef_into_buf.v    Follower outputs into a buffer
// ============================================================================

module top (a, a_n, vb, y, y_n);

  input  a, a_n, vb;
  output y, y_n;
  wire   l2, l2_n;

  sab_ef_x2      ef  (.A(a), .A_N(a_n), .VB(vb), .Y(l2), .Y_N(l2_n));
  sab_cml_buf_x1 buf1 (.A(l2), .A_N(l2_n), .VB(vb), .Y(y), .Y_N(y_n));

endmodule
