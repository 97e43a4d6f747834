// ---------------------------------------------------------------------------
// JU_DLY_TDC_X1.v : behavioural model of the TDC delay stage
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module JU_DLY_TDC_X1 (A, X);
  input  A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
