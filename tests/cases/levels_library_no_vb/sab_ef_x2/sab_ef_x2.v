// ============================================================================
// sab_ef_x2.v    Port model of the emitter follower for level tests
// ============================================================================

`timescale 1ps / 1fs

module sab_ef_x2 (A, A_N, VB, Y, Y_N);

  input  A;
  input  A_N;
  input  VB;
  output Y;
  output Y_N;

endmodule
