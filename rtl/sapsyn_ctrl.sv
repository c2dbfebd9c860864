module sapsyn_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk_div,

  input  logic [7:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  input  logic        upm,
  input  logic        dnm,

  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        park,
  output logic [1:0]  park_sel,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_out,

  output logic [5:0]  ratio,

  output logic        locked,
  output logic        lol,
  output logic        cal_fail,
  output logic        cfg_err
);

  logic        rst_ref_n, rst_div_n;

  logic        enable, frac_en, spread_en, relock;
  logic        centre_en, dither_en, order3_en;
  logic [23:0] ndiv;
  logic [17:0] seed;
  logic [9:0]  ssc_step;
  logic        recalibrate, word_written, lol_clear, step_due;
  logic [3:0]  state;
  logic [11:0] gain_count;

  logic        word_req, word_ack, word_ack_sync, ready, ready_sync;
  logic [23:0] word_ndiv;
  logic [17:0] word_seed;
  logic [9:0]  word_step;
  logic        word_frac, word_spread, word_dither, word_order3, word_immediate;
  logic        hold;

  logic [11:0] edges_gray, edges_gray_sync, edges;
  logic        upm_fall, dnm_fall, upm_sync, dnm_sync;

  sapsyn_reset_sync u_reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  sapsyn_reset_sync u_reset_div (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  sapsyn_regs u_regs (
    .clk_ref      (clk_ref),
    .rst_n        (rst_ref_n),
    .paddr        (paddr),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .locked       (locked),
    .lol          (lol),
    .cal_fail     (cal_fail),
    .state        (state),
    .band         (band),
    .trim         (trim),
    .gain_count   (gain_count),
    .enable       (enable),
    .frac_en      (frac_en),
    .spread_en    (spread_en),
    .centre_en    (centre_en),
    .dither_en    (dither_en),
    .order3_en    (order3_en),
    .relock       (relock),
    .ndiv         (ndiv),
    .seed         (seed),
    .ssc_step     (ssc_step),
    .recalibrate  (recalibrate),
    .word_written (word_written),
    .lol_clear    (lol_clear),
    .step_due     (step_due),
    .cfg_err      (cfg_err)
  );

  // detector monitors are taken at the falling edge of clk_ref, then synchronised
  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      upm_fall <= 1'b0;
      dnm_fall <= 1'b0;
    end else begin
      upm_fall <= upm;
      dnm_fall <= dnm;
    end
  end

  sapsyn_sync #(.WIDTH(2)) u_sync_monitor (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     ({upm_fall, dnm_fall}),
    .q     ({upm_sync, dnm_sync})
  );

  sapsyn_sync #(.WIDTH(14)) u_sync_div (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     ({ready, word_ack, edges_gray}),
    .q     ({ready_sync, word_ack_sync, edges_gray_sync})
  );

  for (genvar i = 0; i < 12; i++) begin : g_gray
    assign edges[i] = ^edges_gray_sync[11:i];
  end

  sapsyn_sequencer u_sequencer (
    .clk_ref        (clk_ref),
    .rst_n          (rst_ref_n),
    .enable         (enable),
    .relock         (relock),
    .recalibrate    (recalibrate),
    .word_written   (word_written),
    .lol_clear      (lol_clear),
    .step_due       (step_due),
    .ndiv           (ndiv),
    .seed           (seed),
    .ssc_step       (ssc_step),
    .frac_en        (frac_en),
    .spread_en      (spread_en),
    .centre_en      (centre_en),
    .dither_en      (dither_en),
    .order3_en      (order3_en),
    .edges          (edges),
    .miss           (upm_sync | dnm_sync),
    .word_req       (word_req),
    .word_ack       (word_ack_sync),
    .ready          (ready_sync),
    .word_ndiv      (word_ndiv),
    .word_seed      (word_seed),
    .word_step      (word_step),
    .word_frac      (word_frac),
    .word_spread    (word_spread),
    .word_dither    (word_dither),
    .word_order3    (word_order3),
    .word_immediate (word_immediate),
    .hold           (hold),
    .band           (band),
    .trim           (trim),
    .park           (park),
    .park_sel       (park_sel),
    .en_bias        (en_bias),
    .en_vco         (en_vco),
    .en_out         (en_out),
    .locked         (locked),
    .lol            (lol),
    .cal_fail       (cal_fail),
    .state          (state),
    .gain_count     (gain_count)
  );

  sapsyn_ratio u_ratio (
    .clk_div        (clk_div),
    .rst_n          (rst_div_n),
    .hold           (hold),
    .word_req       (word_req),
    .word_ndiv      (word_ndiv),
    .word_seed      (word_seed),
    .word_step      (word_step),
    .word_frac      (word_frac),
    .word_spread    (word_spread),
    .word_dither    (word_dither),
    .word_order3    (word_order3),
    .word_immediate (word_immediate),
    .word_ack       (word_ack),
    .ready          (ready),
    .edges_gray     (edges_gray),
    .ratio          (ratio)
  );

endmodule
