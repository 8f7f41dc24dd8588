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
    output wire [5:0] thr,
    output wire       det_rst,
    output wire       busy,
    output wire       done,
    output wire       err
);

  zaptrel_cal dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .tx_en  (tx_en),
      .det    (det),
      .code_rx(code_rx),
      .code_tx(code_tx),
      .thr    (thr),
      .det_rst(det_rst),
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
