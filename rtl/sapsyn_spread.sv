module sapsyn_spread #(
  parameter int HALF = 800
) (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        run,
  input  logic        restart,
  input  logic [9:0]  step,
  output logic [19:0] offset,
  output logic        top
);

  logic [10:0] phase;

  assign top = phase == '0;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= '0;
      offset <= '0;
    end else if (restart || !run) begin
      phase  <= '0;
      offset <= '0;
    end else begin
      phase  <= (phase == 11'(2 * HALF - 1)) ? '0 : phase + 11'd1;
      offset <= (phase < 11'(HALF)) ? offset + 20'(step) : offset - 20'(step);
    end
  end

endmodule
