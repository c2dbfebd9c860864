`timescale 1ns / 1ps

`ifndef SAPSYN_NDIV
`define SAPSYN_NDIV 24'd6225920
`endif
`ifndef SAPSYN_SEED
`define SAPSYN_SEED 18'd1
`endif
`ifndef SAPSYN_FRAC_EN
`define SAPSYN_FRAC_EN 1'b1
`endif

// d_cosim maps one input vector and one output vector, the first node of each
// to the most significant bit, so the controls are packed as {clk_div, rst_n}.
module sapsyn_mash_cosim (
  input  logic [1:0] controls,
  output logic [5:0] ratio
);

  sapsyn_mash mash (
    .clk_div (controls[1]),
    .rst_n   (controls[0]),
    .enable  (1'b1),
    .frac_en (`SAPSYN_FRAC_EN),
    .ndiv    (`SAPSYN_NDIV),
    .seed    (`SAPSYN_SEED),
    .load    (1'b0),
    .ratio   (ratio),
    .y       ()
  );

endmodule
