// ============================================================================
// levels_clean.v    Buffer chain and a follower to the pads
// ============================================================================

module chain (in, in_n, out, out_n, vb);

  input  in, in_n, vb;
  output out, out_n;
  wire   mid, mid_n;

  sab_cml_buf_x1 b1 (.A(in), .A_N(in_n), .VB(vb), .Y(mid), .Y_N(mid_n));
  sab_cml_buf_x1 b2 (mid, mid_n, vb, out, out_n);

endmodule

module top (a, a_n, vb, pad, pad_n);

  input  a, a_n, vb;
  output pad, pad_n;
  wire   l1, l1_n;

  chain     c  (.in(a), .in_n(a_n), .out(l1), .out_n(l1_n), .vb(vb));
  sab_ef_x2 ef (.A(l1), .A_N(l1_n), .VB(vb), .Y(pad), .Y_N(pad_n));

  /* the pad driver is a block of its own, outside the library */
  pad_driver drv (.P(pad), .N(pad_n));

endmodule
