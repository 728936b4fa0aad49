# gurnard-rx control logic

The control logic runs on the reference clock (clk_ref). It picks the oscillator band, turns the
charge pump on, declares lock and follows drift. `gurnard_ctrl` is the top and holds two blocks:
`gurnard_core`, which is the control itself with its settings on plain pins, and `regs`, the
register block that drives those pins from the bus. rst_n is asserted asynchronously and released
on a clk_ref edge through two flops in the core, and the register block is reset by the same
released reset.

| module | job |
|---|---|
| gurnard_ctrl | top: gurnard_core and regs |
| gurnard_core | the control modules below, with enable, restart, auto_restart, track_en, manual band and lol_clear as pins |
| regs | APB-style register block (see Registers) |
| sequencer | states, band code, park and retry of a stopped ring, acquire time-out, lol and oor |
| band_search | counts div4 over 32 reference cycles, steps the band down while the count is above 128 and reports a stopped ring below 16 |
| freq_counter | Gray counter on div4, read through two flops on clk_ref, giving div4 edges per reference cycle |
| lock_detect | lock entry and loss of lock |
| phase_decode | signed phase code from the monitor's eight samples and mon_lead |
| drift_track | band moves after lock, with a hold-off of 4096 cycles |
| sync2 | two-flop synchroniser for wc_hi, wc_lo, mon_q and mon_lead |

| gurnard_ctrl port | direction | meaning |
|---|---|---|
| clk_ref, rst_n | in | reference clock, reset (low active) |
| div4 | in | divide-by-4 tap of the divider, counted in its own domain |
| wc_hi, wc_lo, mon_q[7:0], mon_lead | in | window comparator and phase monitor, asynchronous |
| paddr[3:0], psel, penable, pwrite, pwdata[7:0] | in | register bus |
| prdata[7:0] | out | register bus read data |
| band[3:0], search, cp_en | out | to the analog top |
| lock, lol, oor | out | status, also in STATUS |

## Operation

In reset, band 0 is selected and `search` is high, so vctl is parked, the pump is off and the ring
powers up at its lowest current. Band 15 is loaded as the search begins. The search waits 8 cycles
for the band current to rise and settle and then counts div4 edges over 32 cycles. On frequency div4
runs at four times the reference, so the count is 128. A count above 128 means the ring is too fast,
and the band goes down by one and the search repeats. A count of 16 to 128 ends the search, and so
does band 0 with a count above 128. With `manual_band_en` set the band outputs carry `manual_band`
and `search` stays low from reset on, even while `rst_n` is held, so a preset slew node and vctl are
left alone. The sequencer then goes from reset straight to acquire.

A count below 16 means the ring is not running, since 16 edges in 32 cycles is a ring near 0.5 GHz
at 250 MHz. We start low because the ring has a static state with p0, p2, p4 and p6 high that holds
at high band current, while a running ring does not fall into it as its current rises
(doc/ring-bias-plan.md, "Start-up and watchdog"). On a stopped count the sequencer parks the ring
for 288 cycles in band 0 with `search` high and then searches again from band 15. The park is 1.02
us at 281.25 MHz and longer at the slower references, enough for the band current to fall and for C1
to settle to vpark behind its 8 kOhm before the next try. The first search after reset or a restart
still begins without such a hold, so finding O4 stays open. After the park of the third stopped try
lol is set and the sequencer goes to the lost state, still in band 0. For example, a ring that never
starts gives three searches of 41 cycles and three parks, and lol rises 987 cycles after search
first began.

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
| park | 5 | 1 | 0 |

The phase code counts the ones among the eight samples and takes its sign from `mon_lead`. It is
positive when the reference leads. Counting ones keeps a bubble from a metastable sampler to one
step.

## Registers

The bus is 8 bits wide on clk_ref (`paddr[3:0] psel penable pwrite pwdata prdata`). A write takes
effect at the end of its access cycle (psel and penable high), and prdata is valid in the access
cycle with no wait states. Unmapped addresses read 0 and ignore writes. Note that the registers
leave reset with the core, two clk_ref edges after rst_n rises, so a write in those two cycles is
lost.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart, 2 auto_restart, 3 track_en, 4 manual_band_en | 0x0d | read and write; restart is a one-cycle pulse and reads 0 |
| 1 | BAND | 3:0 band in use on read, manual band on write | 0x00 (manual band) | read and write |
| 2 | STATUS | 2:0 state, 3 lock, 4 lol, 5 oor | | read; writing 1 to bit 4 clears lol |
| 3 | FREQ low | 7:0 of the div4 count over the window | 0x00 | read; latches the high byte |
| 4 | FREQ high | 15:8, as latched by the last read of address 3 | 0x00 | read |
| 5 | WINDOW | 3:0 n, window of 2^n reference cycles, at most 13 | 0x0a | read and write; a write restarts the count |
| 6 | PHASE | phase code in monitor steps, two's complement | | read |
| 7 | PHASE_MAX | largest code magnitude since cleared (0 to 8) | 0x00 | read; any write clears |
| 8 | MOVES | drift band moves since cleared, stops at 255 | 0x00 | read; any write clears |

