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
| closed loop at tt, 250 MHz, divide-by-16: settled and lock flag held (`locked`) | 1: settled 0.24 us after the step, flag held for the last 92 of 173 cycles; the transistor run shows one divided edge a cycle and vctl moving against the error | locks and holds | settle_tt25 and step_tt25 in build/runs/tt25c |
| static phase error at the end of the settling run | -6.77 ps (divided edge first) | | settle_tt25, build/runs/tt25c |
| monitor code at the end of the settling run, and its reading error | 0, 0.67 steps | 2 steps | settle_tt25, build/runs/tt25c |
| supply power of the loop at 4 GHz, lane loads included | 1.25 mW | 20 mW | step_tt25, last 16 of 66 cycles, build/runs/tt25c |
| transistor step run: step, first 10 cycles | 98.4 ps, reference lagging; one divided edge a cycle; vctl 1.78 mV below its preset on average | | step_tt25, build/runs/tt25c |
| model against transistors on the 98.4 ps step, 60 cycles | 8.86 % of the step | 20 % | step_tt25 against the model (model), signoff run on a clean clone of e2cb322 |
| closed loop at ss 125 C: `locked`, static error, monitor reading error, power | 1 (flag held the last 87 of 176 cycles), -8.45 ps, 0.62 steps, 0.99 mW | | settle_ss125 and step_ss125, signoff run on a clean clone of e2cb322 |
| model against transistors at ss 125 C, 100.5 ps step | 25.5 % of the step (missed) | 20 % | step_ss125 against the model (model), same run |
| closed loop at ff -40 C | not run: the pump bench fails at -40 C, so the bench stops in its fit | | same run |
| whole deck's frequency at the preset vctl, band 9 | 4.0263 GHz at 0.3755 V (26.3 MHz above the oscillator bench, which takes 1 ps steps), lock point 0.3696 V | | open_tt25, 2.5 ps step, build/runs/tt25c |
| band 0 at VL / band 15 at VH, tt 25 C | 2.11 / 5.17 GHz | 3.0 / 4.5 GHz | osc bench, build/runs/osc/tt25 |
| band 0 at VL / band 15 at VH, tt 125 C | 2.68 / 5.33 GHz | 3.0 / 4.5 GHz | signoff sim osc, tt temp=125, lane loads from the kit's extracted cells |
| band 0 at VL / band 15 at VH, ss 125 C | 2.20 / 4.33 GHz (missed) | 3.0 / 4.5 GHz | signoff sim osc, ss temp=125, lane loads from the kit's extracted cells |
| band overlap, least / largest step, tt 25 C | 61.0 % / 8.70 % | 20 % / 10 % | build/runs/osc/tt25 |
| oscillator at -40 C (tt, ss) | band 0 does not start at the bottom of the fine range | | signoff sim osc, temp=-40 |
| Kvco at the 4 GHz band, tt 25 C | 4.45 GHz/V | | build/runs/osc/tt25 |
| ring / eight buffers / bias and DAC power at 3.96 GHz, tt 25 C | 0.74 / 0.23 / 0.17 mW | | build/runs/osc/tt25 |
| monitor step, worst over corners and -40/125 C | 13.79 ps (ss 125 C) | 15 ps | signoff sim monitor, tt, ss, ff |
| monitor reading error over -40 to 40 ps | 1.06 to 1.32 steps | 2 steps | signoff sim monitor, tt, ss, ff |
| divider, highest input frequency, tt / ss 125 C | 22 / 17.25 GHz | 4.5 GHz | bench/blocks/divider.py at tt and ss |
| pump current up / down at mid-range, tt | 13.7 / 14.75 uA | | bench/blocks/cp.py at tt |
| PFD reset pulse, tt | 37.8 ps | 30 to 50 ps | bench/blocks/pfd.py at tt |
| loop crossover, margin, -3 dB bandwidth at 250 MHz (model, design point) | 4.47 MHz, 58.7 deg, 7.34 MHz | | model/loop.py |
| static error with the measured pump currents 13.7 / 14.75 uA, started in lock (model) | +1.2 ps | | model only, build/runs/pump_mismatch |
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
4 GHz) is preset with its lock voltage.

