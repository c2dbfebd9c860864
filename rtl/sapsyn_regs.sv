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

  // round(N / 160000) gives 0.5 % of N over HALF steps; exact for every N from 12 to 24
  localparam logic [20:0] STEP_SCALE = 21'd1717987;
  localparam int          STEP_SHIFT = 38;

  logic        write;
  logic [23:0] new_ndiv;
  logic [23:0] accepted_ndiv;
  logic        ndiv_accepted;
  logic [9:0]  new_step;
  logic [47:0] step_product;
  logic        ctrl_legal, ndiv_legal, step_legal;
  logic [4:0]  current_modes;

  // The ends of the triangle need no check against the step when NDIV is written,
  // since the step then set keeps down-spread above 12 for every N from 12.08, and
  // the centre bounds hold exactly. Leaving it out keeps the step's multiplier off
  // the path to cfg_err.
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

  assign write         = psel & penable & pwrite;
  assign pready        = 1'b1;
  assign new_ndiv      = pwdata[23:0];
  assign step_product  = 48'(accepted_ndiv) * 48'(STEP_SCALE) + (48'd1 << (STEP_SHIFT - 1));
  assign new_step      = step_product[STEP_SHIFT +: 10];
  assign current_modes = {centre_en, order3_en, dither_en, spread_en, frac_en};
  assign ctrl_legal    = legal(ndiv, {pwdata[7:5], pwdata[2:1]}, ssc_step, 1'b1);
  assign ndiv_legal    = legal(new_ndiv, current_modes, '0, 1'b0);
  assign step_legal    = legal(ndiv, current_modes, pwdata[9:0], 1'b1);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      frac_en       <= 1'b0;
      spread_en     <= 1'b0;
      centre_en     <= 1'b0;
      dither_en     <= 1'b0;
      order3_en     <= 1'b0;
      relock        <= 1'b0;
      ndiv          <= N_MAX;
      seed          <= 18'd1;
      ssc_step      <= 10'd39;
      recalibrate   <= 1'b0;
      word_written  <= 1'b0;
      lol_clear     <= 1'b0;
      cfg_err       <= 1'b0;
      accepted_ndiv <= N_MAX;
      ndiv_accepted <= 1'b0;
    end else begin
      recalibrate   <= 1'b0;
      word_written  <= 1'b0;
      lol_clear     <= 1'b0;
      ndiv_accepted <= 1'b0;

      // An accepted NDIV takes effect one cycle after its write, together with the
      // step derived from it, to keep the step's multiplier out of the write cycle.
      // The next APB access comes two cycles later at the earliest, so it always
      // sees both.
      if (ndiv_accepted) begin
        ndiv         <= accepted_ndiv;
        ssc_step     <= new_step;
        word_written <= 1'b1;
      end

      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            cfg_err <= ~ctrl_legal;
            if (ctrl_legal) begin
              enable       <= pwdata[0];
              frac_en      <= pwdata[1];
              spread_en    <= pwdata[2];
              recalibrate  <= pwdata[3];
              relock       <= pwdata[4];
              dither_en    <= pwdata[5];
              order3_en    <= pwdata[6];
              centre_en    <= pwdata[7];
              word_written <= {pwdata[7:5], pwdata[2:1]} != current_modes;
            end
          end
          ADDR_NDIV: begin
            cfg_err <= ~ndiv_legal;
            if (ndiv_legal) begin
              accepted_ndiv <= new_ndiv;
              ndiv_accepted <= 1'b1;
            end
          end
          ADDR_SEED: begin
            seed         <= pwdata[17:0] | 18'd1;
            word_written <= 1'b1;
          end
          ADDR_SSC_STEP: begin
            cfg_err <= ~step_legal;
            if (step_legal) begin
              ssc_step     <= pwdata[9:0];
              word_written <= 1'b1;
            end
          end
          ADDR_STATUS: lol_clear <= pwdata[1];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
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
