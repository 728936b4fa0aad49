// Start-up sequencer and owner of the band code. Reset holds band 0 with vctl parked, search
// starts from band 15, and then the pump is turned on with up to 1024 reference cycles for lock.
// A search that finds the ring stopped parks it in band 0 and tries again, and after the park of
// the third stopped try we set the sticky lol and go to lost. Manual mode goes from reset straight
// to acquire on the manual band, and in lock the sequencer applies drift moves.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       auto_restart,
  input  logic       track_en,
  input  logic       manual_band_en,
  input  logic [3:0] manual_band,
  input  logic       lol_clear,
  input  logic       search_down,
  input  logic       search_done,
  input  logic       search_stopped,
  input  logic       lock_good,
  input  logic       lock_lost,
  input  logic       drift_up,
  input  logic       drift_down,
  input  logic       wc_hi,
  input  logic       wc_lo,
  output logic [2:0] state,
  output logic [3:0] band,
  output logic       search,
  output logic       cp_en,
  output logic       lock,
  output logic       lol,
  output logic       oor,
  output logic       drift_enable,
  output logic       drift_moved
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;
  localparam logic [2:0] LOST    = 3'd4;
  localparam logic [2:0] PARK    = 3'd5;

  localparam int ACQUIRE_CYCLES = 1024;
  localparam int EDGE_CYCLES    = 64;
  localparam int SEARCH_TRIES   = 3;

  // The park after a stopped search lasts 288 cycles, 1.02 us at 281.25 MHz and longer at the
  // slower references. That lets the band current fall and the ring start in band 0, and lets
  // C1 settle to vpark behind its 8 kOhm (tau up to 207 ns) before the next try.
  localparam int PARK_CYCLES    = 288;

  logic [2:0] state_next;
  logic [9:0] acquire_timer;
  logic       timed_out;
  logic [3:0] auto_band;
  logic       auto_search;
  logic [8:0] park_timer;
  logic [1:0] tries;
  logic       park_done, gave_up;

  assign timed_out = (acquire_timer == 10'(ACQUIRE_CYCLES - 1)) && !lock_good;
  assign park_done = (state == PARK) && (park_timer == 9'(PARK_CYCLES - 1));
  assign gave_up   = park_done && (tries == 2'(SEARCH_TRIES));

  // next state
  always_comb begin
    state_next = state;
    case (state)
      RESET:   if (enable) state_next = manual_band_en ? ACQUIRE : SEARCH;
      SEARCH: begin
        if (search_done)         state_next = ACQUIRE;
        else if (search_stopped) state_next = PARK;
      end
      PARK:    if (park_done) state_next = gave_up ? LOST : SEARCH;
      ACQUIRE: begin
        if (lock_good)      state_next = LOCKED;
        else if (timed_out) state_next = LOST;
      end
      LOCKED:  if (lock_lost) state_next = LOST;
      LOST:    if (auto_restart) state_next = RESET;
      default: state_next = RESET;
    endcase
    if (!enable || restart) state_next = RESET;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      auto_search <= 1'b1;
      cp_en       <= 1'b0;
      lock        <= 1'b0;
    end else begin
      state       <= state_next;
      auto_search <= (state_next == RESET) || (state_next == SEARCH) || (state_next == PARK);
      cp_en       <= (state_next == ACQUIRE) || (state_next == LOCKED);
      lock        <= (state_next == LOCKED);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                 acquire_timer <= '0;
    else if (state != ACQUIRE)  acquire_timer <= '0;
    else                        acquire_timer <= acquire_timer + 1'b1;
  end

  // stopped ring, park and retry
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)              park_timer <= '0;
    else if (state != PARK)  park_timer <= '0;
    else                     park_timer <= park_timer + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                  tries <= '0;
    else if (state == RESET)                     tries <= '0;
    else if (state == SEARCH && search_stopped)  tries <= tries + 1'b1;
  end

  // band code
  logic drift_step_up, drift_step_down, search_begins;

  assign search_begins = (state_next == SEARCH) && (state != SEARCH);

  assign drift_enable    = (state == LOCKED) && track_en && !manual_band_en;
  assign drift_step_up   = drift_enable && drift_up && auto_band != 4'd15;
  assign drift_step_down = drift_enable && drift_down && !drift_step_up && auto_band != 4'd0;
  assign drift_moved     = drift_step_up || drift_step_down;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                    auto_band <= 4'd0;
    else if (manual_band_en)                       auto_band <= manual_band;
    else if (search_begins)                        auto_band <= 4'd15;
    else if (state_next == RESET || state_next == PARK)
                                                   auto_band <= 4'd0;
    else if (state == SEARCH && search_down && auto_band != 4'd0)
                                                   auto_band <= auto_band - 1'b1;
    else if (drift_step_up)                        auto_band <= auto_band + 1'b1;
    else if (drift_step_down)                      auto_band <= auto_band - 1'b1;
  end

  // Manual mode bypasses the flops, because their reset values (band 0, search high) would drag
  // the preset slew node and vctl for as long as reset is held.
  assign band   = manual_band_en ? manual_band : auto_band;
  assign search = auto_search && !manual_band_en;

  // loss of lock, sticky
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                                  lol <= 1'b0;
    else if ((state == ACQUIRE && timed_out) || (state == LOCKED && lock_lost) || gave_up)
                                                                 lol <= 1'b1;
    else if (lol_clear)                                          lol <= 1'b0;
  end

  // out of range
  logic       at_edge;
  logic [5:0] edge_run;

  assign at_edge = (band == 4'd15 && wc_hi) || (band == 4'd0 && wc_lo);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_run <= '0;
      oor      <= 1'b0;
    end else if (state == ACQUIRE || state == LOCKED) begin
      if (!at_edge) begin
        edge_run <= '0;
        oor      <= 1'b0;
      end else if (edge_run == 6'(EDGE_CYCLES - 1)) begin
        oor <= 1'b1;
      end else begin
        edge_run <= edge_run + 1'b1;
      end
    end else if (state != LOST) begin
      edge_run <= '0;
      oor      <= 1'b0;
    end
  end

endmodule