One open-loop run of the whole transistor deck, four reference cycles until the pump turns on,
then gives the deck's own frequency at the preset vctl and the times of its divided edges. The lock
point is moved by the difference, and the model's oscillator and the settling deck's oscillator take
the same offset. Two closed runs then start from the same preset band, vctl and slew node, with the
reference placed 100 ps after a divided edge, so the loop sees a phase step of 100 ps with the
reference lagging.

| run | deck | length | figures |
|---|---|---|---|
| `step_<corner>` | every block on transistors, logic through d_cosim | 66 reference cycles | `count_ok`, `sign_ok` (first 10 cycles), `power_mw`, `step_err_pct` against the model |
| `settle_<corner>` | ring and divider replaced by an XSPICE `d_osc` and `d_fdiv` fitted to the oscillator bench, every other block on transistors, logic through d_cosim | until the error has settled and the lock flag has held for 64 cycles, from the model's step response (240 cycles at most) | `settle_us`, `phase_err_ps`, `lock_held_cycles`, `monitor_code`, `monitor_err_steps` |
| `model_<corner>` | behavioural loop fitted at the corner | as the step run | the response that `step_err_pct` compares |

`locked` is 1 only when the settling run has settled and held its lock flag for 64 cycles and the
transistor run shows one divided edge a reference cycle and an error that falls while vctl moves
against it. The specification allows this pair of runs in place of one settling run on transistors
where that would take over 30 minutes a corner, and at the measured cost of the whole deck a settling
run of 170 cycles would take well over an hour. Both closed runs go side by side in two ngspice
processes, with trap at a 2.5 ps step (1/100 of the period), for the reason in
doc/notes/loop-deck-timestep.md.

Note that rst_n is not pulsed in this bench. In manual mode the logic drives the manual band with
`search` low from the first instant, so the preset slew node and vctl are left alone, and the pump
turns on once the reset synchroniser has let go.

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
runs (schematic, tt):

| deck | step | seconds a time point | time points a reference cycle | run |
|---|---|---|---|---|
| ring, eight output buffers and their lane loads | 1 ps | 0.0027 | | oscillator bench, build/runs/osc/tt25 |
| whole loop on transistors, logic through d_cosim | 2.5 ps | 0.0187 | 1610 | step_tt25, build/runs/tt25c |
| settling deck (oscillator and divider behavioural) | 2.5 ps | 0.0070 | 1640 | settle_tt25, build/runs/tt25c |

So a reference cycle costs 30 s on the whole transistor deck and 12 s on the settling deck, and a
settling run of 170 cycles on transistors alone would take about 85 minutes a corner. The bench
runs the settling deck for the settling run and 66 cycles of the whole deck beside it.

Measured wall time (8 cores, one ngspice thread a run):

| bench | corner | wall time | run |
|---|---|---|---|
| osc, 16 bands, two jobs | tt 25 C | 3.0 minutes (355 s of simulation) | build/runs/osc/tt25 |
| monitor, one deck of 41 skews | each corner and temperature | about 1 minute | signoff sim monitor |
| loop: block fit (osc bands, pump, PFD, comparator, monitor) | tt | 123 to 169 s | build/runs/tt25c and earlier runs |
| loop: one open-loop run of 16 ns, whole deck | tt | 151 s | build/runs/tt25c |
| loop: transistor step run, 66 cycles | tt | 1997 s | build/runs/tt25c |
| loop: settling run, 4 open-loop and 173 closed cycles | tt | 57 s and 2049 s | build/runs/tt25c |
| loop: whole bench | tt | 40 minutes | build/runs/tt25c |
| `.ci/run` on a clean clone, `signoff run` ending SIGNOFF OPEN | all | 44 minutes (2639 s for `make test`; the loop benches at tt and ss ran side by side, each about 37 minutes) | clean clone of e2cb322 |

Note that the specification aims CI at 30 minutes. The loop bench alone takes about 40 minutes at
tt, because the loop runs need half the planned step, so CI takes longer than that aim. The bench's
limit in signoff is 90 minutes.
