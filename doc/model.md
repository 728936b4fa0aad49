# Behavioural loop model

The model is the whole PLL in one ngspice deck, with the oscillator in Verilog-A, the divider,
detector and monitor in XSPICE digital models, the pump, park switch and slew filter as behavioural
sources, and the real control logic (`gurnard_ctrl` through the `gurnard_cosim` wrapper) running
inside d_cosim. The loop filter is the same ideal R, C1 and C2 as the transistor design. We use it
for cold start, calibration and long runs, and to fit against the transistor loop's phase-step
response. `model/model_deck.py` writes the deck from a parameter dict, `model/fit.py` makes that
dict, and `model/run.py` runs it.

## Blocks

| block | model | parameters |
|---|---|---|
| ring oscillator | `gurnard_vco` in `model/vco.va`, compiled to `build/osdi/vco.osdi` | `f0`, `ratio`, `kvco`, `kratio`, `tc`, `tnom`, `vfine_low`, `vfine_high` |
| slew filter | band code as a voltage (1 V a band) through `slew_r` and `slew_c`, bypassed by a 100 Ohm switch while `search` | `slew_r`, `slew_c` |
| divider | `adc_bridge` on the oscillator output, two `d_fdiv` by 4 (div4, then div), or one behind the event oscillator | |
| detector | two `d_dff` with a `d_and` reset after `reset_delay`, held in reset while `cp_en` is low | `reset_delay` |
| pump | B-source of `icp_up` and `icp_dn` into vctl, fading to zero within `pump_headroom` of either rail, off while `search`; or, where `pump_tables` is given, the up and dn currents measured against vctl at two temperatures and interpolated in temperature | `icp_up`, `icp_dn`, `pump_headroom`, `pump_tables` |
| park | measured current of the park switch and vpark against vctl while `search`, or an ideal vpark behind `park_ron` where no table is given | `park_table`, `vpark`, `park_ron` |
| filter | R in series with C1, C2 across, scaled by rfac and cfac | `r`, `c1`, `c2` |
| window comparator | `adc_bridge` on vctl - VH and VL - vctl with a dead band of `wc_hysteresis` | `vl`, `vh`, `wc_hysteresis` |
| monitor | eight `d_buffer` taps of `mon_step` started on up OR dn, eight `d_dff` samplers clocked on up AND dn, lead sampled as up on the rise of dn | `mon_step`, `mon_offset` |

## Oscillator

The oscillator runs at

    f = (f0 ratio^band + kvco kratio^band (v - vl)) (1 + tc (T - tnom))

where v is vctl clipped smoothly to `vfine_low`..`vfine_high` and T is the voltage on the `temp`
pin in degrees, so a temperature ramp is a PWL source. Where `f0_hot` is set, the oscillator has a
second ladder (`f0_hot`, `ratio_hot`, `kvco_hot`, `kratio_hot`) measured at `thot`, and the first
bracket becomes the two ladders' frequencies interpolated linearly between `tnom` and `thot`. The
drift bench uses this with `tc` at zero, so the band steps and the gain at each temperature come
from the oscillator bench's decks at -40 and 125 C rather than from one coefficient. Its phase in cycles is the `cycles` pin,
and the output is `vdd/2 (1 + tanh(4 sin(2 pi cycles / divide)))`. The start phase is added
outside `idt`, because OpenVAF applies an `idt` initial value at the operating point only. A
start phase of -0.25 puts the first rising edge of the output, and so the first edges of div4 and
div, a quarter period after time zero.

The deck has two forms of it, chosen by `"oscillator"` in the parameters:

| oscillator | output | edges | step limit | used by |
|---|---|---|---|---|
| `ring` (default) | the ring's own rate, `adc_bridge` and two `d_fdiv` by 4 | up to one time step late | 50 points a period of the fastest band, or `steps_per_period` points a period of the band in use with `bound_step` | preset step runs, the divider fault of the logic bench |
| `event` | a quarter of the ring's rate (`divide=4`), one `adc_bridge` giving div4 directly, one `d_fdiv` by 4 | on the phase crossing, within 0.05 ps in lock | a reference period over 8 | start, drift and logic benches |

With the ring oscillator the bridge samples the sine at the simulator's time points, so each edge
lands anywhere within a step after the crossing. At 10 points a period that is 25 ps at 4 GHz, and
the detector sees it although the phase node does not, and a long run needs 10 points or more a
ring period.

