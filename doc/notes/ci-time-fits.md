# CI time of the model, start and drift benches

The model, start and drift benches measure the blocks at the corner through the block fit
(`model/corner_fit.py`) and then run the loop equations (model) or the behavioural model (start,
drift). In the clean-clone CI run of af45bcf they took 3505 s of CPU between them: model 1038 s
over six points, its `filter_resistor` fault 943 s more (the fault reruns `bandwidth_high` at the
same six points), start 616 s and drift 908 s. Most of it went into the oscillator's tuning decks,
and the rest into the comparator ramp, the monitor sweep, the detector deck, the cold starts and
the drift bench's ramp.

We cut three things. Every deck that feeds a figure is the same deck as before, except the
comparator's ramp, which moves the start and drift figures by a small amount.

## Band search on the points each bench uses

The search measures two start bands, guesses each target's band on a geometric ladder and measures
pairs until band b is at or below the target at vpark and band b + 1 is above it. Before, the start
bands were 0 and 15, run on the control points up to vpark, and every later band ran on all six
points. Two things were wasted:

- The model bench runs the bands in use again on its ten edge points, so its search runs on all
  six points were read only at vpark.
- The start and drift benches fit both bands of each pair on all six points, and bands 0 and 15
  were such a band at no corner, so their runs served only the first guess.

Now a caller can ask for every band of the search on its own points. The model bench runs every
search band only up to vpark (3.7 ns of transient instead of 7 ns). These points read vpark off the
same segment as the full set, and a deck that stops early gives the same frequencies on its
segments as one that runs on (band 7 at tt 25 C on two and on six points agreed to the last digit,
`build/runs/probe`), so the search leaves the same bands. The start and drift benches run every search band on all six points. The start bands are 3
and 8 for the three references (model, start) and 7 and 8 for 4 GHz at -40 C (drift), the bands
those targets used at every corner so far. The band that the search leaves does not depend on the
start bands, since bands rise with their code and only one b brackets a target. Only the number of
runs does. The budget and phases benches keep the default search and get the same bands as before.

Transient of the tuning decks per point (CI run of af45bcf against our runs):

| bench | point | before | after | change |
|---|---|---|---|---|
| model | tt -40 C | 10 runs, 76.6 ns | 8 runs, 52.7 ns | -31 % |
| model | tt 125 C | 12 runs, 90.6 ns | 9 runs, 56.4 ns | -38 % |
| model | ss -40 C | 11 runs, 83.6 ns | 8 runs, 52.7 ns | -37 % |
| model | ss 125 C | 12 runs, 90.6 ns | 9 runs, 56.4 ns | -38 % |
| model | ff -40 C | 11 runs, 83.6 ns | 8 runs, 52.7 ns | -37 % |
| model | ff 125 C | 10 runs, 76.6 ns | 8 runs, 52.7 ns | -31 % |
| start | tt | 8 runs, 49.4 ns | 6 runs, 42.0 ns | -15 % |
| start | ss | 9 runs, 56.4 ns | 6 runs, 42.0 ns | -26 % |
| start | ff | 8 runs, 49.4 ns | 5 runs, 35.0 ns | -29 % |
| drift | tt | 10 runs, 63.4 ns | 8 runs, 56.0 ns | -12 % |
| drift | ss | 8 runs, 49.4 ns | 6 runs, 42.0 ns | -15 % |
| drift | ff | 10 runs, 63.4 ns | 9 runs, 63.0 ns | -1 % |

At ff the drift bench uses bands 4 to 7, so start band 8 is run for nothing. Bands 6 and 7 would
move that waste to ss, where the bench uses bands 7 to 9.

## Comparator on a quicker ramp

The start and drift fits take the window (`vl`, `vh`, `wc_hysteresis`) from the comparator's trips.
Before, they ran the comparator block bench, which runs the mismatch bench's ramp deck with nominal
devices: 0.2 mV/ns within 25 mV of each tap, 1 mV/ns elsewhere and a turn 60 mV past each tap, 1390
ns at a 20 ps step. The fit now runs the same deck itself with the legs away from the taps at
5 mV/ns and the turn 35 mV past the tap (1058 ns). The slow legs that carry the trips are kept, and
every trip lies within 14 mV of its tap. The bias block's taps still lag the quicker legs a little,
so the trips moved (mV against the taps, before / after):

