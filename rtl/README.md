# gurnard-rx control logic

The control logic runs on the reference clock (clk_ref). It picks the oscillator band, turns the
charge pump on, declares lock and follows drift. `gurnard_ctrl` is the top. rst_n is asserted
asynchronously and released on a clk_ref edge through two flops.

| module | job |
|---|---|
| sequencer | states, band code, acquire time-out, lol and oor |
| band_search | counts div4 over 32 reference cycles and steps the band down while the count is above 128 |
| freq_counter | Gray counter on div4, read through two flops on clk_ref, giving div4 edges per reference cycle |
| lock_detect | lock entry and loss of lock |
| phase_decode | signed phase code from the monitor's eight samples and mon_lead |
| drift_track | band moves after lock, with a hold-off of 4096 cycles |
| sync2 | two-flop synchroniser for wc_hi, wc_lo, mon_q and mon_lead |

## Operation

From reset, band 15 is selected and `search` is high, so vctl is parked and the pump is off. The
search waits 8 cycles for the band to settle and then counts div4 edges over 32 cycles. On
frequency div4 runs at four times the reference, so the count is 128. A count above 128 means the
ring is too fast, and the band goes down by one and the search repeats. A count of 128 or less, or
band 0, ends the search. With `manual_band_en` set the band outputs carry `manual_band` and `search`
stays low from reset on, even while `rst_n` is held, so a preset slew node and vctl are left alone.
The sequencer then goes from reset straight to acquire.

In acquire `search` is low and `cp_en` is high. Lock is declared once the phase code has stayed
within 3 steps of zero for 64 cycles and the last 32-cycle count was 127 to 129. If that has not
happened after 1024 cycles, lol is set. In lock, with `track_en`, vctl above the window (wc_hi) for
64 cycles moves the band up by one and below it (wc_lo) moves it down. The comparator is then
ignored for 4096 cycles while the band current slews. A move past band 0 or 15 is refused, and
`oor` is raised once band 15 has seen wc_hi (or band 0 has seen wc_lo) for 64 cycles in acquire or
lock. `oor` falls when the comparator does.

Lock is lost when a 1024-cycle div4 count is off 4096 by 2 or more, or when the phase code has sat
at full scale (8 steps) in half of the last 4096 cycles. We keep the full-scale count in 16 blocks
of 256 cycles, so the window slides in steps of 256 cycles. On a time-out or loss of lock the
sequencer sets lol and goes to the lost state. It restarts from reset if `auto_restart` is set and
otherwise waits there. lol stays set until rst_n or `lol_clear`.

| state | code | search | cp_en |
|---|---|---|---|
| reset | 0 | 1 | 0 |
| search | 1 | 1 | 0 |
| acquire | 2 | 0 | 1 |
| locked | 3 | 0 | 1 |
| lost | 4 | 0 | 0 |

The phase code counts the ones among the eight samples and takes its sign from `mon_lead`. It is
positive when the reference leads. Counting ones keeps a bubble from a metastable sampler to one
step.

## ngspice co-simulation

`gurnard_cosim` wraps `gurnard_ctrl` in one input vector and one output vector, because vlnggen
reorders ports. `restart` and `lol_clear` are tied low until the register block exists.

| din bit | signal | dout bit | signal |
|---|---|---|---|
| 0 | clk_ref | 3:0 | band |
| 1 | rst_n | 4 | search |
| 2 | div4 | 5 | cp_en |
| 3 | wc_hi | 6 | lock |
| 4 | wc_lo | 7 | lol |
| 12:5 | mon_q[7:0] | 8 | oor |
| 13 | mon_lead | 11:9 | state |
| 14 | enable | 16:12 | phase code, two's complement |
| 15 | auto_restart | | |
| 16 | track_en | | |
| 17 | manual_band_en | | |
| 21:18 | manual_band | | |

`bash rtl/build_cosim.sh build/cosim` builds `build/cosim/gurnard_cosim.so` with Verilator through
`ngspice vlnggen`. The model line is

```
.model gurnard_logic d_cosim simulation="build/cosim/gurnard_cosim.so"
```

and the path is relative to the folder ngspice runs in. Note that d_cosim takes each vector most
significant bit first, so the instance lists `din[21]` first and `dout[16]` first. Verilator is
two-state, so rst_n must be held low for at least one clk_ref edge at the start. Load the library
in one d_cosim instance per run only, because the vlnggen shim keeps its output history in a
static array. The decks `tests/cases/cosim_smoke.cir` and `tests/cases/cosim_on_frequency.cir`
show the whole hookup with adc_bridge and dac_bridge.

## Checks

`yosys -p "read_slang --top gurnard_ctrl rtl/*.sv; synth -top gurnard_ctrl"` synthesises the
logic without latches. The `--top` is needed because read_slang otherwise elaborates the
uninstantiated wrapper as the top and flattens gurnard_ctrl into it. `tests/test_rtl.py` runs the
testbench `tests/rtl/tb_gurnard_ctrl.sv` in Icarus, the synthesis check and both decks.
