// ============================================================================
// levels_foreign.v    Follower into a positional block outside the library
// ============================================================================

module top (a, a_n, vb, pad, pad_n);

  input  a, a_n, vb;
  output pad, pad_n;
  wire   l2, l2_n;

  sab_ef_x2  ef  (.A(a), .A_N(a_n), .VB(vb), .Y(l2), .Y_N(l2_n));
  pad_driver drv (l2, l2_n, pad, pad_n);

endmodule
