// Self-checking test of zaptrel_cal against the behavioural receive path.
`timescale 1ns/1ps

module zaptrel_cal_tb;

  `include "zaptrel_cal_cases.svh"

  zaptrel_path_model path (
      .clk    (clk),
      .code_rx(code_rx),
      .thr    (thr),
      .det_rst(det_rst),
      .cal_en (cal_en),
      .det    (det)
  );

  initial begin
    named_cases();
    report("zaptrel_cal test");
  end

  // Stops a run that hangs, counted in clocks.
  initial begin
    repeat (20000) @(posedge clk);
    $display("FAIL: clock limit reached");
    $display("failures = %0d", failures + 1);
    $display("x_outputs = %0d", x_outputs);
    $fatal(1, "zaptrel_cal test did not finish");
  end

endmodule
