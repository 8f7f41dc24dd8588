// Top level for running zaptrel_cal inside ngspice through d_cosim and Icarus.
`timescale 1ns/1ps

module zaptrel_cal_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       tx_en,
    input  wire       det,
    output wire [2:0] code_rx,
    output wire [2:0] code_tx,
    output wire [6:0] thr,
    output wire       det_rst,
    output wire       cal_en,
    output wire       busy,
    output wire       done,
    output wire       err
);

  // The registers' resets act on an edge of rst_n, and rst_n is already low
  // when the run starts.  It is unknown for the first picosecond, as at
  // power-up, so that its fall to 0 resets the logic.
  reg power_up = 1'b1;

  initial #0.001 power_up = 1'b0;

  wire reset_n = power_up ? 1'bx : rst_n;

  zaptrel_cal dut (
      .clk    (clk),
      .rst_n  (reset_n),
      .start  (start),
      .tx_en  (tx_en),
      .det    (det),
      .code_rx(code_rx),
      .code_tx(code_tx),
      .thr    (thr),
      .det_rst(det_rst),
      .cal_en (cal_en),
      .busy   (busy),
      .done   (done),
      .err    (err)
  );

  // WAVEFORM DUMP
  // The file is given as +vcd+FILE because ngspice rejects '=' inside a
  // d_cosim sim_args string.
  reg [8*512-1:0] vcd_file;

  initial begin
    if ($value$plusargs("vcd+%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end
  end

endmodule