The event oscillator puts a time point on each of its edges instead. After every step it works out
how long the phase, at the present frequency, takes to reach the next edge of its quarter-rate
output, and bounds the next step to that time plus 0.05 ps (`land` in `model/vco.va`). The step
then ends just past the edge and the bridge switches on it, and no other point is needed in
between. The frequency between points comes from vctl, which the filter keeps smooth, and from the
pump pulses, which start and end on breakpoints of their own bridge, so the edge sits exactly
where the phase node says. Its bridge carries 2 ps, the delay of the divide-by-4 stage it
replaces plus its own, so div4 and div come as late after the phase as before. For example, with
band 9 at 4 GHz and a start phase of -0.4, div rises at 100.0 ps + 3.05 ps and every 4 ns after.

The event decks also take the reference from a `d_osc` at fref instead of a pulse source. Every
pulse edge is a breakpoint, after which ngspice restarts the step at a tenth of the edge time and
doubles it back over a dozen points, and the pulse's bridge switched up to 0.4 ps after the edge.
The clock edges are exact and cost no time points. The clock is gated off until a quarter period
before `tref0`, and a `tref0` in the first eighth of a period is refused, since `d_osc` takes an
edge there as its start value.

The step limit of the event decks is a reference period over 8. In lock that is one point per
edge of the quarter-rate output (N = 16), the filter's fast pole (about 6 ns at tt) and the slew
bypass (5 ns) get about ten points, and the truncation error control shortens the step wherever
vctl bends. A cold start at 250 MHz gave the same lock time and the same settled error at a
reference period over 32 and over 8.

A positive `mon_offset` delays dn before the monitor, so it reads as if up led by that much more.
The thermometer code is the number of whole steps in the skew, and `lead` is high when up came first.

## Parameters

Until the block benches deliver measurements, `fit.defaults()` gives the architecture's design
point at each corner's supply, with Icp divided by rfac (it is set by the same resistor type as the
filter). The corner's supply, temperature, rfac and cfac come from `spice.corner_values()`, which
reads them from the limits' corner entry, or from signoff's `SIGNOFF_VDD`, `SIGNOFF_TEMP`,
`SIGNOFF_RFAC` and `SIGNOFF_CFAC` where signoff runs that corner. These are the values in the
header that every block deck includes, so a `--at rfac=0.8` run moves the model's passives with
the decks'. The fits are `fit_oscillator` (rows of band, vctl and frequency, for instance from the
oscillator bench's `tuning.csv` through `read_tuning`), `fit_temperature`, `fit_pump`,
`fit_detector`, `fit_comparator` and `fit_monitor`, and `parameters(corner, measured)` applies
every fit it has data for. A JSON file of fitted values can be handed to `run.py --params`.

`model/corner_fit.py` runs the block decks at the corner for the model, start and drift benches,
never more than two ngspice runs at a time (`FIT_WORKERS` sets fewer). It measures only what those
benches need:

| quantity | deck | model parameters |
|---|---|---|
| band frequency against vctl | oscillator bench deck at five points of the window, only for bands near each target | `f0`, `ratio`, `kvco`, `kratio` (through the band in use and the one above) |
| temperature coefficient | the same bands at -40 and 125 C (drift only) | `tc`, `tnom` |
| pump currents and park path | one DC sweep of vctl with three pumps on the bias block's own references and vpark | `icp_up`, `icp_dn` at the lock point, `park_table`, `vpark`, `park_ron` |
| loop filter | AC admittance of `loop_filter` | `r`, `c1`, `c2` |
| reset delay | detector bench deck with ref 20 ps ahead, cut to two reference cycles, width of the lagging pulse | `reset_delay` |
| window | comparator bench deck on a quicker ramp away from the taps | `vl`, `vh`, `wc_hysteresis` |
| monitor | monitor bench's short sweep (`--fit`, every third skew, note "Short monitor sweep for the block fits") | `mon_step`, `mon_offset` |

The band search in the fit mimics the logic's. It measures two start bands first, guesses each
target's band on a geometric ladder between the closest measured bands, and measures pairs until
band b is at or below the target at vpark and band b + 1 is above it. The answer does not depend on
the start bands, only the number of runs does. By default the start bands are 0 and 15, which serve
only the first guess, so they run on the control points up to vpark alone (3.7 ns of transient
instead of 7 ns), which give the same reading at vpark, and every later band runs on all points.
A caller can ask for every band on its own points instead:

| bench | start bands | points of every search run | why |
|---|---|---|---|
| model | 3 and 8 | up to vpark | the bands in use run again on the edge points |
| start | 3 and 8 | all six | the model's ladder takes both bands of each pair in full |
| drift | 7 and 8 | all six | both bands of the pair and the bands around it are fitted in full |
| budget | 0 and 15 | default | one band in use, run again in full if it was a start band |
| phases | 7 and 8 | default | as the budget bench |

