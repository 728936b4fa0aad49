// gurnard_ctrl through its register bus: the reset test and the bus-level cases (+case=NAME)
`timescale 1ps / 1fs

module tb_ctrl_bus;

  localparam int REF_HALF_PS = 2000;
  localparam int OUTPUT_BITS = 18;

  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;
  localparam logic [2:0] LOST    = 3'd4;
  localparam logic [2:0] PARK    = 3'd5;

  logic       clk_ref = 1'b0, rst_n = 1'b0, div4 = 1'b0;
  logic       wc_hi = 1'b0, wc_lo = 1'b0;
  logic [7:0] mon_q = '0;
  logic       mon_lead = 1'b0;
  logic [3:0] paddr = '0;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] pwdata = '0, prdata;
  logic [3:0] band;
  logic       search, cp_en, lock, lol, oor;

  gurnard_ctrl dut (.*);

  always #(REF_HALF_PS) clk_ref = ~clk_ref;

  // Oscillator stand-in, as in the core testbench: div4 follows the band on a 6.3 % ladder
  // during search and sits at locked_hz once the pump is on. With running low div4 holds.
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

  always @(posedge clk_ref) cycle <= cycle + 1;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s at cycle %0d: %s", name, cycle, message);
    end
  endtask

  // Every output bit is sampled at each falling edge from the first rising edge on; a bit that
  // is ever x or z counts once.
  logic [OUTPUT_BITS-1:0] outputs, unknown_seen = '0;
  bit                     watching = 1'b0;

  assign outputs = {prdata, band, search, cp_en, lock, lol, oor};

  always @(posedge clk_ref) watching <= 1'b1;

  always @(negedge clk_ref) begin
    if (watching) begin
      for (int i = 0; i < OUTPUT_BITS; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_seen[i] = 1'b1;
      end
    end
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #1;
  endtask

  // The registers leave reset two cycles after rst_n, with the core.
  task automatic release_reset();
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(3);
  endtask

  task automatic bus_write(input logic [3:0] address, input logic [7:0] data);
    paddr = address; pwdata = data; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
    wait_cycles(1);
    penable = 1'b1;
    wait_cycles(1);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [7:0] data);
    paddr = address; pwrite = 1'b0; psel = 1'b1; penable = 1'b0;
    wait_cycles(1);
    penable = 1'b1;
    @(negedge clk_ref);
    data = prdata;
    @(posedge clk_ref);
    #1;
    psel = 1'b0; penable = 1'b0;
  endtask

  function automatic logic [2:0] state_of(input logic [7:0] status);
    return status[2:0];
  endfunction

  // Polls STATUS until the state is reached; returns the cycles taken or -1 after limit cycles.
  task automatic wait_state(input logic [2:0] target, input int limit, output int taken);
    logic [7:0] status;
    int start = cycle;
    taken = -1;
    while (cycle - start < limit) begin
      bus_read(4'd2, status);
      if (state_of(status) === target) begin
        taken = cycle - start;
        break;
      end
    end
  endtask

  // cases

  // The reset test: all inputs driven, rst_n low for four cycles, then search, acquire, a
  // time-out and a restart, while the bus reads every address in turn.
  task automatic case_reset(input bit leave_unknown);
    logic [7:0] data;
    if (leave_unknown) mon_lead = 1'bx;
    mon_q = 8'b0000_1111;
    wait_cycles(4);
    rst_n = 1'b1;
    for (int round = 0; round < 150; round++) begin
      for (int address = 0; address < 10; address++) bus_read(4'(address), data);
    end
  endtask

  task automatic case_lol_clear();
    int taken;
    logic [7:0] status;
    follow_band = 1'b0;
    mon_q = 8'b0000_1111;
    mon_lead = 1'b1;
    release_reset();
    bus_write(4'd0, 8'h09);
    wait_state(LOST, 1400, taken);
    check(taken >= 0, "no time-out into lost");
    bus_read(4'd2, status);
    check(status[4] && lol, "lol not set after the time-out");
    bus_write(4'd2, 8'hef);
    bus_read(4'd2, status);
    check(status[4] && lol, "a write without bit 4 cleared lol");
    bus_write(4'd2, 8'h10);
    bus_read(4'd2, status);
    check(!status[4] && !lol, "writing 1 to bit 4 did not clear lol");
    check(state_of(status) == LOST, "lol clear changed the state");
  endtask

  task automatic case_restart();
    int taken;
    logic [7:0] data;
    follow_band = 1'b0;
    release_reset();
    wait_state(LOCKED, 400, taken);
    check(taken >= 0, "no lock");
    bus_write(4'd0, 8'h0f);
    bus_read(4'd2, data);
    check(state_of(data) == 3'd0, $sformatf("state %0d after restart, expected reset", state_of(data)));
    bus_read(4'd1, data);
    check(data == 8'd15 && search && !cp_en, "restart did not return to band 15 and search");
    bus_write(4'd0, 8'h00);
    bus_read(4'd2, data);
    check(state_of(data) == 3'd0 && !cp_en, "enable low did not hold reset");
  endtask

  // A drift move up through the core, counted by MOVES; PHASE and PHASE_MAX through the bus.
  task automatic case_moves();
    int taken;
    logic [7:0] data;
    release_reset();
    mon_q = 8'b0000_0011;
    mon_lead = 1'b0;
    wait_state(LOCKED, 2000, taken);
    check(taken >= 0, "no lock");
    bus_read(4'd6, data);
    check(data == 8'hfe, $sformatf("PHASE 0x%02h, expected -2", data));
    bus_read(4'd7, data);
    check(data == 8'd2, $sformatf("PHASE_MAX %0d, expected 2", data));
    bus_read(4'd1, data);
    check(data == 8'd9, $sformatf("band %0d in lock, expected 9", data));
    bus_read(4'd8, data);
    check(data == 8'd0, "MOVES not 0 before any move");
    wc_hi = 1'b1;
    wait_cycles(100);
    wc_hi = 1'b0;
    bus_read(4'd1, data);
    check(data == 8'd10, $sformatf("band %0d after a move up, expected 10", data));
    bus_read(4'd8, data);
    check(data == 8'd1, $sformatf("MOVES %0d after one move", data));
    bus_write(4'd8, 8'h00);
    bus_read(4'd8, data);
    check(data == 8'd0, "MOVES not cleared");
    mon_q = 8'b0000_0000;
    wait_cycles(5);
    bus_write(4'd7, 8'h00);
    bus_read(4'd7, data);
    check(data == 8'd0, $sformatf("PHASE_MAX %0d after clear at code 0", data));
  endtask

  // A stopped ring through the bus: STATUS reads the park state and BAND reads 0.
  task automatic case_park();
    int taken;
    logic [7:0] data;
    running = 1'b0;
    release_reset();
    wait_state(PARK, 100, taken);
    check(taken >= 0, "no park with the ring stopped");
    bus_read(4'd1, data);
    check(data == 8'd0 && search && !cp_en, $sformatf("band %0d, search %b, cp_en %b in park", data, search, cp_en));
    wait_state(SEARCH, 400, taken);
    check(taken >= 0, "no second try after the park");
    bus_read(4'd1, data);
    check(data == 8'd15, $sformatf("second try in band %0d, expected 15", data));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "reset";
    if      (name == "reset")         case_reset(1'b0);
    else if (name == "reset_unknown") case_reset(1'b1);
    else if (name == "lol_clear")     case_lol_clear();
    else if (name == "restart")       case_restart();
    else if (name == "moves")         case_moves();
    else if (name == "park")          case_park();
    else begin
      failures++;
      $display("FAIL unknown case %s", name);
    end
    $display("case = %s", name);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
