// ============================================================================
// levels_follower_chain.v    One follower into another, positional
// ============================================================================

module top (a, a_n, vb, pad, pad_n);

  input  a, a_n, vb;
  output pad, pad_n;
  wire   l2, l2_n;

  sab_ef_x2 first  (a, a_n, vb, l2, l2_n);
  sab_ef_x2 second (l2, l2_n, vb, pad, pad_n);

endmodule
