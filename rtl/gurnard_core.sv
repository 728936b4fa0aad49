// Control core of the gurnard-rx PLL, clocked by the reference, with its controls as plain pins.
// It synchronises the window comparator, the phase monitor and the div4 count into clk_ref, and
// the sequencer uses them to search the band, acquire, declare lock and follow drift. rst_n
// asserts asynchronously and is released on a clk_ref edge. The released reset, the div4 edges
// of each cycle and the drift moves also go out to the register block.
module gurnard_core (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic              div4,
  input  logic              wc_hi,
  input  logic              wc_lo,
  input  logic [7:0]        mon_q,
  input  logic              mon_lead,
  input  logic              enable,
  input  logic              restart,
  input  logic              auto_restart,
  input  logic              track_en,
  input  logic              manual_band_en,
  input  logic [3:0]        manual_band,
  input  logic              lol_clear,
  output logic [3:0]        band,
  output logic              search,
  output logic              cp_en,
  output logic              lock,
  output logic              lol,
  output logic              oor,
  output logic [2:0]        state,
  output logic signed [4:0] phase_code,
  output logic              reset_sync_n,
  output logic [7:0]        edges,
  output logic              drift_moved
);

  localparam int EDGE_WIDTH = 8;

  // reset release
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n      = reset_pipe[1];
  assign reset_sync_n = reset_n;

  // asynchronous inputs
  logic       wc_hi_sync, wc_lo_sync, mon_lead_sync;
  logic [7:0] mon_q_sync;

  sync2 #(.WIDTH(2)) window_sync (
    .clk  (clk_ref),
    .rst_n(reset_n),
    .d    ({wc_hi, wc_lo}),
    .q    ({wc_hi_sync, wc_lo_sync})
  );

  sync2 #(.WIDTH(9)) monitor_sync (
    .clk  (clk_ref),
    .rst_n(reset_n),
    .d    ({mon_lead, mon_q}),
    .q    ({mon_lead_sync, mon_q_sync})
  );

  // frequency and phase
  freq_counter #(.WIDTH(EDGE_WIDTH)) counter (
    .clk_ref(clk_ref),
    .rst_n  (reset_n),
    .div4   (div4),
    .edges  (edges)
  );

  phase_decode decode (
    .clk    (clk_ref),
    .rst_n  (reset_n),
    .samples(mon_q_sync),
    .lead   (mon_lead_sync),
    .code   (phase_code)
  );

  // search, lock and drift
  logic search_down, search_done, search_stopped, lock_good, lock_lost;
  logic drift_enable, drift_up, drift_down;

  band_search #(.EDGE_WIDTH(EDGE_WIDTH)) searcher (
    .clk      (clk_ref),
    .rst_n    (reset_n),
    .active   (state == 3'd1),
    .band     (band),
    .edges    (edges),
    .step_down(search_down),
    .stopped  (search_stopped),
    .done     (search_done)
  );

  lock_detect #(.EDGE_WIDTH(EDGE_WIDTH)) detector (
    .clk       (clk_ref),
    .rst_n     (reset_n),
    .acquiring (state == 3'd2),
    .locked    (state == 3'd3),
    .edges     (edges),
    .phase_code(phase_code),
    .lock_good (lock_good),
    .lock_lost (lock_lost)
  );

  drift_track tracker (
    .clk      (clk_ref),
    .rst_n    (reset_n),
    .active   (drift_enable),
    .wc_hi    (wc_hi_sync),
    .wc_lo    (wc_lo_sync),
    .move_up  (drift_up),
    .move_down(drift_down)
  );

  sequencer control (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .enable        (enable),
    .restart       (restart),
    .auto_restart  (auto_restart),
    .track_en      (track_en),
    .manual_band_en(manual_band_en),
    .manual_band   (manual_band),
    .lol_clear     (lol_clear),
    .search_down   (search_down),
    .search_done   (search_done),
    .search_stopped(search_stopped),
    .lock_good     (lock_good),
    .lock_lost     (lock_lost),
    .drift_up      (drift_up),
    .drift_down    (drift_down),
    .wc_hi         (wc_hi_sync),
    .wc_lo         (wc_lo_sync),
    .state         (state),
    .band          (band),
    .search        (search),
    .cp_en         (cp_en),
    .lock          (lock),
    .lol           (lol),
    .oor           (oor),
    .drift_enable  (drift_enable),
    .drift_moved   (drift_moved)
  );

endmodule
