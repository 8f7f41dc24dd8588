// Behavioural receive path: filter loss per code, detector, string and comparator.
`timescale 1ns/1ps

module zaptrel_path_model #(
    parameter real DET_DELAY   = 0.5,    // comparator output after the deciding edge
    parameter real SETTLE_TIME = 6.0,    // code and thr stable before a decision
    parameter real LOSS_DB     = 0.14,   // loss three codes from the best
    parameter real TAP_DB      = 0.145   // detected power per tap
) (
    input  logic       clk,
    input  logic [2:0] code_rx,
    input  logic [6:0] thr,
    input  logic       det_rst,
    input  logic       cal_en,
    output logic       det
);

  // DETECTED LEVEL PER CODE (taps)
  // Decisions from switch_index on use the second set, which stands for a
  // path that drifts during a calibration.
  real level    [0:7];
  real level_late [0:7];
  int  switch_index = 1 << 30;

  task automatic set_curve(input int best, input real peak_tap);
    for (int code = 0; code < 8; code++) begin
      level[code]      = peak_tap - LOSS_DB / TAP_DB * (code - best) * (code - best) / 9.0;
      level_late[code] = level[code];
    end
    switch_index = 1 << 30;
  endtask

  task automatic set_level(input int code, input real tap);
    level[code]      = tap;
    level_late[code] = tap;
  endtask

  task automatic drift_after(input int index, input real tap);
    for (int code = 0; code < 8; code++) level_late[code] = tap;
    switch_index = index;
  endtask

  // Comparator decision number index, counted from the start of a calibration
  function automatic logic decide(input int index, input int code, input int tap);
    decide = (index < switch_index ? level[code] : level_late[code]) > tap;
  endfunction

  // DECISION RECORD
  int      decisions = 0;
  int      recorded_code [$];
  int      recorded_thr [$];
  integer  violations = 0;
  realtime code_changed = 0.0;
  realtime thr_changed = 0.0;

  task automatic clear_record;
    decisions = 0;
    recorded_code.delete();
    recorded_thr.delete();
  endtask

  always @(code_rx) code_changed = $realtime;
  always @(thr)     thr_changed = $realtime;

  // COMPARATOR
  // The strobe gate latches (not det_rst) and cal_en while clk is low and
  // passes the rising edge that ends a decide clock.
  logic strobe_enable = 1'b0;

  always @(clk or det_rst or cal_en)
    if (!clk) strobe_enable = !det_rst && cal_en;

  initial det = 1'b0;

  always @(posedge clk) begin
    if (strobe_enable) begin
      if ($realtime - code_changed < SETTLE_TIME - 0.01) begin
        violations++;
        $display("MODEL %0t: code_rx changed %0.3f ns before the decision", $realtime,
                 $realtime - code_changed);
      end
      if ($realtime - thr_changed < SETTLE_TIME - 0.01) begin
        violations++;
        $display("MODEL %0t: thr changed %0.3f ns before the decision", $realtime,
                 $realtime - thr_changed);
      end
      if ((^{code_rx, thr}) === 1'bx) begin
        violations++;
        $display("MODEL %0t: decision on an unknown code or threshold", $realtime);
        det <= #(DET_DELAY) 1'bx;
      end else begin
        det <= #(DET_DELAY) decide(decisions, code_rx, thr);
      end
      recorded_code.push_back(code_rx);
      recorded_thr.push_back(thr);
      decisions++;
    end
  end

  // cal_en low powers the comparator down with det low.
  always @(negedge cal_en) det <= #(DET_DELAY) 1'b0;

endmodule
