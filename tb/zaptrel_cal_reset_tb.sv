// Unknown outputs of zaptrel_cal after a reset taken with every input unknown.
`timescale 1ns/1ps

module zaptrel_cal_reset_tb;

  localparam real PERIOD     = 4.0;
  localparam real DWELL      = 8.0;
  localparam int  OBSERVED   = 300;   // clocks watched after each release
  localparam int  DONE_LIMIT = 400;   // clocks for the calibration that reset asks for

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       tx_en;
  logic       det;
  logic [2:0] code_rx;
  logic [2:0] code_tx;
  logic [6:0] thr;
  logic       det_rst;
  logic       cal_en;
  logic       busy;
  logic       done;
  logic       err;

  zaptrel_cal dut (.*);

  // CLOCK
  // clk is x until driven, and then runs with 4 ns period.
  logic clk_running = 1'b0;

  initial clk = 1'bx;

  always begin
    wait (clk_running);
    clk = 1'b0;
    while (clk_running) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
    end
  end

  // DETECTOR
  // det follows a fixed level of 40.5 taps on every code, held per dwell
  // as the comparator holds it, or x while the inputs are left unknown.
  logic inputs_known = 1'b0;
  logic decision = 1'b0;

  always @(posedge clk)
    if (cal_en === 1'b1 && det_rst === 1'b0) decision <= #0.5 (thr < 7'd41);

  assign det = inputs_known ? decision : 1'bx;

  // OUTPUT SCAN
  // A bit counts once, however many samples find it unknown.
  logic [18:0] outputs;
  logic [18:0] unknown_bits = '0;
  logic        watching = 1'b0;
  int          samples = 0;

  function automatic string bit_name(input int index);
    if (index >= 16)      bit_name = $sformatf("code_rx[%0d]", index - 16);
    else if (index >= 13) bit_name = $sformatf("code_tx[%0d]", index - 13);
    else if (index >= 6)  bit_name = $sformatf("thr[%0d]", index - 6);
    else case (index)
      5:       bit_name = "det_rst";
      4:       bit_name = "cal_en";
      3:       bit_name = "busy";
      2:       bit_name = "done";
      1:       bit_name = "err";
      default: bit_name = "(none)";
    endcase
  endfunction

  task automatic scan(input string when);
    outputs = {code_rx, code_tx, thr, det_rst, cal_en, busy, done, err};
    samples++;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown_bits[index]) begin
        unknown_bits[index] = 1'b1;
        $display("UNKNOWN %0t: %s is %b %s", $realtime, bit_name(index), outputs[index], when);
      end
  endtask

  always @(code_rx or code_tx or thr or det_rst or cal_en or busy or done or err)
    if (watching) #0 scan("after an output change");

  always @(posedge clk or negedge clk)
    if (watching) #0.1 scan("after a clk edge");

  // SEQUENCE
  // Each round holds reset low with every input unknown, drives the inputs,
  // releases reset and then watches the outputs through the calibration
  // that reset asks for.
  int done_count = 0;
  int rounds_done = 0;
  logic round_done_seen;

  always @(posedge done) done_count++;

  task automatic unknown_inputs_in_reset(input real hold);
    rst_n        = 1'b0;
    inputs_known = 1'b0;
    clk_running  = 1'b0;
    #0.1;
    clk   = 1'bx;
    start = 1'bx;
    tx_en = 1'bx;
    #(hold);
    scan("at the end of reset, inputs unknown");
  endtask

  task automatic release_and_watch(input string name);
    int count;
    int waited;

    inputs_known = 1'b1;
    start        = 1'b0;
    tx_en        = 1'b0;
    clk_running  = 1'b1;
    #(2.25 * PERIOD);
    scan("at the end of reset, inputs driven");
    rst_n    = 1'b1;
    watching = 1'b1;
    #0.1 scan("just after the release");

    count = done_count;
    waited = 0;
    while (done_count == count && waited < DONE_LIMIT) begin
      @(posedge clk);
      waited++;
    end
    round_done_seen = done_count > count;
    if (!round_done_seen) $display("FAIL: %s: done did not rise within %0d clocks", name, DONE_LIMIT);
    repeat (OBSERVED - waited > 8 ? OBSERVED - waited : 8) @(posedge clk);
    #1.0;
    watching = 1'b0;
    rounds_done++;
    $display("%-40s done=%b err=%b code_rx=%0d code_tx=%0d thr=%0d", name, done, err, code_rx,
             code_tx, thr);
  endtask

  int missing_done = 0;
  int unknown_count = 0;

  initial begin
    // Power-up: reset from time 0 with every input unknown
    rst_n = 1'b0;
    unknown_inputs_in_reset(20.0);
    release_and_watch("power-up reset, inputs unknown");
    if (!round_done_seen) missing_done++;

    // Reset taken inside a calibration, with the inputs going unknown
    @(posedge clk);
    #1.0 start = 1'b1;
    #(DWELL) start = 1'b0;
    #(15.0 * DWELL + 1.0);
    unknown_inputs_in_reset(17.3);
    release_and_watch("reset inside a calibration, inputs unknown");
    if (!round_done_seen) missing_done++;

    // Reset from the idle state after a calibration
    @(posedge clk);
    #1.0;
    unknown_inputs_in_reset(9.0);
    release_and_watch("reset after idle, inputs unknown");
    if (!round_done_seen) missing_done++;

    $display("reset_rounds = %0d", rounds_done);
    $display("output_samples = %0d", samples);
    $display("missing_done = %0d", missing_done);
    for (int index = 0; index < $bits(unknown_bits); index++) unknown_count += unknown_bits[index];
    $display("x_outputs = %0d", unknown_count);
    if (unknown_bits != '0 || missing_done != 0) $fatal(1, "zaptrel_cal reset test failed");
    $finish;
  end

endmodule