| corner | hi asserted | hi released | lo asserted | lo released | hysteresis |
|---|---|---|---|---|---|
| tt 25 C | 2.174 / 2.197 | -9.735 / -9.651 | -2.740 / -2.840 | 10.258 / 10.104 | 12.998 / 12.944 |
| ss 125 C | 1.085 / 1.090 | -12.626 / -12.589 | -1.426 / -1.454 | 13.487 / 13.424 | 14.913 / 14.879 |
| ff -40 C | 2.559 / 2.632 | -7.883 / -7.738 | -3.622 / -3.923 | 8.337 / 8.032 | 11.959 / 11.955 |

The largest move, 0.31 mV of both lo trips at ff, is a sixth of the trips' mismatch sigma (about
2 mV). The quick ramp took 27.9 s of CPU at tt and 27.8 s at ss when run alone
(`build/runs/probe/wcomp_*`), against 39 s of wall time for the block bench in the fit of
`base_start_tt`.

## Detector deck cut to two cycles

The reset delay is the width of the lagging pulse with ref 20 ps ahead, read in the last cycle of
the detector bench's deck (four cycles, 18 ns at 0.5 ps). In the CI run's waveforms the widths from
the second cycle on agreed within 0.01 ps at tt, ss and ff, so the fit's deck now stops after two
cycles (10 ns). The reset delays of our runs match the CI run's within 1e-5 ps (tt 35.2997 ps, ss
47.6802 ps, ff 26.8306 ps). The budget bench reads the same reset delay.

## Run time

Bench time lines (`# bench time`), CI run of af45bcf against our runs. Our runs shared the machine
with other work (load 5 to 8 on 8 cores), and on it the CPU time of the same work moves by up to a
quarter with the load. The start bench at tt shows it best:

| start bench at tt | code | wall / CPU (s) |
|---|---|---|
| `base_start_tt` (load about 3) | before | 119.2 / 199.9 |
| `cut_start_tt` | after, without the detector cut | 123.5 / 174.9 |
| `cut2_start_tt` | after | 107.6 / 191.1 |
| `old_start_tt` (load about 7) | before | 142.9 / 250.2 |
| `cut3_start_tt`, right after `old_start_tt` | after | 84.2 / 156.2 |

The two runs of each code give the same figures. The transient table above is the load-free
measure, and the table below compares each of our runs with the CI run.

| bench | point | before: wall / CPU (s) | after: wall / CPU (s) | CPU change | run |
|---|---|---|---|---|---|
| model | tt -40 C | 176.7 / 166.0 | 85.7 / 114.2 | -31 % | `cut_model_tt_m40` |
| model | tt 125 C | 178.9 / 175.7 | 73.6 / 109.1 | -38 % | `cut_model_tt_125` |
| model | ss -40 C | 151.9 / 166.3 | 68.1 / 101.1 | -39 % | `cut_model_ss_m40` |
| model | ss 125 C | 182.0 / 172.8 | 86.7 / 119.5 | -31 % | `cut_model_ss_125` |
| model | ff -40 C | 206.5 / 200.9 | 84.1 / 129.5 | -36 % | `cut_model_ff_m40` |
| model | ff 125 C | 174.2 / 156.5 | 85.4 / 112.0 | -28 % | `cut_model_ff_125` |
| start | tt | 204.0 / 195.3 | 107.6 / 191.1 | -2 % | `cut2_start_tt` |
| start | ss | 211.0 / 207.7 | 98.1 / 161.2 | -22 % | `cut_start_ss` |
| start | ff | 204.5 / 213.0 | 121.7 / 165.0 | -23 % | `cut_start_ff` |
| drift | tt | 749.7 / 303.2 | 170.1 / 246.3 | -19 % | `cut_drift_tt` |
| drift | ss | 750.7 / 273.6 | 180.0 / 226.7 | -17 % | `cut_drift_ss` |
| drift | ff | 843.4 / 330.8 | 196.0 / 274.4 | -17 % | `cut_drift_ff` |

