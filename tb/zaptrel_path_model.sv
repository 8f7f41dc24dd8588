// Behavioural receive path: filter response, detector and threshold comparator.
`timescale 1ns/1ps

module zaptrel_path_model #(
    parameter real PERIOD    = 4.0,
    parameter real DET_DELAY = 0.5,   // comparator output after the deciding edge
    parameter real DET_HOLD  = 0.2    // det stays valid this long after the sampling edge
) (
    input  logic       clk,
    input  logic [2:0] code_rx,
    input  logic [5:0] thr,
    input  logic       det_rst,
    output logic       det
);

  // DETECTED POWER AND THRESHOLD (mV at the comparator)
  real power_mv [0:7];

  function automatic real threshold_mv(input logic [5:0] code);
    threshold_mv = 20.0 + 4.0 * code;
  endfunction

  task automatic set_peak(input int best, input real peak_mv, input real drop_mv);
    for (int code = 0; code < 8; code++)
      power_mv[code] = peak_mv - drop_mv * (code - best) * (code - best);
  endtask

  task automatic set_code(input int code, input real level_mv);
    power_mv[code] = level_mv;
  endtask

  task automatic set_flat(input int low, input int high, input real level_mv, input real floor_mv);
    for (int code = 0; code < 8; code++)
      power_mv[code] = (code >= low && code <= high) ? level_mv : floor_mv;
  endtask

  // TIMING CHECKS
  integer   violations = 0;
  realtime  code_changed = 0.0;
  realtime  thr_changed = 0.0;
  logic     det_rst_before = 1'b1;
  logic     sample_next = 1'b0;

  always @(code_rx) code_changed = $realtime;
  always @(thr)     thr_changed = $realtime;

  // COMPARATOR
  // det is driven to X outside the clock in which the logic must sample it,
  // so a mark taken on any other edge turns into X at the outputs.
  initial det = 1'bx;

  always @(posedge clk) begin
    if (det_rst === 1'b0) begin
      if (det_rst_before !== 1'b1) begin
        violations++;
        $display("MODEL %0t: decide clock not preceded by a settle clock", $realtime);
      end
      if ($realtime - code_changed < 2.0 * PERIOD - 0.01) begin
        violations++;
        $display("MODEL %0t: code_rx changed %0.3f ns before the decision", $realtime,
                 $realtime - code_changed);
      end
      if ($realtime - thr_changed < PERIOD - 0.01) begin
        violations++;
        $display("MODEL %0t: thr changed %0.3f ns before the decision", $realtime,
                 $realtime - thr_changed);
      end
      if ((^{code_rx, thr}) === 1'bx) det <= #(DET_DELAY) 1'bx;
      else det <= #(DET_DELAY) (power_mv[code_rx] > threshold_mv(thr));
      sample_next = 1'b1;
    end else if (sample_next) begin
      det <= #(DET_HOLD) 1'bx;
      sample_next = 1'b0;
    end
    det_rst_before = det_rst;
  end

endmodule
