// ============================================================================
// char_latch_model.v    Model case of the latch tests
// ============================================================================

`timescale 1ps / 1fs

module sab_cml_latch_x1 (D, D_N, CK, CK_N, Q, Q_N, VB);

  input  D;
  input  D_N;
  input  CK;
  input  CK_N;
  output Q;
  output Q_N;
  input  VB;

  reg state;
  reg state_n;

  always @(*)
    if (CK) begin
      state   = D;
      state_n = D_N;
    end

  buf (Q,   state);
  buf (Q_N, state_n);

  // Placeholder delays until the characterised Liberty values are written here
  specify
    (D   => Q)   = (4, 4);
    (D_N => Q_N) = (4, 4);
  endspecify

endmodule
