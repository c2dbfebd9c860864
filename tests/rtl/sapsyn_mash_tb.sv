`timescale 1ns / 1ps

module sapsyn_mash_tb #(
  parameter int WIDTH = 18,
  parameter int DEPTH = 1 << 17
);

  localparam int VECTOR_BITS = 6 + (WIDTH + 6) + WIDTH;

  logic                    clk_div = 1'b0;
  logic                    rst_n;
  logic                    enable;
  logic                    frac_en;
  logic                    load;
  logic                    dither;
  logic                    order3;
  logic [WIDTH+5:0]        ndiv;
  logic [WIDTH-1:0]        seed;
  logic [5:0]              ratio;
  logic signed [4:0]       y;

  logic [VECTOR_BITS-1:0]  vectors [DEPTH];
  string                   vector_file;
  int                      count;

  sapsyn_mash #(.WIDTH(WIDTH)) dut (
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .enable  (enable),
    .frac_en (frac_en),
    .ndiv    (ndiv),
    .seed    (seed),
    .load    (load),
    .dither  (dither),
    .order3  (order3),
    .ratio   (ratio),
    .y       (y)
  );

  initial begin
    if (!$value$plusargs("vectors=%s", vector_file) || !$value$plusargs("count=%d", count)) begin
      $display("error: +vectors and +count are needed");
      $finish;
    end
    if (count > DEPTH) begin
      $display("error: count %0d is over %0d", count, DEPTH);
      $finish;
    end
    $readmemh(vector_file, vectors, 0, count - 1);

    // inputs change mid-way between clock edges
    for (int k = 0; k < count; k++) begin
      {rst_n, enable, frac_en, load, dither, order3, ndiv, seed} = vectors[k];
      #10 clk_div = 1'b1;
      #1 $display("sample %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", k, y, ratio,
                  dut.low1, dut.low2, dut.low3, dut.low4, dut.high1, dut.high2, dut.high3, dut.high4);
      #9 clk_div = 1'b0;
    end
    $display("done %0d", count);
    $finish;
  end

endmodule
