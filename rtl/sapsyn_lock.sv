module sapsyn_lock #(
  parameter int WINDOW = 32,
  parameter int GOOD   = 4,
  parameter int MISSES = 4
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        run,
  input  logic [11:0] edges,
  input  logic        miss,
  output logic        locked,
  output logic        lost
);

  logic [4:0]  timer;
  logic [11:0] first;
  logic [11:0] count;
  logic [2:0]  misses, misses_now;
  logic [2:0]  good;
  logic        near, far;

  assign count      = edges - first;
  assign near       = count >= 12'(WINDOW - 1) && count <= 12'(WINDOW + 1);
  assign far        = !near;
  assign misses_now = (misses == 3'(MISSES)) ? misses : misses + 3'(miss);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      timer  <= '0;
      first  <= '0;
      misses <= '0;
      good   <= '0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!run) begin
        timer  <= '0;
        first  <= edges;
        misses <= '0;
        good   <= '0;
        locked <= 1'b0;
      end else if (locked && misses_now == 3'(MISSES)) begin
        lost   <= 1'b1;
        locked <= 1'b0;
        good   <= '0;
        timer  <= '0;
        first  <= edges;
        misses <= '0;
      end else if (timer == 5'(WINDOW - 1)) begin
        timer  <= '0;
        first  <= edges;
        misses <= '0;
        if (locked) begin
          if (far) begin
            lost   <= 1'b1;
            locked <= 1'b0;
            good   <= '0;
          end
        end else if (near && misses_now == '0) begin
          good   <= good + 3'd1;
          locked <= good == 3'(GOOD - 1);
        end else begin
          good <= '0;
        end
      end else begin
        timer  <= timer + 5'd1;
        misses <= misses_now;
      end
    end
  end

endmodule
