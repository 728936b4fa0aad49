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
| ring_stage | analog/ring_stage.sp | pseudo-differential stage, two inverters starved on both edges, cross-coupled keeper, band head and tail on the slew capacitors, fine head and tail on the V-to-I's diodes |
| ring | analog/ring.sp | four stages, eight phases |
| div_tap | analog/div_tap.sp | 2-fin inverter on every phase, the one on p0 clocks the divider |
| band_dac | analog/band_dac.sp | threshold-referenced current with start-up, a floor current and a four-stage switched mirror ladder |
| slew_rc | analog/slew_rc.sp | 160 kOhm and 50 pF slew filters for the band tails (nb_band) and, through a shared head replica, the band heads (pb_band); followers that stay on drive both filters, and during `search` they drive the capacitors directly |
| bias | analog/bias.sp | fine V-to-I into the diodes pf and nf, pump reference from a beta multiplier and a Vgs/R loop, window ladder (park reference at VL + 0.15 W) and park buffer |
| tspc_div2, divider | analog/tspc_div2.sp, analog/divider.sp | four TSPC divide-by-two stages, div4 tap after the second |
| pfd | analog/pfd.sp | tristate detector with its own flops and a delayed reset |
| cp | analog/cp.sp | 15 uA current-steering pump, up source servoed to a replica at vctl, transmission-gate park switch |
| loop_filter | analog/loop_filter.sp | R 8 kOhm, C1 18 pF, C2 0.8 pF |
| wcomp | analog/wcomp.sp | window comparator on vctl: mirror-loaded 64-fin 160 nm pairs, each followed by a common-source stage at the load's density, keeper hysteresis, tails from a resistor-fed diode |
| outbuf | analog/outbuf.sp | two inverters into a lane input (20 fF route and a kit INVx4) |
| mon_tap, mon_sampler, mon_gate, monitor | analog/mon_*.sp, analog/monitor.sp | eight-tap line started by the first of up/dn, sampled on the second |
| duty_tap, duty_comp, duty_ref, duty_monitor | analog/duty_*.sp | duty-cycle monitor on the eight lane phases: tap inverter and RC averager, static comparator, 16-step threshold ladder; placed beside gurnard_analog, not in the loop |
| gurnard_analog | analog/gurnard_analog.sp | analog top, logic inputs through kit buffers |
| gurnard_ctrl | rtl/ | control core (sequencer, band search, lock detect, drift tracking, frequency counter, phase decode) and the register block |

doc/oscillator.md describes the ring, buffers, band current, slew filter, bias and park path, and
doc/design_review.rst holds the review findings with their fixes.
doc/duty-monitor.md describes the duty-cycle monitor, its sizes, its bench and its results.
doc/datasheet.md is the datasheet: ports, registers, operating conditions and every row's figure at
each corner from the last clean-clone CI run, with its source.
The plan "Ring and bias rework: plan for review" (under doc/) split the ring's bias into filtered
band devices and a quiet fine path and mixed the pump reference against temperature (review findings
W1, W9 and W10). It was reviewed (findings P1 to P8 in doc/design_review.rst), revised and then built,
and it lists where the build departs from it.

## Results

Figures come from the schematic (transistors, ideal R and C, 0.15 fF on every local net, and no
source or drain junction areas) unless marked model. Each names its run: a folder under
`build/runs/`, or the clean-clone CI run. Rows of the specification that are not met yet, or not
built yet, are listed in `signoff/pending` with their reasons.

