// Lock and loss-of-lock detection on the phase code and the div4 edge count. In acquire, lock
// is good once the phase code has stayed within +-3 steps for 64 cycles and the last 32-cycle
// div4 count was within one of 128. In lock, it is lost when a 1024-cycle count is off 4096 by
// 2 or more, or when the code sat at full scale in half of the last 4096 cycles.
module lock_detect #(
  parameter int EDGE_WIDTH = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  acquiring,
  input  logic                  locked,
  input  logic [EDGE_WIDTH-1:0] edges,
  input  logic signed [4:0]     phase_code,
  output logic                  lock_good,
  output logic                  lock_lost
);

  localparam int PHASE_CYCLES  = 64;
  localparam int SHORT_EXPECT  = 128;
  localparam int LONG_EXPECT   = 4096;
  localparam int BLOCKS        = 16;
  localparam int BLOCK_CYCLES  = 256;
  localparam int FULL_LIMIT    = BLOCKS * BLOCK_CYCLES / 2;

  logic tracking;
  assign tracking = acquiring || locked;

  // phase within limits
  logic       phase_ok;
  logic [6:0] phase_run;

  assign phase_ok = (phase_code >= -5'sd3) && (phase_code <= 5'sd3);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                 phase_run <= '0;
    else if (!tracking || !phase_ok)            phase_run <= '0;
    else if (phase_run != 7'(PHASE_CYCLES))     phase_run <= phase_run + 1'b1;
  end

  // 32-cycle count
  logic [4:0]  short_cycle;
  logic [10:0] short_count, short_total;
  logic        count_ok;

  assign short_total = short_count + 11'(edges);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      short_cycle <= '0;
      short_count <= '0;
      count_ok    <= 1'b0;
    end else if (!tracking) begin
      short_cycle <= '0;
      short_count <= '0;
      count_ok    <= 1'b0;
    end else begin
      short_cycle <= short_cycle + 1'b1;
      if (short_cycle == 5'd31) begin
        short_count <= '0;
        count_ok    <= (short_total >= 11'(SHORT_EXPECT - 1)) && (short_total <= 11'(SHORT_EXPECT + 1));
      end else begin
        short_count <= short_total;
      end
    end
  end

  assign lock_good = acquiring && (phase_run == 7'(PHASE_CYCLES)) && count_ok;

  // 1024-cycle count
  logic [9:0]  long_cycle;
  logic [14:0] long_count, long_total;
  logic        slipped;

  assign long_total = long_count + 15'(edges);
  assign slipped    = locked && (long_cycle == 10'd1023)
                      && ((long_total >= 15'(LONG_EXPECT + 2)) || (long_total <= 15'(LONG_EXPECT - 2)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      long_cycle <= '0;
      long_count <= '0;
    end else if (!locked) begin
      long_cycle <= '0;
      long_count <= '0;
    end else begin
      long_cycle <= long_cycle + 1'b1;
      long_count <= (long_cycle == 10'd1023) ? '0 : long_total;
    end
  end

  // Full-scale share over a window that slides in steps of 256 cycles. An exact 4096-cycle
  // window would need a 4096-bit history, so we keep one count for each of the last 16 blocks.
  logic                  full_scale;
  logic [7:0]            block_cycle;
  logic [8:0]            block_count, block_total;
  logic [BLOCKS-1:0][8:0] history;
  logic [12:0]           window_count, window_next;
  logic                  saturated;

  assign full_scale  = (phase_code == 5'sd8) || (phase_code == -5'sd8);
  assign block_total = block_count + {8'd0, full_scale};
  assign window_next = window_count + 13'(block_total) - 13'(history[BLOCKS-1]);
  assign saturated   = locked && (block_cycle == 8'd255) && (window_next >= 13'(FULL_LIMIT));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_cycle  <= '0;
      block_count  <= '0;
      history      <= '0;
      window_count <= '0;
    end else if (!locked) begin
      block_cycle  <= '0;
      block_count  <= '0;
      history      <= '0;
      window_count <= '0;
    end else begin
      block_cycle <= block_cycle + 1'b1;
      if (block_cycle == 8'd255) begin
        block_count  <= '0;
        history      <= {history[BLOCKS-2:0], block_total};
        window_count <= window_next;
      end else begin
        block_count <= block_total;
      end
    end
  end

  assign lock_lost = slipped || saturated;

endmodule
