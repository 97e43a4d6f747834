module chain (start, tap0);
  input start;
  output tap0;
  wire line0;
  JU_DLY_TDC_X1 stage0 (.A(start), .X(line0));
  JU_INV_X1 drive0 (.A(line0), .Y(tap0));
  JU_FILL1 FILLER_0_0 ();
endmodule
