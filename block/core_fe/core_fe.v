// ---------------------------------------------------------------------------
// core_fe.v : core block, a tapped delay line with output inverters
// ---------------------------------------------------------------------------
module core_fe (start, tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7,
                tap8, tap9, tap10, tap11, tap12, tap13, tap14, tap15);
  input  start;
  output tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7;
  output tap8, tap9, tap10, tap11, tap12, tap13, tap14, tap15;

  wire line0, line1, line2, line3, line4, line5, line6, line7;
  wire line8, line9, line10, line11, line12, line13, line14, line15;

  // delay line
  JU_DLY_TDC_X1 stage0  (.A(start), .X(line0));
  JU_DLY_TDC_X1 stage1  (.A(line0), .X(line1));
  JU_DLY_TDC_X1 stage2  (.A(line1), .X(line2));
  JU_DLY_TDC_X1 stage3  (.A(line2), .X(line3));
  JU_DLY_TDC_X1 stage4  (.A(line3), .X(line4));
  JU_DLY_TDC_X1 stage5  (.A(line4), .X(line5));
  JU_DLY_TDC_X1 stage6  (.A(line5), .X(line6));
  JU_DLY_TDC_X1 stage7  (.A(line6), .X(line7));
  JU_DLY_TDC_X1 stage8  (.A(line7), .X(line8));
  JU_DLY_TDC_X1 stage9  (.A(line8), .X(line9));
  JU_DLY_TDC_X1 stage10 (.A(line9), .X(line10));
  JU_DLY_TDC_X1 stage11 (.A(line10), .X(line11));
  JU_DLY_TDC_X1 stage12 (.A(line11), .X(line12));
  JU_DLY_TDC_X1 stage13 (.A(line12), .X(line13));
  JU_DLY_TDC_X1 stage14 (.A(line13), .X(line14));
  JU_DLY_TDC_X1 stage15 (.A(line14), .X(line15));

  // tap inverters
  JU_INV_X1     drive0  (.A(line0), .Y(tap0));
  JU_INV_X1     drive1  (.A(line1), .Y(tap1));
  JU_INV_X1     drive2  (.A(line2), .Y(tap2));
  JU_INV_X1     drive3  (.A(line3), .Y(tap3));
  JU_INV_X1     drive4  (.A(line4), .Y(tap4));
  JU_INV_X1     drive5  (.A(line5), .Y(tap5));
  JU_INV_X1     drive6  (.A(line6), .Y(tap6));
  JU_INV_X1     drive7  (.A(line7), .Y(tap7));
  JU_INV_X1     drive8  (.A(line8), .Y(tap8));
  JU_INV_X1     drive9  (.A(line9), .Y(tap9));
  JU_INV_X1     drive10 (.A(line10), .Y(tap10));
  JU_INV_X1     drive11 (.A(line11), .Y(tap11));
  JU_INV_X1     drive12 (.A(line12), .Y(tap12));
  JU_INV_X1     drive13 (.A(line13), .Y(tap13));
  JU_INV_X1     drive14 (.A(line14), .Y(tap14));
  JU_INV_X1     drive15 (.A(line15), .Y(tap15));
endmodule
