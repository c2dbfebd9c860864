(* keep_hierarchy *)
module sapsyn_spread #(
  parameter int HALF  = 800,
  parameter int LEAD  = 16,
  parameter int GUARD = 4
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
  output logic       top,
  output logic       ending
);

  // The offset is kept as offset_high * 1024 + offset_low with the low half's
  // carry or borrow still pending into the high half, so that no adder is
  // wider than 11 bits on the 6 ns divided clock.
  logic [10:0] phase;
  logic [10:0] phase_next;
  logic        down;
  logic [9:0]  low_next;
  logic        low_carry;

  assign top        = phase == '0;
  assign ending     = phase >= 11'(2 * HALF - LEAD) && phase <= 11'(2 * HALF - GUARD);
  assign phase_next = (phase == 11'(2 * HALF - 1)) ? '0 : phase + 11'd1;

  // a subtraction adds the inverted step, so its carry out is the inverted borrow
  sapsyn_adder #(.WIDTH(10)) u_low (
    .a (offset_low), .b (down ? step : ~step), .carry_in (~down), .sum (low_next), .carry_out (low_carry));

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= '0;
      down        <= 1'b1;
      offset_low  <= '0;
      offset_high <= '0;
      carry_up    <= 1'b0;
      carry_down  <= 1'b0;
    end else if (restart || !run) begin
      phase       <= '0;
      down        <= 1'b1;
      offset_low  <= '0;
      offset_high <= '0;
      carry_up    <= 1'b0;
      carry_down  <= 1'b0;
    end else begin
      phase       <= phase_next;
      down        <= (phase == 11'(HALF - 1)) ? 1'b0 : (phase == 11'(2 * HALF - 1)) ? 1'b1 : down;
      offset_low  <= low_next;
      offset_high <= offset_high + 10'(carry_up) - 10'(carry_down);
      carry_up    <= down & low_carry;
      carry_down  <= ~down & ~low_carry;
    end
  end

endmodule
