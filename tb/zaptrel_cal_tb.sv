// Self-checking test of zaptrel_cal against a behavioural receive path.
`timescale 1ns/1ps

module zaptrel_cal_tb;

  localparam real PERIOD      = 4.0;
  localparam int  HOLD_CLOCKS = 16;
  localparam int  CAL_CLOCKS  = 129;   // hold-off, seven sweeps and the closing clock
  localparam int  WAIT_LIMIT  = 400;   // clocks allowed for any one wait

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       tx_en = 1'b0;
  logic       det;
  logic [2:0] code_rx;
  logic [2:0] code_tx;
  logic [5:0] thr;
  logic       det_rst;
  logic       busy;
  logic       done;
  logic       err;

  zaptrel_cal dut (.*);

  zaptrel_path_model #(.PERIOD(PERIOD)) path (
      .clk    (clk),
      .code_rx(code_rx),
      .thr    (thr),
      .det_rst(det_rst),
      .det    (det)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // WAVEFORM DUMP
  reg [8*512-1:0] vcd_file;

  initial begin
    if ($value$plusargs("vcd+%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end
  end

  // CHECK BOOKKEEPING
  integer failures = 0;
  integer x_outputs = 0;
  integer cycle = 0;
  integer busy_rise = -1;
  integer done_rise = -1;
  integer first_decide = -1;
  integer last_tx_high = -1;
  logic   busy_before = 1'b0;
  logic   done_before = 1'b0;
  logic   code_tx_moved = 1'b0;
  logic [2:0] code_tx_held;
  logic [15:0] outputs;

  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // Runs just after every rising edge, once the logic has updated.
  always @(posedge clk) begin
    cycle++;
    #0.1;
    if (rst_n === 1'b1) begin
      outputs = {code_rx, code_tx, thr, det_rst, busy, done, err};
      for (int index = 0; index < $bits(outputs); index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) x_outputs++;

      if (busy === 1'b1 && busy_before !== 1'b1) begin
        busy_rise     = cycle;
        first_decide  = -1;
        last_tx_high  = -1;
        code_tx_held  = code_tx;
        code_tx_moved = 1'b0;
      end
      if (busy === 1'b1) begin
        if (first_decide < 0 && tx_en === 1'b1) last_tx_high = cycle;
        if (first_decide < 0 && det_rst === 1'b0) first_decide = cycle;
        if (code_tx !== code_tx_held && !code_tx_moved) begin
          code_tx_moved = 1'b1;
          check("code_tx constant while busy", 1'b0);
        end
      end else begin
        check("det_rst high while not busy", det_rst === 1'b1);
        check("code_rx equals code_tx while not busy", code_rx === code_tx);
      end
      if (done === 1'b1 && done_before !== 1'b1) done_rise = cycle;
      check("busy and done never together", !(busy === 1'b1 && done === 1'b1));
    end
    busy_before = busy;
    done_before = done;
  end

  // STIMULUS HELPERS
  task automatic request;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_done(input string name);
    int waited;
    waited = 0;
    while (!(done === 1'b1 && done_rise == cycle) && waited < WAIT_LIMIT) begin
      @(posedge clk);
      #0.2;
      waited++;
    end
    check({name, ": done rose"}, waited < WAIT_LIMIT);
  endtask

  task automatic expect_result(input string name, input logic [2:0] code, input logic failed);
    int reference;
    check({name, ": done"}, done === 1'b1);
    check({name, ": busy low"}, busy === 1'b0);
    check({name, ": err"}, err === failed);
    check({name, ": code_rx"}, code_rx === code);
    check({name, ": code_tx"}, code_tx === code);
    reference = (last_tx_high > busy_rise) ? last_tx_high : busy_rise;
    check({name, ": hold-off of 16 receive clocks"}, first_decide - 1 - reference == HOLD_CLOCKS);
    check({name, ": 129 clocks from request to done"}, done_rise - reference == CAL_CLOCKS);
    check({name, ": code_tx held while busy"}, !code_tx_moved);
    $display("%-28s code_rx=%0d code_tx=%0d err=%0d thr=%0d clocks=%0d", name, code_rx, code_tx,
             err, thr, done_rise - busy_rise);
  endtask

  task automatic calibrate(input string name, input logic [2:0] code, input logic failed);
    request();
    wait_done(name);
    expect_result(name, code, failed);
  endtask

  task automatic reset_logic;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // CASES
  initial begin
    int abort_edge;

    path.set_peak(0, 150.0, 40.0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_done("best code 0 after reset");
    expect_result("best code 0 after reset", 3'd0, 1'b0);

    path.set_peak(1, 150.0, 40.0);
    calibrate("best code 1", 3'd1, 1'b0);

    path.set_peak(6, 150.0, 40.0);
    calibrate("best code 6", 3'd6, 1'b0);

    path.set_peak(7, 150.0, 40.0);
    calibrate("best code 7", 3'd7, 1'b0);

    // Codes 2 to 5 pass, so the centre 3.5 rounds down.
    path.set_flat(2, 5, 150.0, 60.0);
    calibrate("flat window 2..5", 3'd3, 1'b0);

    // Code 3 misses the bisection result (thr 32, 148 mV) but passes one step lower.
    path.set_peak(4, 150.0, 40.0);
    path.set_code(3, 146.0);
    calibrate("neighbour one step down", 3'd3, 1'b0);

    // Transmit at the request, then a one-clock transmit pulse inside the hold-off.
    path.set_peak(5, 150.0, 40.0);
    @(negedge clk);
    tx_en = 1'b1;
    request();
    repeat (4) @(negedge clk);
    tx_en = 1'b0;
    repeat (10) @(negedge clk);
    tx_en = 1'b1;
    @(negedge clk);
    tx_en = 1'b0;
    wait_done("hold-off restart");
    expect_result("hold-off restart", 3'd5, 1'b0);

    // Transmit during the third sweep.
    path.set_peak(1, 150.0, 40.0);
    request();
    while (first_decide < 0 || cycle < first_decide + 40) @(negedge clk);
    tx_en = 1'b1;
    @(posedge clk);
    #0.2;
    abort_edge = cycle;
    check("abort: done at once", done === 1'b1 && done_rise == abort_edge);
    check("abort: busy low", busy === 1'b0);
    check("abort: err", err === 1'b1);
    check("abort: code_rx restored", code_rx === 3'd5);
    check("abort: code_tx kept", code_tx === 3'd5 && !code_tx_moved);
    check("abort: det_rst high", det_rst === 1'b1);
    $display("%-28s code_rx=%0d code_tx=%0d err=%0d clocks=%0d", "transmit during sweep",
             code_rx, code_tx, err, done_rise - busy_rise);
    repeat (3) @(negedge clk);
    tx_en = 1'b0;

    // No code reaches even the lowest threshold.
    path.set_peak(3, 10.0, 5.0);
    calibrate("empty window", 3'd5, 1'b1);

    // The detector is above the top of the DAC range.
    path.set_peak(2, 300.0, 40.0);
    calibrate("top threshold marked", 3'd5, 1'b1);

    path.set_peak(6, 150.0, 40.0);
    calibrate("recovery after failures", 3'd6, 1'b0);

    // A failure with no success since reset falls back to code 4.
    path.set_peak(3, 10.0, 5.0);
    reset_logic();
    wait_done("empty window after reset");
    expect_result("empty window after reset", 3'd4, 1'b1);

    path.set_peak(2, 150.0, 40.0);
    calibrate("best code 2 after reset", 3'd2, 1'b0);

    repeat (4) @(negedge clk);
    failures = failures + path.violations;
    $display("model_violations = %0d", path.violations);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    if (failures != 0 || x_outputs != 0) $fatal(1, "zaptrel_cal test failed");
    $finish;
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
