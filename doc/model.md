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
| divider | `adc_bridge` on the oscillator output, two `d_fdiv` by 4 (div4, then div) | |
| detector | two `d_dff` with a `d_and` reset after `reset_delay`, held in reset while `cp_en` is low | `reset_delay` |
| pump | B-source of `icp_up` and `icp_dn` into vctl, fading to zero within `pump_headroom` of either rail, off while `search` | `icp_up`, `icp_dn`, `pump_headroom` |
| park | behavioural switch of `park_ron` from vctl to vpark while `search` | `vpark`, `park_ron` |
| filter | R in series with C1, C2 across, scaled by rfac and cfac | `r`, `c1`, `c2` |
| window comparator | `adc_bridge` on vctl - VH and VL - vctl with a dead band of `wc_hysteresis` | `vl`, `vh`, `wc_hysteresis` |
| monitor | eight `d_buffer` taps of `mon_step` started on up OR dn, eight `d_dff` samplers clocked on up AND dn, lead sampled as up on the rise of dn | `mon_step`, `mon_offset` |

The oscillator runs at

    f = (f0 ratio^band + kvco kratio^band (v - vl)) (1 + tc (T - tnom))

where v is vctl clipped smoothly to `vfine_low`..`vfine_high` and T is the voltage on the `temp`
pin in degrees, so a temperature ramp is a PWL source. Its phase in cycles is the `cycles` pin,
and the output is `vdd/2 (1 + tanh(4 sin(2 pi cycles)))`. The start phase is added outside `idt`,
because OpenVAF applies an `idt` initial value at the operating point only.

A positive `mon_offset` delays dn before the monitor, so it reads as if up led by that much more.
The thermometer code is the number of whole steps in the skew, and `lead` is high when up came first.

## Parameters

Until the block benches deliver measurements, `fit.defaults()` gives the architecture's design
point at each corner's supply, with Icp divided by rfac (it is set by the same resistor type as the
filter). The fits are `fit_oscillator` (rows of band, vctl and frequency, for instance from the
oscillator bench's `tuning.csv` through `read_tuning`), `fit_temperature`, `fit_pump`,
`fit_detector`, `fit_comparator` and `fit_monitor`, and `parameters(corner, measured)` applies
every fit it has data for. A JSON file of fitted values can be handed to `run.py --params`.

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
`d_fdiv` stages delay its edge by 3 ps against 1 ps on the reference, and `adc_bridge` adds up to
one time step (1/50 of the fastest period, about 3 ps) on top, so at 50 points a period the settled
value lies between about -2 and -5 ps. Compare step responses after removing each run's settled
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
band that search picks for each reference.

## Results

All figures below come from the model with the default (architecture) parameters at tt, not from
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
