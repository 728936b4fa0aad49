# Loop gain at the window's ends

The model bench used to give bandwidth and margin only at the lock point that search leaves for
each reference. Drift tracking can hold a band anywhere between VL and VH, and at -40 C the ring's
gain at VH is 1.4 to 1.6 times its gain at VL, so the bench now also takes each band in use with its
lock point at VL and at VH. Kvco and the pump current are read at each of these points,
and the row figures are the worst of all nine (doc/model.md, section Benches). This closes the test
that review finding W1 asked for. The drift model now takes the oscillator ladder and the pump
current measured at both ends of the ramp instead of one temperature coefficient.

Kvco at a lock point is the slope of the parabola through the three nearest measured points. The
bands in use run on ten control points, with one a tenth of the window either side of VL and VH, so
the gain at the ends is a tangent. The old bench took the slope of the measured segment that held
the lock point, which reads off wherever the gain bends. For example, at tt -40 C the 250 MHz lock
point (band 7, 0.3235 V) sits on the point a quarter up the window, and the secant of the segment
below it is 4.03 GHz/V against a tangent of 4.37 GHz/V from the same run. So the bandwidth at the
search lock points alone went from 6.97 MHz (CI c03e6aa) to 7.60 MHz there.

## Results

Model bench, schematic blocks, runs under `build/runs/gain/model_<corner><temp>`. The limits are
4 to 12 MHz and at least 55 degrees. Each worst figure names the lock point that set it.

| corner | least bandwidth (MHz) | greatest bandwidth (MHz) | least margin (deg) | Kvco over the nine points (GHz/V) | Icp (uA) |
|---|---|---|---|---|---|
| tt -40 C | 5.95 (band 3 at VL) | 9.33 (band 3 at VH) | 61.24 (band 3 at VH) | 3.44 to 5.02 | 14.3 to 14.8 |
| tt 125 C | 6.74 (band 8 at VL) | 8.08 (band 3 at VH) | 61.83 (band 3 at VH) | 3.93 to 4.33 | 14.5 to 15.1 |
| ss -40 C | 5.27 (band 3 at VL) | 8.92 (band 3 at VH) | 60.38 (band 3 at VH) | 3.04 to 4.76 | 12.1 to 12.5 |
| ss 125 C | 6.11 (band 9 at VL) | 7.56 (band 3 at VH) | 61.82 (band 3 at VH) | 3.53 to 3.99 | 12.3 to 12.8 |
| ff -40 C | 6.70 (band 3 at VL) | 9.87 (band 3 at VH) | 58.02 (band 3 at VL) | 3.73 to 5.36 | 17.8 to 18.5 |
| ff 125 C | 7.54 (band 7 at VL) | 8.88 (band 2 at VH) | 58.91 (band 2 at VL) | 4.16 to 4.69 | 18.1 to 18.9 |

Every row is met with the window's ends included. The widest spread is at -40 C, where the ring's
gain at VH is 1.4 to 1.6 times its gain at VL, while the pump moves by 3 to 4 % over the window.
Each run took 79 to 103 s of wall time and 137 to 175 s of CPU (two fit workers).

The drift bench with the ladder and pump from both ends (model, runs `build/runs/gain/drift_<corner>`):

| corner | band changes | largest phase error (ps) | lock drops | Kvco of the cold band, -40 / 125 C (GHz/V) | Icp at the lock point, -40 / 125 C (uA) | wall, CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1 (7 to 6) | 44.51 | 0 | 4.074 / 3.998 | 14.43 / 14.62 | 147, 216 |
| ss | 1 (7 to 8) | 41.25 | 0 | 3.675 / 3.615 | 12.47 / 12.80 | 139, 182 |
| ff | 1 (6 to 5) | 48.98 | 0 | 4.358 / 4.316 | 17.92 / 18.22 | 152, 222 |

## Crossings

We ran the model bench once at the passive crossings and at fast and hot with the low supply, and
the pump bench (`bench/blocks/cp.py`, 33 to 34 s each) at the passive crossings beside its own
corners.

| point | model bench | pump at the window's centre, up / dn (uA) | pump mismatch at VL - 0.4 W / VH + 0.2 W (%) |
|---|---|---|---|
| ss 125 C, rfac = cfac = 0.8 | no figure: 187.5 MHz needs band 0 at 0.069 V, below the fine path; 250 and 281.25 MHz give 9.46 to 11.18 MHz and at least 61.32 deg | 20.81 / 20.98 | -0.50 / -13.95 |
| ss 125 C, own corner | | 12.68 / 12.68 | +0.69 / -1.83 |
| ff -40 C, rfac = cfac = 1.2 | 4.05 to 5.90 MHz, 63.01 deg (least at band 9 at VL) | 11.52 / 11.52 | +0.14 / -0.06 |
| ff -40 C, own corner | | 18.25 / 18.25 | +0.11 / -0.13 |
| ff 125 C, 0.665 V | 7.83 to 9.25 MHz, 59.24 deg | | |

Runs: `build/runs/gain/model_ss125_p08`, `model_ff-40_p12`, `model_ff125_v0665`, `pump_ss125_p08`,
`pump_ff-40_p12`, `pump_ss125` and `pump_ff-40` (schematic). At ss 125 C with short passives the
bands crowd above 3.7 GHz (the known crossing miss of the oscillator), so the 187.5 MHz lock point
lies far outside the band's measured points. The bench first read a negative slope there and failed
with that. It now names the voltage the reference would need and fails without a row figure,
after printing the other references. The pump there carries 1/rfac, so it runs at 20.8 uA
against 12.7 uA at its own corner, and its up source runs out of room at the top of the fine range
(-13.95 % mismatch at VH + 0.2 W), outside the window. With long passives at ff -40 C the least bandwidth falls to 4.05 MHz, 1 % above the
limit, because Kvco at VL is 2.55 GHz/V there and Icp R is about 5 % below its own corner's.

## Not run

The loop bench was not run after its model took the netlist's filter (finding W5), since one run
takes about 20 minutes and two cores a corner. Its block fit alone ran at tt 25 C
(`build/runs/gain/loopfit_tt25`, one job at a time, 111 s wall and CPU) and gave R 8.000 kOhm,
C1 18.000 pF and C2 0.800 pF from the netlist. No design change was made, since every row was met,
so the oscillator, bias, jitter and phase benches were not run again. After the oscillator model
and the deck's pump changed, the start bench ran at tt (`build/runs/gain/start_tt`, 3.68 us to
lock, no band move, 81 s wall and 134 s CPU) and the logic bench ran once (`build/runs/gain/logic`,
no failure and no unknown output, 58 s wall and 54 s CPU), both as in CI 7c30cf9.
