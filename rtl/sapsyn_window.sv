module sapsyn_window #(
  parameter int SETTLE = 25,
  parameter int SHORT  = 64,
  parameter int LONG   = 256,
  parameter int WAIT   = 63
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        long_window,
  input  logic [11:0] edges,
  output logic        done,
  output logic [11:0] count
);

  typedef enum logic [1:0] {IDLE, SETTLING, OPENING, COUNTING} phase_t;

  phase_t      phase;
  logic [8:0]  timer;
  logic [11:0] edges_last;
  logic [11:0] first;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      timer      <= '0;
      edges_last <= '0;
      first      <= '0;
      count      <= '0;
      done       <= 1'b0;
    end else begin
      edges_last <= edges;
      done       <= 1'b0;

      if (start) begin
        phase <= SETTLING;
        timer <= 9'(SETTLE - 1);
      end else begin
        case (phase)
          SETTLING: begin
            timer <= timer - 9'd1;
            if (timer == '0) begin
              phase <= OPENING;
              timer <= 9'(WAIT);
            end
          end

          // opened on the first edge seen, or on a dead oscillator after WAIT cycles
          OPENING: begin
            timer <= timer - 9'd1;
            if (edges != edges_last || timer == '0) begin
              phase <= COUNTING;
              first <= edges;
              timer <= long_window ? 9'(LONG - 1) : 9'(SHORT - 1);
            end
          end

          COUNTING: begin
            timer <= timer - 9'd1;
            if (timer == '0) begin
              phase <= IDLE;
              count <= edges - first;
              done  <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
