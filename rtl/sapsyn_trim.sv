module sapsyn_trim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] count_low,
  input  logic [11:0] count_high,
  input  logic [5:0]  ratio,
  input  logic [23:0] ndiv,
  output logic        done,
  output logic [4:0]  trim,
  output logic        clamped,
  output logic        outside
);

`include "sapsyn_trim_table.svh"

  localparam logic [4:0] NOMINAL   = 5'd17;
  localparam int         QUOTIENT  = 11;
  localparam int         DIVIDE    = 2;
  localparam int         SEARCH    = DIVIDE + 18;
  localparam int         CLAMP_LOW = SEARCH + 5;
  localparam int         CLAMP_TOP = CLAMP_LOW + 1;

  // Counts are taken at the integer ratio M = floor(N), so a count c stands for
  // c * M / N cycles at the target word. The table's law holds for whole
  // differences, so the scaled difference D = (high - low) * M / N is rounded,
  // and round(D) <= bound exactly when Q = floor(2 * (high - low) * M * 2^18 / ndiv)
  // is at most 2 * bound.
  // Q comes from a restoring division, one bit a cycle, and the code from a
  // successive approximation over the table, whose bounds fall as the code
  // rises. done comes on the same cycle as it did with full-width products.
  logic        clk_trim;
  logic        busy;
  logic [5:0]  index;
  logic [11:0] count;
  logic [17:0] product;
  logic [22:0] remainder;
  logic [23:0] doubled;
  logic        fits;
  logic [QUOTIENT-1:0] quotient;
  logic        overflow;
  logic        positive;
  logic [4:0]  code;
  logic [4:0]  trial;
  logic [5:0]  entry;
  logic        meets;
  logic        clamp_low, clamp_top;

  sapsyn_clock_gate u_gate (.clk(clk_ref), .enable(start | busy | done), .gated(clk_trim));

  // the code and its flags hold from done until the next start
  assign trim    = positive ? code : NOMINAL;
  assign clamped = !positive || clamp_low || clamp_top;
  assign count   = index == '0 ? count_low : count_high;
  assign product = 18'(count) * 18'(ratio);
  assign doubled = {remainder, 1'b0};
  assign fits    = doubled >= ndiv;
  assign trial   = code | (5'd16 >> (index - 6'(SEARCH)));
  assign entry   = index == 6'(CLAMP_LOW) ? 6'd0 : index == 6'(CLAMP_TOP) ? 6'(TRIM_BOUNDS - 1) : {1'b0, trial};
  assign meets   = !overflow && quotient <= {trim_bound(entry), 1'b0};

  always_ff @(posedge clk_trim or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      index     <= '0;
      remainder <= '0;
      quotient  <= '0;
      overflow  <= 1'b0;
      positive  <= 1'b0;
      code      <= '0;
      clamp_low <= 1'b0;
      clamp_top <= 1'b0;
      done      <= 1'b0;
      outside   <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        busy      <= 1'b1;
        index     <= '0;
        quotient  <= '0;
        overflow  <= 1'b0;
        code      <= '0;
      end else if (busy) begin
        index <= index + 6'd1;

        // the target's 256 N cycles against M times each count
        if (index == 6'd0) begin
          remainder <= 23'(product);
          outside   <= {product, 10'd0} > 28'(ndiv);
        end else if (index == 6'd1) begin
          positive  <= product > 18'(remainder);
          remainder <= 23'({product - 18'(remainder), 1'b0});
          outside   <= outside | {product, 10'd0} < 28'(ndiv);
        end else if (index < 6'(SEARCH)) begin
          remainder <= fits ? 23'(doubled - ndiv) : doubled[22:0];
          quotient  <= {quotient[QUOTIENT-2:0], fits};
          overflow  <= overflow | quotient[QUOTIENT-1];
        end else if (index < 6'(CLAMP_LOW)) begin
          if (trial != '0 && meets) code <= trial;
        end else if (index == 6'(CLAMP_LOW)) begin
          clamp_low <= !meets;
        end else if (index == 6'(CLAMP_TOP)) begin
          clamp_top <= meets;
        end else if (index == 6'(TRIM_BOUNDS - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
