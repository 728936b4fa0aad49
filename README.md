# gurnard-rx

gurnard-rx is the receive clock of a four-lane serial PHY. It is an integer-N charge-pump ring PLL
on ASAP7 low-threshold FinFETs that multiplies a 187.5 to 281.25 MHz reference by 16 and hands eight
phases, 45 degrees apart, at 3.0 to 4.5 GHz to the lanes' quarter-rate samplers. Locking is hybrid.
A digital frequency detector counts the divided clock and steps a 16-band oscillator down from its
fastest band, and then a tristate PFD, a current-steering pump and a passive second-order filter
take the remaining error. After lock the same band logic follows temperature drift one slewed band
step at a time. An eight-tap delay line on the detector's pulses measures the phase error.

It is a pre-layout design on the kit's predictive models. Every analog block is hand-written SPICE
under `analog/`, the control logic is SystemVerilog under `rtl/`, and the behavioural model is under
`model/`.

## Block diagram

```
 ref --buf--+----------------------------------> logic clk_ref (gurnard_ctrl)
            v                                      | band[3:0] search cp_en      ^ wc_hi wc_lo mon_q mon_lead div4
        +------+ up/dn +----+ vctl +--------+      v                             |
 div -->| pfd  |------>| cp |--+-->| bias   | band_dac --> slew_rc --+           |
        +--+---+       +----+  |   | (V->I) |------------------------+           |
           | monitor <- up/dn  |   +--------+               +-------v-----+      |
           | (8 taps)          +- loop_filter (R, C1, C2)   | ring: 4     |--> 8 x outbuf --> lanes
           |                   +- wcomp --> wc_hi/wc_lo     | ring_stage  |
           +<------------ div, div4 <-- divider (4 x tspc_div2) <---------+
```

| block | file | function |
|---|---|---|
| ring_stage | analog/ring_stage.sp | pseudo-differential stage, two inverters starved on the falling edge, cross-coupled keeper |
| ring | analog/ring.sp | four stages, eight phases |
| band_dac | analog/band_dac.sp | 4-bit geometric band current, about 10 % a code in current |
| slew_rc | analog/slew_rc.sp | 160 kOhm and 50 pF band slew, bypassed while `search` is high |
| bias | analog/bias.sp | band current mirror plus the V-to-I fine current into the ring's bias diode, pump references, window ladder |
| tspc_div2, divider | analog/tspc_div2.sp, analog/divider.sp | four TSPC divide-by-two stages, div4 tap after the second |
| pfd | analog/pfd.sp | tristate detector with its own flops and a delayed reset |
| cp | analog/cp.sp | 15 uA current-steering pump with a replica buffer and the park switch |
| loop_filter | analog/loop_filter.sp | R 8 kOhm, C1 18 pF, C2 1.2 pF |
| wcomp | analog/wcomp.sp | window comparator on vctl |
| outbuf | analog/outbuf.sp | two inverters into a lane input (20 fF route and a kit INVx4) |
| mon_tap, mon_sampler, mon_gate, monitor | analog/mon_*.sp, analog/monitor.sp | eight-tap line started by the first of up/dn, sampled on the second |
| gurnard_analog | analog/gurnard_analog.sp | analog top, logic inputs through kit buffers |
| gurnard_ctrl | rtl/ | sequencer, band search, lock detect, drift tracking, phase decode |

## Results

Figures below come from the schematic (transistors, ideal R and C, 0.15 fF on every local net)
unless marked model. Each names the run that made it. Rows of the specification that are not met
yet, or not built yet, are listed in `signoff/pending` with their reasons.

