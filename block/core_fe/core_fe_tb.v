// ---------------------------------------------------------------------------
// core_fe_tb.v : gate-level testbench of the routed core block
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module core_fe_tb;
  localparam TAPS = 16;

  reg            start;
  wire [TAPS-1:0] taps;
  integer        errors;
  integer        passed;
  integer        last;
  integer        edge_count;
  integer        step;

  core_fe dut (.start(start),
               .tap0(taps[0]),   .tap1(taps[1]),   .tap2(taps[2]),   .tap3(taps[3]),
               .tap4(taps[4]),   .tap5(taps[5]),   .tap6(taps[6]),   .tap7(taps[7]),
               .tap8(taps[8]),   .tap9(taps[9]),   .tap10(taps[10]), .tap11(taps[11]),
               .tap12(taps[12]), .tap13(taps[13]), .tap14(taps[14]), .tap15(taps[15]));

  // number of taps that have taken the new level, -1 where they are not a prefix
  function integer code(input [TAPS-1:0] value, input new_level);
    integer index;
    begin
      code = 0;
      while (code < TAPS && value[code] == new_level)
        code = code + 1;
      for (index = code; index < TAPS; index = index + 1)
        if (value[index] == new_level)
          code = -1;
    end
  endfunction

  // one start edge: the code must grow by one tap at a time, in tap order
  task run_edge(input level);
    begin
      start = level;
      last = 0;
      for (step = 0; step < 4000; step = step + 1) begin
        #0.001;
        passed = code(taps, ~level);
        if (passed < 0) begin
          $display("FAIL: taps %b are no thermometer code at %0.3f ns", taps, $realtime);
          errors = errors + 1;
        end else if (passed > last + 1) begin
          $display("FAIL: taps %0d to %0d changed together at %0.3f ns", last, passed - 1, $realtime);
          errors = errors + 1;
        end else if (passed < last) begin
          $display("FAIL: the code fell from %0d to %0d at %0.3f ns", last, passed, $realtime);
          errors = errors + 1;
        end
        if (passed > last)
          edge_count = edge_count + (passed - last);
        if (passed >= 0)
          last = passed;
      end
      if (last != TAPS) begin
        $display("FAIL: %0d of %0d taps changed after the %s edge", last, TAPS, level ? "rising" : "falling");
        errors = errors + 1;
      end
    end
  endtask

  initial begin
    errors = 0;
    edge_count = 0;
    start = 1'b0;
    #10;
    if (taps !== {TAPS{1'b1}}) begin
      $display("FAIL: taps %b with start low", taps);
      errors = errors + 1;
    end
    run_edge(1'b1);
    run_edge(1'b0);
    run_edge(1'b1);
    if (edge_count != 3 * TAPS) begin
      $display("FAIL: %0d tap changes, %0d expected", edge_count, 3 * TAPS);
      errors = errors + 1;
    end
    if (errors != 0)
      $fatal(1, "FAIL: %0d errors", errors);
    $display("PASS: %0d tap changes in order over three start edges", edge_count);
    $finish;
  end
endmodule
