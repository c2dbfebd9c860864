// Synthesis keeps this block, the modulator, the triangle and every prefix adder
// apart, because its mapper slows every path of a module down to that module's
// longest one to save area, and the reference domain's paths are far longer.
(* keep_hierarchy *)
module sapsyn_ratio #(
  parameter int WIDTH = 18
) (
  input  logic             clk_div,
  input  logic             rst_n,
  input  logic             hold,
  input  logic             word_req,
  input  logic [WIDTH+5:0] word_ndiv,
  input  logic [WIDTH-1:0] word_seed,
  input  logic [9:0]       word_step,
  input  logic             word_frac,
  input  logic             word_spread,
  input  logic             word_dither,
  input  logic             word_order3,
  input  logic             word_immediate,
  output logic             word_ack,
  output logic             ready,
  output logic [11:0]      edges_gray,
  output logic [5:0]       ratio
);

  logic             hold_sync;
  logic             req_sync;
  logic             req_seen;
  logic             clk_word;

  logic [WIDTH+5:0] ndiv;
  logic [WIDTH-1:0] seed;
  logic [9:0]       step;
  logic             frac;
  logic             spread;
  logic             dither;
  logic             order3;
  logic             apply;
  logic [2:0]       apply_delay;

  logic [9:0]       offset_low, offset_high;
  logic             carry_up, carry_down;
  logic             top;
  logic             ending;
  logic [9:0]       word_low_next;
  logic             word_low_carry;
  logic [WIDTH-5:0] word_high_next;
  logic [9:0]       word_low;
  logic             word_borrow;
  logic [9:0]       offset_whole;
  logic [WIDTH-5:0] ndiv_high;
  logic [WIDTH+5:0] word;
  logic [11:0]      edges;
  logic [11:0]      edges_next;
  logic signed [4:0] y;

  sapsyn_sync #(.WIDTH(2)) u_sync (
    .clk   (clk_div),
    .rst_n (rst_n),
    .d     ({hold, word_req}),
    .q     ({hold_sync, req_sync})
  );

  // Word handshake. The reference domain holds the word still from its request
  // until the acknowledgement, so the word is taken straight into use, at once
  // for a load and otherwise at the top of the triangle, and only then
  // acknowledged.
  assign apply = req_sync != req_seen && (word_immediate || top);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      req_seen    <= 1'b0;
      word_ack    <= 1'b0;
      apply_delay <= '0;
    end else begin
      word_ack    <= req_seen;
      apply_delay <= {apply_delay[1:0], apply};
      if (apply) req_seen <= req_sync;
    end
  end

  sapsyn_clock_gate u_gate (.clk(clk_div), .enable(apply), .gated(clk_word));

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      ndiv   <= {6'd24, WIDTH'(0)};
      seed   <= WIDTH'(1);
      step   <= '0;
      frac   <= 1'b0;
      spread <= 1'b0;
      dither <= 1'b0;
      order3 <= 1'b0;
    end else begin
      ndiv   <= word_ndiv;
      seed   <= word_seed;
      step   <= word_step;
      frac   <= word_frac;
      spread <= word_spread;
      dither <= word_dither;
      order3 <= word_order3;
    end
  end

  // triangle, held at its top while parked
  sapsyn_spread u_spread (
    .clk_div     (clk_div),
    .rst_n       (rst_n),
    .run         (spread & ~hold_sync),
    .restart     (apply),
    .step        (step),
    .offset_low  (offset_low),
    .offset_high (offset_high),
    .carry_up    (carry_up),
    .carry_down  (carry_down),
    .top         (top),
    .ending      (ending)
  );

  // Words in lock are sent only near the end of the triangle, so that every
  // field written before then takes effect together at the top.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) ready <= 1'b1;
    else        ready <= !(spread && !hold_sync) || ending;
  end

  // word less the offset in two halves, two clocks behind the triangle; the
  // modulator reloads once the new word has come through
  sapsyn_adder #(.WIDTH(10)) u_word_low (
    .a (ndiv[9:0]), .b (~offset_low), .carry_in (1'b1), .sum (word_low_next), .carry_out (word_low_carry));
  sapsyn_adder #(.WIDTH(WIDTH-4)) u_word_high (
    .a (ndiv_high), .b (~(WIDTH-4)'(offset_whole)), .carry_in (~word_borrow), .sum (word_high_next), .carry_out ());

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      word_low     <= '0;
      word_borrow  <= 1'b0;
      offset_whole <= '0;
      ndiv_high    <= {6'd24, (WIDTH-10)'(0)};
      word         <= {6'd24, WIDTH'(0)};
    end else begin
      word_low     <= word_low_next;
      word_borrow  <= ~word_low_carry;
      offset_whole <= offset_high + 10'(carry_up) - 10'(carry_down);
      ndiv_high    <= ndiv[WIDTH+5:10];
      word         <= {word_high_next, word_low};
    end
  end

  sapsyn_mash #(.WIDTH(WIDTH)) u_mash (
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .enable  (~hold_sync),
    .frac_en (frac),
    .ndiv    (word),
    .seed    (seed),
    .load    (apply_delay[2]),
    .dither  (dither),
    .order3  (order3),
    .ratio   (ratio),
    .y       (y)
  );

  // edge count for the reference domain, held in Gray code alone
  for (genvar i = 0; i < 12; i++) begin : g_binary
    assign edges[i] = ^edges_gray[11:i];
  end

  assign edges_next = edges + 12'd1;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) edges_gray <= '0;
    else        edges_gray <= edges_next ^ (edges_next >> 1);
  end

endmodule