The `filter_resistor` fault reruns the model bench with the filter resistor at 80 kOhm. We ran the
model bench with the fault's patch applied at all six points and reverted it afterwards. Every
figure is the same as in the CI run's fault folder, so `bandwidth_high` still fails at every point
(`bw_max_mhz` from 14.168 MHz at ss 125 C to 24.074 MHz at ff -40 C against at most 12). These runs
came when the machine was busier, and the same decks as the model runs above took 17 to 45 s more
CPU, so their CPU change understates the cut:

| point | before: wall / CPU (s) | after: wall / CPU (s) | CPU change | run |
|---|---|---|---|---|
| tt -40 C | 94.9 / 149.4 | 84.2 / 134.9 | -10 % | `fault_model_tt_m40` |
| tt 125 C | 98.3 / 161.0 | 97.8 / 154.4 | -4 % | `fault_model_tt_125` |
| ss -40 C | 86.3 / 150.3 | 86.7 / 134.1 | -11 % | `fault_model_ss_m40` |
| ss 125 C | 98.0 / 159.4 | 86.9 / 140.0 | -12 % | `fault_model_ss_125` |
| ff -40 C | 106.3 / 183.7 | 93.6 / 146.3 | -20 % | `fault_model_ff_m40` |
| ff 125 C | 85.2 / 139.3 | 80.4 / 131.2 | -6 % | `fault_model_ff_125` |

Summed, the model bench went from 1038 to 685 s of CPU, start from 616 to 517 s, drift from 908 to
747 s and the fault from 943 to 841 s, 3505 s to 2791 s in all (-20 %, busier machine for the fault
and for part of the start runs). The CI run's wall times are long because the benches waited for
cores there.

## Figures

Every figure is from the model with blocks measured on the schematic. Runs are under `build/runs/`.
The tolerance is 1 % for bandwidths, margins, gains, currents, frequencies, temperature
coefficients and the park and monitor figures, 2 % for lock times,
0.1 ps or 2 % (whichever is larger) for the small phase errors of the start bench, and none for band
numbers, band moves, band changes and lock drops.

Model bench: all 53 printed figures are the same to the last digit at all six points, since the
search leaves the same bands and the edge-point decks, the pump sweep and the filter fit are the
same decks as before. The judged figures:

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | limit |
|---|---|---|---|---|---|---|---|
| bw_min_mhz | 5.963 / 5.963 | 6.732 / 6.732 | 5.272 / 5.272 | 6.104 / 6.104 | 6.710 / 6.710 | 7.536 / 7.536 | at least 4 |
| bw_max_mhz | 9.321 / 9.321 | 8.073 / 8.073 | 8.921 / 8.921 | 7.544 / 7.544 | 9.875 / 9.875 | 8.880 / 8.880 | at most 12 |
| pm_min_deg | 61.25 / 61.25 | 61.83 / 61.83 | 60.38 / 60.38 | 61.83 / 61.83 | 58.03 / 58.03 | 58.92 / 58.92 | at least 55 |

Start bench (before / after; judged rows `lock_time_us` at most 5 us and `moves_after_lock` at most
0):