Bands 3 and 8 and bands 7 and 8 are the bands that the three references and 4 GHz at -40 C used at
every corner so far, so the first guess mostly brackets every target.

The comparator deck for the window is the mismatch bench's, with nominal devices and the whole bias
block as in the comparator block bench, but its legs more than 25 mV from a tap run at 5 mV/ns
instead of 1 mV/ns and turn 35 mV past the tap instead of 60. The 0.2 mV/ns legs that carry the
trips are kept, and the run is about a quarter shorter. The bias block's taps still lag the quicker
legs a little, so the trips moved by up to 0.15 mV at tt 25 C and ss 125 C and by 0.31 mV at ff
-40 C (both lo trips alike), while the hysteresis (12 to 15 mV) moved by under 0.06 mV. The detector deck stops after two reference cycles instead
of four, since from the second cycle on the pulse widths of the four-cycle CI runs agree within
0.01 ps.

The filter is fitted from its admittance because Z = (1 + a s) / (b s + c s^2), with a = R C1,
b = C1 + C2 and c = R C1 C2, is linear in a, b and c. The fit gives R, C1 and C2 to 1e-4 over
1 kHz to 100 GHz and follows any change to the filter or to rfac and cfac.

## Park path

The park switch in the pump and the vpark output of the bias block are measured together as one
current against vctl, with `search` high and vctl swept from 0 to VDD in 5 mV steps. The model
takes that curve (every 25 mV) as a `pwl` current source on vctl while `search` is high, so its
cold start sees the real source impedance and starts from a discharged filter (vctl = 0 V). The
open-circuit voltage and the slope at it are printed as `park_v` and `park_kohm`. The model bench
measured 248.6 kOhm while vpark was a tap of the window ladder, and 0.1 to 2.5 kOhm once the bias
block drove it (doc/notes/model-park-path.md).

## Logic connection

d_cosim takes its vectors most significant bit first, so the deck lists `din[21]` first and
`dout[16]` first. The control inputs are tied off as follows: enable, auto_restart and track_en
high, manual_band_en low. rst_n is released four reference cycles after the first reference edge.
Every XSPICE delay, including d_cosim's own (`delay`, which defaults to 1 ns), is set to 1 ps.

## Phase error

The phase error is read from the `cycles` pin, not from edges, so it carries none of the time-step
jitter of the bridges. At each reference edge it is the time by which the divided edge lags the
reference (an ideal divided edge falls where the phase is a multiple of N), so it is positive when
up pulses lead and `lead` is high. It is expressed in reference cycles times the reference period.

Note that the model settles with about -2 ps of static error. The divider's bridge and two
`d_fdiv` stages delay its edge by 3 ps against 1 ps on the reference. With the ring oscillator
`adc_bridge` adds up to one time step (1/50 of the fastest period, about 3 ps) on top, so at 50
points a period the settled value lies between about -2 and -5 ps. The event oscillator lands a
step on every edge and settles at -2.05 ps. Compare step responses after removing each run's settled
value, or run at 200 points a period (`"steps_per_period": 200`) where it is -2.2 ps.

## Runs

`python3 model/run.py` runs the cold start at tt for 6 us and writes `doc/plots/lock_model_tt.png`
and `build/model/tt-cold/phase_error.txt`.

`python3 model/run.py --preset-band 9 --vctl 0.3268 --offset-ps 100 --cycles 200` starts at band 9
with vctl on C1 and C2 and the pump disabled. The oscillator phase is set so that a divided edge
falls exactly 100 ps before a reference edge, and the detector is enabled half a divided period
before that pair. The phase error at each reference edge goes to `build/model/tt-preset/step_error.txt`
(or `--out`). This mode runs on fixed codes without the logic, and the run fails when the first
sample is off the requested step by more than 0.05 ps.

`python3 model/loop.py [corner]` prints the loop's crossover, margin and -3 dB bandwidth at the
band that search picks for each reference, from the architecture's parameters.

The benches run at a corner as signoff runs them, for instance
`SIGNOFF_CORNER=ss SIGNOFF_TEMP=125 SIGNOFF_DIR=build/runs/model/start-ss125 python3 bench/start.py`.
Without `SIGNOFF_DIR` they write under `build/runs/<bench>/`.

## Benches

Three command benches fit the model at the corner they are run at and print the specification's
rows. Each one runs its own block decks through `model/corner_fit.py`, so none reads another's
results, and each prints the wall time of its fit and of every model run.

