// Follows temperature drift once the loop is locked. When the control voltage has sat above
// the window (wc_hi) for 64 reference cycles we ask for one band up, and below it (wc_lo) for
// one band down. After every request we ignore the comparator for 4096 cycles, which covers the
// slewed band change and the loop pulling vctl back.
module drift_track (
  input  logic clk,
  input  logic rst_n,
  input  logic active,
  input  logic wc_hi,
  input  logic wc_lo,
  output logic move_up,
  output logic move_down
);

  localparam int DWELL_CYCLES    = 64;
  localparam int HOLDOFF_CYCLES  = 4096;

  logic [5:0]  high_run, low_run;
  logic [12:0] holdoff;
  logic        waiting;

  assign waiting   = (holdoff != '0);
  assign move_up   = active && !waiting && wc_hi && (high_run == 6'(DWELL_CYCLES - 1));
  assign move_down = active && !waiting && wc_lo && (low_run == 6'(DWELL_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_run <= '0;
      low_run  <= '0;
      holdoff  <= '0;
    end else if (!active) begin
      high_run <= '0;
      low_run  <= '0;
      holdoff  <= '0;
    end else if (move_up || move_down) begin
      high_run <= '0;
      low_run  <= '0;
      holdoff  <= 13'(HOLDOFF_CYCLES);
    end else if (waiting) begin
      holdoff <= holdoff - 1'b1;
    end else begin
      high_run <= wc_hi ? high_run + 1'b1 : '0;
      low_run  <= wc_lo ? low_run + 1'b1 : '0;
    end
  end

endmodule
