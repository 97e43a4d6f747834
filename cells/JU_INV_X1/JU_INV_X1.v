// ---------------------------------------------------------------------------
// JU_INV_X1.v : behavioural model of the drive-1 inverter
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module JU_INV_X1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
