  localparam real PERIOD        = 4.0;
  localparam real DWELL         = 8.0;
  localparam real FIRST_DECIDE  = 66.0;   // busy rising to the first decide clock
  localparam int  TOP_TAP       = 127;
  localparam int  WAIT_LIMIT    = 400;    // clocks for any one wait

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       tx_en = 1'b0;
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

  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // EVENT TIMES
  realtime clk_rise = 0.0;
  realtime busy_rise = -1.0;
  realtime done_rise = -1.0;
  realtime decide_start = -1.0;   // first decide clock of the calibration
  realtime tx_fall = -1.0;
  realtime tx_rise = -1.0;
  int      done_count = 0;
  int      busy_count = 0;
  logic [2:0] code_tx_at_busy;

  always @(posedge clk) clk_rise = $realtime;

  always @(posedge busy) begin
    busy_rise    = $realtime;
    decide_start = -1.0;
    busy_count++;
    code_tx_at_busy = code_tx;
    path.clear_record();
    #0.01;
    check("done falls as busy rises", done === 1'b0);
    check("err clears as busy rises", err === 1'b0);
  end

  always @(posedge done) begin
    done_rise = $realtime;
    done_count++;
    #0.01;
    check("busy falls as done rises", busy === 1'b0);
  end

  always @(negedge done) begin
    #0.01;
    if (rst_n === 1'b1) check("done stays high until the next calibration", busy === 1'b1);
  end

  always @(negedge det_rst)
    if (busy === 1'b1 && decide_start < 0.0) decide_start = $realtime;

  // CODE ACTIVITY
  // Changes of code_rx and the bits they toggle, per calibration.  Each
  // toggle recharges receive-bank gates.
  int         code_changes = 0;
  int         code_toggles = 0;
  int         changes_base = 0;
  int         toggles_base = 0;
  int         calibration_changes;
  int         calibration_toggles;
  logic [2:0] code_seen = 3'd4;
  logic [2:0] code_flips;

  // Icarus miscounts $countones of an expression, so the bits are summed.
  always @(code_rx)
    if (rst_n === 1'b1 && (^code_rx) !== 1'bx) begin
      code_flips = code_rx ^ code_seen;
      code_changes++;
      code_toggles += int'(code_flips[0]) + int'(code_flips[1]) + int'(code_flips[2]);
      code_seen = code_rx;
    end else if ((^code_rx) !== 1'bx) begin
      code_seen = code_rx;
    end

  always @(posedge done) begin
    #0.02;
    calibration_changes = code_changes - changes_base;
    calibration_toggles = code_toggles - toggles_base;
    changes_base = code_changes;
    toggles_base = code_toggles;
  end

  always @(negedge tx_en) tx_fall = $realtime;
  always @(posedge tx_en) tx_rise = $realtime;

  // CONTINUOUS CHECKS
  always @(det_rst)
    if (rst_n === 1'b1)
      check("det_rst changes only on a rising clk edge", $realtime == clk_rise);

  always @(code_tx) begin
    #0.01;
    if (rst_n === 1'b1)
      check("code_tx changes only as done rises", done_rise == $realtime - 0.01);
  end

  always @(err) begin
    #0.01;
    if (rst_n === 1'b1)
      check("err changes only as done or busy rises",
            done_rise == $realtime - 0.01 || busy_rise == $realtime - 0.01);
  end

  always @(cal_en or busy) begin
    #0.01;
    check("cal_en follows busy", cal_en === busy);
  end

  // Runs just after every rising edge, once the logic has updated.
  logic [18:0] outputs;

  always @(posedge clk) begin
    #0.1;
    if (rst_n === 1'b1) begin
      outputs = {code_rx, code_tx, thr, det_rst, cal_en, busy, done, err};
      for (int index = 0; index < $bits(outputs); index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) x_outputs++;
      if (busy === 1'b1) begin
        check("code_tx constant while busy", code_tx === code_tx_at_busy);
        check("busy and done never together", done === 1'b0);
      end else begin
        check("det_rst high while not busy", det_rst === 1'b1);
        check("code_rx equals code_tx while not busy", code_rx === code_tx);
      end
    end
  end

  // IDLE CLOCKS
  // Rising edges of the root clock and of every gated clock behind it,
  // counted from just after the end of a calibration to the next request.
  // The root clock rises once as its gate shuts with done.
  logic idle = 1'b0;
  int   idle_edges = 0;

  always @(posedge dut.root_clock)      if (idle) idle_edges++;
  always @(posedge dut.sequence_clock)  if (idle) idle_edges++;
  always @(posedge dut.control_clock)   if (idle) idle_edges++;
  always @(posedge dut.threshold_clock) if (idle) idle_edges++;
  always @(posedge dut.state_clock)     if (idle) idle_edges++;
  always @(posedge dut.code_clock)      if (idle) idle_edges++;
  always @(posedge dut.window_clock)    if (idle) idle_edges++;
  always @(posedge dut.hold_clock)      if (idle) idle_edges++;

  always @(posedge done) begin
    #(PERIOD / 4.0);
    idle = 1'b1;
  end

  // REFERENCE
  // The search, replayed on the path model's own decision function: the
  // expected code and thr of every dwell and the outcome.
  int         expect_code [$];
  int         expect_thr [$];
  int         last_raise;      // dwell of the last raise
  logic [2:0] expect_result;
  logic       expect_err;
  logic [2:0] held_code = 3'd4;

  function automatic logic trial(input int code, input int tap);
    trial = path.decide(expect_code.size(), code, tap);
    expect_code.push_back(code);
    expect_thr.push_back(tap);
  endfunction

  task automatic predict;
    int   order [8];
    int   code;
    int   tap;
    int   first;
    int   last;
    int   sum;
    int   climber;     // the last code that climbed
    logic found;
    logic above;
    logic coarse;
    logic outcome;

    order = '{4, 5, 7, 6, 2, 3, 1, 0};
    expect_code.delete();
    expect_thr.delete();
    last_raise    = -1;
    expect_err    = 1'b1;
    expect_result = held_code;
    found         = 1'b0;
    above         = 1'b0;
    tap           = 0;
    first         = 8;
    last          = -1;
    climber       = -1;

    for (int step = 0; step < 8; step++) begin
      code = order[step];

      // Entry: tap 0 until a tap is exceeded.  Then a code is tested at the
      // peak, which marks it, and one tap above, in the order that starts at
      // the tap the code before left.
      if (!found) begin
        if (!trial(code, tap)) continue;
      end else if (!above) begin
        if (!trial(code, tap)) continue;
        if (code < first) first = code;
        if (code > last) last = code;
        tap++;
        above = 1'b1;
        if (!trial(code, tap)) continue;
      end else begin
        if (!trial(code, tap)) begin
          tap--;
          above = 1'b0;
          if (trial(code, tap)) begin
            if (code < first) first = code;
            if (code > last) last = code;
          end
          continue;
        end
      end
      above = 1'b0;

      // Climb from the exceeded tap: the first code by 8 and then by 1, the
      // later ones by 1
      coarse = !found;
      outcome = 1'b1;
      while (outcome) begin
        if (tap == TOP_TAP) return;
        last_raise = expect_code.size() - 1;
        found = 1'b1;
        first = 8;
        last  = -1;
        if (coarse && tap <= TOP_TAP - 8) begin
          tap += 8;
          outcome = trial(code, tap);
          if (!outcome) begin
            tap -= 7;
            coarse = 1'b0;
            outcome = trial(code, tap);
          end
        end else begin
          coarse = 1'b0;
          tap++;
          outcome = trial(code, tap);
        end
      end

      // Marked by its decision at the new peak on the way up, and thr back
      // down to that peak for the next code
      tap--;
      climber = code;
      if (code < first) first = code;
      if (code > last) last = code;
    end
    if (!found || last < 0) return;

    sum           = first + last;
    expect_result = 3'(sum / 2);
    if (sum % 2 == 1 && climber > sum / 2) expect_result = 3'(sum / 2 + 1);
    expect_err    = 1'b0;
  endtask

  // STIMULUS
  int true_best = -1;   // least-loss code of the path, for the log

  task automatic curve(input int best, input real peak_tap);
    path.set_curve(best, peak_tap);
    true_best = best;
  endtask

  task automatic levels(input real tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7);
    real tap [8];
    tap[0] = tap0;
    tap[1] = tap1;
    tap[2] = tap2;
    tap[3] = tap3;
    tap[4] = tap4;
    tap[5] = tap5;
    tap[6] = tap6;
    tap[7] = tap7;
    path.set_curve(0, 0.0);
    true_best = 0;
    for (int code = 0; code < 8; code++) begin
      path.set_level(code, tap[code]);
      if (tap[code] > tap[true_best]) true_best = code;
    end
  endtask

  // Inputs change 1 ns after a rising edge, clear of every logic edge.
  task automatic settle_after_edge;
    @(posedge clk);
    #1.0;
  endtask

  task automatic request;
    settle_after_edge();
    idle  = 1'b0;
    start = 1'b1;
    #(DWELL);
    start = 1'b0;
  endtask

  task automatic reset_logic;
    settle_after_edge();
    idle  = 1'b0;
    rst_n = 1'b0;
    #(3.0 * PERIOD);
    rst_n = 1'b1;
    held_code = 3'd4;
  endtask

  task automatic wait_done(input string name, input int count);
    int waited;
    waited = 0;
    while (done_count <= count && waited < WAIT_LIMIT) begin
      @(posedge clk);
      waited++;
    end
    #0.2;
    check({name, ": done rose"}, done_count > count);
  endtask

  task automatic wait_decisions(input int count);
    int waited;
    waited = 0;
    while (path.decisions < count && waited < WAIT_LIMIT) begin
      @(posedge clk);
      waited++;
    end
  endtask

  // Dwells recorded by the path model against the reference, in full or up
  // to an abort.
  task automatic compare_dwells(input string name, input logic whole);
    int count;
    logic same;
    count = path.recorded_code.size();
    if (whole) check({name, ": number of dwells"}, count == expect_code.size());
    else check({name, ": dwells before the abort"}, count > 0 && count <= expect_code.size());
    same = 1'b1;
    for (int index = 0; index < count && index < expect_code.size(); index++)
      if (path.recorded_code[index] != expect_code[index] ||
          path.recorded_thr[index] != expect_thr[index]) begin
        if (same)
          $display("  dwell %0d: code %0d thr %0d, expected code %0d thr %0d", index,
                   path.recorded_code[index], path.recorded_thr[index], expect_code[index],
                   expect_thr[index]);
        same = 1'b0;
      end
    check({name, ": code and thr of every dwell"}, same);
  endtask

  task automatic check_outcome(input string name, input logic [2:0] code, input logic failed);
    check({name, ": done"}, done === 1'b1);
    check({name, ": busy low"}, busy === 1'b0);
    check({name, ": err"}, err === failed);
    check({name, ": code_rx"}, code_rx === code);
    check({name, ": code_tx"}, code_tx === code);
    if (!failed) held_code = code;
  endtask

  task automatic finish_calibration(input string name);
    realtime first_after;
    compare_dwells(name, 1'b1);
    check_outcome(name, expect_result, expect_err);
    first_after = decide_start - ((tx_fall > busy_rise) ? tx_fall : busy_rise);
    if (tx_fall > busy_rise)
      check({name, ": hold-off after tx_en falls"}, first_after >= FIRST_DECIDE &&
            first_after < FIRST_DECIDE + DWELL);
    else
      check({name, ": hold-off after busy rises"}, first_after == FIRST_DECIDE);
    check({name, ": dwells from the first decide clock to done"},
          done_rise - decide_start == DWELL * expect_code.size() - PERIOD / 2.0);
    $display("%-32s best=%0d code=%0d err=%0d dwells %2d  %0.0f ns  code changes %2d toggles %2d",
             name, true_best, code_rx, err, expect_code.size(), done_rise - busy_rise,
             calibration_changes, calibration_toggles);
  endtask

  task automatic calibrate(input string name);
    int count;
    predict();
    count = done_count;
    request();
    wait_done(name, count);
    finish_calibration(name);
  endtask

  // A flat passband: the result must land within one code of the least-loss
  // code as well as match the prediction.
  task automatic calibrate_near_best(input string name);
    calibrate(name);
    check({name, ": within one code of the least-loss code"},
          (code_rx > true_best ? code_rx - true_best : true_best - code_rx) <= 1);
  endtask

  task automatic abort_on_transmit(input string name, input int dwells);
    int count;
    int calibrations;
    realtime reaction;
    predict();
    count = done_count;
    calibrations = busy_count;
    request();
    while (busy_count == calibrations) @(posedge clk);
    wait_decisions(dwells);
    settle_after_edge();
    tx_en = 1'b1;
    wait_done(name, count);
    reaction = done_rise - tx_rise;
    compare_dwells(name, 1'b0);
    check_outcome(name, held_code, 1'b1);
    check({name, ": done within two dwells of tx_en"}, reaction > DWELL && reaction <= 2.0 * DWELL);
    $display("%-32s code=%0d err=%0d after %0d dwells, %0.0f ns after tx_en  code changes %2d toggles %2d",
             name, code_rx, err, path.recorded_code.size(), reaction, calibration_changes,
             calibration_toggles);
    #(3.0 * DWELL);
    tx_en = 1'b0;
  endtask

  // CASES
  task automatic named_cases;
    int count;
    int calibrations;
    int visits;

    // Typical calibration, the one the current estimate uses
    curve(3, 63.4);
    predict();
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    #(2.5 * PERIOD);
    rst_n = 1'b1;
    wait_done("best code 3 after reset", 0);
    finish_calibration("best code 3 after reset");
    check("best code 3 after reset: within one code of the least-loss code",
          (code_rx > 3 ? code_rx - 3 : 3 - code_rx) <= 1);

    curve(0, 63.4);
    calibrate_near_best("best code 0");

    curve(1, 40.7);
    calibrate_near_best("best code 1");

    curve(6, 85.2);
    calibrate_near_best("best code 6");

    curve(7, 100.5);
    calibrate_near_best("best code 7");

    // Code 1 comes late and climbs from the peak of the codes before it in
    // single steps, to tap 64 and no coarse step to 67.
    levels(60.5, 63.5, 58.8, 58.2, 55.0, 56.0, 57.0, 57.5);
    calibrate("best code passed over");
    visits = 0;
    for (int index = 0; index < expect_code.size(); index++)
      if (expect_code[index] == 1 && (expect_thr[index] == 64 || expect_thr[index] == 67))
        visits += expect_thr[index];
    check("best code passed over: single steps at code 1", visits == 64);

    // Code 4, the first one, exceeds every tap: coarse steps to tap 120,
    // single steps to 127 and the decision there.  The failures keep code 1
    // from the success before.
    levels(-1.0, -1.0, -1.0, -1.0, 130.0, -1.0, -1.0, -1.0);
    calibrate("top tap reached");
    check("top tap reached: 23 dwells", expect_code.size() == 23);

    curve(3, -0.5);
    calibrate("no code above tap 0");
    check("no code above tap 0: 8 dwells", expect_code.size() == 8);

    // Code 4 dips out of the window, which still runs from code 3 to code 5.
    curve(4, 70.2);
    path.set_level(4, 60.0);
    calibrate("code passed over in the window");

    // The path drops after the last raise, so no decision marks a code.  The
    // climbing code's own decision on the way up still marks it, so the
    // window is that code alone: an empty window cannot follow a climb.
    curve(5, 50.3);
    predict();
    path.drift_after(last_raise + 1, -5.0);
    calibrate("path drops after the last raise");
    check("path drops after the last raise: the climbing code, no err",
          err === 1'b0 && code_rx == 3'(expect_code[last_raise]));

    // tx_en high at the request, low, then one pulse inside the hold-off
    curve(5, 77.7);
    predict();
    count = done_count;
    settle_after_edge();
    tx_en = 1'b1;
    request();
    #(5.0 * DWELL);
    tx_en = 1'b0;
    #(4.0 * DWELL);
    tx_en = 1'b1;
    #(DWELL);
    tx_en = 1'b0;
    wait_done("tx_en in the hold-off", count);
    finish_calibration("tx_en in the hold-off");

    curve(2, 58.9);
    abort_on_transmit("tx_en in the search", 10);

    curve(2, 58.9);
    predict();
    abort_on_transmit("tx_en in the window", last_raise + 3);

    // start in the hold-off and in the search starts nothing more
    curve(6, 44.4);
    predict();
    count = done_count;
    calibrations = busy_count;
    request();
    #(4.0 * DWELL);
    request();
    wait_decisions(12);
    request();
    wait_done("start while busy", count);
    finish_calibration("start while busy");
    #(30.0 * DWELL);
    check("start while busy: one calibration", busy_count == calibrations + 1 && busy === 1'b0);

    // Failure right after reset falls back to code 4.
    curve(3, -0.5);
    count = done_count;
    reset_logic();
    predict();
    wait_done("no code above tap 0 after reset", count);
    finish_calibration("no code above tap 0 after reset");
    check("no code above tap 0 after reset: code 4", code_rx == 3'd4);

    curve(6, 72.1);
    calibrate("recovery after failures");
  endtask

  // SUMMARY
  task automatic report(input string title);
    #(4.0 * DWELL);
    check("no gated clock edge outside a calibration", idle_edges == 0);
    $display("gated clock edges outside a calibration = %0d", idle_edges);
    failures = failures + path.violations;
    $display("model_violations = %0d", path.violations);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    if (failures != 0 || x_outputs != 0) $fatal(1, "%s failed", title);
    $finish;
  endtask
