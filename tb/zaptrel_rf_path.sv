// Receive path seen by the calibration: loss per code, detector gain, threshold taps and comparator.
`timescale 1ns/1ps

module zaptrel_rf_path #(
    parameter real TAP_DB      = 0.13,   // detected power per threshold tap
    parameter real CURVE_DB    = 0.14,   // loss of set_curve three codes from the best
    parameter real DET_DELAY   = 0.5,    // comparator output after its strobe
    parameter real SETTLE_TIME = 6.0,    // code and thr stable ahead of a strobe
    parameter int  NOISE_DEPTH = 256     // decisions with a noise draw
) (
    input  logic       clk,
    input  logic [2:0] code_rx,
    input  logic [6:0] thr,
    input  logic       det_rst,
    input  logic       cal_en,
    output logic       det
);

  // LOSS PER CODE
  // Read from the file that bench/logic.tcl writes from the Verilog-A
  // model's receive sweep, one "code loss_db" row per code.
  real model_loss [0:7];
  real model_min_loss;
  int  model_loaded = 0;

  task automatic load_loss(input string file_name);
    int  handle;
    int  code;
    int  fields;
    real loss;
    logic [7:0] seen;

    seen = '0;
    handle = $fopen(file_name, "r");
    if (handle == 0) $fatal(1, "cannot open the loss file %s", file_name);
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%d %f\n", code, loss);
      if (fields == 2) begin
        if (code < 0 || code > 7) $fatal(1, "loss file %s: code %0d out of range", file_name, code);
        model_loss[code] = loss;
        seen[code] = 1'b1;
      end else if (fields != -1) begin
        $fatal(1, "loss file %s: unreadable row", file_name);
      end
    end
    $fclose(handle);
    if (seen != 8'hff) $fatal(1, "loss file %s: codes present %b, need all eight", file_name, seen);

    model_min_loss = model_loss[0];
    for (int index = 1; index < 8; index++)
      if (model_loss[index] < model_min_loss) model_min_loss = model_loss[index];
    model_loaded = 1;
  endtask

  // DETECTED LEVEL PER CODE (taps)
  // level_late replaces level from decision switch_index on, for a path
  // that changes during a calibration.
  real level [0:7];
  real level_late [0:7];
  int  switch_index;

  task automatic set_late_equal;
    for (int code = 0; code < 8; code++) level_late[code] = level[code];
    switch_index = 1 << 30;
  endtask

  // The least-loss code sits at peak_tap.
  task automatic use_model(input real peak_tap);
    if (!model_loaded) $fatal(1, "use_model before load_loss");
    for (int code = 0; code < 8; code++)
      level[code] = peak_tap - (model_loss[code] - model_min_loss) / TAP_DB;
    set_late_equal();
  endtask

  // A quadratic loss curve about code best
  task automatic set_curve(input int best, input real peak_tap);
    real distance;
    for (int code = 0; code < 8; code++) begin
      distance = code - best;
      level[code] = peak_tap - CURVE_DB * distance * distance / 9.0 / TAP_DB;
    end
    set_late_equal();
  endtask

  task automatic set_level(input int code, input real tap);
    level[code]      = tap;
    level_late[code] = tap;
  endtask

  task automatic drift_after(input int index, input real tap);
    for (int code = 0; code < 8; code++) level_late[code] = tap;
    switch_index = index;
  endtask

  // DECISION NOISE
  // One draw per decision of a calibration, in taps, so that a reference
  // replaying decision n sees the same draw as the comparator.
  real noise [0:NOISE_DEPTH-1];
  int  noise_seed = 1;

  task automatic clear_noise;
    for (int index = 0; index < NOISE_DEPTH; index++) noise[index] = 0.0;
  endtask

  task automatic draw_noise(input real rms_taps);
    for (int index = 0; index < NOISE_DEPTH; index++)
      noise[index] = rms_taps * $dist_normal(noise_seed, 0, 10000) / 10000.0;
  endtask

  function automatic logic decide(input int index, input int code, input int tap);
    real detected;
    detected = index < switch_index ? level[code] : level_late[code];
    if (index < NOISE_DEPTH) detected += noise[index];
    decide = detected > tap;
  endfunction

  initial begin
    set_curve(3, 60.0);
    clear_noise();
  end

  // DECISION RECORD
  int      decisions = 0;
  int      recorded_code [$];
  int      recorded_thr [$];
  int      recorded_det [$];
  realtime recorded_time [$];
  integer  violations = 0;
  realtime code_changed = 0.0;
  realtime thr_changed = 0.0;

  task automatic clear_record;
    decisions = 0;
    recorded_code.delete();
    recorded_thr.delete();
    recorded_det.delete();
    recorded_time.delete();
  endtask

  always @(code_rx) code_changed = $realtime;
  always @(thr)     thr_changed = $realtime;

  // COMPARATOR
  // Armed at the falling clk edge inside a decide clock (det_rst low, cal_en
  // high), it decides on the next rising edge and holds det until the next
  // decision.
  logic armed = 1'b0;
  logic decision;

  always @(negedge clk) armed <= det_rst === 1'b0 && cal_en === 1'b1;

  initial det = 1'b0;

  always @(posedge clk)
    if (armed) begin
      if ($realtime - code_changed < SETTLE_TIME - 0.01) begin
        violations++;
        $display("PATH %0t: code_rx moved %0.3f ns ahead of the strobe", $realtime,
                 $realtime - code_changed);
      end
      if ($realtime - thr_changed < SETTLE_TIME - 0.01) begin
        violations++;
        $display("PATH %0t: thr moved %0.3f ns ahead of the strobe", $realtime,
                 $realtime - thr_changed);
      end
      if ((^{code_rx, thr}) === 1'bx) begin
        violations++;
        $display("PATH %0t: strobe on an unknown code or threshold", $realtime);
        decision = 1'bx;
      end else begin
        decision = decide(decisions, code_rx, thr);
      end
      det <= #(DET_DELAY) decision;
      recorded_code.push_back(code_rx);
      recorded_thr.push_back(thr);
      recorded_det.push_back(decision === 1'b1);
      recorded_time.push_back($realtime);
      decisions++;
    end

  // cal_en low powers the comparator down with det low.
  always @(negedge cal_en) det <= #(DET_DELAY) 1'b0;

endmodule
