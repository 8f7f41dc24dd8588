// Filter trim calibration by one pass over the codes with a rising threshold.
`timescale 1ns/1ps

module zaptrel_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       tx_en,
    input  logic       det,
    output logic [2:0] code_rx,
    output logic [2:0] code_tx,
    output logic [6:0] thr,
    output logic       det_rst,
    output logic       cal_en,
    output logic       busy,
    output logic       done,
    output logic       err
);

  localparam logic [2:0] DEFAULT_CODE = 3'd4;
  localparam logic [2:0] FIRST_CODE   = 3'd4;   // Gray order, falling, starts here
  localparam logic [2:0] LAST_CODE    = 3'd0;   // and ends here
  localparam logic [2:0] HOLD_LAST    = 3'd7;   // eight dwells of hold-off
  localparam logic [6:0] TOP_TAP      = 7'd127;
  localparam logic [6:0] COARSE_STEP  = 7'd8;

  // Encoded so that the usual steps change one bit
  typedef enum logic [2:0] {
    HOLD   = 3'b000,
    START  = 3'b001,   // no tap exceeded yet, thr at 0
    COARSE = 3'b011,
    FINE   = 3'b010,
    SEARCH = 3'b110    // codes at the peak tap or one above it
  } phase_t;

  // REGISTERS
  logic       start_seen;      // request from start, cleared once busy
  logic       reset_seen;      // request from reset, cleared with busy
  logic       decide;          // divide-by-two, high in the decide clock
  logic       tx_sample;
  phase_t     phase;
  logic       above;           // thr one tap above the peak
  logic       entered_above;   // level at which the code was entered
  logic [2:0] window_low;
  logic [2:0] window_high;
  logic [2:0] best_code;       // the last code that climbed
  logic [3:0] hold_count;      // dwells of hold-off, one ahead of the sequencer

  // CLOCKS
  logic root_clock;
  logic sequence_clock;
  logic control_clock;
  logic threshold_clock;
  logic state_clock;
  logic code_clock;
  logic window_clock;
  logic hold_clock;
  logic root_enable;
  logic control_enable;
  logic threshold_enable;
  logic state_enable;
  logic code_enable;
  logic window_enable;

  // The request enables the root gate without a synchronizer.  Reset also
  // shuts the gate.  root_clock rests high, and the divide-by-two is held
  // with decide high while the gate is shut, so the sequencer's first edge
  // comes on the second falling clk edge after the request and only the
  // divide-by-two sees an edge before it.  The rise of root_clock as the
  // gate shuts reaches the divide-by-two while it is held.
  assign root_enable = rst_n & (busy | start_seen | reset_seen);

  zaptrel_root_gate root_gate (
      .clock      (clk),
      .enable     (root_enable),
      .gated_clock(root_clock)
  );

  zaptrel_clock_divider divider (
      .clock  (root_clock),
      .reset_n(root_enable),
      .divided(decide)
  );

  // Sequencer edges fall on the clk falling edge inside each settle clock,
  // 2 ns after the comparator's decision.  A NOR serves as the gate, because
  // decide changes only just after a rising root_clock edge, while the NOR
  // is held low.  The flow must keep that as a clock gating check.
  zaptrel_clock_nor sequence_gate (
      .clock      (root_clock),
      .block      (decide),
      .gated_clock(sequence_clock)
  );

  zaptrel_clock_gate threshold_gate (
      .clock      (sequence_clock),
      .enable     (threshold_enable),
      .gated_clock(threshold_clock)
  );

  zaptrel_clock_gate state_gate (
      .clock      (sequence_clock),
      .enable     (state_enable),
      .gated_clock(state_clock)
  );

  zaptrel_clock_gate code_gate (
      .clock      (sequence_clock),
      .enable     (code_enable),
      .gated_clock(code_clock)
  );

  // Every tick that clocks the control registers also clocks the code, so
  // their gate sits behind the code gate and sees a clock only on those.
  // control_clock therefore lags the other gated clocks by one gate, which
  // the flow must keep inside the hold margin of the paths into busy, err
  // and code_tx.
  zaptrel_clock_gate control_gate (
      .clock      (code_clock),
      .enable     (control_enable),
      .gated_clock(control_clock)
  );

  zaptrel_clock_gate window_gate (
      .clock      (sequence_clock),
      .enable     (window_enable),
      .gated_clock(window_clock)
  );

  // GRAY ORDER
  function automatic logic [2:0] gray_previous(input logic [2:0] code);
    case (code)
      3'd4:    gray_previous = 3'd5;
      3'd5:    gray_previous = 3'd7;
      3'd7:    gray_previous = 3'd6;
      3'd6:    gray_previous = 3'd2;
      3'd2:    gray_previous = 3'd3;
      3'd3:    gray_previous = 3'd1;
      default: gray_previous = 3'd0;
    endcase
  endfunction

  // TICK DECODE
  // Every code is visited once.  In the search a new code is tested at the
  // peak tap, which marks it, and one tap above, which starts a climb, in
  // whichever order leaves thr where the last code left it.  A climb empties
  // the window.  The first code climbs in steps of 8 and then 1, the later
  // ones in single steps only, because after a change of thr[6:3] vtap is
  // still a step or more behind at the next decision.  A climbing code is
  // marked by its own decision at the new peak tap, taken on the way up,
  // and leaves on the tick that steps thr back down to it: a second decision
  // there would be a toss of the comparator's noise.
  logic       begin_run;
  logic       holding;
  logic       searching;
  logic       decided;
  logic       climbing;
  logic       hold_over;
  logic       abort;
  logic       raise;
  logic       coarse_raise;
  logic       coarse_fall;
  logic       fine_fall;
  logic       top_reached;
  logic       mark;
  logic       step_up;
  logic       step_down;
  logic       leave;
  logic       next_code;
  logic       search_over;
  logic       no_peak;
  logic       window_empty;
  logic       window_open;
  logic       failed;
  logic       finish;
  logic [2:0] low_marked;
  logic [2:0] high_marked;
  logic [3:0] window_sum;
  logic [2:0] centre;
  logic [6:0] thr_next;
  phase_t     phase_next;

  assign begin_run = !busy;
  assign holding   = busy && phase == HOLD;
  assign searching = busy && phase != HOLD;
  assign decided   = searching && !tx_sample;
  assign climbing  = phase == START || phase == COARSE || phase == FINE || (phase == SEARCH && above);

  assign hold_over    = holding && hold_count > HOLD_LAST;
  assign abort        = searching && tx_sample;
  assign raise        = decided && climbing && det && thr != TOP_TAP;
  assign coarse_raise = raise && (phase == START || phase == COARSE) && thr <= TOP_TAP - COARSE_STEP;
  assign coarse_fall  = decided && !det && phase == COARSE;
  assign fine_fall    = decided && !det && phase == FINE;
  assign top_reached  = decided && climbing && det && thr == TOP_TAP;
  assign mark         = fine_fall || (decided && det && phase == SEARCH && !above);
  assign step_up      = mark && phase == SEARCH && !entered_above;
  assign step_down    = decided && !det && phase == SEARCH && above && entered_above;
  assign leave        = decided && ((phase == FINE && !det) ||
                                    (phase == START && !det) ||
                                    (phase == SEARCH && !above && (entered_above || !det)) ||
                                    (phase == SEARCH && above && !entered_above && !det));
  assign next_code    = leave && code_rx != LAST_CODE;
  assign search_over  = leave && code_rx == LAST_CODE;
  assign no_peak      = search_over && phase == START;

  // Window ends with this tick's mark, for the closing tick.  An odd sum
  // rounds toward the best code, the last one that climbed, which is always
  // inside the window.
  assign low_marked   = (mark && code_rx < window_low) ? code_rx : window_low;
  assign high_marked  = (mark && code_rx > window_high) ? code_rx : window_high;
  assign window_empty = low_marked > high_marked;
  assign window_open  = window_low <= window_high;
  assign window_sum   = {1'b0, low_marked} + {1'b0, high_marked};
  assign centre       = window_sum[3:1] + {2'b00, window_sum[0] && best_code > window_sum[3:1]};

  assign failed = abort || top_reached || no_peak || (search_over && window_empty);
  assign finish = failed || search_over;

  // NEXT THRESHOLD AND PHASE
  // Each is used only on a tick that clocks it, so a tick that leaves thr
  // alone may compute any value.  det alone picks the direction of a step.
  logic       coarse_step;
  logic       coarse_back;
  logic       fine_up;
  logic       fine_down;
  logic       carry;
  logic       borrow;
  logic       coarse_up;
  logic       coarse_down;
  logic [2:0] fine_next;
  logic [3:0] coarse_next;

  assign coarse_step = (phase == START || phase == COARSE) && thr[6:3] != 4'hf;
  assign coarse_back = phase == COARSE;
  assign fine_up     = det ? !coarse_step : coarse_back;
  assign fine_down   = !det && !coarse_back;
  assign carry       = fine_up && thr[2:0] == 3'd7;
  assign borrow      = fine_down && thr[2:0] == 3'd0;
  assign coarse_up   = det && (coarse_step || carry);
  assign coarse_down = !det && ((coarse_back && !carry) || borrow);
  assign fine_next   = thr[2:0] + {fine_down, fine_down, fine_up || fine_down};
  assign coarse_next = thr[6:3] + {coarse_down, coarse_down, coarse_down, coarse_up || coarse_down};
  assign thr_next    = begin_run ? 7'd0 : {coarse_next, fine_next};

  always_comb begin
    phase_next = phase;
    if (begin_run)                  phase_next = HOLD;
    else if (hold_over)             phase_next = START;
    else if (coarse_raise)          phase_next = COARSE;
    else if (raise || coarse_fall)  phase_next = FINE;
    else if (fine_fall)             phase_next = SEARCH;
  end

  // GATE ENABLES
  // Each group is clocked only on a tick that changes it.
  assign control_enable   = begin_run || finish;
  assign threshold_enable = begin_run || raise || coarse_fall || fine_fall || step_up || step_down;
  assign state_enable     = begin_run || hold_over || (coarse_raise && phase != COARSE) ||
                            (raise && !coarse_raise && phase != FINE) || coarse_fall || fine_fall ||
                            step_up || step_down;
  assign code_enable      = begin_run || next_code || finish;
  assign window_enable    = begin_run || mark || (raise && window_open);

  // REQUEST
  // The clear holds start_seen low while busy, so start is ignored then.
  logic start_allowed;
  assign start_allowed = rst_n && !busy;

  always_ff @(posedge start or negedge start_allowed) begin
    if (!start_allowed) start_seen <= 1'b0;
    else                start_seen <= 1'b1;
  end

  // The comparator is left idle through the hold-off.  det_rst cannot
  // glitch in a calibration, because the phase and busy change only on
  // sequencer edges, while decide is low.  As busy falls the shut root gate
  // holds decide high, so the flow must keep searching falling ahead of it.
  assign det_rst = !(decide && searching);
  assign cal_en  = busy;

  // HOLD-OFF
  // A ripple counter stepped on decide rising, in the decide clock, while
  // holding and tx_sample change only on sequencer edges in the settle
  // clock.  It counts the dwell that the next sequencer edge ends, so it
  // passes HOLD_LAST on the edge that ends the hold-off.
  logic hold_run;
  assign hold_run = holding && !tx_sample;

  zaptrel_clock_and hold_gate (
      .clock      (decide),
      .enable     (holding),
      .gated_clock(hold_clock)
  );

  always_ff @(posedge hold_clock or negedge hold_run) begin
    if (!hold_run) hold_count[0] <= 1'b0;
    else           hold_count[0] <= !hold_count[0];
  end

  for (genvar stage = 1; stage < 4; stage++) begin : hold_stage
    always_ff @(negedge hold_count[stage - 1] or negedge hold_run) begin
      if (!hold_run) hold_count[stage] <= 1'b0;
      else           hold_count[stage] <= !hold_count[stage];
    end
  end

  // SEQUENCER
  // tx_en enters through one register, so that every gate acts on the same
  // sample of it.
  always_ff @(posedge sequence_clock or negedge rst_n) begin
    if (!rst_n) tx_sample <= 1'b0;
    else        tx_sample <= tx_en;
  end

  always_ff @(posedge control_clock or negedge rst_n) begin
    if (!rst_n) begin
      reset_seen <= 1'b1;
      busy       <= 1'b0;
      done       <= 1'b0;
      err        <= 1'b0;
      code_tx    <= DEFAULT_CODE;
    end else if (begin_run) begin
      busy <= 1'b1;
      done <= 1'b0;
      err  <= 1'b0;
    end else begin
      reset_seen <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b1;
      err        <= failed;
      if (!failed) code_tx <= centre;
    end
  end

  always_ff @(posedge threshold_clock or negedge rst_n) begin
    if (!rst_n) thr <= 7'd0;
    else        thr <= thr_next;
  end

  always_ff @(posedge state_clock or negedge rst_n) begin
    if (!rst_n) begin
      phase <= HOLD;
      above <= 1'b0;
    end else begin
      phase <= phase_next;
      above <= step_up || (above && !step_down && !raise && !begin_run);
    end
  end

  always_ff @(posedge code_clock or negedge rst_n) begin
    if (!rst_n)         code_rx <= DEFAULT_CODE;
    else if (begin_run) code_rx <= FIRST_CODE;
    else if (finish)    code_rx <= failed ? code_tx : centre;
    else                code_rx <= gray_previous(code_rx);
  end

  // A code left one tap above the peak hands that level to the next one.
  always_ff @(posedge code_clock or negedge rst_n) begin
    if (!rst_n) entered_above <= 1'b0;
    else        entered_above <= next_code && phase == SEARCH && above;
  end

  // The search starts from the empty window, low end 7 and high end 0, and
  // a raise empties it again.
  always_ff @(posedge window_clock or negedge rst_n) begin
    if (!rst_n) begin
      window_low  <= 3'd7;
      window_high <= 3'd0;
      best_code   <= DEFAULT_CODE;
    end else if (begin_run || raise) begin
      window_low  <= 3'd7;
      window_high <= 3'd0;
    end else begin
      window_low  <= low_marked;
      window_high <= high_marked;
      if (fine_fall) best_code <= code_rx;
    end
  end

endmodule