| figure | value | limit | run |
|---|---|---|---|
| closed loop at tt, 250 MHz, divide-by-16, lock flag held | not shown yet (pending) | locks and holds | loop bench; no closed run of full length has finished |
| first closed-loop cycles at tt, before the lock-point correction | error -118, -140, -159, -175, -187, -197, -204 ps with vctl falling from 0.3743 to 0.3698 V | | build/runs/smoke3, 7 cycles (the deck ran 0.5 % fast) |
| whole deck's lock point at tt, band 9 | 0.3736 V, against 0.3755 V on the oscillator bench | | build/runs/smoke4, open-loop runs |
| closed loop at tt after the lock-point correction, 95 ps step | error -95, -97, -94, -88, -81, -73, -66, -63 ps over 12 cycles; one divided edge a cycle; vctl falls, then turns | | build/runs/smoke4, 13 cycles |
| monitor code during that step | 0 for the synchroniser's three cycles, then -8 (full scale, 81 ps) and -7 | | build/runs/smoke4 |
| static phase error, monitor reading, model agreement, locked power | not measured yet (pending) | 2 steps, 20 %, 20 mW | loop bench |
| band 0 at VL / band 15 at VH, tt 25 C | 2.11 / 5.17 GHz | 3.0 / 4.5 GHz | osc bench, build/runs/osc/tt25 |
| band 0 at VL / band 15 at VH, tt 125 C | 2.68 / 5.33 GHz | 3.0 / 4.5 GHz | signoff sim osc, tt temp=125 |
| band 0 at VL / band 15 at VH, ss 125 C | 2.20 / 4.33 GHz (missed) | 3.0 / 4.5 GHz | signoff sim osc, ss temp=125 |
| band overlap, least / largest step, tt 25 C | 61.0 % / 8.70 % | 20 % / 10 % | build/runs/osc/tt25 |
| oscillator at -40 C (tt, ss) | band 0 does not start at the bottom of the fine range | | signoff sim osc, temp=-40 |
| Kvco at the 4 GHz band, tt 25 C | 4.45 GHz/V | | build/runs/osc/tt25 |
| monitor step, worst over corners and -40/125 C | 13.79 ps (ss 125 C) | 15 ps | signoff sim monitor, tt, ss, ff |
| monitor reading error over -40 to 40 ps | 1.06 to 1.32 steps | 2 steps | signoff sim monitor, tt, ss, ff |
| divider, highest input frequency, tt / ss 125 C | 22 / 17.25 GHz | 4.5 GHz | bench/blocks/divider.py at tt and ss |
| pump current up / down at mid-range, tt | 13.7 / 14.75 uA | | bench/blocks/cp.py at tt |
| PFD reset pulse, tt | 37.8 ps | 30 to 50 ps | bench/blocks/pfd.py at tt |
| loop crossover, margin, -3 dB bandwidth at 250 MHz (model, design point) | 4.47 MHz, 58.7 deg, 7.34 MHz | | model/loop.py |
| behavioural cold start at tt: band search 15 to 9, handover, lock flag (model) | handover 1.15 us, lock 1.82 us | 5 us | model/run.py, doc/plots/lock_model_tt.png |

The transistor cold start (`make loop COLD=1`) has not been run: during search the band current
settles through the slew capacitor with a time constant of about 400 ns, longer than the search
allows (doc/notes/slew-bypass-settling.md), and a cold start on transistors would take several
hours of simulation.

## Loop bench

The loop bench (`bench/loop.py`, `make loop`) first measures the blocks at its corner: six bands of
the oscillator and the two bands next to the target, the pump currents, the PFD's reset pulse, the
window comparator's trip points and the monitor's step. The model is fitted to these, and the band
that search would pick at 250 MHz (the highest whose frequency at the park voltage is at or below
4 GHz) is preset with its lock voltage. Two short open-loop runs of the whole transistor deck then
find the divided edges and the deck's own frequency, and the closed loop is run with the reference
placed 100 ps after the divided edge that the detector sees first. The logic runs through d_cosim
with the manual band set, so it skips search and turns the pump on at the first reference edge.
The run is long enough for the lock flag to rise and hold for 64 cycles (170 cycles at most), and
the first 60 cycles are compared with the model started from the same vctl and error.

Note that rst_n is not pulsed in this bench. The logic starts with its registers cleared and its
reset synchroniser holds it in reset for two cycles, during which vctl is parked. The bench measures
that drag in the first open-loop run and presets vctl and the band current to land on the lock point.

## Commands

