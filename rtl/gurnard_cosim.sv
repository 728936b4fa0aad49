// gurnard_core and its register block packed into vectors for d_cosim
//
// The vlnggen shim sets input bits with a 32-bit shift, so no vector may be wider than 32 bits. It takes
// the ports in the order of Verilator's header, which puts the 16-bit bus ahead of the 32-bit din,
// and build_cosim.sh checks that order.
module gurnard_cosim (
  input  logic [14:0] bus,
  input  logic [21:0] din,
  output logic [24:0] dout
);

  logic [3:0]        band;
  logic [2:0]        state;
  logic signed [4:0] phase_code;
  logic              search, cp_en, lock, lol, oor;
  logic              reset_n, restart, lol_clear, drift_moved;
  logic [7:0]        edges, prdata;

  // The core's settings stay on pins, because the register block is held in reset with the core
  // and a manual start from preset codes needs manual_band_en from the first instant.
  gurnard_core core (
    .clk_ref       (din[0]),
    .rst_n         (din[1]),
    .div4          (din[2]),
    .wc_hi         (din[3]),
    .wc_lo         (din[4]),
    .mon_q         (din[12:5]),
    .mon_lead      (din[13]),
    .enable        (din[14]),
    .restart       (restart),
    .auto_restart  (din[15]),
    .track_en      (din[16]),
    .manual_band_en(din[17]),
    .manual_band   (din[21:18]),
    .lol_clear     (lol_clear),
    .band          (band),
    .search        (search),
    .cp_en         (cp_en),
    .lock          (lock),
    .lol           (lol),
    .oor           (oor),
    .state         (state),
    .phase_code    (phase_code),
    .reset_sync_n  (reset_n),
    .edges         (edges),
    .drift_moved   (drift_moved)
  );

  regs registers (
    .clk           (din[0]),
    .rst_n         (reset_n),
    .paddr         (bus[3:0]),
    .psel          (bus[4]),
    .penable       (bus[5]),
    .pwrite        (bus[6]),
    .pwdata        (bus[14:7]),
    .prdata        (prdata),
    .enable        (),
    .restart       (restart),
    .auto_restart  (),
    .track_en      (),
    .manual_band_en(),
    .manual_band   (),
    .lol_clear     (lol_clear),
    .band          (band),
    .state         (state),
    .lock          (lock),
    .lol           (lol),
    .oor           (oor),
    .edges         (edges),
    .phase_code    (phase_code),
    .drift_moved   (drift_moved)
  );

  assign dout = {prdata, phase_code, state, oor, lol, lock, cp_en, search, band};

endmodule