After reset the loop runs on its own (enable, auto_restart and track_en set). On frequency FREQ reads
4 x 2^n, so 0x1000 with the reset window of 1024 cycles. Read address 3 first and 4 second: the read
of 3 takes a copy of the high byte in the same cycle, so the pair is one count even when the window
ends between the two reads. For example, with FREQ going from 0x0fff to 0x1000 between the reads, the
pair reads 0x0fff, where an unlatched read would give 0x10ff.

In manual mode through the registers the band outputs carry the manual band from the write of CTRL on.
While rst_n is held the register block is in reset, so manual mode through reset is only available
on the core's pins. `gurnard_cosim` keeps the core's settings on its pins for that reason and
carries the register block beside the core for the bus.

## ngspice co-simulation

`gurnard_cosim` packs `gurnard_core` and `regs` into two input vectors and one output vector,
because vlnggen reorders ports. The core's settings (enable, auto_restart, track_en and the manual
band) come from `din` and not from the register block, so a deck can start in manual mode from
preset codes. The register block is wired as in `gurnard_ctrl` otherwise. Its restart and lol_clear
reach the core, and its other settings go nowhere, so a write of CTRL reads back but changes
nothing else unless it sets restart.

| din bit | signal | bus bit | signal | dout bit | signal |
|---|---|---|---|---|---|
| 0 | clk_ref | 3:0 | paddr | 3:0 | band |
| 1 | rst_n | 4 | psel | 4 | search |
| 2 | div4 | 5 | penable | 5 | cp_en |
| 3 | wc_hi | 6 | pwrite | 6 | lock |
| 4 | wc_lo | 14:7 | pwdata | 7 | lol |
| 12:5 | mon_q[7:0] | | | 8 | oor |
| 13 | mon_lead | | | 11:9 | state |
| 14 | enable | | | 16:12 | phase code, two's complement |
| 15 | auto_restart | | | 24:17 | prdata |
| 16 | track_en | | | | |
| 17 | manual_band_en | | | | |
| 21:18 | manual_band | | | | |

`bash rtl/build_cosim.sh build/cosim` builds `build/cosim/gurnard_cosim.so` with Verilator through
`ngspice vlnggen`. The model line is

```
.model gurnard_logic d_cosim simulation="build/cosim/gurnard_cosim.so"
```

and the path is relative to the folder ngspice runs in. d_cosim takes the ports in the order of
Verilator's header, which puts the 16-bit bus ahead of the 32-bit din, and each vector most
significant bit first. So the instance lists `bus[14]` first and `din[0]` last, then `dout[24]`
first. `build_cosim.sh` fails if the header's order changes. The shim sets input bits with a 32-bit
shift, so no vector may be wider than 32 bits (doc/notes/cosim-vector-width.md). An instance with
the wrong number of bits only draws a warning from d_cosim, which `spice.errors` reads as an error.

Verilator is two-state, so rst_n must be held low for at least one clk_ref edge at the start, or
held high from the first instant as the loop bench does, where the first two clk_ref edges reset
the register block. Load the library in one d_cosim instance per run only, because the vlnggen
shim keeps its output history in a static array. The decks `tests/cases/cosim_smoke.cir` and
`tests/cases/cosim_on_frequency.cir` show the whole hookup with adc_bridge and dac_bridge and an
idle bus. The loop bench's settling deck drives the bus (README.md, "Register reads").

## Checks

`yosys -p "read_slang --top gurnard_ctrl rtl/*.sv; synth -top gurnard_ctrl"` synthesises the
logic without latches. The `--top` is needed because read_slang otherwise elaborates the
uninstantiated wrapper as the top and flattens gurnard_ctrl into it. `tests/test_rtl.py` runs four
Icarus testbenches, the synthesis check and both decks:

| testbench | what it covers |
|---|---|
| tests/rtl/tb_gurnard_ctrl.sv | gurnard_core: search, lock, time-out, restart, oor, drift, slip, full scale, manual band, a stopped ring with and without auto_restart, a ring that starts in the first park, counts of 14 and 18 either side of the stopped threshold |
| tests/rtl/tb_regs.sv | regs alone: every address read and written, FREQ and its latch (0x0fff to 0x1000 and back), the lol clear pulse, PHASE_MAX and MOVES clear |
| tests/rtl/tb_ctrl_bus.sv | gurnard_ctrl through the bus: the reset test, lol write-1-to-clear, restart, MOVES after a drift move, the park state and band 0 in STATUS and BAND |
| tests/rtl/tb_cosim_bus.sv | gurnard_cosim with its vectors packed as in the tables above: every address after a manual lock against the map and the core's outputs, PHASE in both signs, CTRL kept off the core's pins, restart and lol clear through the bus |