| bench | fit | model run | figures |
|---|---|---|---|
| `bench/model.py` | bands near 3.0, 4.0 and 4.5 GHz, pump and park sweep, filter | none, loop equations of `model/loop.py` | `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`, each reference's band, lock point, Kvco, Icp, crossover, bandwidth and margin, and Kvco, Icp, bandwidth and margin at VL and VH |
| `bench/start.py` | as above, plus detector, comparator and monitor | one cold start a reference, 25.5 us | `lock_time_us`, `moves_after_lock`, and each reference's lock time, moves and phase error |
| `bench/drift.py` | bands from the one search picks at -40 C to the one expected at 125 C, and the pump sweep, at both ends, plus the other blocks | one run of 207 us near 250 MHz | `band_changes`, `phase_err_ps`, `lock_drops`, `tc_ppm_per_k`, Kvco and Icp at both ends |

The model bench takes Kvco as the slope of the measured band at the point where it meets the
target (the lock point), not the slope over the whole window, and the pump current at that same
vctl. The detector's sampling shows as a delay of half a reference period. After lock, tracking
can leave a band locked anywhere in the window, and at -40 C the ring's gain at VH is 1.4 to 1.6
times its gain at VL. So each band in use is also taken with its lock point at VL and at VH,
with Kvco and the pump current read there, and `bw_min_mhz`, `bw_max_mhz` and `pm_min_deg` are the
worst of these nine lock points (three references, each at the point search leaves and at both
window ends). Each figure names the lock point that set it. The bands in use are measured on
ten control points (`EDGE_POINTS` in `model/corner_fit.py`), with points a tenth of the window
either side of VL and VH. Kvco at any lock point is the slope of the parabola through the three
measured points nearest to it, so at VL and VH it is a tangent and not the secant of the window's
outer quarter.

Each cold start begins in reset at band 15 with vctl at 0 V. Lock time is counted from time zero,
which includes the four reference cycles of reset. A band move is any change of the band code in
the 20 us after the lock flag first rises. The run is 25.5 us long, so a reference that locks after
5.5 us has no complete watch window and the bench prints no `moves_after_lock` (and exits with an
error), and the row fails.

The drift run locks at -40 C in manual mode on the band that search leaves for 250 MHz, hands the
band to the logic's tracking at 3 us, holds -40 C until 4 us, ramps to 125 C over 200 us and holds
for 1 us. The reference is chosen so that the lock point sits 0.3 of the ramp's expected vctl travel
inside the window edge that the drift drives vctl toward, since the ring drifts by less than a
band's span over the ramp (doc/notes/drift-band-change.md). The fit first measures the band that
search leaves at -40 C and the one above it at both
temperatures. Their mean relative slope tells which way the ramp will move the band and by how
many bands, and those bands (with one spare) are measured at both ends as well. The oscillator's
ladder is then fitted through every measured band at -40 C and again at 125 C, and the model
interpolates between the two ladders over the ramp (section Oscillator). The pump's up and dn
currents are swept against vctl at -40 and 125 C and interpolated the same way. Before this the
model scaled the cold ladder by one coefficient and kept the pump of the corner's own temperature,
while the measured Kvco falls as the ring warms. The lock point is placed from the model's own
drift of the band in use at the window's centre (`band_tc_ppm_per_k`), and `tc_ppm_per_k` is still
printed as the mean over the measured bands and points. The detector, comparator, monitor and park
path stay at their values at the corner's own temperature. `phase_err_ps` is the largest
magnitude at a reference edge after the first lock, `band_changes` counts the band moves during
the ramp, and `lock_drops` counts falls of the lock flag after the first lock. Only the phase,
band and lock are saved, on a grid of one point a reference cycle, which keeps the file near 7 MB.

The loop bench (`bench/loop.py`) fits its own model for the step comparison from its block benches,
and it takes the filter and the corner's values from the same place as the three benches above:
`corner_fit.loop_filter()` fits R, C1 and C2 from the netlist's `loop_filter` at the corner, and
`fit.parameters()` takes supply, rfac and cfac from `spice.corner_values()`. An edited filter in the
netlist or a passive crossing therefore moves the model and the transistors together
(`tests/test_loop_model.py`).

The start and drift benches run the event oscillator (section Oscillator). `run.py` still runs
the ring oscillator, with the whole run held to the step of band 15 at the top of the fine path.

## Results

The figures in this section are from the first model runs, before the oscillator rework, and are
kept as the record of those runs. The current figures at every corner are in the README's results
table (clean-clone CI run of bb7e628). The bench figures below come from the model fitted to
schematic blocks at each corner. Each run
folder holds `netlist.sp`, the leaf cells as they stood when the run began, because the blocks
were still being reworked. Wall times are for one ngspice run at a time on a shared machine.

