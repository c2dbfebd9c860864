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

  localparam logic [4:0] NOMINAL = 5'd17;

  // Counts are taken at the integer ratio M = floor(N), so a count c stands for
  // c * M / N cycles at the target word. The table's law holds for whole
  // differences, so the scaled difference is rounded before it is compared:
  // round(D) <= bound exactly when 2 * D * M * 2^18 < (2 * bound + 1) * ndiv.
  logic signed [12:0] difference;
  logic [17:0]        scaled;
  logic [39:0]        lhs, rhs;
  logic [39:0]        target, low_cycles, high_cycles;
  logic               busy;
  logic [5:0]         index;
  logic [5:0]         total;
  logic               below;

  assign difference  = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign scaled      = 18'(difference[11:0]) * 18'(ratio);
  assign lhs         = {3'd0, scaled, 19'd0};
  assign rhs         = 40'({trim_bound(index), 1'b1}) * 40'(ndiv);
  assign below       = lhs < rhs;
  assign target      = 40'(ndiv) << 8;
  assign low_cycles  = (40'(count_low) * 40'(ratio)) << 18;
  assign high_cycles = (40'(count_high) * 40'(ratio)) << 18;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      index   <= '0;
      total   <= '0;
      done    <= 1'b0;
      trim    <= NOMINAL;
      clamped <= 1'b0;
      outside <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        busy    <= 1'b1;
        index   <= '0;
        total   <= '0;
        clamped <= 1'b0;
        outside <= target < low_cycles || target > high_cycles;
      end else if (busy) begin
        index <= index + 6'd1;
        if (index == '0) begin
          clamped <= ~below;
        end else if (index < 6'(TRIM_BOUNDS - 1)) begin
          total <= total + 6'(below);
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          if (difference <= 0) begin
            trim    <= NOMINAL;
            clamped <= 1'b1;
          end else begin
            trim    <= total[4:0];
            clamped <= clamped | below;
          end
        end
      end
    end
  end

endmodule