| command | what it does |
|---|---|
| `make loop` | builds the OpenVAF model and the Verilator library, then runs the loop bench at `CORNER=tt TEMP=25` (or `CORNER=ss TEMP=125`), printing lock, phase error and the monitor's codes; the run is kept under `build/runs/<corner><temp>/` |
| `make test` | builds everything from source, runs the project's own tests, prints `signoff/pending` and runs `signoff run signoff/gurnard.toml` whole |
| `make model` | the behavioural cold start at tt |
| `make osc` | tuning curves of all 16 bands at one corner |

`make budget`, `make wires2x` and `make regs` are not built yet and say so.

Both main commands do their own set-up on a fresh machine of this kind. The Makefile makes a venv
under `build/venv` with the pinned packages of `requirements.txt` (NumPy, SciPy, Matplotlib and
pytest), compiles the oscillator model with OpenVAF and the logic with Verilator. ngspice 45,
OpenVAF, Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT` come with the machine,
and `.ci/run` adds Debian's make.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
project's benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason, and the design is not signed off.
`signoff/gurnard.limits.toml` is an equal copy of the locked limits, and `signoff/gurnard.toml`
includes it, names the leaf blocks and holds the benches.

## Run time

ngspice runs one thread a run. We measured its cost per accepted time point before sizing the loop
run (schematic, tt, trap, step at most 1.25 ps, 1/200 of the 4 GHz period):

| deck | devices | seconds a time point | time points a ns | run |
|---|---|---|---|---|
| ring, eight output buffers and their lane loads | about 170 | 0.0023 | 1000 | oscillator bench, build/runs/osc/tt25 |
| whole loop deck with the logic through d_cosim | about 560 | 0.0079 | 800 | build/runs/smoke/step, 14 ns |

A settling run of the whole loop (about 160 reference cycles, 640 ns) costs one to two hours at the
measured 18 to 41 s a reference cycle, over the 30 minutes a corner that the specification allows. The fallback, a settling
run with a behavioural oscillator and dividers beside the transistor blocks, stalled in ngspice
(doc/notes/hybrid-settling-run.md), so the loop bench runs the whole transistor loop. Its length comes from the fitted
model's step response where the model holds the lock window, and is 170 cycles otherwise (at tt today,
since the fitted model settles to a static error).

Measured wall time of each bench (8 cores shared, one ngspice thread a run):

| bench | corner | wall time | run |
|---|---|---|---|
| osc, 16 bands, two jobs | tt 125 C | about 3.5 minutes (396 s of simulation) | signoff sim osc, tt |
| osc, 16 bands, two jobs | ss 125 C | about 3 minutes (326 s of simulation) | signoff sim osc, ss |
| monitor, one deck of 41 skews | each corner and temperature | about 1 minute | signoff sim monitor |
| loop: block fit (osc bands, pump, PFD, comparator, monitor) | tt | 71 to 126 s | build/runs/smoke3 |
| loop: two open-loop runs of 16 ns | tt | 200 s | build/runs/smoke3 |
| loop: closed loop, 11 reference cycles | tt | 253 s, 35,343 time points | build/runs/smoke3 |
| loop: three open-loop runs of 16 ns | tt | 1142 s in all; 107 s for the first, 871 s for one whose Newton solve took 12 iterations a point | build/runs/smoke4 |
| loop: closed run of 16 cycles | tt | 655 s, 54,621 time points (41 s a cycle) | build/runs/smoke4 |
| loop: whole bench, up to 170 closed cycles | tt | about 2 hours at 41 s a cycle, over the bench's 60 minute limit; not run | |
| `.ci/run` on a clean clone | all | not finished: two runs were stopped inside the loop bench after the set-up, the tests and the signoff lock check had passed | clean clones of commits eb7f3b3 and 0f2ca46 |

Note that ngspice's cost per time point varies by up to eight times between runs of the same deck
with slightly different initial conditions (open-loop runs of build/runs/smoke4), so the loop
bench's limit of 60 minutes may be reached. At tt the full run does not fit in it today, so CI stops the bench there and the tt loop rows stay open.
