// Filter trim calibration by threshold bisection and window centring.
`timescale 1ns/1ps

module zaptrel_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       tx_en,
    input  logic       det,
    output logic [2:0] code_rx,
    output logic [2:0] code_tx,
    output logic [5:0] thr,
    output logic       det_rst,
    output logic       busy,
    output logic       done,
    output logic       err
);

  localparam logic [2:0] DEFAULT_CODE = 3'd4;
  localparam logic [5:0] FIRST_TRIAL  = 6'd32;
  localparam logic [5:0] TOP_THR      = 6'd63;
  localparam logic [3:0] HOLD_LAST    = 4'd15;   // 16 receive clocks before a sweep
  localparam logic [2:0] WINDOW_SWEEP = 3'd6;    // sweeps 0..5 bisect, sweep 6 finds the window

  typedef enum logic [1:0] {
    IDLE,
    HOLD,
    SWEEP,
    CLOSE
  } state_t;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // STATE
  state_t     state;
  logic       request;      // calibration owed since reset
  logic [3:0] hold_count;
  logic [3:0] phase;        // clocks since the current sweep began
  logic [2:0] sweep;
  logic [6:0] marks;        // codes 0..6, code 7 is read from det as the sweep closes
  logic       saturated;    // TOP_THR was marked during bisection

  // SWEEP DECODE
  // The comparator fires on the edge that ends a decide clock, so det for
  // code n is sampled one clock after code n + 1 is applied.  Code 7 is
  // sampled as the next sweep starts, which is when thr moves on.
  logic       decide_next;
  logic       mark_now;
  logic [2:0] mark_code;
  logic       close_bisection;
  logic [7:0] marks_closed;
  logic       any_marked;
  logic [5:0] trial_bit;
  logic [5:0] thr_kept;
  logic [5:0] thr_next;
  logic [2:0] centre;
  logic       failed;

  assign decide_next     = (phase[0] == 1'b0);
  assign mark_now        = decide_next && (phase != 4'd0);
  assign mark_code       = phase[3:1] - 3'd1;
  assign close_bisection = (state == SWEEP) && (phase == 4'd0) && (sweep != 3'd0);
  assign marks_closed    = {det, marks};
  assign any_marked      = |marks_closed;

  // The sweep being closed is sweep - 1, which tried bit 5 - (sweep - 1).
  assign trial_bit = 6'b100000 >> (sweep - 3'd1);
  assign thr_kept  = (thr & ~trial_bit) | (trial_bit & {6{any_marked}});

  always_comb begin
    if (sweep == WINDOW_SWEEP) thr_next = (thr_kept == 6'd0) ? 6'd0 : thr_kept - 6'd1;
    else                       thr_next = thr_kept | (trial_bit >> 1);
  end

  function automatic logic [2:0] window_centre(input logic [7:0] marked);
    logic [3:0] first;
    logic [3:0] last;
    first = 4'd0;
    last  = 4'd0;
    for (int code = 7; code >= 0; code--)
      if (marked[code]) first = code[3:0];
    for (int code = 0; code <= 7; code++)
      if (marked[code]) last = code[3:0];
    window_centre = 3'((first + last) >> 1);
  endfunction

  assign centre = window_centre(marks_closed);
  assign failed = tx_en | ~any_marked | saturated;

  // SEQUENCER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      request    <= 1'b1;
      hold_count <= 4'd0;
      phase      <= 4'd0;
      sweep      <= 3'd0;
      marks      <= 7'd0;
      saturated  <= 1'b0;
      code_rx    <= DEFAULT_CODE;
      code_tx    <= DEFAULT_CODE;
      thr        <= FIRST_TRIAL;
      det_rst    <= 1'b1;
      busy       <= 1'b0;
      done       <= 1'b0;
      err        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          det_rst <= 1'b1;
          if (request || start) begin
            state      <= HOLD;
            request    <= 1'b0;
            hold_count <= 4'd0;
            saturated  <= 1'b0;
            thr        <= FIRST_TRIAL;
            busy       <= 1'b1;
            done       <= 1'b0;
            err        <= 1'b0;
          end
        end

        HOLD: begin
          if (tx_en) begin
            hold_count <= 4'd0;
          end else if (hold_count == HOLD_LAST) begin
            state   <= SWEEP;
            phase   <= 4'd0;
            sweep   <= 3'd0;
            code_rx <= 3'd0;
          end else begin
            hold_count <= hold_count + 4'd1;
          end
        end

        SWEEP: begin
          if (tx_en) begin
            // Transmit during a sweep invalidates every mark, so give up at once.
            state   <= IDLE;
            code_rx <= code_tx;
            det_rst <= 1'b1;
            busy    <= 1'b0;
            done    <= 1'b1;
            err     <= 1'b1;
          end else begin
            phase <= phase + 4'd1;
            if (mark_now) marks[mark_code] <= det;

            if (close_bisection) begin
              thr <= thr_next;
              if (sweep == WINDOW_SWEEP) saturated <= any_marked && (thr == TOP_THR);
            end

            if (decide_next) begin
              det_rst <= 1'b0;
            end else begin
              det_rst <= 1'b1;
              if (phase != 4'd15) begin
                code_rx <= phase[3:1] + 3'd1;
              end else if (sweep == WINDOW_SWEEP) begin
                state <= CLOSE;
              end else begin
                sweep   <= sweep + 3'd1;
                code_rx <= 3'd0;
              end
            end
          end
        end

        CLOSE: begin
          state   <= IDLE;
          busy    <= 1'b0;
          done    <= 1'b1;
          err     <= failed;
          code_rx <= failed ? code_tx : centre;
          code_tx <= failed ? code_tx : centre;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
