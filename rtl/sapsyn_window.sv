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
  logic [11:0] first;
  logic        clk_window;

  sapsyn_clock_gate u_gate (.clk(clk_ref), .enable(start | done | phase != IDLE), .gated(clk_window));

  always_ff @(posedge clk_window or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      timer      <= '0;
      first      <= '0;
      count      <= '0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase <= SETTLING;
        timer <= 9'(SETTLE - 1);
      end else begin
        case (phase)
          // first follows the count until the window opens, to see the first new edge
          SETTLING: begin
            timer <= timer - 9'd1;
            first <= edges;
            if (timer == '0) begin
              phase <= OPENING;
              timer <= 9'(WAIT);
            end
          end

          // opened on the first edge seen, or on a dead oscillator after WAIT cycles
          OPENING: begin
            timer <= timer - 9'd1;
            first <= edges;
            if (edges != first || timer == '0) begin
              phase <= COUNTING;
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