The reset test (`+case=reset`) drives every input, holds rst_n low for four cycles and then runs
search, acquire, a time-out and a restart while the bus reads every address. It prints
`unknown_outputs`, the number of output bits that were x or z at any falling clk_ref edge from the
first rising edge on, which must be 0. `+case=reset_unknown` leaves mon_lead at x and must print a
count above 0, which shows that the test can fail.

## Logic bench

`python3 bench/logic.py` is the self-checking bench of the logic. It runs the reset test and the
FREQ read in Icarus, then closes the loop around the behavioural model (`model/model_deck.py` at the
tt design point of `fit.defaults`, 10 steps a period of the fastest band) with its own copy of the
library, and prints one line a case with pass or fail and its run time, then `failures` and
`unknown_outputs`. A case that cannot run is a failure, and the bench then exits with 1.

| case | what it checks |
|---|---|
| reset | no output unknown from the first clock, all inputs driven |
| reset_unknown_input | with mon_lead at x the count rises above 0 |
| freq_read | the A2 read of FREQ across 0x0fff to 0x1000 |
| cold_187, cold_250, cold_281 | band 0 in reset, search begins in band 15 and steps down one band at a time to the band the model's ladder predicts, lock is declared and held, lol and oor stay low |
| above_band15 | band 15 tops out at 4.14 GHz against 4.5 GHz: search stays in 15, oor rises, acquire times out after 1024 cycles, lol is set and the loop restarts |
| below_band0 | band 0 starts at 3.24 GHz against 3.0 GHz: search walks to band 0, then as above with wc_lo |
| stopped_ring | div4 held low throughout: three searches of 41 cycles in band 15, each followed by a park of 288 cycles in band 0, lol as the third park ends, lost in band 0, then a restart into band 15 |
| late_start | div4 held low until 150 cycles after release, in the first park: one park, then the search and lock of cold_250 |
| divider_drops | a divide-by-2 in front of div4: no lock, oor, time-out, lol and restart |
| monitor_offset | the monitor's sampling clock 4.5 steps late: the code sits at 4, so no lock, time-out, lol and restart |
| slip | lock in band 15 near its top, then a 6 C rise leaves the ring 0.1 % short: lol within 2048 cycles and restart (R9) |
| drift | lock in band 9, then a temperature profile holds vctl 12 mV above VH: the first move comes 64 cycles after wc_hi, wc_hi is ignored through the 4096-cycle hold-off, the next move comes 4160 cycles after the first, and lock holds |

The comparator is asynchronous and the pump's pulse moves vctl right at the reference edge, so
wc_hi can chatter once per cycle near a threshold. The 64-cycle dwells (oor and the first drift
move) are therefore checked against a window: no sooner than 64 cycles after the comparator first
goes high, and no later than two cycles after 64 edges in a row with the comparator high on both
sides of each edge.

The run folder is `$SIGNOFF_DIR`, or `build/runs/logic/bench`. `--case NAME` runs one case.

Results of `make logic` on branch r-logic with the band 0 reset and the stopped-ring retry (model
around the logic, Icarus for the first three cases, one core, 58 s of wall time in all with the
library build):

| case | result | run time (s) | figure |
|---|---|---|---|
| reset | pass | 0.2 | 0 output bits unknown |
| reset_unknown_input | pass | 0.3 | 5 output bits unknown |
| freq_read | pass | 0.0 | 0x0fff, and 0x1000 the other way round |
| cold_187 | pass | 1.3 | band 4, lock 3.45 us after release |
| cold_250 | pass | 1.6 | band 9, lock 1.82 us after release |
| cold_281 | pass | 2.0 | band 11, lock 1.43 us after release |
| above_band15 | pass | 2.6 | lol 1024.0 cycles into acquire, search again 2 cycles later |
| below_band0 | pass | 2.9 | search ends in band 0 after 644 cycles, lol 1024.0 cycles into acquire |
| stopped_ring | pass | 0.8 | searches of 41.0 cycles, parks of 288.0 cycles, lol as the third park ends |
| late_start | pass | 1.8 | band 9, lock 3.18 us after release |
| divider_drops | pass | 11.9 | no lock, lol 1024.0 cycles into acquire |
| monitor_offset | pass | 2.3 | code magnitude 4 in all of the late acquire, never below 4 |
| slip | pass | 8.1 | lol 1358 cycles after the ramp ends |
| drift | pass | 13.9 | moves at 13.366 and 30.007 us, 4160.0 cycles apart, wc_hi high through the hold-off |

The cold starts lock 14 to 48 ns away from their times with band 15 in reset (3.41, 1.87 and 1.42 us
in a run of the previous commit on the same machine). We put that down to the ring running in band 0
through reset, so it meets acquire at another phase.
