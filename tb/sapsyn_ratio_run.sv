`timescale 1ns / 1ps

module sapsyn_ratio_run;

  logic        clk_div = 1'b0;
  logic        rst_n;
  logic        word_req = 1'b0;
  logic [23:0] ndiv;
  logic [17:0] seed;
  logic [9:0]  step;
  logic        spread = 1'b0;
  logic        dither = 1'b0;
  logic        order3 = 1'b0;
  logic        word_ack;
  logic [11:0] edges_gray;
  logic [5:0]  ratio;

  int          count, load;

  sapsyn_ratio dut (
    .clk_div        (clk_div),
    .rst_n          (rst_n),
    .hold           (1'b0),
    .word_req       (word_req),
    .word_ndiv      (ndiv),
    .word_seed      (seed),
    .word_step      (step),
    .word_frac      (1'b1),
    .word_spread    (spread),
    .word_dither    (dither),
    .word_order3    (order3),
    .word_immediate (1'b1),
    .word_ack       (word_ack),
    .edges_gray     (edges_gray),
    .ratio          (ratio)
  );

  initial begin
    if (!$value$plusargs("ndiv=%d", ndiv) || !$value$plusargs("seed=%d", seed)
        || !$value$plusargs("step=%d", step) || !$value$plusargs("count=%d", count)) begin
      $display("error: +ndiv, +seed, +step and +count are needed");
      $finish;
    end
    spread = $test$plusargs("spread");
    dither = $test$plusargs("dither");
    order3 = $test$plusargs("order3");

    // one word, as the sequencer sends it for a load
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    word_req = 1'b1;
    load = -1;
    for (int k = 0; k < count; k++) begin
      if (load < 0 && dut.u_mash.load) load = k;
      #5 clk_div = 1'b1;
      #1 $display("sample %0d %0d", k, ratio);
      #4 clk_div = 1'b0;
    end
    $display("load = %0d", load);
    $display("done %0d", count);
    $finish;
  end

endmodule
