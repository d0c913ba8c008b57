// ============================================================================
// sab_cml_buf_x1.v    Behavioural model of the CML buffer
// ============================================================================

`timescale 1ps / 1fs

module sab_cml_buf_x1 (A, A_N, VB, Y, Y_N);

  input  A;
  input  A_N;
  input  VB;
  output Y;
  output Y_N;

  buf (Y,   A);
  buf (Y_N, A_N);

  // Placeholder delays until the characterised Liberty values are written here
  specify
    (A   => Y)   = (4, 4);
    (A_N => Y_N) = (4, 4);
  endspecify

endmodule
