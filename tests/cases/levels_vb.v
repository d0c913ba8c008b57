// ============================================================================
// levels_vb.v    Follower output into a buffer's VB
// ============================================================================

module top (a, a_n, vb, y, y_n, pad_n);

  input  a, a_n, vb;
  output y, y_n, pad_n;
  wire   l2;

  sab_ef_x2      ef   (.A(a), .A_N(a_n), .VB(vb), .Y(l2), .Y_N(pad_n));
  sab_cml_buf_x1 buf1 (.A(a), .A_N(a_n), .VB(l2), .Y(y), .Y_N(y_n));

endmodule
