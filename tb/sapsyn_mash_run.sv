`timescale 1ns / 1ps

module sapsyn_mash_run #(
  parameter int WIDTH = 18
);

  localparam int WARM = 4;

  logic              clk_div = 1'b0;
  logic              rst_n;
  logic [WIDTH+5:0]  ndiv;
  logic [WIDTH-1:0]  seed;
  logic              dither = 1'b0;
  logic              order3 = 1'b0;
  logic [5:0]        ratio;
  logic signed [4:0] y;

  logic [4*WIDTH-1:0] state, start;
  int                 count, cycle, file;
  string              path;

  sapsyn_mash #(.WIDTH(WIDTH)) dut (
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .enable  (1'b1),
    .frac_en (1'b1),
    .ndiv    (ndiv),
    .seed    (seed),
    .load    (1'b0),
    .dither  (dither),
    .order3  (order3),
    .ratio   (ratio),
    .y       (y)
  );

  assign state = {dut.low1, dut.low2, dut.low3, dut.low4, dut.high1, dut.high2, dut.high3, dut.high4};

  initial begin
    if (!$value$plusargs("ndiv=%d", ndiv) || !$value$plusargs("seed=%d", seed)
        || !$value$plusargs("count=%d", count) || !$value$plusargs("out=%s", path)) begin
      $display("error: +ndiv, +seed, +count and +out are needed");
      $finish;
    end
    if ($test$plusargs("dither")) dither = 1'b1;
    if ($test$plusargs("order3")) order3 = 1'b1;
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("error: cannot write %s", path);
      $finish;
    end

    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    cycle = 0;
    for (int k = 0; k < count; k++) begin
      #5 clk_div = 1'b1;
      #1 $fdisplay(file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", k, ratio, y,
                   dut.low1, dut.low2, dut.low3, dut.low4, dut.high1, dut.high2, dut.high3, dut.high4);
      if (k == WARM) start = state;
      else if (k > WARM && cycle == 0 && state == start) cycle = k - WARM;
      #4 clk_div = 1'b0;
    end
    $fclose(file);
    $display("cycle = %0d", cycle);
    $display("done %0d", count);
    $finish;
  end

endmodule
