`timescale 1ns / 1ps

module sapsyn_trim_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        start;
  logic [11:0] count_low, count_high;
  logic [23:0] ndiv;
  logic        done;
  logic [4:0]  trim;
  logic        clamped, outside;

  int          inputs, scanned, low, high, word;
  string       case_file;

  sapsyn_trim dut (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .start      (start),
    .count_low  (count_low),
    .count_high (count_high),
    .ratio      (ndiv[23:18]),
    .ndiv       (ndiv),
    .done       (done),
    .trim       (trim),
    .clamped    (clamped),
    .outside    (outside)
  );

  always #10 clk_ref = ~clk_ref;

  // one case a line: count_low count_high ndiv; one result a line: trim clamped outside cycles
  initial begin
    if (!$value$plusargs("cases=%s", case_file)) begin
      $display("error: +cases is needed");
      $finish;
    end
    inputs = $fopen(case_file, "r");
    if (inputs == 0) begin
      $display("error: cannot open %s", case_file);
      $finish;
    end
    rst_n = 1'b0;
    start = 1'b0;
    count_low = '0;
    count_high = '0;
    ndiv = 24'd12 << 18;
    #25 rst_n = 1'b1;
    while (!$feof(inputs)) begin
      scanned = $fscanf(inputs, "%d %d %d\n", low, high, word);
      if (scanned != 3) break;
      @(negedge clk_ref);
      count_low = 12'(low);
      count_high = 12'(high);
      ndiv = 24'(word);
      start = 1'b1;
      @(negedge clk_ref);
      start = 1'b0;
      for (int cycle = 1; cycle < 100; cycle++) begin
        @(negedge clk_ref);
        if (done) begin
          $display("result %0d %0d %0d %0d", trim, clamped, outside, cycle);
          break;
        end
      end
    end
    $display("finished");
    $finish;
  end

endmodule