| bench, corner (run folder under build/runs/model) | figure | value | limit |
|---|---|---|---|
| model, tt 25 C (model-tt25, 304 s) | bw_min_mhz, bw_max_mhz | 7.33, 9.28 | >= 4, <= 12 |
| | pm_min_deg | 56.35 | >= 55 |
| model, ss 125 C (model-ss125, 294 s) | bw_min_mhz, bw_max_mhz | 6.27, 8.35 | >= 4, <= 12 |
| | pm_min_deg | 54.98 (missed, at 187.5 MHz) | >= 55 |
| model, ff -40 C (model-ff-40, 279 s) | bw_min_mhz, bw_max_mhz | 6.67, 8.10 | >= 4, <= 12 |
| | pm_min_deg | 55.21 | >= 55 |
| start, tt 25 C (start-tt25, 1347 s with one worker) | lock_time_us | 3.54 (187.5 MHz) | <= 5 |
| | moves_after_lock | 0 | <= 0 |
| start, tt 25 C, deck step (start-tt25-fixedstep, 1351 s with two workers) | lock_time_us | 3.30 (187.5 MHz) | <= 5 |
| | moves_after_lock | 0 | <= 0 |
| start, ss 125 C (start-ss125, 1223 s with one worker) | lock_time_us | 4.03 (187.5 MHz) | <= 5 |
| | moves_after_lock | 0 | <= 0 |
| start, ff -40 C (start-ff-40, 1208 s with one worker) | lock_time_us | 3.50 (187.5 MHz) | <= 5 |
| | moves_after_lock | 0 | <= 0 |
| drift, tt (drift-tt25, 3049 s with one worker, ramp run 2534 s) | band_changes | 2 | >= 1 |
| | phase_err_ps | 30.4 | <= 100 |
| | lock_drops | 0 | <= 0 |

At ss 125 C the 187.5 MHz reference locks in band 2 with Kvco 3.56 GHz/V and Icp 15.9 uA, and the
filter's R at 9.6 kOhm. Its crossover of 4.79 MHz is above the margin's peak and the half-period
sampling delay of 2.67 ns takes 4.6 degrees, which leaves 54.98 degrees.

In the start run the lock times were 3.54, 2.14 and 1.92 us at 187.5, 250 and 281.25 MHz, in bands
3, 7 and 8. The 187.5 MHz search walks twelve bands at 40 reference cycles a band, so it takes
longest. The largest phase error after lock was 4.2 ps and the settled error -2.3 to -3.9 ps. The
earlier run on the tree of that time (start-tt25-fixedstep, bands 4, 8 and 9) locked at 3.30, 1.98
and 1.77 us.

In the drift run the oscillator's fitted coefficient was +1161 ppm/K (from +636 to +1812 over
bands 5 to 9 and the window's points), so the ring speeds up as it warms and the band steps down.
The loop locked in band 8 at 2.06 us at -40 C, moved to band 7 at 97.5 us and to band 6 at
193.1 us, and kept the lock flag high. The largest phase error, 30.4 ps, came 0.5 us after the
first move.

The figures further below come from the model with the default (architecture) parameters at tt, not from
fitted parameters, after the detector flops were given their own 1 ps rise and fall delays
(doc/notes/model-pump-mismatch.md). The runs used one ngspice thread.

| run | figure | value |
|---|---|---|
| cold start, 6 us (build/model/tt-cold) | band sequence | 15 14 13 12 11 10 9 |
| | handover (search falls) | 1.15 us |
| | lock flag | 1.82 us |
| | final vctl | 0.327 V |
| | final phase error | -3.7 ps |
| step of 100 ps, band 9, 200 cycles (build/model/tt-preset, 40 s) | peak overshoot | +14.9 ps at cycle 28 |
| | settled error | -3.7 ps |
| loop equations, 250 MHz | crossover | 4.47 MHz |
| | phase margin | 58.7 degrees |
| | -3 dB bandwidth | 7.34 MHz |

After its settled value is removed, the step response of the model lies within 6 ps of the
continuous loop equations (without the detector's sampling delay) over the first 80 cycles.

A trial ramp of -40 to 125 C in 40 us after a cold start at -40 C (five times faster than the
specification's ramp, with the default `tc` of -0.1 %/K, 441 s) locked in band 8, moved once to
band 9 at 37.3 us, kept the lock flag high throughout and stayed within 21 ps of phase error after
3 us. This was a trial of the model only and is not the drift bench.