| figure | limit | tt 25 C | ss 125 C | ff -40 C | run |
|---|---|---|---|---|---|
| slowest band at VL, -40 / 125 C (GHz) | at most 3.0 | 2.06 / 2.33 | 2.16 / 2.37 | 2.02 / 2.35 | osc bench, CI 4f60ec1 |
| fastest band at VH, -40 / 125 C (GHz) | at least 4.5 | 8.23 / 7.30 | 7.27 / 6.35 | 9.23 / 8.29 | same |
| least band overlap, -40 / 125 C (%) | at least 20 | 32.6 / 45.3 | 42.6 / 52.4 | 26.9 / 40.6 | same |
| largest band step, -40 / 125 C (%) | at most 10 | 8.86 / 8.42 | 7.91 / 7.49 | 9.79 / 9.15 | same |
| lane duty cycle at 4.5 GHz, -40 / 125 C (%) | 45 to 55 (own) | 49.9 / 49.4 | 49.7 / 49.1 | 50.1 / 49.7 | same |
| Kvco over the window at the band nearest 4 GHz, -40 / 125 C (GHz/V) | | 4.58 / 4.29 | 4.24 / 3.89 | 4.90 / 4.65 | same |
| divider's highest clock, -40 / 125 C (GHz) | at least 4.5 | 21.75 / 19.25 | 18.00 / 15.75 | 24.75 / 22.50 | div bench, CI 4f60ec1 |
| divider headroom over the ring's fastest, -40 / 125 C | at least 1.1 | 2.59 / 2.60 | 2.43 / 2.44 | 2.63 / 2.67 | same |
| band gates settled after code 15 to 14 in search, -40 / 125 C (ns) | at most 32 (own) | 4.0 / 5.8 | 6.5 / 9.3 | 2.4 / 3.5 | bias bench, CI 4f60ec1 |
| the same after code 15 to 0 (`search_settle_span`), -40 / 125 C (ns) | at most 32 (own) | 9.7 / 14.3 | 16.1 / 23.6 | 5.4 / 8.1 | same |
| band slew 10-90 % outside search, -40 / 125 C (us) | at least 11 (own) | 17.5 / 17.4 | 25.1 / 25.0 | 11.2 / 11.2 | same |
| vctl from vpark after 8 cycles of 281.25 MHz, -40 / 125 C (mV) | at most 5 (own) | 2.19 / 2.62 | 2.71 / 3.04 | 1.84 / 2.30 | same |
| pump reference change for VDD +-5 %, -40 / 125 C (%) | within 1 (own) | 0.13 / 0.15 | 0.21 / 0.22 | 0.09 / 0.12 | same |
| pump current at the lock point (uA) | | 14.90 | 12.68 | 18.25 | loop bench's block fit, CI 4f60ec1 (the same in CI af45bcf) |
| pump mismatch at VL - 0.4 W / VH + 0.2 W (%) | | +0.16 / -0.36 | +0.69 / -1.83 | +0.11 / -0.13 | pump bench with the bias block's reference, pump/ref2_{tt25,ss125,ff-40} |
| PFD reset pulse (ps) | 30 to 50 (plan) | 37.8 | 52.2 | 28.4 | pump/final/pfd_* |
| reference spur, worst of 187.5, 250 and 281.25 MHz (dBc) | at most -35 (stretch) | -108.92 | -110.06 | -107.94 | pfdcp bench, CI 4f60ec1 (nominal devices) |
| vctl ripple at the zero-charge lead, 250 MHz: peak-to-peak (mV) / at the reference (uV) | | 0.058 / 0.318 | 0.037 / 0.275 | 0.077 / 0.309 | same |
| Kvco at the 250 MHz lock point, search low (GHz/V) | | 4.626 | 3.928 | 4.926 | same |
| monitor step, -40 / 125 C (ps) | at most 15 | 9.63 / 11.10 | 11.98 / 13.79 | 7.97 / 9.21 | monitor bench, CI 4f60ec1 |
| monitor reading error over -40 to 40 ps skew (steps) | at most 2 | 1.18 | 1.06 | 1.32 | same, at the corner's own temperature |
| bandwidth, least over the three references at the lock point search leaves and at VL and VH of each band in use, -40 / 125 C (MHz, model) | at least 4 | 5.96 / 6.73 | 5.27 / 6.10 | 6.71 / 7.54 | model bench, CI 4f60ec1 |
| bandwidth, greatest over the same lock points, -40 / 125 C (MHz, model) | at most 12 | 9.32 / 8.07 | 8.92 / 7.54 | 9.88 / 8.88 | same |
| phase margin, least over the same lock points, -40 / 125 C (deg, model) | at least 55 | 61.25 / 61.83 | 60.38 / 61.83 | 58.03 / 58.92 | same |
| cold start to lock flag, worst of three references (us, model) | at most 5 | 3.65 | 3.69 | 3.49 | start bench, CI 4f60ec1 |
| band moves in the 20 us after lock (model) | 0 | 0 | 0 | 0 | same |
| band changes during the -40 to 125 C ramp in 200 us (model) | at least 1 | 1 | 1 | 1 | drift bench, CI 4f60ec1 |
| largest phase error after lock in the ramp (ps, model) | at most 100 | 48.19 | 41.07 | 50.82 | same |
| lock flag drops in the ramp (model) | 0 | 0 | 0 | 0 | same |
| integrated random jitter, 100 kHz to 100 MHz (ps rms, estimate from the ISF and .noise of the schematic's devices through the model loop) | at most 4 (stretch 3) | 3.25 | 3.71 | 2.95 | budget bench, CI 4f60ec1; about 80 % from the ring's own devices |
| largest lane edge distance from each seed's best-fit grid, 30 mismatch seeds at 4 GHz (ps) | at most 4 | 1.83 | 2.06 | 2.15 | phases bench, CI 4f60ec1 |
| mismatch seeds that ran in the phases bench | 30 | 30 | 30 | 30 | same |
| register, reset and logic cases (failures, unknown outputs) | 0, 0 | 0, 0 | | | logic bench, CI c03e6aa (no corners) |
| band current's jump when search falls, larger of 3 sigma and the worst of 30 seeds, -40 / 125 C (band steps) | at most 0.25 (own) | 0.025 / 0.061 | 0.033 / 0.084 | 0.032 / 0.052 | handover bench, followers left on in lock, CI 4f60ec1 |
| comparator trip offset sigma, largest of four trips, 30 seeds (mV) | at most 4 (own) | 2.00 | 2.12 | 1.98 | wcomp_mc bench, CI 4f60ec1 |
| least window between lo and hi asserting over the largest band step in vctl, 30 seeds | above 1 (own) | 1.77 | 2.12 | 1.43 | same |
| most toggles of hi or lo on one crossing, 30 seeds | at most 1 (own) | 1 | 1 | 1 | same |

"CI af45bcf" is the clean-clone CI run of commit af45bcf, and the same for other hashes. Figures in bold miss their limit. The
model bench runs at both temperature ends of each corner, the other benches without a temperature
in the figure at the corner's own (25, 125 and -40 C).

The same run gave the rows of the flow, the spur and the duty monitor below. doc/datasheet.md holds
all of its rows.

| figure | limit | tt 25 C | ss 125 C | ff -40 C | run |
|---|---|---|---|---|---|
| duty monitor reading error, -40 / 125 C (% of duty) | at most 1 (own) | 0.683 / 0.438 | 0.752 / 0.379 | 0.617 / 0.481 | duty bench, CI 4f60ec1 (nominal devices) |
| delay the duty monitor adds to a lane edge, -40 / 125 C (ps) | at most 0.2 (own) | 0.047 / 0.061 | 0.053 / 0.070 | 0.043 / 0.054 | same |
| duty monitor power, -40 / 125 C (uW) | at most 100 (own) | 40.5 / 47.5 | 28.8 / 34.3 | 58.2 / 66.8 | same |
| logic setup / hold slack, worst of the slow and fast libraries with a 5 % derate (ns) | at least 0 | 0.0308 / 0.0099 | | | flow bench, CI 4f60ec1 (routed layout) |
| logic routing DRC, antenna, slew, capacitance and fanout violations | 0 | 0 | | | same |

Closed loop on transistors (loop bench), CI 4f60ec1 (schematic; the settling run has the ring and
divider behavioural, as described below):

| figure | limit | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| `locked` (settled, lock flag held 64 cycles, count and sign right) | 1 | 1 | 1 | 1 |
| settling run length, ended by the deck itself (reference cycles) | at most 240 | 143.9 | 143.9 | 144.9 |
| settling time after the 100 ps step (us) | | 0.232 | 0.256 | 0.200 |
| static phase error, last 16 cycles (ps) | | -4.95 | -3.77 | -5.00 |
| monitor reading error (steps) | at most 2 | 0.49 | 0.28 | 0.64 |
| supply power at 4 GHz, lane loads included (mW) | at most 20 (tt) | 3.26 | 2.61 | 4.33 |
| model against transistors on the step, 40 cycles (%) | at most 20 | 6.98 | 9.03 | 18.84 |
| whole deck at a 1.25 ps step against the oscillator bench at the preset vctl (MHz) | | -25.1 | -40.5 | -34.2 |

At a 2.5 ps step the whole deck's band gates drifted by integration error and the ff step missed
at 33.47 % (CI c03e6aa). The whole deck now runs at 1.25 ps (doc/notes/loop-model-agreement-ff.md).
With the search followers left on in lock, the whole deck runs 25 to 41 MHz below the oscillator
bench at the preset vctl. In CI d4609fb, with the followers off in lock, it ran 9 and 89 MHz above at
tt and ss, since the oscillator bench keeps search high, where the followers' offset holds the band
gates a few mV off their raw nodes (doc/notes/loop-follower-offset.md). The power rose from 1.59 to
3.26 mW at tt, most of it the followers, and the model's agreement on the step moved from 5.25, 1.57
and 13.96 % to 7.04, 9.04 and 18.71 % in CI af45bcf (6.98, 9.03 and 18.84 % in CI 4f60ec1, whose
block fits read the comparator at a 30 ps step), which leaves 1.2 % of room at ff. We have not separated
what in the followers-on deck moves the step against the model.

The drift bench ramps the behavioural loop from -40 to 125 C in 200 us. The reworked ring drifts by
only a few per cent over that range (+111 ppm/K at tt, +326 at ff, -126 at ss, fitted from the
oscillator bench at both ends in CI c03e6aa), less than a band's span over the window, so a lock in mid-window
would ride out the ramp without a band change. Tracking leaves a lock point anywhere in the window,
so the ramp starts from one near the edge that the drift drives vctl toward: the loop locks at
-40 C in manual mode on the band that search leaves for 250 MHz, with the reference set so the lock
point sits 0.3 of the expected vctl travel inside that edge, and is handed to tracking at 3 us
(doc/notes/drift-band-change.md). The drift model takes the band ladder and the pump's up and down
currents measured at -40 and at 125 C and interpolates them over the ramp, so the loop gain
changes with temperature as the blocks' own does (doc/model.md).

## Crossings

The oscillator, divider, bias and monitor benches were run once outside CI on the reworked ring and
bias at the crossings: ss at -40 C, ff at 125 C and 0.665 V, and the passives at rfac = cfac = 0.8
with ss (125 C) and at 1.2 with ff (-40 C). Runs are under `build/runs/crossings2/`, schematic, with
the corner's models and a header of the crossing's own parameters. The divider, bias and monitor
benches take the corner's supply, so they were not run at the supply crossing.

| block | ss -40 C | ff 125 C, 0.665 V | ss 125 C, passives 0.8 | ff -40 C, passives 1.2 |
|---|---|---|---|---|
| oscillator (osc rows) | pass: 2.15 to 7.24 GHz, step 7.93 %, overlap 42.8 % | pass: 2.66 to 7.95 GHz, step 8.29 %, overlap 46.9 % | miss: band 0 starts at 3.73 GHz (top 7.27 GHz, step 5.31 %) | miss: band 0 runs too slow for the bench's first vctl segment, and the bands above it step by more than 10 % and overlap by less than 20 % |
| divider (div rows) | pass: 18.0 GHz, headroom 2.44 | not run | pass: 15.75 GHz, 2.13 | pass: 24.75 GHz, 3.97 |
| bias (own rows) | pass: park 2.71 mV, slew 25.5 us, settle 15.8 ns | not run | not measured: the bench's one-code step moves the band current by 1.67 %, which it takes as no step | pass: park 1.49 mV, slew 21.5 us, settle 10.7 ns |
| monitor (monitor rows) | pass: step 11.98 ps, 1.21 steps | not run | pass: 13.79 ps, 1.06 steps | pass: 7.98 ps, 1.32 steps |

At the passive crossings the band and fine currents go as 1/rfac while the ring's offset current
does not (finding O2), so with short resistors at ss 125 C the bands crowd together above 3.7 GHz,
and with long ones at ff -40 C band 0 runs too slow for the bench, while the steps between the
bands above it pass 10 % and their overlaps fall below 20 % (doc/notes/crossings-reworked-ring.md).
These misses are listed in `signoff/pending` under `crossings`. The detector and comparator were
not run again at the crossings after the rework.

The model bench (with the lock points at VL and VH) and the pump bench were run once at the
crossings after the loop-gain work, schematic blocks, runs under `build/runs/gain/`
(doc/notes/loop-gain-window-ends.md). Bandwidth and margin are model figures.

| point | model bench | pump at the window's centre, up / down (uA) | pump mismatch at VL - 0.4 W / VH + 0.2 W (%) |
|---|---|---|---|
| ss 125 C, passives 0.8 | no figure at 187.5 MHz, where band 0 would need vctl at 0.069 V; 9.46 to 11.18 MHz and at least 61.32 deg at 250 and 281.25 MHz | 20.81 / 20.98 | -0.50 / -13.95 |
| ff -40 C, passives 1.2 | 4.05 to 5.90 MHz, at least 63.01 deg (least bandwidth at band 9 at VL) | 11.52 / 11.52 | +0.14 / -0.06 |
| ff 125 C, 0.665 V | 7.83 to 9.25 MHz, at least 59.24 deg | | |

With short passives at ss 125 C the bands crowd above 3.7 GHz, as the oscillator bench showed, and
the pump carries 1/rfac, so it runs at 20.8 uA and its up source runs out of room at the top of
the fine range, outside the window. With long passives at ff -40 C the least bandwidth is 1 % above
its limit, because Kvco at VL falls to 2.55 GHz/V there.

## Loop bench

The loop bench (`bench/loop.py`, `make loop`) first measures the blocks at its corner: six bands of
the oscillator at the window's ends and centre, the band next to the target at every control point,
the pump currents, the PFD's reset pulse, the window comparator's trip points and the monitor's
step. The model is fitted to these, and the band that search would pick at 250 MHz (the highest
whose frequency at the park voltage is at or below 4 GHz) is preset with its lock voltage. The
model's band in use is the tangent of the measured band at the lock point
(doc/notes/model-agreement-tt.md). Like the model bench, it fits R, C1 and C2 from the filter's
netlist and takes the supply and the passives' spread from the corner that signoff names, so an
edited filter moves the model and the transistors alike (finding W5).

The settling run starts at once, with the measured band as its oscillator's table. Beside it, one
open-loop run of the whole transistor deck, four reference cycles until the pump turns on, gives
the deck's own frequency at the preset vctl and the times of its divided edges. The lock point of
the step run is moved by the difference, and the model that the step run is compared with takes
the tangent at that point. Both closed runs start from the preset band, vctl and band gates, with the
reference placed 100 ps after a divided edge, so the loop sees a phase step of 100 ps with the
reference lagging. The band gates (nbb and pbb, which carry the slew capacitors) are set to nb_raw
and pb_raw of a DC deck of band_dac, slew_rc and bias at the preset band with `search` low. In the
settling deck nbb, pbb, nf and pf carry only their wire loads.

| run | deck | length | figures |
|---|---|---|---|
| `step_<corner>` | every block on transistors, logic through d_cosim | 46 reference cycles | `count_ok`, `sign_ok` (first 10 cycles), `power_mw`, `step_err_pct` against the model over 40 cycles |
| `settle_<corner>` | ring and divider replaced by an XSPICE `d_osc` and `d_fdiv` fitted to the oscillator bench, every other block on transistors, logic through d_cosim | until the error has settled and the lock flag has held for 64 cycles, as the deck decides for itself (240 cycles at most) | `settle_us`, `phase_err_ps`, `lock_held_cycles`, `monitor_code`, `monitor_err_steps` |
| `model_<corner>` | behavioural loop fitted at the corner | as the step run | the response that `step_err_pct` compares |

`locked` is 1 only when the settling run has settled and held its lock flag for 64 cycles and the
transistor run shows one divided edge a reference cycle and an error that falls while vctl moves
against it. The specification allows this pair of runs in place of one settling run on transistors
where that would take over 30 minutes a corner, and at the measured cost of the whole deck a settling
run of 170 cycles would take well over an hour. Both closed runs go side by side in two ngspice
processes with trap, the settling run at a 2.5 ps step (1/100 of the period) and the whole deck at
1.25 ps, for the reasons in doc/notes/loop-deck-timestep.md, doc/notes/loop-step.md and
doc/notes/loop-model-agreement-ff.md. At 2.5 ps the whole deck's band gates drifted by integration
error, and the ff step left the model after 18 cycles.

The settling deck ends itself, so it runs no longer than its figures need. Three quarters of a cycle
after each reference edge it pauses and takes that edge's error and lock flag with `meas`. One cycle
after the flag has been high at 64 edges in a row, and the error at the last 66 edges has stayed
within 5 ps of its mean over the last 16, it stops. These are the bench's own tests on the same
edges, so the figures that the bench then takes from the record agree with the deck's decision, and
`lock_held_cycles` comes out at 64. A run that never gets there ends after 240 cycles, and a loop
that has not settled and held its flag by then reports `locked = 0`. The loop lives in the deck's
`.control` block, so the deck still runs by hand with `ngspice -b`.

The settling deck also has a time point every 5 ps from 120 ps before to 160 ps after each
reference edge, from the corners of a source that drives only a resistor. Without them the ff
-40 C run stopped with "Timestep too small" on the monitor's gate at the 89th reference edge, and
with them it ran through (the note "Settling run stop at ff -40 C"). They cost about a tenth more
time points. A run that still stops with "Timestep too small" is run again at 2 ps. The ring's
period moves by about 0.1 % between the two steps, so when the step run falls back to 2 ps its
open run is repeated at 2 ps as well.

Note that rst_n is not pulsed in this bench. In manual mode the logic drives the manual band with
`search` low from the first instant, so the preset band gates and vctl are left alone, and the pump
turns on once the reset synchroniser has let go.

### Register reads

The settling run also reads the registers as a user would. Its deck writes CTRL (0x11, the settings
that the core's pins carry), BAND and WINDOW (6) through the bus at reference edges 4 to 9, and from
edge 10 on it reads addresses 0 to 8 in turn until the deck stops. Each transfer is a setup and an
access cycle with psel held high. The 64-cycle window lets FREQ hold a count within the run, and on
frequency it reads 0x0100, four div4 edges a cycle. The bus pins are PWL sources into an adc_bridge
and change on the reference's falling edge, where its own source already has corners
(doc/notes/bus-source-corners.md). prdata is not bridged back, and the deck records it with the bus
as events (`settle/bus.txt`). The bench takes the last complete sweep before the deck stopped,
writes it to `registers.json` in the run folder with the reference frequency and the fitted monitor
step, and prints a `# run settle_...` line for each register. A sweep that cannot be read makes the
bench exit 1 after its figures. `make regs` prints the same table from the folder.

The step run's bus is idle. In a full tt 25 C run on branch regs beside one of commit a449ebb
without the bus (build/runs/tt25_full, schematic), the step run's record came out identical, so
`step_err_pct` stayed at 10.50 %. The settling run took 5 fewer time points and its errors moved by
at most 0.04 ps, which left every figure unchanged except `phase_err_ps` (-5.62 against -5.63 ps).

For example, `make regs RUN=tt25_full` printed this for a full-length loop run at tt 25 C on branch
regs (build/runs/tt25_full, schematic with the ring and divider behavioural, 144.9 cycles):

```
settle_tt25: read through the bus at 0.541 us (build/runs/tt25_full/registers.json)
addr  name       raw   meaning
   0  CTRL       0x11  enable, manual_band_en
   1  BAND       0x07  band 7 in use
   2  STATUS     0x0b  locked (state 3), lock 1, lol 0, oor 0
   3  FREQ low   0xff  low byte of FREQ 0x00ff
   4  FREQ high  0x00  255 div4 edges in 64 cycles, ring at 3.9844 GHz
   5  WINDOW     0x06  2^6, 64 reference cycles
   6  PHASE      0x00  +0 steps, +0.0 ps
   7  PHASE_MAX  0x08  8 steps, 81.1 ps
   8  MOVES      0x00  0 band moves
```

FREQ was read from the window of edges 10 to 73, which holds most of the settling after the 100 ps
step, and one count is 15.6 MHz of the ring at a 64-cycle window. PHASE_MAX holds the full-scale
code of the step itself, since nothing clears it in the run.

## Commands

| command | what it does |
|---|---|
| `make loop` | builds the OpenVAF model and the Verilator library, then runs the loop bench at `CORNER=tt TEMP=25` (or `CORNER=ss TEMP=125`), printing lock, phase error and the monitor's codes; the run is kept under `build/runs/<corner><temp>/` |
| `make test` | builds everything from source, runs the project's own tests, prints `signoff/pending` and runs `signoff run signoff/gurnard.toml` whole |
| `make model` | the behavioural loop fitted from block benches at `CORNER`: bandwidth and margin at the three references, each at the lock point that search leaves and with its band locked at VL and at VH, then the cold start with the logic through d_cosim |
| `make drift` | the behavioural loop through the -40 to 125 C ramp at `CORNER` |
| `make osc`, `make div`, `make bias` | the oscillator, divider, and band current and park benches at one corner and temperature |
| `make budget` | the noise budget at `CORNER` and `TEMP`: the ring's impulse sensitivity from charge kicks, device noise from `.noise` over the cycle, the shared nodes nbb, pbb, nf and pf as frequency modulation through one gain-weighted sum, and pump, filter resistor and reference through the loop fitted at the corner; prints `jitter_ps` and each source's share, keeps the run under `build/runs/budget/<corner><temp>/` and writes `doc/plots/budget_<corner><temp>.png` (doc/notes/noise-budget.md); run in the clean clone of c03e6aa at tt 25 C it gave 3.324 ps in 358 s |
| `make phases` | the lanes' phase spacing at `CORNER` and `TEMP`: 30 fixed mismatch seeds of the ring, the eight divider taps and the eight buffers at 4 GHz, each lane's rising edge against the seed's best-fit grid; prints `spacing_err_ps` and `seeds`, keeps the run under `build/runs/phases/<corner><temp>/` (doc/notes/phase-spacing-bench.md) |
| `make pfdcp` | the reference spur at `CORNER` and `TEMP`: pump currents, dead zone, the ripple of vctl into the loop filter at the lead where the pump's net charge is zero, the oscillator's gain at the lock point, and `ref_spur_dbc` from the ripple's fundamental as narrowband FM, at 187.5, 250 and 281.25 MHz (doc/notes/ref-spur-ripple.md) |
| `make wcomp_mc` | the window comparator over 30 fixed mismatch seeds at `CORNER` and `TEMP`: trips on a slow vctl ramp from the bias block's ladder, each trip's offset sigma, the least window and hysteresis with their seeds, toggles on one crossing, and the largest band step in vctl (doc/notes/wcomp-mismatch.md) |
| `make handover` | the band current's jump when `search` falls over 30 fixed mismatch seeds of band_dac and slew_rc at `CORNER` and `TEMP`, as a share of one band step (doc/notes/handover-bench.md) |
| `make datasheet NAME="clean-clone CI run of ..."` | writes the results table of doc/datasheet.md from the last signoff run in `build/signoff/gurnard` |
| `make logic` | the logic's self-checking bench around the behavioural loop and its Icarus tests |
| `make flow` | the logic through the stock OpenROAD flow, timed at the slow and fast corners, and the picture of the routed block (below) |
| `make wires2x` | every transistor bench at every corner with the wire load at 1x and 2x, and how each row's margin moves (below) |
| `make regs RUN=ss125` | prints the registers that the loop bench read through the bus at the end of its settling run in `build/runs/ss125`, with address, name, raw value and meaning; `RUN` may also be a run folder such as `build/signoff/gurnard/spec/loop/ss` |

Both main commands do their own set-up on a fresh machine of this kind. The Makefile makes a venv
under `build/venv` with the pinned packages of `requirements.txt` (NumPy, SciPy, Matplotlib and
pytest), compiles the oscillator model with OpenVAF and the logic with Verilator. ngspice 45,
OpenVAF, Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT` come with the machine,
and `.ci/run` adds Debian's make.

### Doubled wire loads

Nothing analog is drawn on this kit, so doubled wire loads stand in for layout. `make wires2x` runs
every bench that simulates transistors twice at each corner, once with `cwire` as the limits give it
and once with it doubled, and prints a line for every row of the specification: the limit, the
figure at 1x and at 2x, the margin at each and the change. A margin is in the row's unit and
positive when the row is met, and a row with two bounds takes the nearer one. The change is the 2x
margin less the 1x margin. A negative change means the extra load has eaten into the margin.

The benches are loop, budget, phases, osc, div, monitor, model, start, drift, bias, handover, pfdcp, duty and
wcomp_mc. The model,
start and drift benches are included because they fit their blocks from transistor decks at the
corner. Only the logic bench is left out, since it is zero-delay logic. A bench is run at each
temperature that one of its rows needs (both ends for rows with `at = {temp = [-40, 125]}`). Each
run has its own folder, `build/runs/wires2x/<bench>/<corner><temp>/<1x|2x>`, holding the bench's
own files and its output in `output.log` and `errors.log`. The table goes to
`build/runs/wires2x/summary.md` and `summary.json`. The target is not part of CI, and a full run
takes hours, because each loop, budget, drift and phases run takes 10 to 30 minutes.

The summary also gives a figure for the datasheet. The ring's own nodes carry far more than a
wire's load, and an extracted ring runs at 0.45 to 0.8 of its schematic frequency. We report band 15
at VH at ss 125 C at 1x and 2x, and the lowest extraction factor at which it still meets the
`range_high` limit (the limit divided by the figure).

The scale reaches every deck through `spice.header()`, which multiplies `cwire` by `WIRE_SCALE`.
Without the variable the header is unchanged, and under signoff a scale is refused, because there
signoff sets the corner's parameters. The oscillator and budget benches write their plots to the run
folder (`PLOT_DIR`) and leave `doc/plots` alone.

A failed run, a missing figure or one that is not a number is printed as failed and makes the
command exit non-zero. A row that only misses its limit is reported and is not an error.

| variable | option of `bench/wires2x.py` | effect |
|---|---|---|
| `JOBS=4` | `--jobs 4` | bench runs at a time (default 4); osc, model, start, drift, budget and phases start two ngspice processes each, and the loop up to seven while it fits its blocks |
| `BENCHES=osc,div` | `--benches osc,div` | only these benches |
| `CORNERS=tt,ss` | `--corners tt,ss` | only these corners |
| `REPORT=build/signoff/gurnard/report.json` | `--report [PATH]` | the 1x figures are read from a signoff report and the `spec/values.csv` beside it, and only the 2x runs are made; the command notes the report's input files that differ from the tree |
| | `--plan` | lists the runs and stops |

For example, `make wires2x BENCHES=bias,div CORNERS=tt JOBS=2` runs the bias and divider benches at
tt, both temperature ends, at 1x and 2x.

We ran `make wires2x REPORT=build/signoff/gurnard/report.json JOBS=4` in the clean clone of c03e6aa
after its CI run, so the 1x figures are those of CI c03e6aa and only the 46 runs at 2x were made
(1553 s wall, schematic). Every row keeps its limit at twice the wire load except these:

| row | corner, temperature | limit | 1x | 2x | what happened |
|---|---|---|---|---|---|
| monitor_step (ps) | ss -40 C / ss 125 C | at most 15 | 11.98 / 13.79 | **16.27 / 18.85** | the monitor taps' own nodes carry the wire load, and their step grows about 36 % |
| loop_lock, monitor_reading, model_agreement | ss 125 C, ff -40 C | | | no figure | the whole deck's open run failed at its operating point ("Transient op failed, timestep too small"); at tt 25 C the loop ran and locked |

The margins that moved most are the divider's (headroom 2.44 to 2.68 at 1x, 1.88 to 2.16 at 2x,
limit 1.1) and the monitor step. The ring hardly moves: band 15 at VH at ss 125 C goes from 6.29 to
6.24 GHz, so an extracted ring keeps 4.5 GHz down to 0.715 of its schematic frequency at 1x and
0.721 at 2x, inside the 0.45 to 0.8 that extraction gives a ring. Jitter, phase spacing and
bandwidth move by under 0.1 ps, 0.01 ps and 0.3 MHz. The two failing items are listed in
`signoff/pending` (wires2x_monitor_step and wires2x_loop).

## Logic flow

`make flow` runs `bench/flow.py`, which takes `gurnard_ctrl` (every file under `rtl/` except the
co-simulation wrapper) through the stock flow of OpenROAD-flow-scripts on the asap7 platform with
`flow/config.mk` and `flow/gurnard_ctrl.sdc`. The flow reads the SystemVerilog through its slang
front end, maps to the kit's low-threshold cells as the analog top does, synthesises on the slow
library and repairs at the slow and fast corners (SS 0.63 V 100 C, FF 0.77 V 25 C). It runs on two
threads and keeps all of its output under the run folder (`build/runs/flow/bench/orfs`, or
`$SIGNOFF_DIR/orfs` under signoff).

The bench then opens the routed database with the flow's extracted parasitics in four openroad
sessions, one corner loaded in each, with a 5 % derate early and late on cells and nets. Each
corner is timed once with div4 at 40 % high and once at 60 % high, since the divider's duty is not
measured and the counter must see both short pulses. Recovery and removal of the flops' clears are
timed too. Any flow step that fails and any report that is missing or cannot be read makes the bench
exit with 1.

| figure | meaning |
|---|---|
| setup_slack_ns | worst setup, recovery and minimum pulse width slack over both corners and both duty cycles (row flow_setup) |
| hold_slack_ns | worst hold and removal slack over both corners (row flow_hold) |
| violations | sum of the parts below (row flow_violations) |
| drc_violations | the detailed router's count, which its report and its log must agree on |
| antenna_violations | nets and pins from check_antennas |
| slew_violations, cap_violations, fanout_violations | pins over Liberty's or the SDC's limit, added over both corners |
| setup_slack_slow_ns, hold_slack_fast_ns, ... | each corner on its own, and pulse_width_slack_CORNER_ns |
| cells, cell_area_um2, core_area_um2, utilisation_pct, flow_seconds | size of the routed block and the flow's wall time |

The SDC is in ps and fF. clk_ref runs at the fastest reference (281.25 MHz, 3555 ps). div4 runs at
420 ps, a quarter of the ring's fastest frequency at ff -40 C (9.38 GHz in the div bench of CI
c03e6aa), which answers review finding A1. clk_ref and div4 are asynchronous clock groups, since
the Gray count reaches clk_ref through sync2. wc_hi, wc_lo, mon_q, mon_lead and rst_n are false
paths into their synchronisers. The bus has 40 % of the period outside the block on each side, with
an input hold delay of 50 ps, and the outputs to the analog top have 1000 ps and 5 fF, for the kit
buffer that takes each of them in. The fanout limit is 16, and the clock tree's sink clusters are
kept to 16 to meet it (doc/notes/flow-clock-fanout.md).

Results of `make flow` at fbb53e7 (build/runs/flow/bench, routed layout with extracted parasitics,
5 min 53 s of wall time in all, of which the flow took 338 s, on this machine while other runs
shared it):

| figure | slow | fast | limit |
|---|---|---|---|
| setup slack (ns) | 0.0308 | 0.2079 | at least 0 |
| hold slack (ns) | 0.0207 | 0.0099 | at least 0 |
| minimum pulse width slack (ns) | 0.1281 | 0.1479 | counted in setup |
| slew, capacitance and fanout violations | 0, 0, 0 | 0, 0, 0 | |
| routing DRC and antenna violations | 0 and 0 | | |

So setup_slack_ns is 0.0308, hold_slack_ns is 0.0099 and violations is 0. The worst setup path is
the div4 counter's 8-bit increment at the slow corner, and the worst hold figure is the removal
check of the released reset at a clk_ref flop of the counter at the fast corner. The routed block has 2901 cells (378.5 um2 of cells, 43.4 % of a 872.5 um2 core).
The clean-clone CI run of 7c30cf9 gave the same figures and cell count, with the flow taking
1175 s while the corners' benches shared the machine, and the planted fault flow_async_clocks
(the SDC without the asynchronous clock groups) was caught by flow_setup.
`flow/plot_layout.py` draws `doc/plots/flow_layout.png` from the final GDS (routing layers M2 to
M7), and `make flow` runs it after the bench.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
project's benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason, and the design is not signed off.
Rows of `signoff/pending` under the project's own keys (no colon) are open items that no signoff
row covers, such as the duty monitor's mismatch or the passive crossings. signoff does not judge
them, so SIGNOFF PASS can stand beside them, and CI prints the whole list before the check.
`signoff/gurnard.limits.toml` is an equal copy of the locked limits, and `signoff/gurnard.toml`
includes it, names the leaf blocks and holds the benches, the project's own rows (slew, park, pump
reference, lane duty cycle and the duty monitor) and four planted faults. The locked rows start the loop, drift, budget
and oscillator benches first, and judge bandwidth and margin at both temperature ends of every
corner. The loop bench holds the longest path, so every other bench runs under `nice -n 10` and
takes the cores that the loop's runs leave. Their time-outs allow for that wait.

Each fault is a patch under `tests/faults/` that signoff applies to a copy: the filter resistor
entered ten times too large (aimed at the model bench's greatest bandwidth), the monitor tap's first
inverter drawn at 40 nm (caught by the monitor step at ss 125 C) and FREQ's high byte read without
its latch (caught by the logic bench). All three are caught in CI c03e6aa. The fourth, in the
layout's constraints, leaves the asynchronous clock groups of clk_ref and div4 out of the SDC. The
flow then times the crossings as paths between a 3555 ps and a 420 ps clock, and in a run of the
flow bench on a patched copy (build/runs/flow/fault, not yet in CI) setup_slack_ns fell to -0.1889
and hold_slack_ns to -0.0470, so row flow_setup fails.
The measurement code of the oscillator, monitor and loop benches has known-answer tests on
synthetic waves and records, with the worst case taken in both orders and garbled files that must
fail (finding W6), and the monitor bench reads its record by column name.
Kit cells (the logic's input buffers and the lane inputs) come from the kit's schematic netlist
`asap7sc7p5t_28_L.cdl` rather than the extracted `.sp`, since this is a pre-layout design and the
extracted cells carry eight times the nodes.

## Run time

ngspice runs one thread a run. We measured its cost per accepted time point before sizing the loop
runs (schematic, tt, first loop):

| deck | step | seconds a time point | time points a reference cycle | run |
|---|---|---|---|---|
| ring, eight output buffers and their lane loads | 1 ps | 0.0027 | | oscillator bench, build/runs/osc/tt25 |
| whole loop on transistors, logic through d_cosim | 2.5 ps | 0.0187 | 1610 | step_tt25, build/runs/tt25c |
| settling deck (oscillator and divider behavioural) | 2.5 ps | 0.0070 | 1640 | settle_tt25, build/runs/tt25c |

So a reference cycle costs 30 to 40 s on the whole transistor deck and 12 to 16 s on the settling
deck, and a settling run of 170 cycles on transistors alone would take about 85 minutes a corner.
The bench runs the settling deck for the settling run and 46 cycles of the whole deck beside it. A
5 ps step, which would halve both, is out of reach (doc/notes/loop-step.md).

Every bench ends its output with a line such as `# bench time: wall 72.0 s, cpu 123.8 s`. The CPU
time is the bench's own and that of every child process it waited for, so its ngspice runs and the
block fits' workers are in it (doc/notes/bench-time.md). Wall time of a bench at `nice -n 10` is
partly waiting for cores, so CPU is the figure to size a machine by.

### CI time

CI is sized for a machine with two cores, where it must end within 120 minutes: the goal is at most
3 CPU-hours and under 110 minutes on two cores. It is not met yet (`ci_time` in `signoff/pending`).

The clean-clone `.ci/run` of 4f60ec1 ran pinned to six cores (`taskset -c 2-7`) while a second clean
clone of the same commit ran pinned to the other two (below). It took 3883 s (64.7 minutes) by its
own clock and 6.01 CPU-hours (21,406 s user and 213 s system, `/usr/bin/time -v`). 769 tests
passed, signoff's specification check took 3320 s (45 of 45 items) and the four planted faults
451 s of wall time and 1716 s of CPU (4 of 4 caught), and it ended SIGNOFF PASS. Against the
clean-clone run of af45bcf (8 cores, alone, 6.61 CPU-hours) the benches cut in doc/notes/ci-time.md
took 2,882 s of CPU less (10,749 against 7,867 s), but the loop, duty, handover, bias, flow and logic
benches, whose work did not change or barely changed, took 873 s more, the duty bench 37 % more. We have not separated how
much of that comes from the second run on the same machine.

| bench | runs in CI 4f60ec1, wall / CPU (s) | CPU, all runs (s) | CPU in CI af45bcf (s) |
|---|---|---|---|
| loop | ff 1731 / 2803, ss 1776 / 2826, tt 1779 / 2862 | 8492 | 8264 |
| duty | ff -40 292 / 271, ff 125 265 / 245, ss -40 294 / 276, ss 125 254 / 250, tt -40 277 / 272, tt 125 244 / 243 | 1558 | 1135 |
| wcomp_mc | ff 247 / 457, ss 245 / 445, tt 255 / 463 | 1365 | 1750 |
| budget | ff 444 / 439, ss 432 / 428, tt 433 / 454 | 1321 | 2104 |
| pfdcp | ff 353 / 418, ss 306 / 360, tt 289 / 318 | 1095 | 1457 |
| handover | ff -40 169 / 168, ff 125 119 / 118, ss -40 158 / 156, ss 125 111 / 111, tt -40 186 / 184, tt 125 126 / 126 | 862 | 704 |
| osc | ff -40 176 / 169, ff 125 142 / 139, ss -40 145 / 143, ss 125 140 / 134, tt -40 120 / 142, tt 125 119 / 124 | 851 | 1202 |
| drift | ff 386 / 322, ss 1321 / 227, tt 1318 / 259 | 807 | 908 |
| flow | tt 1805 / 737 | 737 | 698 |
| phases | ff 247 / 258, ss 211 / 207, tt 222 / 232 | 697 | 996 |
| model | ff -40 126 / 125, ff 125 105 / 105, ss -40 99 / 106, ss 125 103 / 109, tt -40 135 / 125, tt 125 117 / 114 | 684 | 1038 |
| start | ff 174 / 164, ss 187 / 186, tt 169 / 174 | 523 | 616 |
| monitor | ff 39 / 39, ff -40 36 / 36, ff 125 44 / 37, ss 39 / 38, ss -40 54 / 43, ss 125 70 / 37, tt 38 / 37, tt -40 60 / 46, tt 125 38 / 37 | 350 | 392 |
| div | ff -40 41 / 31, ff 125 38 / 30, ss -40 32 / 28, ss 125 41 / 27, tt -40 50 / 29, tt 125 49 / 30 | 174 | 286 |
| bias | ff -40 31 / 31, ff 125 33 / 33, ss -40 25 / 25, ss 125 23 / 23, tt -40 30 / 29, tt 125 25 / 24 | 166 | 150 |
| logic | tt 78 / 74 | 74 | 65 |
| all benches | | 19755 (5.49 h) | 21767 (6.05 h) |

Parts of the loop bench in the same run (wall time of each run; the step and settling runs go side by
side):

| part | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| block fit | 117 s | 98 s | 117 s |
| open run of the whole deck, 1.25 ps | 141 s | 127 s | 147 s |
| step run, 46 cycles of the whole deck at 1.25 ps (time points) | 1659 s (147793) | 1676 s (147790) | 1611 s (147784) |
| settling deck's closed run, 2.5 ps (time points) | 1162 s (261129) | 1172 s (261170) | 1121 s (262896) |

No run stopped with "Timestep too small", so none ran again at its retry step. The loop bench is
unchanged and takes 2.4 of the 6.0 CPU-hours. Its step run at 2 ps missed the model agreement at ff
(32.53 %), so the floor of CI stays above 3 CPU-hours as long as the whole deck needs 1.25 ps
(doc/notes/ci-time.md, pending `loop_step`).

### Two cores

A second clean clone of 4f60ec1 ran `.ci/run` pinned to cores 0 and 1 (`taskset -c 0,1`,
`/usr/bin/time -v`), beside the six-core run for its first 65 minutes. It took 3 hours 6 minutes (11,155 s by its own clock, `/usr/bin/time` 3:05:57) and 6.14
CPU-hours (21,907 s user and 198 s system), and ended SIGNOFF PASS: the specification check took
9997 s (45 of 45 items) and the faults 1046 s (4 of 4 caught). By 110 minutes it had finished 16 of its 68 bench
runs. The three loop corners took 3301, 3401 and 1746 s of wall time and 3272, 3351 and 2834 s of
CPU, 9457 s in all, more than on six cores (8492 s), since at the start the tt and ss corners ran
four ngspice processes on two cores. The benches took 19,957 s of CPU in this run, about the same as
on six cores (19,755 s), and the last loop corner ended 86 minutes in.

So a two-core machine needs about three hours, against the 110 minutes we aim at and the 120
after which CI stops a run.

The run time of earlier CI runs is in doc/notes/ci-time.md: 98 minutes for bb7e628 on 8 cores, 43
minutes for 79272ec after the first cuts, and 55.5 minutes and 6.61 CPU-hours for af45bcf.
