`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, the first node of each
// to the most significant bit, so the controls are packed as {clk_div, rst_n}.
// The list comes from ratios.hex beside the deck, one ratio a line, and the
// last ratio is held once the list runs out.
module sapsyn_ratio_sequence (
  input  logic [1:0] controls,
  output logic [5:0] ratio
);

  logic [5:0] list [0:1023];
  logic [9:0] index = 10'd0;
  logic [9:0] last = 10'd0;

  initial begin
    $readmemh("ratios.hex", list);
    while (last < 10'd1023 && list[last + 10'd1] !== 6'bx) last = last + 10'd1;
  end

  assign ratio = list[index];

  always @(posedge controls[1] or negedge controls[0]) begin
    if (!controls[0]) index <= 10'd0;
    else if (index != last) index <= index + 10'd1;
  end

endmodule
