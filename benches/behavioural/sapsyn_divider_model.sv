`timescale 1ns / 1ps

`ifndef SAPSYN_DIVIDER_START
`define SAPSYN_DIVIDER_START 16'd24
`endif
`ifndef SAPSYN_DIVIDER_LATENCY
`define SAPSYN_DIVIDER_LATENCY 1
`endif

// Phase-threshold divider around the real modulator. The bench raises the
// divided clock when the oscillator's phase (in cycles) reaches threshold, so
// edge k lands after ratio_0 + ... + ratio_(k-1) cycles. A ratio presented
// after divided edge j sets the period that starts LATENCY edges later. The
// pulse width
// comes from the d_cosim output delay, because a delay inside the module lets
// Icarus run ahead of a time step that ngspice later rejects.
module sapsyn_divider_model (
  input  logic [1:0]  controls,
  output logic [21:0] outputs
);

  logic        clk_div, rst_n;
  logic [5:0]  ratio;
  logic [15:0] threshold = `SAPSYN_DIVIDER_START;
  logic [5:0]  ratio_late = 6'd24;

  assign {clk_div, rst_n} = controls;
  assign outputs = {threshold, ratio};

  sapsyn_mash mash (
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .enable  (1'b1),
    .frac_en (1'b1),
    .ndiv    (24'd6225920),
    .seed    (18'd1),
    .load    (1'b0),
    .ratio   (ratio),
    .y       ()
  );

  always @(posedge clk_div) begin
    ratio_late <= ratio;
    threshold  <= threshold + 16'(`SAPSYN_DIVIDER_LATENCY == 1 ? ratio : ratio_late);
  end

endmodule
