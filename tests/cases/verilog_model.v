// ============================================================================
// verilog_model.v    Model case of the Verilog delay tests
// ============================================================================

`timescale 1ps / 1fs

module verilog_gate (A, A_N, B, B_N, VB, Y, Y_N);

  input  A;
  input  A_N;
  input  B;
  input  B_N;
  input  VB;
  output Y;
  output Y_N;

  and (Y,   A,   B);
  or  (Y_N, A_N, B_N);

  // Placeholder delays until the characterised Liberty values are written here
  specify
    (A   => Y)   = (4, 4);
    (A_N => Y_N) = (4, 4);
  endspecify

endmodule
