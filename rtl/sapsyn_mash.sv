(* keep_hierarchy *)
module sapsyn_mash #(
  parameter int WIDTH = 18,
  parameter logic [5:0] RATIO_RESET = 6'd24
) (
  input  logic                    clk_div,
  input  logic                    rst_n,
  input  logic                    enable,
  input  logic                    frac_en,
  input  logic [WIDTH+5:0]        ndiv,
  input  logic [WIDTH-1:0]        seed,
  input  logic                    load,
  input  logic                    dither = 1'b0,
  input  logic                    order3 = 1'b0,
  output logic [5:0]              ratio,
  output logic signed [4:0]       y
);

  localparam int LOW  = WIDTH / 2;
  localparam int HIGH = WIDTH - LOW;

  // dither from x^18 + x^11 + 1, loaded with the odd seed so it never sits at zero
  localparam int LFSR_WIDTH = 18;
  localparam int LFSR_TAP   = 10;

  logic [5:0]       integer_part;
  logic [WIDTH-1:0] seed_odd;
  logic             running;
  logic             running_last;
  logic             restart;
  logic [1:0]       started;
  logic [LFSR_WIDTH-1:0] lfsr;
  logic             dither_bit;

  logic [LOW-1:0]   low1, low2, low3, low4;
  logic [LOW-1:0]   low1_next, low2_next, low3_next, low4_next;
  logic [HIGH-1:0]  high1, high2, high3, high4;
  logic [HIGH-1:0]  high1_next, high2_next, high3_next, high4_next;
  logic [HIGH-1:0]  word_high_last;
  logic             half1, half2, half3, half4;
  logic             half1_next, half2_next, half3_next, half4_next;
  logic             c1, c2, c3, c4;

  logic [3:0]        c1_delay;
  logic [2:0]        c2_delay;
  logic [1:0]        c3_delay;
  logic              c4_delay;
  logic              c4_last;
  logic signed [2:0] sum3, sum3_last;
  logic signed [3:0] sum2, sum2_last;
  logic signed [4:0] y_next, y_stage;
  logic [5:0]        integer_delay [6];

  assign integer_part = ndiv[WIDTH+5:WIDTH];
  assign seed_odd     = seed | WIDTH'(1);
  assign running      = enable & frac_en;
  assign restart      = load | (running & ~running_last);
  assign dither_bit   = dither & lfsr[LFSR_WIDTH-1];

  // Every adder is half a word wide. The low halves carry into the high halves
  // through a register, so every high half runs one clock behind its low half,
  // and each stage adds the registered sums of the stage before it, one clock
  // behind that stage. Stage 2 waits while stage 1 still holds the seed, and
  // the other stages see zeros until their first input arrives. Ratio follows
  // the reference seven clocks late. The dither bit is the first adder's carry in.
  // The third order leaves stage 4 at zero, so c4 never comes.
  sapsyn_adder #(.WIDTH(LOW)) u_low1 (
    .a (low1), .b (ndiv[LOW-1:0]), .carry_in (dither_bit), .sum (low1_next), .carry_out (half1_next));
  sapsyn_adder #(.WIDTH(LOW)) u_low2 (
    .a (low2), .b (started[0] ? low1 : '0), .carry_in (1'b0), .sum (low2_next), .carry_out (half2_next));
  sapsyn_adder #(.WIDTH(LOW)) u_low3 (
    .a (low3), .b (low2), .carry_in (1'b0), .sum (low3_next), .carry_out (half3_next));
  sapsyn_adder #(.WIDTH(LOW)) u_low4 (
    .a (low4), .b (low3), .carry_in (1'b0), .sum (low4_next), .carry_out (half4_next));

  sapsyn_adder #(.WIDTH(HIGH)) u_high1 (
    .a (high1), .b (word_high_last), .carry_in (half1), .sum (high1_next), .carry_out (c1));
  sapsyn_adder #(.WIDTH(HIGH)) u_high2 (
    .a (high2), .b (started[1] ? high1 : '0), .carry_in (half2), .sum (high2_next), .carry_out (c2));
  sapsyn_adder #(.WIDTH(HIGH)) u_high3 (
    .a (high3), .b (high2), .carry_in (half3), .sum (high3_next), .carry_out (c3));
  sapsyn_adder #(.WIDTH(HIGH)) u_high4 (
    .a (high4), .b (high3), .carry_in (half4), .sum (high4_next), .carry_out (c4));

  // noise cancellation on carries realigned to stage 4
  assign sum3   = $signed({2'b00, c3_delay[1]}) + $signed({2'b00, c4_delay}) - $signed({2'b00, c4_last});
  assign sum2   = $signed({3'b000, c2_delay[2]}) + 4'(sum3) - 4'(sum3_last);
  assign y_next = $signed({4'b0000, c1_delay[3]}) + 5'(sum2) - 5'(sum2_last);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      running_last   <= 1'b0;
      started        <= '0;
      lfsr           <= LFSR_WIDTH'(1);
      low1           <= '0;
      low2           <= '0;
      low3           <= '0;
      low4           <= '0;
      high1          <= '0;
      high2          <= '0;
      high3          <= '0;
      high4          <= '0;
      word_high_last <= '0;
      half1          <= 1'b0;
      half2          <= 1'b0;
      half3          <= 1'b0;
      half4          <= 1'b0;
      c1_delay       <= '0;
      c2_delay       <= '0;
      c3_delay       <= '0;
      c4_delay       <= 1'b0;
      c4_last        <= 1'b0;
      sum3_last      <= '0;
      sum2_last      <= '0;
      y_stage        <= '0;
      y              <= '0;
      ratio          <= RATIO_RESET;
      for (int i = 0; i < 6; i++) integer_delay[i] <= RATIO_RESET;
    end else begin
      running_last <= running;

      if (restart) begin
        started        <= '0;
        lfsr           <= LFSR_WIDTH'(seed_odd);
        low1           <= seed_odd[LOW-1:0];
        low2           <= '0;
        low3           <= '0;
        low4           <= '0;
        high1          <= seed_odd[WIDTH-1:LOW];
        high2          <= '0;
        high3          <= '0;
        high4          <= '0;
        word_high_last <= '0;
        half1          <= 1'b0;
        half2          <= 1'b0;
        half3          <= 1'b0;
        half4          <= 1'b0;
        c1_delay       <= '0;
        c2_delay       <= '0;
        c3_delay       <= '0;
        c4_delay       <= 1'b0;
        c4_last        <= 1'b0;
        sum3_last      <= '0;
        sum2_last      <= '0;
        y_stage        <= '0;
      end else if (running) begin
        started        <= {started[0], 1'b1};
        if (dither) lfsr <= {lfsr[LFSR_WIDTH-2:0], lfsr[LFSR_WIDTH-1] ^ lfsr[LFSR_TAP]};
        low1           <= low1_next;
        low2           <= low2_next;
        low3           <= low3_next;
        high1          <= high1_next;
        high2          <= high2_next;
        high3          <= high3_next;
        word_high_last <= ndiv[WIDTH-1:LOW];
        half1          <= half1_next;
        half2          <= half2_next;
        half3          <= half3_next;
        if (!order3) begin
          low4  <= low4_next;
          high4 <= high4_next;
          half4 <= half4_next;
        end
        c1_delay       <= {c1_delay[2:0], c1};
        c2_delay       <= {c2_delay[1:0], c2};
        c3_delay       <= {c3_delay[0], c3};
        c4_delay       <= c4;
        c4_last        <= c4_delay;
        sum3_last      <= sum3;
        sum2_last      <= sum2;
        y_stage        <= y_next;
      end else begin
        y_stage        <= '0;
      end

      // integer part delayed to meet the fraction it came with
      if (restart || !running) begin
        for (int i = 0; i < 6; i++) integer_delay[i] <= integer_part;
      end else begin
        integer_delay[0] <= integer_part;
        for (int i = 1; i < 6; i++) integer_delay[i] <= integer_delay[i-1];
      end

      y     <= y_stage;
      ratio <= integer_delay[5] + 6'(y_stage);
    end
  end

endmodule

// the adder shares this file, so that every build of the modulator names one file
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module sapsyn_adder #(
  parameter int WIDTH = 9
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum,
  output logic             carry_out
);

  // Kogge-Stone prefix tree with the carry in as position 0. The kit's full adders
  // ripple at about 0.75 ns a bit on the slow view, which a 6 ns clock cannot take.
  localparam int LEVELS = $clog2(WIDTH + 1);

  logic [WIDTH:0] generate_bits [LEVELS+1];
  logic [WIDTH:0] propagate_bits [LEVELS+1];

  assign generate_bits[0]  = {a & b, carry_in};
  assign propagate_bits[0] = {a ^ b, 1'b0};

  // whole levels as vectors, so that simulators evaluate few signals
  for (genvar level = 0; level < LEVELS; level++) begin : g_level
    assign generate_bits[level+1]  = generate_bits[level] | (propagate_bits[level] & (generate_bits[level] << (1 << level)));
    assign propagate_bits[level+1] = propagate_bits[level] & (propagate_bits[level] << (1 << level));
  end

  assign sum       = propagate_bits[0][WIDTH:1] ^ generate_bits[LEVELS][WIDTH-1:0];
  assign carry_out = generate_bits[LEVELS][WIDTH];

endmodule
/* verilator lint_on DECLFILENAME */
