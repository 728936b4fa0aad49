// gurnard_cosim's bus against the register map, with the vectors packed as the co-simulation tables give them (+case=NAME)
`timescale 1ps / 1fs

module tb_cosim_bus;

  localparam int REF_HALF_PS = 2000;

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;
  localparam logic [2:0] LOST    = 3'd4;

  logic       clk_ref = 1'b0, rst_n = 1'b0, div4 = 1'b0;
  logic       wc_hi = 1'b0, wc_lo = 1'b0;
  logic [7:0] mon_q = 8'b0000_0111;
  logic       mon_lead = 1'b0;
  logic       enable = 1'b1, auto_restart = 1'b0, track_en = 1'b0, manual_band_en = 1'b1;
  logic [3:0] manual_band = 4'd11;
  logic [3:0] paddr = '0;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] pwdata = '0;

  logic [14:0] bus;
  logic [21:0] din;
  logic [24:0] dout;

  logic [7:0]        prdata;
  logic signed [4:0] phase_code;
  logic [2:0]        state;
  logic              oor, lol, lock, cp_en, search;
  logic [3:0]        band;

  assign bus = {pwdata, pwrite, penable, psel, paddr};
  assign din = {manual_band, manual_band_en, track_en, auto_restart, enable, mon_lead, mon_q, wc_lo, wc_hi, div4,
                rst_n, clk_ref};
  assign {prdata, phase_code, state, oor, lol, lock, cp_en, search, band} = dout;

  gurnard_cosim dut (.bus(bus), .din(din), .dout(dout));

  always #(REF_HALF_PS) clk_ref = ~clk_ref;

  // div4 exactly four times the reference, so FREQ reads 4 x 2^n
  always #(REF_HALF_PS / 4) div4 = ~div4;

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

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #1;
  endtask

  task automatic bus_write(input logic [3:0] address, input logic [7:0] data);
    paddr = address; pwdata = data; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
    wait_cycles(1);
    penable = 1'b1;
    wait_cycles(1);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; pwdata = '0;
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

  task automatic expect_read(input logic [3:0] address, input logic [7:0] expected, input string what);
    logic [7:0] data;
    bus_read(address, data);
    check(data === expected, $sformatf("%s at address %0d reads 0x%02h, expected 0x%02h", what, address, data,
                                       expected));
  endtask

  task automatic wait_state(input logic [2:0] target, input int limit, output int taken);
    int start = cycle;
    taken = -1;
    while (cycle - start < limit) begin
      if (state === target) begin
        taken = cycle - start;
        break;
      end
      wait_cycles(1);
    end
  endtask

  task automatic start_manual();
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(4);
  endtask

  // cases

  // Every address after lock in manual mode from the pins, against the core's own outputs.
  task automatic case_map();
    int taken;
    start_manual();
    check(state === ACQUIRE && band === 4'd11 && !search && cp_en, "manual start not in acquire on band 11");
    expect_read(4'd5, 8'h0a, "WINDOW reset value");
    expect_read(4'd0, 8'h0d, "CTRL reset value");
    bus_write(4'd0, 8'h11);
    bus_write(4'd1, 8'h0b);
    bus_write(4'd5, 8'h06);
    wait_state(LOCKED, 200, taken);
    check(taken >= 0, "no lock");
    wait_cycles(140);
    check(phase_code === -5'sd3, $sformatf("phase code %0d, expected -3", phase_code));

    expect_read(4'd0, 8'h11, "CTRL");
    expect_read(4'd1, {4'd0, band}, "BAND");
    expect_read(4'd1, 8'h0b, "BAND");
    expect_read(4'd2, {2'd0, oor, lol, lock, state}, "STATUS");
    expect_read(4'd2, 8'h0b, "STATUS");
    expect_read(4'd3, 8'h00, "FREQ low");
    expect_read(4'd4, 8'h01, "FREQ high");
    expect_read(4'd5, 8'h06, "WINDOW");
    expect_read(4'd6, {{3{phase_code[4]}}, phase_code}, "PHASE");
    expect_read(4'd6, 8'hfd, "PHASE");
    expect_read(4'd7, 8'h03, "PHASE_MAX");
    expect_read(4'd8, 8'h00, "MOVES");
    for (int address = 9; address < 16; address++) expect_read(4'(address), 8'h00, "unmapped");
    check(prdata === 8'h00, "prdata not 0 with psel low");

    // the sign flips with mon_lead
    mon_lead = 1'b1;
    wait_cycles(4);
    expect_read(4'd6, 8'h03, "PHASE with the reference leading");
  endtask

  // The register block's control bits stay off the core's pins, restart and lol_clear reach it.
  task automatic case_controls();
    int taken;
    start_manual();
    bus_write(4'd0, 8'h00);
    wait_cycles(4);
    check(state === ACQUIRE && cp_en, "CTRL enable low reached the core");
    wait_state(LOCKED, 200, taken);
    check(taken >= 0, "no lock with CTRL at 0");

    // restart and lol_clear are registered pulses, so the core answers a cycle after the write
    bus_write(4'd0, 8'h03);
    wait_state(RESET, 3, taken);
    check(taken >= 0, "no restart through the bus");
    wait_cycles(4);
    check(state === ACQUIRE && band === 4'd11, "no manual acquire after the restart");

    // full scale keeps the code out of lock, so acquire times out and sets lol
    mon_q = 8'hff;
    wait_state(LOST, 1200, taken);
    check(taken >= 0 && lol, "no time-out into lost");
    expect_read(4'd2, {3'd0, 1'b1, 1'b0, LOST}, "STATUS after the time-out");
    bus_write(4'd2, 8'h10);
    wait_cycles(2);
    check(!lol && state === LOST, "lol not cleared through the bus");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "map";
    if      (name == "map")      case_map();
    else if (name == "controls") case_controls();
    else begin
      failures++;
      $display("FAIL unknown case %s", name);
    end
    $display("case = %s", name);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
