// Short directed testbench for gurnard_core (select a case with +case=NAME)
`timescale 1ps / 1fs

module tb_gurnard_ctrl;

  localparam int REF_HALF_PS = 2000;

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;
  localparam logic [2:0] LOST    = 3'd4;
  localparam logic [2:0] PARK    = 3'd5;

  localparam int SEARCH_CYCLES = 41;
  localparam int PARK_CYCLES   = 288;

  logic              clk_ref = 1'b0, rst_n = 1'b0, div4 = 1'b0;
  logic              wc_hi = 1'b0, wc_lo = 1'b0;
  logic [7:0]        mon_q = '0;
  logic              mon_lead = 1'b0;
  logic              enable = 1'b1, restart = 1'b0, auto_restart = 1'b0, track_en = 1'b0;
  logic              manual_band_en = 1'b0, lol_clear = 1'b0;
  logic [3:0]        manual_band = '0;
  logic [3:0]        band;
  logic              search, cp_en, lock, lol, oor;
  logic [2:0]        state;
  logic signed [4:0] phase_code;

  logic              reset_sync_n, drift_moved;
  logic [7:0]        edges;

  gurnard_core dut (.*);

  always #(REF_HALF_PS) clk_ref = ~clk_ref;

  // Oscillator stand-in. During search div4 follows the band on a 6.3 % ladder with band 9
  // just below 1 GHz. Once the pump is on, the loop is taken as locked, and div4 sits at
  // locked_hz whatever the band. With running low the ring is stopped and div4 holds.
  bit  follow_band = 1'b1;
  bit  running     = 1'b1;
  real band9_hz    = 0.99e9;
  real locked_hz   = 1.0e9;
  real div4_hz;

  always begin
    if (follow_band && !cp_en) div4_hz = band9_hz * (1.063 ** ($itor(band) - 9.0));
    else                       div4_hz = locked_hz;
    #(0.5e12 / div4_hz);
    if (running) div4 = ~div4;
  end

  // checking
  int    failures = 0;
  int    cycle = 0;
  string name;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s at cycle %0d: %s", name, cycle, message);
    end
  endtask

  always @(posedge clk_ref) cycle <= cycle + 1;

  int unknown_cycles = 0;

  // Icarus 13 reports $isunknown true for any concatenation that holds a signed part, so the
  // check uses a reduction XOR instead.
  always @(negedge clk_ref) begin
    if (cycle > 2 && (^{band, search, cp_en, lock, lol, oor, state, phase_code}) === 1'bx) begin
      if (unknown_cycles == 0) $display("FAIL %s at cycle %0d: unknown output", name, cycle);
      unknown_cycles++;
    end
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #1;
  endtask

  // Waits for the state and returns the cycles taken, or -1 after limit cycles.
  task automatic wait_state(input logic [2:0] target, input int limit, output int taken);
    taken = 0;
    while (state !== target && taken < limit) begin
      @(posedge clk_ref);
      #1;
      taken++;
    end
    if (state !== target) taken = -1;
  endtask

  task automatic release_reset();
    wait_cycles(3);
    check(band == (manual_band_en ? manual_band : 4'd0) && search == !manual_band_en && !cp_en
          && !lock && !lol && !oor && state == RESET, "outputs at reset");
    rst_n = 1'b1;
  endtask

  task automatic acquire_and_lock(output int taken);
    int unused;
    wait_state(ACQUIRE, 2000, unused);
    check(unused >= 0, "no acquire");
    wait_state(LOCKED, 200, taken);
    check(taken >= 0, "no lock");
  endtask

  // cases
  task automatic case_search_down();
    int taken, moves;
    logic [3:0] last;
    release_reset();
    wait_state(SEARCH, 10, taken);
    check(taken >= 0, "no search after reset");
    check(band == 4'd15, $sformatf("search began in band %0d, expected 15", band));
    moves = 0;
    last  = band;
    while (state == SEARCH && moves < 20) begin
      @(posedge clk_ref);
      #1;
      if (band != last) begin
        check(band == last - 1'b1, $sformatf("band went from %0d to %0d", last, band));
        moves++;
        last = band;
      end
    end
    check(state == ACQUIRE, "search did not end in acquire");
    check(band == 4'd9, $sformatf("search ended in band %0d, expected 9", band));
    check(moves == 6, $sformatf("%0d band steps, expected 6", moves));
    check(!search && cp_en, "search and cp_en in acquire");
  endtask

  task automatic case_bottom_band();
    int taken;
    band9_hz = 2.0e9;
    release_reset();
    wait_state(ACQUIRE, 2000, taken);
    check(taken >= 0, "no acquire");
    check(band == 4'd0, $sformatf("band %0d, expected 0 when even band 0 is fast", band));
  endtask

  task automatic case_fast_count();
    int windows = 0;
    follow_band = 1'b0;
    locked_hz   = 1.85e9;
    release_reset();
    repeat (200) begin
      @(negedge clk_ref);
      if (dut.searcher.window_end) begin
        check(dut.searcher.total == 11'd236 || dut.searcher.total == 11'd237,
              $sformatf("window count %0d at 1.85 GHz, expected 236.8", dut.searcher.total));
        windows++;
      end
    end
    check(windows == 4, $sformatf("%0d search windows in 200 cycles, expected 4", windows));
    check(band == 4'd11, $sformatf("band %0d after four windows, expected 11", band));
  endtask

  task automatic case_manual_band();
    int taken;
    bit searched = 1'b0;
    manual_band_en = 1'b1;
    manual_band    = 4'd6;
    release_reset();
    repeat (10) begin
      @(posedge clk_ref);
      #1;
      if (state == SEARCH) searched = 1'b1;
    end
    check(!searched, "manual band went through search");
    check(state == ACQUIRE && band == 4'd6 && cp_en, "manual band 6 not in acquire");
  endtask

  // The band and search are checked in every cycle, in and after reset and through a restart.
  task automatic case_manual_reset();
    int acquired_at = -1, released_at, restarted_at;
    manual_band_en = 1'b1;
    manual_band    = 4'd5;
    #1;
    check(band === 4'd5 && search === 1'b0, "manual band not on the outputs before the first edge");

    repeat (3) begin
      @(posedge clk_ref);
      #1;
      check(band === 4'd5 && search === 1'b0, $sformatf("band %0d, search %b in reset", band, search));
      check(cp_en === 1'b0 && state === RESET, "cp_en high or state not reset while rst_n is low");
    end

    rst_n = 1'b1;
    released_at = cycle;
    repeat (40) begin
      @(posedge clk_ref);
      #1;
      check(band === 4'd5 && search === 1'b0,
            $sformatf("band %0d, search %b after release", band, search));
      check(cp_en === (state == ACQUIRE || state == LOCKED),
            $sformatf("cp_en %b in state %0d", cp_en, state));
      if (acquired_at < 0 && state == ACQUIRE) acquired_at = cycle;
    end
    check(acquired_at - released_at == 3,
          $sformatf("acquire %0d cycles after release, expected 3", acquired_at - released_at));

    restart = 1'b1;
    wait_cycles(1);
    restart = 1'b0;
    restarted_at = cycle;
    check(state == RESET && !cp_en, "restart did not return to reset");
    acquired_at = -1;
    repeat (10) begin
      check(band === 4'd5 && search === 1'b0,
            $sformatf("band %0d, search %b after restart", band, search));
      check(cp_en === (state == ACQUIRE || state == LOCKED),
            $sformatf("cp_en %b in state %0d", cp_en, state));
      if (acquired_at < 0 && state == ACQUIRE) acquired_at = cycle;
      wait_cycles(1);
    end
    check(acquired_at - restarted_at == 1,
          $sformatf("acquire %0d cycles after restart, expected 1", acquired_at - restarted_at));
  endtask

  task automatic case_lock();
    int taken;
    follow_band = 1'b0;
    mon_q       = 8'b0000_0111;
    mon_lead    = 1'b0;
    release_reset();
    acquire_and_lock(taken);
    check(phase_code == -5'sd3, $sformatf("phase code %0d, expected -3", phase_code));
    check(taken >= 64 && taken <= 70, $sformatf("lock after %0d cycles, expected 64 to 70", taken));
    check(lock && cp_en && !search && !lol, "outputs in lock");
    wait_cycles(3000);
    check(state == LOCKED && lock && !lol, "lock did not hold");
  endtask

  task automatic case_timeout();
    int taken;
    follow_band = 1'b0;
    mon_q       = 8'b0000_1111;
    mon_lead    = 1'b1;
    release_reset();
    wait_state(ACQUIRE, 2000, taken);
    wait_state(LOST, 1100, taken);
    check(taken >= 1020 && taken <= 1026, $sformatf("time-out after %0d cycles", taken));
    check(lol && !lock && !cp_en && !search, "outputs after time-out");
    wait_cycles(200);
    check(state == LOST && lol, "lost state did not hold without auto_restart");
  endtask

  task automatic case_auto_restart();
    int taken;
    follow_band  = 1'b0;
    auto_restart = 1'b1;
    mon_q        = 8'b0000_1111;
    release_reset();
    wait_state(ACQUIRE, 2000, taken);
    wait_state(LOST, 1100, taken);
    check(taken >= 0 && lol, "no time-out");
    wait_state(SEARCH, 5, taken);
    check(taken >= 0, "no restart");
    check(band == 4'd15 && search, "restart did not return to band 15");
    wait_state(ACQUIRE, 2000, taken);
    check(lol, "lol not sticky");
    mon_q = '0;
    wait_state(LOCKED, 200, taken);
    check(taken >= 0 && lol, "no lock after restart, or lol cleared");
  endtask

  task automatic case_oor_high();
    int taken;
    follow_band = 1'b0;
    track_en    = 1'b1;
    release_reset();
    acquire_and_lock(taken);
    check(band == 4'd15, "expected lock in band 15");
    wc_hi = 1'b1;
    wait_cycles(60);
    check(!oor, "oor before 64 cycles");
    wait_cycles(10);
    check(oor, "no oor after 70 cycles at band 15 with wc_hi");
    check(band == 4'd15, "move past band 15 not refused");
    wc_hi = 1'b0;
    wait_cycles(5);
    check(!oor, "oor did not fall with wc_hi");
  endtask

  task automatic case_drift();
    int taken, moved_at, start;
    follow_band = 1'b1;
    track_en    = 1'b1;
    release_reset();
    acquire_and_lock(taken);
    check(band == 4'd9, "expected lock in band 9");
    start = cycle;
    wc_hi = 1'b1;
    while (band == 4'd9 && cycle - start < 200) wait_cycles(1);
    moved_at = cycle - start;
    check(band == 4'd10, "no drift move up");
    check(moved_at >= 64 && moved_at <= 68, $sformatf("move after %0d cycles", moved_at));
    start = cycle;
    while (band == 4'd10 && cycle - start < 5000) wait_cycles(1);
    check(band == 4'd11, "no second move");
    check(cycle - start >= 4096 + 64 && cycle - start <= 4096 + 66,
          $sformatf("second move %0d cycles after the first", cycle - start));
    wc_hi = 1'b0;
    wc_lo = 1'b1;
    wait_cycles(4096 + 70);
    check(band == 4'd10, "no drift move down");
    check(state == LOCKED && !lol, "lock dropped during drift moves");
  endtask

  task automatic case_slip();
    int taken;
    follow_band = 1'b0;
    release_reset();
    acquire_and_lock(taken);
    locked_hz = 1.0012e9;
    wait_state(LOST, 2100, taken);
    check(taken >= 0 && lol, "0.12 % slip not caught");
  endtask

  task automatic case_full_scale();
    int taken;
    follow_band = 1'b0;
    release_reset();
    acquire_and_lock(taken);
    mon_q    = 8'hff;
    mon_lead = 1'b1;
    wait_state(LOST, 2600, taken);
    check(taken >= 2048 && taken <= 2310, $sformatf("full-scale loss after %0d cycles", taken));
    check(lol, "lol not set");
  endtask

  // One search try that finds the ring stopped: 41 cycles in band 15, then a park in band 0.
  task automatic stopped_try(input int number, input bit last, input bit lol_before);
    int taken;
    wait_state(SEARCH, 10, taken);
    check(taken >= 0, $sformatf("try %0d: no search", number));
    check(band == 4'd15 && search && !cp_en, $sformatf("try %0d: search began in band %0d", number, band));
    wait_state(PARK, 100, taken);
    check(taken == SEARCH_CYCLES, $sformatf("try %0d: park %0d cycles into search, expected %0d", number,
                                            taken, SEARCH_CYCLES));
    check(band == 4'd0 && search && !cp_en, $sformatf("try %0d: band %0d in park", number, band));
    check(lol == lol_before, $sformatf("try %0d: lol %b before the last park ended", number, lol));
    wait_state(last ? LOST : SEARCH, PARK_CYCLES + 10, taken);
    check(taken == PARK_CYCLES, $sformatf("try %0d: park lasted %0d cycles, expected %0d", number, taken,
                                          PARK_CYCLES));
  endtask

  task automatic case_stopped_ring();
    running = 1'b0;
    release_reset();
    for (int number = 1; number <= 3; number++) stopped_try(number, number == 3, 1'b0);
    check(state == LOST && lol && !cp_en && !search, "outputs after the third stopped try");
    check(band == 4'd0, $sformatf("band %0d in lost after a stopped ring, expected 0", band));
    wait_cycles(500);
    check(state == LOST && lol && band == 4'd0, "lost state did not hold without auto_restart");
  endtask

  // With auto_restart the sequencer starts over with three new tries, and lol stays set.
  task automatic case_stopped_restart();
    int taken;
    running      = 1'b0;
    auto_restart = 1'b1;
    release_reset();
    for (int number = 1; number <= 3; number++) stopped_try(number, number == 3, 1'b0);
    check(lol, "no lol after three stopped tries");
    wait_state(SEARCH, 5, taken);
    check(taken >= 0 && band == 4'd15, "no restart into search in band 15");
    for (int number = 4; number <= 6; number++) stopped_try(number, number == 6, 1'b1);
    check(lol, "lol not sticky through the restart");
  endtask

  // The ring is stopped for the first try and runs from the middle of the park on.
  task automatic case_late_start();
    int taken;
    running = 1'b0;
    release_reset();
    stopped_try(1, 1'b0, 1'b0);
    running = 1'b1;
    check(state == SEARCH && band == 4'd15, "second try did not begin in band 15");
    wait_state(ACQUIRE, 400, taken);
    check(taken >= 0, "second try did not reach acquire");
    check(band == 4'd9, $sformatf("search ended in band %0d, expected 9", band));
    check(!lol, "lol set by one stopped try");
  endtask

  // Window counts either side of the threshold: 14.1 edges reads as stopped, 17.9 does not.
  task automatic case_stopped_threshold();
    int taken;
    follow_band = 1'b0;
    locked_hz   = 0.110e9;
    release_reset();
    wait_state(PARK, 60, taken);
    check(taken >= 0, "14.1 edges a window not read as stopped");
    locked_hz = 0.140e9;
    wait_state(SEARCH, PARK_CYCLES + 10, taken);
    repeat (60) begin
      @(negedge clk_ref);
      if (dut.searcher.window_end)
        check(dut.searcher.total >= 11'd17 && dut.searcher.total <= 11'd18,
              $sformatf("window count %0d at 0.14 GHz, expected 17.9", dut.searcher.total));
    end
    check(state == ACQUIRE && band == 4'd15, $sformatf("17.9 edges a window: state %0d, band %0d", state, band));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "search_down";
    if      (name == "search_down")  case_search_down();
    else if (name == "bottom_band")  case_bottom_band();
    else if (name == "fast_count")   case_fast_count();
    else if (name == "manual_band")  case_manual_band();
    else if (name == "manual_reset") case_manual_reset();
    else if (name == "lock")         case_lock();
    else if (name == "timeout")      case_timeout();
    else if (name == "auto_restart") case_auto_restart();
    else if (name == "oor_high")     case_oor_high();
    else if (name == "drift")        case_drift();
    else if (name == "slip")         case_slip();
    else if (name == "full_scale")   case_full_scale();
    else if (name == "stopped_ring")      case_stopped_ring();
    else if (name == "stopped_restart")   case_stopped_restart();
    else if (name == "late_start")        case_late_start();
    else if (name == "stopped_threshold") case_stopped_threshold();
    else begin
      failures++;
      $display("FAIL unknown case %s", name);
    end
    failures += unknown_cycles;
    $display("case = %s", name);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
