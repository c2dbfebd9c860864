`timescale 1ns / 1ps

`ifndef SAPSYN_DIVIDER_START
`define SAPSYN_DIVIDER_START 16'd24
`endif

// Phase-threshold divider around the real modulator. The bench raises the
// divided clock when the oscillator's phase (in cycles) reaches threshold, so
// edge k lands after ratio_0 + ... + ratio_(k-1) cycles, and the threshold
// moves on 0.4 ns later to leave the detector a pulse of that width.
module sapsyn_divider_model (
  input  logic [1:0]  controls,
  output logic [21:0] outputs
);

  logic        clk_div, rst_n;
  logic [5:0]  ratio;
  logic [15:0] threshold = `SAPSYN_DIVIDER_START;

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

  always @(posedge clk_div)
    threshold <= #0.4 threshold + 16'(ratio);

endmodule
