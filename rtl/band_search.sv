// Digital frequency search, run while the sequencer is in search. After a band change we let
// the oscillator settle for 8 reference cycles, then add up div4 edges over a window of 32
// cycles (128 when on frequency). More than 128 means the ring is too fast, so we ask for the
// next band down and start over. Fewer than 16 means the ring has stopped, and we say so and
// end there. Any other count, or band 0, ends the search.
module band_search #(
  parameter int EDGE_WIDTH = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  active,
  input  logic [3:0]            band,
  input  logic [EDGE_WIDTH-1:0] edges,
  output logic                  step_down,
  output logic                  stopped,
  output logic                  done
);

  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 32;
  localparam int EXPECTED      = 128;

  // 16 edges in 32 cycles is a ring near 0.5 GHz at 250 MHz, far below band 0, so a count this
  // low can only come from a ring that is not running.
  localparam int STOPPED_BELOW = 16;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;

  phase_t      phase;
  logic [4:0]  cycle;
  logic [10:0] count, total;
  logic        window_end;

  assign total      = count + 11'(edges);
  assign window_end = (phase == COUNT) && (cycle == 5'(WINDOW_CYCLES - 1));
  assign step_down  = window_end && (total > 11'(EXPECTED)) && (band != 4'd0);
  assign stopped    = window_end && (total < 11'(STOPPED_BELOW));
  assign done       = window_end && !step_down && !stopped;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      cycle <= '0;
      count <= '0;
    end else if (!active) begin
      phase <= IDLE;
      cycle <= '0;
      count <= '0;
    end else begin
      case (phase)
        IDLE: begin
          phase <= SETTLE;
          cycle <= '0;
        end

        SETTLE: begin
          if (cycle == 5'(SETTLE_CYCLES - 1)) begin
            phase <= COUNT;
            cycle <= '0;
            count <= '0;
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        COUNT: begin
          count <= total;
          cycle <= cycle + 1'b1;
          if (step_down) begin
            phase <= SETTLE;
            cycle <= '0;
          end else if (window_end) begin
            phase <= FINISHED;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
