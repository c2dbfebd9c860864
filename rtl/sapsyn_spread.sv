module sapsyn_spread #(
  parameter int HALF = 800
) (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       run,
  input  logic       restart,
  input  logic [9:0] step,
  output logic [9:0] offset_low,
  output logic [9:0] offset_high,
  output logic       carry_up,
  output logic       carry_down,
  output logic       top
);

  // The offset is kept as offset_high * 1024 + offset_low with the low half's
  // carry or borrow still pending into the high half, so that no adder is
  // wider than 11 bits on the 6 ns divided clock.
  logic [10:0] phase;
  logic        down;
  logic [10:0] low_sum;

  assign top     = phase == '0;
  assign down    = phase < 11'(HALF);
  assign low_sum = down ? {1'b0, offset_low} + {1'b0, step} : {1'b0, offset_low} - {1'b0, step};

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= '0;
      offset_low  <= '0;
      offset_high <= '0;
      carry_up    <= 1'b0;
      carry_down  <= 1'b0;
    end else if (restart || !run) begin
      phase       <= '0;
      offset_low  <= '0;
      offset_high <= '0;
      carry_up    <= 1'b0;
      carry_down  <= 1'b0;
    end else begin
      phase       <= (phase == 11'(2 * HALF - 1)) ? '0 : phase + 11'd1;
      offset_low  <= low_sum[9:0];
      offset_high <= offset_high + 10'(carry_up) - 10'(carry_down);
      carry_up    <= down & low_sum[10];
      carry_down  <= ~down & low_sum[10];
    end
  end

endmodule
