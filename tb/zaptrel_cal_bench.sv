// Self-checking bench of zaptrel_cal in a loop closed through the modelled receive path.
`timescale 1ns/1ps

module zaptrel_cal_bench;

  `include "zaptrel_cal_cases.svh"

  zaptrel_rf_path path (
      .clk    (clk),
      .code_rx(code_rx),
      .thr    (thr),
      .det_rst(det_rst),
      .cal_en (cal_en),
      .det    (det)
  );

  localparam int SEARCH_DWELLS = 47;   // 55 dwells less the 8 of the hold-off
  localparam int CLOCKS_EACH   = 600;  // watchdog allowance per calibration

  // SETTINGS
  string loss_file;
  int    random_count = 200;
  int    seed = 1;
  real   peak_tap = 60.0;
  real   peak_spread = 23.0;   // taps either side, about 3 dB of tone
  real   noise_rms = 0.0;      // taps
  int    given;

  initial begin
    if (!$value$plusargs("loss_file=%s", loss_file)) $fatal(1, "no +loss_file=FILE");
    given = $value$plusargs("calibrations=%d", random_count);
    given = $value$plusargs("seed=%d", seed);
    given = $value$plusargs("peak_tap=%f", peak_tap);
    given = $value$plusargs("peak_spread=%f", peak_spread);
    given = $value$plusargs("noise_rms=%f", noise_rms);
    path.noise_seed = seed + 7919;
  end

  // OUTCOME FROM THE DECISIONS
  // Written from the plan's rules and the decisions that the path recorded:
  // the peak is the highest tap that any code exceeded, the window holds
  // every code that exceeded the peak tap, the best code is the first to do
  // so, and an odd window rounds toward the best code.
  int   judged = 0;
  int   rounded_up = 0;   // odd windows rounded up toward the best code
  logic tx_in_search;
  realtime tx_search_first;

  always @(posedge busy) tx_in_search = 1'b0;

  always @(tx_en or posedge clk or negedge clk)
    if (busy === 1'b1 && path.decisions > 0 && tx_en === 1'b1 && !tx_in_search) begin
      tx_in_search    = 1'b1;
      tx_search_first = $realtime;
    end

  task automatic judge;
    int   count;
    int   peak;
    int   first;
    int   last;
    int   best;
    int   sum;
    int   centre;
    int   toward_best;
    logic exceeded;
    logic top;
    logic natural_err;
    logic [2:0] natural_code;
    logic [2:0] held;
    string tag;

    count = path.recorded_det.size();
    held  = code_tx_at_busy;
    tag   = $sformatf("calibration %0d", done_count);
    exceeded = 1'b0;
    top   = 1'b0;
    peak  = -1;
    for (int index = 0; index < count; index++)
      if (path.recorded_det[index]) begin
        exceeded = 1'b1;
        if (path.recorded_thr[index] > peak) peak = path.recorded_thr[index];
        if (path.recorded_thr[index] == TOP_TAP) top = 1'b1;
      end

    first = 8;
    last  = -1;
    best  = -1;
    for (int index = 0; index < count; index++)
      if (path.recorded_det[index] && path.recorded_thr[index] == peak) begin
        if (best < 0) best = path.recorded_code[index];
        if (path.recorded_code[index] < first) first = path.recorded_code[index];
        if (path.recorded_code[index] > last) last = path.recorded_code[index];
      end

    natural_err  = !exceeded || top;
    sum          = first + last;
    centre       = sum / 2;
    toward_best  = (sum % 2 == 1 && best > centre) ? centre + 1 : centre;
    natural_code = natural_err ? held : 3'(toward_best);

    if (count > 0) check({tag, ": search starts at tap 0"}, path.recorded_thr[0] == 0);

    if (tx_in_search && done_rise - tx_search_first > 2.0 * DWELL) begin
      check({tag, ": err after tx_en in the search"}, err === 1'b1);
      check({tag, ": code_rx held after tx_en"}, code_rx === held);
      check({tag, ": code_tx held after tx_en"}, code_tx === held);
    end else if (tx_in_search) begin
      // tx_en rose in the last two dwells, when the search may end first
      check({tag, ": outcome with tx_en at the end of the search"},
            (err === 1'b1 && code_rx === held && code_tx === held) ||
            (err === natural_err && code_rx === natural_code && code_tx === natural_code));
    end else begin
      check({tag, ": err"}, err === natural_err);
      check({tag, ": code_rx"}, code_rx === natural_code);
      check({tag, ": code_tx"}, code_tx === natural_code);
      check({tag, ": search dwells within the plan's bound"}, count <= SEARCH_DWELLS);
      if (!natural_err && toward_best != centre) rounded_up++;
    end
    check({tag, ": done high"}, done === 1'b1);
    check({tag, ": busy low"}, busy === 1'b0);
    judged++;
  endtask

  always @(posedge done) begin
    #0.3;
    judge();
  end

  // DWELLS
  // In the search det_rst is low for exactly the decide clock of each
  // dwell, every 8 ns, and each strobe falls where det_rst rises.
  realtime det_rst_fall = -1.0;
  realtime last_low_start = -1.0;
  int      low_clocks = 0;

  always @(posedge busy) begin
    last_low_start = -1.0;
    low_clocks     = 0;
  end

  always @(negedge det_rst)
    if (busy === 1'b1) begin
      if (last_low_start >= 0.0)
        check("det_rst falls once per dwell", $realtime - last_low_start == DWELL);
      det_rst_fall   = $realtime;
      last_low_start = $realtime;
    end

  always @(posedge det_rst)
    if (busy === 1'b1 && det_rst_fall >= 0.0) begin
      low_clocks++;
      check("det_rst low for one clock", $realtime - det_rst_fall == PERIOD);
    end

  always @(posedge done) begin
    #0.4;
    if (!tx_in_search) begin
      check("one det_rst pulse per decision", low_clocks == path.recorded_det.size());
      for (int index = 1; index < path.recorded_time.size(); index++)
        check("decisions one dwell apart",
              path.recorded_time[index] - path.recorded_time[index - 1] == DWELL);
    end
  end

  // The search moves one bank bit at a time. The first code as busy rises
  // and the result as done rises may move more.
  logic       search_started = 1'b0;
  logic [2:0] search_code;
  logic [2:0] code_step;

  always @(posedge busy) search_started = 1'b0;
  always @(negedge busy) search_started = 1'b0;

  always @(negedge det_rst)
    if (busy === 1'b1) search_started = 1'b1;

  always @(code_rx) begin
    #0.01;
    if (busy === 1'b1 && rst_n === 1'b1 && search_started) begin
      code_step = code_rx ^ search_code;
      check("one bank bit per code step",
            int'(code_step[0]) + int'(code_step[1]) + int'(code_step[2]) == 1);
    end
    search_code = code_rx;
  end

  // RANDOM STIMULUS
  // $random with the bench's own seed, so that a run repeats exactly.
  function automatic int pick(input int low, input int high);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    pick = low + value % (high - low + 1);
  endfunction

  // Clear of the clk edges, at which an input change would race the logic
  function automatic real pick_phase;
    case (pick(0, 5))
      0:       pick_phase = 0.5;
      1:       pick_phase = 1.0;
      2:       pick_phase = 1.5;
      3:       pick_phase = 2.5;
      4:       pick_phase = 3.0;
      default: pick_phase = 3.5;
    endcase
  endfunction

  task automatic random_path;
    real peak;
    peak = peak_tap + peak_spread * (pick(-1000, 1000) / 1000.0);
    path.use_model(peak);
    if (noise_rms > 0.0) path.draw_noise(noise_rms);
    else path.clear_noise();
    true_best = 0;
    for (int code = 1; code < 8; code++)
      if (path.level[code] > path.level[true_best]) true_best = code;
  endtask

  // start at a random phase and width, after a random idle time
  task automatic random_request;
    repeat (pick(0, 12)) @(posedge clk);
    #(pick_phase());
    idle  = 1'b0;
    start = 1'b1;
    #(0.5 * pick(1, 40));
    start = 1'b0;
  endtask

  // A tx_en pulse while idle starts nothing.
  task automatic idle_transmit;
    repeat (pick(0, 6)) @(posedge clk);
    #(pick_phase());
    tx_en = 1'b1;
    #(0.5 * pick(4, 80));
    tx_en = 1'b0;
  endtask

  task automatic random_calibration(input int number);
    string name;
    int    kind;
    int    count;
    int    calibrations;
    int    stop_after;

    name = $sformatf("random %0d", number);
    random_path();
    predict();
    kind = pick(0, 99);
    count = done_count;
    calibrations = busy_count;

    if (kind < 50) begin
      if (pick(0, 3) == 0) idle_transmit();
      random_request();
      wait_done(name, count);
      finish_calibration(name);

    end else if (kind < 65) begin
      // tx_en high at the request, falling in the hold-off, with a second
      // pulse inside the new hold-off
      repeat (pick(0, 4)) @(posedge clk);
      #(pick_phase());
      tx_en = 1'b1;
      random_request();
      #(0.5 * pick(1, 60));
      tx_en = 1'b0;
      if (pick(0, 1) == 1) begin
        #(0.5 * pick(4, 80));
        tx_en = 1'b1;
        #(0.5 * pick(20, 40));
        tx_en = 1'b0;
      end
      wait_done(name, count);
      finish_calibration(name);

    end else if (kind < 80 && expect_code.size() > 2) begin
      stop_after = pick(1, expect_code.size() - 2);
      abort_on_transmit({name, " tx_en in the search"}, stop_after);

    end else if (kind < 95) begin
      // more start pulses in the hold-off and the search
      random_request();
      repeat (pick(1, 3)) begin
        repeat (pick(2, 40)) @(posedge clk);
        #(pick_phase());
        if (busy === 1'b1) begin
          start = 1'b1;
          #(0.5 * pick(1, 20));
          start = 1'b0;
        end
      end
      wait_done(name, count);
      finish_calibration(name);
      #(2.0 * DWELL);
      check({name, ": one calibration for several starts"},
            busy_count == calibrations + 1 && busy === 1'b0);

    end else begin
      // reset while idle, which asks for a calibration
      reset_logic();
      wait_done({name, " after reset"}, count);
      finish_calibration({name, " after reset"});
    end
  endtask

  // RUN
  int named_count;

  initial begin
    #0.001;
    path.load_loss(loss_file);
    $display("seed %0d, %0d random calibrations, peak tap %0.1f +/- %0.1f, decision noise %0.2f taps rms",
             seed, random_count, peak_tap, peak_spread, noise_rms);
    for (int code = 0; code < 8; code++)
      $display("path code %0d: loss %0.4f dB, %0.2f taps below the peak", code,
               path.model_loss[code], (path.model_loss[code] - path.model_min_loss) / path.TAP_DB);

    named_cases();
    named_count = done_count;
    for (int number = 0; number < random_count; number++) random_calibration(number);

    $display("named_calibrations = %0d", named_count);
    $display("random_calibrations = %0d", done_count - named_count);
    $display("judged_calibrations = %0d", judged);
    $display("centre_rounded_up = %0d", rounded_up);
    check("every requested random calibration ran", done_count - named_count == random_count);
    check("every calibration judged", judged == done_count);
    report("zaptrel_cal bench");
  end

  // Stops a run that hangs, counted in clocks.
  initial begin
    #0.002;
    repeat ((random_count + 40) * CLOCKS_EACH) @(posedge clk);
    $display("FAIL: clock limit reached");
    $display("failures = %0d", failures + 1);
    $display("x_outputs = %0d", x_outputs);
    $fatal(1, "zaptrel_cal bench did not finish");
  end

endmodule
