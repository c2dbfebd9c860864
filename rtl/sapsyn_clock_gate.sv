// The flow defines SAPSYN_KIT_CELLS and gets the kit's integrated clock gate;
// simulation gets a latch, open while clk is low, and an AND gate.
module sapsyn_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SAPSYN_KIT_CELLS
  sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic open;

  always @(clk or enable) begin
    if (!clk) open <= enable;
  end

  assign gated = clk & open;
`endif

endmodule
