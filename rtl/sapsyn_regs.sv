module sapsyn_regs (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic [7:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  input  logic        locked,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [3:0]  state,
  input  logic [3:0]  band,
  input  logic [4:0]  trim,
  input  logic [11:0] gain_count,

  output logic        enable,
  output logic        frac_en,
  output logic        spread_en,
  output logic        centre_en,
  output logic        dither_en,
  output logic        order3_en,
  output logic        relock,
  output logic [23:0] ndiv,
  output logic [17:0] seed,
  output logic [9:0]  ssc_step,
  output logic        recalibrate,
  output logic        word_written,
  output logic        lol_clear,
  output logic        step_due,
  output logic        cfg_err
);

  localparam logic [7:0] ADDR_CTRL     = 8'h00;
  localparam logic [7:0] ADDR_NDIV     = 8'h04;
  localparam logic [7:0] ADDR_SEED     = 8'h08;
  localparam logic [7:0] ADDR_SSC_STEP = 8'h0C;
  localparam logic [7:0] ADDR_STATUS   = 8'h10;

  localparam logic [23:0] N_MIN      = 24'd12 << 18;
  localparam logic [23:0] N_MAX      = 24'd24 << 18;
  localparam logic [23:0] SPREAD_MIN = 24'd3166700;   // 12.08 rounded up to 2^-18
  localparam int          HALF       = 800;

  // centre spread spans N +- CENTRE_LIFT steps; with the step that an NDIV write
  // sets, both ends stay within 12 to 24 exactly for N from 12 + 8000 / 2^18 to
  // 24 - 15600 / 2^18 (centre_spread_bounds in model/mash.py)
  localparam int          CENTRE_LIFT = HALF / 2;
  localparam logic [23:0] CENTRE_MIN  = 24'd3153728;
  localparam logic [23:0] CENTRE_MAX  = 24'd6275856;

  // SSC_STEP = round(N / 160000) = floor((N / 128 + 625) / 1250), exact for every N from 12 to 24,
  // found by comparing against the 19 bounds between steps 20 and 39
  localparam int STEP_LOW    = 20;
  localparam int STEP_HIGH   = 39;
  localparam int STEP_SHIFT  = 7;
  localparam int STEP_OFFSET = 625;
  localparam int STEP_UNIT   = 1250;

  logic        write;
  logic        clk_config;
  logic        clk_read;
  logic [7:0]  read_address;
  logic [16:0] step_scaled;
  logic [9:0]  new_step;
  logic [23:0] check_ndiv;
  logic [4:0]  check_modes;
  logic [9:0]  check_step;
  logic        word_legal;
  logic [4:0]  current_modes;

  // The ends of the triangle need no check against the step when NDIV is written,
  // since the step then set keeps down-spread above 12 for every N from 12.08, and
  // the centre bounds hold exactly.
  function automatic logic legal(input logic [23:0] n, input logic [4:0] modes,
                                 input logic [9:0] step, input logic step_checked);
    logic        frac, spread, dither, order3, centre;
    logic [24:0] bottom, lift;
    {centre, order3, dither, spread, frac} = modes;
    bottom = 25'(N_MIN) + 25'(step) * 25'(HALF);
    lift   = 25'(step) * 25'(CENTRE_LIFT);
    legal = n >= N_MIN && n <= N_MAX
            && !(frac == 1'b0 && (n[17:0] != '0 || spread || dither || order3))
            && !(spread && !centre && (n < SPREAD_MIN || (step_checked && 25'(n) < bottom)))
            && !(spread && centre && (step_checked ? (25'(n) < 25'(N_MIN) + lift || 25'(n) + lift > 25'(N_MAX))
                                                   : (n < CENTRE_MIN || n > CENTRE_MAX)));
  endfunction

  always_comb begin
    new_step = 10'(STEP_LOW);
    for (int s = STEP_LOW + 1; s <= STEP_HIGH; s++) begin
      if (step_scaled >= 17'(s * STEP_UNIT)) new_step = 10'(s);
    end
  end

  // one legality check serves every register, with the written field in place of the held one
  assign write         = psel & penable & pwrite;
  assign pready        = 1'b1;
  assign step_scaled   = 17'(ndiv[23:STEP_SHIFT]) + 17'(STEP_OFFSET);
  assign current_modes = {centre_en, order3_en, dither_en, spread_en, frac_en};
  assign check_ndiv    = paddr == ADDR_NDIV ? pwdata[23:0] : ndiv;
  assign check_modes   = paddr == ADDR_CTRL ? {pwdata[7:5], pwdata[2:1]} : current_modes;
  assign check_step    = paddr == ADDR_SSC_STEP ? pwdata[9:0] : ssc_step;
  assign word_legal    = legal(check_ndiv, check_modes, check_step, paddr != ADDR_NDIV);

  // The registers change only on a write and on the step update after an NDIV write.
  sapsyn_clock_gate u_gate (.clk(clk_ref), .enable(write | step_due), .gated(clk_config));

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      recalibrate  <= 1'b0;
      word_written <= 1'b0;
      lol_clear    <= 1'b0;
      step_due     <= 1'b0;
    end else begin
      // An accepted NDIV sets the step one cycle after its write, to keep the
      // step's bounds out of the write cycle. The next APB access comes two cycles
      // later at the earliest, so it always sees both.
      recalibrate  <= write && paddr == ADDR_CTRL && word_legal && pwdata[3];
      lol_clear    <= write && paddr == ADDR_STATUS && pwdata[1];
      step_due     <= write && paddr == ADDR_NDIV && word_legal;
      word_written <= step_due
                      || (write && paddr == ADDR_CTRL && word_legal && {pwdata[7:5], pwdata[2:1]} != current_modes)
                      || (write && paddr == ADDR_SEED)
                      || (write && paddr == ADDR_SSC_STEP && word_legal);
    end
  end

  always_ff @(posedge clk_config or negedge rst_n) begin
    if (!rst_n) begin
      enable    <= 1'b0;
      frac_en   <= 1'b0;
      spread_en <= 1'b0;
      centre_en <= 1'b0;
      dither_en <= 1'b0;
      order3_en <= 1'b0;
      relock    <= 1'b0;
      ndiv      <= N_MAX;
      seed      <= 18'd1;
      ssc_step  <= 10'd39;
      cfg_err   <= 1'b0;
    end else begin
      if (step_due) ssc_step <= new_step;

      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            cfg_err <= ~word_legal;
            if (word_legal) begin
              enable    <= pwdata[0];
              frac_en   <= pwdata[1];
              spread_en <= pwdata[2];
              relock    <= pwdata[4];
              dither_en <= pwdata[5];
              order3_en <= pwdata[6];
              centre_en <= pwdata[7];
            end
          end
          ADDR_NDIV: begin
            cfg_err <= ~word_legal;
            if (word_legal) ndiv <= pwdata[23:0];
          end
          ADDR_SEED: seed <= pwdata[17:0] | 18'd1;
          ADDR_SSC_STEP: begin
            cfg_err <= ~word_legal;
            if (word_legal) ssc_step <= pwdata[9:0];
          end
          default: ;
        endcase
      end
    end
  end

  // The register is chosen at the end of the setup phase and read through the
  // access phase, so that no path runs from paddr to prdata within one cycle.
  sapsyn_clock_gate u_gate_read (.clk(clk_ref), .enable(psel & ~penable), .gated(clk_read));

  always_ff @(posedge clk_read or negedge rst_n) begin
    if (!rst_n) read_address <= ADDR_CTRL;
    else        read_address <= paddr;
  end

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (read_address)
        ADDR_CTRL:     prdata = {24'd0, centre_en, order3_en, dither_en, relock, 1'b0, spread_en, frac_en, enable};
        ADDR_NDIV:     prdata = {8'd0, ndiv};
        ADDR_SEED:     prdata = {14'd0, seed};
        ADDR_SSC_STEP: prdata = {22'd0, ssc_step};
        ADDR_STATUS:   prdata = {3'd0, gain_count, trim, band, state, cfg_err, cal_fail, lol, locked};
        default:       prdata = '0;
      endcase
    end
  end

endmodule