| figure | tt | ss | ff | holds |
|---|---|---|---|---|
| park_kohm | 0.07 / 0.07 | 0.11 / 0.11 | 0.05 / 0.05 | yes |
| mon_step_ps | 10.14 / 10.14 | 13.57 / 13.57 | 7.85 / 7.85 | yes |
| lock_us_187p5 | 3.648 / 3.653 | 3.680 / 3.685 | 3.488 / 3.493 | yes |
| moves_187p5 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| err_after_lock_187p5_ps | 2.05 / 2.05 | 3.79 / 3.72 | 2.05 / 2.05 | yes |
| final_err_187p5_ps | -2.05 / -2.05 | -2.06 / -2.06 | -2.05 / -2.05 | yes |
| lock_us_250 | 2.428 / 2.432 | 2.400 / 2.400 | 2.216 / 2.216 | yes |
| moves_250 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| err_after_lock_250_ps | 2.04 / 2.04 | 7.57 / 7.60 | 2.58 / 2.59 | yes |
| final_err_250_ps | -2.04 / -2.04 | -2.04 / -2.04 | -2.05 / -2.05 | yes |
| lock_us_281p25 | 1.870 / 1.870 | 1.813 / 1.813 | 1.856 / 1.856 | yes |
| moves_281p25 | 0 / 0 | 0 / 0 | 0 / 0 | yes |
| err_after_lock_281p25_ps | 2.05 / 2.05 | 9.75 / 9.74 | 3.13 / 3.08 | yes |
| final_err_281p25_ps | -2.05 / -2.05 | -2.05 / -2.05 | -2.05 / -2.05 | yes |
| lock_time_us | 3.648 / 3.653 | 3.680 / 3.685 | 3.488 / 3.493 | yes |
| moves_after_lock | 0 / 0 | 0 / 0 | 0 / 0 | yes |

Drift bench (before / after; judged rows `band_changes` at least 1, `phase_err_ps` at most 100 and
`lock_drops` at most 0):

| figure | tt | ss | ff | holds |
|---|---|---|---|---|
| tc_ppm_per_k | 120.9 / 120.9 | -106.9 / -106.9 | 329.5 / 329.5 | yes |
| band_tc_ppm_per_k | 76.7 / 76.7 | -47.2 / -47.2 | 264.1 / 264.2 | yes |
| kvco_m40_ghz_per_v | 4.078 / 4.078 | 3.677 / 3.677 | 4.348 / 4.348 | yes |
| icp_m40_ua | 14.368 / 14.367 | 12.480 / 12.480 | 17.848 / 17.846 | yes |
| kvco_125_ghz_per_v | 4.004 / 4.004 | 3.631 / 3.631 | 4.327 / 4.327 | yes |
| icp_125_ua | 14.546 / 14.545 | 12.810 / 12.810 | 18.138 / 18.136 | yes |
| cold_band | 7 / 7 | 7 / 7 | 6 / 6 | yes |
| fref_mhz | 244.437 / 244.413 | 274.474 / 274.475 | 231.894 / 231.812 | yes |
| lock_time_us | 0.769 / 0.769 | 0.809 / 0.809 | 0.655 / 0.656 | yes |
| first_band | 7 / 7 | 7 / 7 | 6 / 6 | yes |
| last_band | 6 / 6 | 8 / 8 | 5 / 5 | yes |
| band_changes | 1 / 1 | 1 / 1 | 1 / 1 | yes |
| phase_err_ps | 48.17 / 48.19 | 41.08 / 41.07 | 50.79 / 50.82 | yes |
| lock_drops | 0 / 0 | 0 / 0 | 0 / 0 | yes |

Every row that was met is met, with the same or nearly the same margin.

## Not run, and what is left

The budget, phases and loop benches were not run. The budget and phases benches call the search
with its default start bands and points, so they run the same decks and get the same bands; the
budget bench also reads the reset delay, which moved by under 1e-5 ps. The loop bench calls only
`loop_filter`, which did not change. The full pytest set was run once before the last commit.

The start and drift benches fit the same blocks at the same corners and temperatures (monitor,
comparator, detector and pump at tt 25 C, ss 125 C and ff -40 C), and the model bench's ss 125 C
and ff -40 C points search the same bands at the same conditions as the start bench's ss and ff.
One bench a corner could take the model, start and drift figures from one fit, which would save
the repeated comparator, monitor, detector and search runs (roughly 50 to 100 s of CPU a corner,
estimated from the parts' times above). That would rename the locked figures `model.bw_min_mhz`,
`model.bw_max_mhz`, `model.pm_min_deg`, `start.lock_time_us`, `start.moves_after_lock`,
`drift.band_changes`, `drift.phase_err_ps` and `drift.lock_drops`, so we did not do it.
