module sapsyn_sequencer #(
  parameter int BIAS_CYCLES  = 100,
  parameter int CLOSE_CYCLES = 25,
  parameter int ACK_CYCLES   = 250
) (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        relock,
  input  logic        recalibrate,
  input  logic        word_written,
  input  logic        lol_clear,
  input  logic        step_due,
  input  logic [23:0] ndiv,
  input  logic [17:0] seed,
  input  logic [9:0]  ssc_step,
  input  logic        frac_en,
  input  logic        spread_en,
  input  logic        centre_en,
  input  logic        dither_en,
  input  logic        order3_en,

  input  logic [11:0] edges,
  input  logic        miss,

  output logic        word_req,
  input  logic        word_ack,
  input  logic        ready,
  output logic [23:0] word_ndiv,
  output logic [17:0] word_seed,
  output logic [9:0]  word_step,
  output logic        word_frac,
  output logic        word_spread,
  output logic        word_dither,
  output logic        word_order3,
  output logic        word_immediate,
  output logic        hold,

  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        park,
  output logic [1:0]  park_sel,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_out,
  output logic        locked,
  output logic        lol,
  output logic        cal_fail,
  output logic [3:0]  state,
  output logic [11:0] gain_count
);

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS      = 4'd1,
    LOAD      = 4'd2,
    SEARCH    = 4'd3,
    NEIGHBOUR = 4'd4,
    GAIN_LOW  = 4'd5,
    GAIN_HIGH = 4'd6,
    TRIM      = 4'd7,
    CLOSE     = 4'd8,
    TRACK     = 4'd9,
    FAIL      = 4'd10
  } step_t;

  localparam logic [1:0] PARK_LOW    = 2'd0;
  localparam logic [1:0] PARK_MIDDLE = 2'd1;
  localparam logic [1:0] PARK_HIGH   = 2'd2;
  localparam int         CENTRE_LIFT = 400;

  step_t              step;
  logic [7:0]         timer;
  logic               busy;
  logic               load_sent;
  logic               dirty;
  logic               send, send_load;
  logic [23:0]        top;

  logic               window_start, window_long, window_done;
  logic [11:0]        window_count;
  logic [11:0]        count_low;

  logic [1:0]         bit_index;
  logic [3:0]         result;
  logic [3:0]         trial;
  logic [3:0]         tried;
  logic [17:0]        cycles;
  logic signed [21:0] error, tried_error;
  logic [21:0]        error_size, tried_size;
  logic               fast;
  logic               advance;
  logic               clk_word, clk_search;

  logic               trim_start, trim_done, trim_clamped, trim_outside;
  logic [4:0]         trim_code;
  logic               lock_run, lock_locked, lock_lost;

  // a word is sent only once the step of a new NDIV has been set, and in lock
  // only when the divided-clock domain is ready for it
  assign busy      = word_req != word_ack;
  assign send_load = step == LOAD && !busy && !load_sent && !step_due;
  assign send      = send_load || (step == TRACK && dirty && !busy && !step_due && ready);
  assign advance   = enable && !(recalibrate && step != IDLE && step != BIAS);
  // the window keeps the high count, so the gain count reads true from the trim on
  assign gain_count = window_count - count_low;
  assign state    = step;
  assign lock_run = step == TRACK;
  assign locked   = lock_locked;

  // counts are taken at the integer ratio held during calibration
  sapsyn_window u_window (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .start       (window_start),
    .long_window (window_long),
    .edges       (edges),
    .done        (window_done),
    .count       (window_count)
  );

  // Search error in 64ths of an oscillator cycle over the window, count * M - 64 N;
  // a count beyond 2^15 cycles only saturates it.
  assign trial      = result | (4'd1 << bit_index);
  assign cycles     = 18'(window_count) * 18'(word_ndiv[23:18]);
  assign error      = cycles[17:15] != '0 ? 22'sh1FFFFF
                    : $signed({1'b0, cycles[14:0], 6'd0}) - $signed({4'd0, word_ndiv[23:6]});
  assign error_size = error[21] ? 22'(-error) : 22'(error);
  assign tried_size = tried_error[21] ? 22'(-tried_error) : 22'(tried_error);
  assign fast       = !error[21] && error != '0;

  sapsyn_trim u_trim (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .start      (trim_start),
    .count_low  (count_low),
    .count_high (window_count),
    .ratio      (word_ndiv[23:18]),
    .ndiv       (word_ndiv),
    .done       (trim_done),
    .trim       (trim_code),
    .clamped    (trim_clamped),
    .outside    (trim_outside)
  );

  sapsyn_lock u_lock (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .run     (lock_run),
    .edges   (edges),
    .miss    (miss),
    .locked  (lock_locked),
    .lost    (lock_lost)
  );

  // Centre spread sends the top of its triangle, half its depth above N, as the
  // word. The calibration then counts at the top, as it does for down-spread.
  assign top = spread_en && centre_en ? ndiv + 24'(ssc_step) * 24'(CENTRE_LIFT) : ndiv;

  // pending words go to the divided-clock domain at once for a load, or in lock to
  // wait for the top; the copy holds still from the request until the acknowledgement
  sapsyn_clock_gate u_gate_word (.clk(clk_ref), .enable(send), .gated(clk_word));

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      dirty    <= 1'b0;
      word_req <= 1'b0;
    end else begin
      dirty <= word_written | (dirty & ~send);
      if (send) word_req <= ~word_req;
    end
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      word_ndiv      <= 24'd24 << 18;
      word_seed      <= 18'd1;
      word_step      <= '0;
      word_frac      <= 1'b0;
      word_spread    <= 1'b0;
      word_dither    <= 1'b0;
      word_order3    <= 1'b0;
      word_immediate <= 1'b0;
    end else begin
      word_ndiv      <= top;
      word_seed      <= seed;
      word_step      <= ssc_step;
      word_frac      <= frac_en;
      word_spread    <= spread_en;
      word_dither    <= dither_en;
      word_order3    <= order3_en;
      word_immediate <= send_load;
    end
  end

  // search and gain registers, clocked only while they can change
  sapsyn_clock_gate u_gate_search (
    .clk    (clk_ref),
    .enable (advance && (step == LOAD || step == SEARCH || step == GAIN_LOW)),
    .gated  (clk_search)
  );

  always_ff @(posedge clk_search or negedge rst_n) begin
    if (!rst_n) begin
      count_low   <= '0;
      bit_index   <= '0;
      result      <= '0;
      tried       <= '0;
      tried_error <= '0;
    end else if (advance) begin
      case (step)
        LOAD: begin
          if (!busy && load_sent) begin
            bit_index <= 2'd3;
            result    <= '0;
          end
        end

        SEARCH: begin
          if (window_done) begin
            tried       <= trial;
            tried_error <= error;
            if (bit_index != '0) begin
              result    <= fast ? trial : result;
              bit_index <= bit_index - 2'd1;
            end
          end
        end

        GAIN_LOW:  if (window_done) count_low <= window_count;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step           <= IDLE;
      timer          <= '0;
      load_sent      <= 1'b0;
      hold           <= 1'b1;
      window_start   <= 1'b0;
      window_long    <= 1'b0;
      trim_start     <= 1'b0;
      band           <= 4'd8;
      trim           <= 5'd17;
      park           <= 1'b1;
      park_sel       <= PARK_MIDDLE;
      en_bias        <= 1'b0;
      en_vco         <= 1'b0;
      en_out         <= 1'b0;
      lol            <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      window_start <= 1'b0;
      trim_start   <= 1'b0;

      if (lol_clear) lol <= 1'b0;

      if (!enable) begin
        step     <= IDLE;
        hold     <= 1'b1;
        park     <= 1'b1;
        park_sel <= PARK_MIDDLE;
        // the ring runs one cycle past en_out, so the output buffer stops on a whole pulse
        en_bias  <= en_bias & en_out;
        en_vco   <= en_vco & en_out;
        en_out   <= 1'b0;
      end else if (recalibrate && step != IDLE && step != BIAS) begin
        step      <= LOAD;
        load_sent <= 1'b0;
        timer     <= 8'(ACK_CYCLES - 1);
        hold      <= 1'b1;
        park      <= 1'b1;
        park_sel  <= PARK_MIDDLE;
        en_out    <= 1'b0;
        cal_fail  <= 1'b0;
      end else begin
        case (step)
          IDLE: begin
            step     <= BIAS;
            timer    <= 8'(BIAS_CYCLES - 1);
            cal_fail <= 1'b0;
            en_bias  <= 1'b1;
            en_vco   <= 1'b1;
          end

          BIAS: begin
            timer <= timer - 8'd1;
            if (timer == '0) begin
              step      <= LOAD;
              load_sent <= 1'b0;
              timer     <= 8'(ACK_CYCLES - 1);
            end
          end

          // every pending word at once, then the search once it is acknowledged;
          // no acknowledgement means no divided clock, which fails the calibration
          LOAD: begin
            timer <= timer - 8'd1;
            if (send_load) begin
              load_sent <= 1'b1;
              timer     <= 8'(ACK_CYCLES - 1);
            end else if (busy && timer == '0) begin
              step     <= FAIL;
              cal_fail <= 1'b1;
            end else if (!busy && load_sent) begin
              step         <= SEARCH;
              band         <= 4'd8;
              window_start <= 1'b1;
              window_long  <= 1'b0;
            end
          end

          // successive approximation; a band that runs fast keeps its bit
          SEARCH: begin
            if (window_done) begin
              if (bit_index == '0) begin
                if (fast && trial == 4'd15) begin
                  band         <= trial;
                  step         <= GAIN_LOW;
                  park_sel     <= PARK_LOW;
                  window_start <= 1'b1;
                  window_long  <= 1'b1;
                end else begin
                  band         <= fast ? trial + 4'd1 : result;
                  step         <= NEIGHBOUR;
                  window_start <= 1'b1;
                end
              end else begin
                band         <= (fast ? trial : result) | (4'd1 << (bit_index - 2'd1));
                window_start <= 1'b1;
              end
            end
          end

          // the neighbour is the band being counted
          NEIGHBOUR: begin
            if (window_done) begin
              band         <= error_size < tried_size ? band : tried;
              step         <= GAIN_LOW;
              park_sel     <= PARK_LOW;
              window_start <= 1'b1;
              window_long  <= 1'b1;
            end
          end

          GAIN_LOW: begin
            if (window_done) begin
              step         <= GAIN_HIGH;
              park_sel     <= PARK_HIGH;
              window_start <= 1'b1;
            end
          end

          GAIN_HIGH: begin
            if (window_done) begin
              step       <= TRIM;
              trim_start <= 1'b1;
            end
          end

          // a target outside both gain counts leaves the loop parked
          TRIM: begin
            if (trim_done) begin
              park_sel <= PARK_MIDDLE;
              cal_fail <= trim_outside | trim_clamped;
              if (trim_outside) begin
                step <= FAIL;
              end else begin
                trim  <= trim_code;
                step  <= CLOSE;
                timer <= 8'(CLOSE_CYCLES - 1);
              end
            end
          end

          CLOSE: begin
            timer <= timer - 8'd1;
            if (timer == '0) begin
              step <= TRACK;
              park <= 1'b0;
              hold <= 1'b0;
            end
          end

          // the output runs from lock until the sequencer leaves Track, so the
          // band search never reaches clk_out; without relock it keeps running
          TRACK: begin
            if (lock_locked) en_out <= 1'b1;

            if (lock_lost) begin
              lol <= 1'b1;
              if (relock) begin
                step      <= LOAD;
                load_sent <= 1'b0;
                timer     <= 8'(ACK_CYCLES - 1);
                hold      <= 1'b1;
                park      <= 1'b1;
                park_sel  <= PARK_MIDDLE;
                en_out    <= 1'b0;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
