# CI time of the mismatch benches

The three fixed-seed mismatch benches (wcomp_mc, phases and handover) used about 3450 s of CPU in
the clean-clone CI run of af45bcf (wcomp_mc 1750, phases 996, handover 704). Every cut below keeps
the 30 seeds, their draws and the rows, and each bench still measures everything it prints. The
"before" figures and times are the bench logs of that CI run, and the "after" ones come from
`signoff sim` runs under build/runs/mccut/, all on the schematic.

CPU time on this machine moved with its load while we measured. The handover bench, whose work
changed by one operating point in 33, took 8 to 17 % more CPU than in CI at every point. The
bench times below are therefore noisy, and each cut also has a paired figure: the old and the new
deck of one seed, run side by side on the same load.

## Window comparator bench

In CI each corner ran 30 ladder-only seed ramps of about 18 s, the nominal on the whole bias block
(47 s), the nominal on the ladder, the DC step deck (11 s) and three or four ring runs of 12 to
14 s (times from the run folders). The seed ramps are about 85 % of the work.

- The ramp takes a 30 ps step bound instead of 20 ps. The bound is there for convergence, not
  accuracy: at 0.2 mV/ns 30 ps is 6 uV of vctl. Against 20 ps the trips of seeds 19, 4 and 8 at
  ff -40 C moved by under 2 uV. At 40 ps 12 of the 30 seeds at ff -40 C stopped with "Timestep too
  small" (trouble at vh, where lo is released), gear stopped at the same point, and at 80 ps seed
  19 stopped too. A run that stops is still repeated, now at 20 ps. No seed needed the retry in the
  runs below. Paired, seed 19 at ff -40 C took 16.8 s at 20 ps and 12.0 s at 30 ps (70411 and
  46953 time points).
- The upper band of a ring pair is read at the window's centre only, so its run stops after the
  centre point (the start-up segment and the centre, 2.6 ns instead of 5.9 ns). The lower band
  still runs all five points, since its interpolation segment depends on where the upper band's
  frequency falls. A band that is the lower band of the other pair keeps all five points. The
  measured band step moved by 0.01 % at tt and not at all at ss and ff.

We also tried a shorter slow ramp (slow from 25 mV before each tap to 12 mV past it instead of
25 mV on both sides, 15 % less simulated time). It moved the releases of seeds 19 and 9 at ff -40 C
by 0.17 to 0.31 mV, because a release depends on how long the comparator has been on the slow
ramp, so we left it out.

## Phase-spacing bench

In CI each corner ran the fit (a DC sweep and three or four band runs, 20 to 52 s of wall time)
and 31 seed runs of 3 ns at 1.25 ps, of which the first 1.5 ns were skipped.

- The seed runs read their edges from 0.5 ns, two periods after the ring starts from its initial
  condition, and stop at BEGIN + (CYCLES + 2) periods.
- They read three cycles a lane instead of five. The transient has no noise, so the average over
  more cycles removes nothing but a slow drift of the start-up.
- Each run now takes 1.75 ns instead of 3 ns (1400 time points instead of 2400, plus the same
  operating point). Paired, seed 16 at tt took 8.6 s for 3 ns and 5.9 s for 1.75 ns (means of
  three pairs, which spread by 20 % under the load).

Both changes were first checked on the CI af45bcf waveforms, which hold every seed's lanes from 0
to 3 ns. Reading five cycles from 0.5 ns moved spacing_err_ps by at most 0.003 ps and any lane
figure by at most 0.009 ps, and three cycles from 0.5 ns moved any figure by at most 0.010 ps (ff
lane 6), with the same worst seed and lane at every corner. A 2.5 ps step moved the lanes of seed
16 at tt by up to 0.05 ps and saved only 12 % of that run, so the step stays at 1.25 ps. The fit
belongs to the model's fit code and was not changed.

## Handover bench

Each run solves 16 codes twice (search high and low) as separate operating points. Every one of
them fails the plain Newton start and ends in gmin stepping (about 480 iterations, 0.115 s), and
loading a run costs about 0.02 s, so neither one process for all seeds nor a shorter run would
help.

- The deck reads the supply from its source (`@vdd[dc]`) instead of from an operating point of its
  own, 32 operating points a run instead of 33. Every printed figure is the same to the last digit
  at all six points. A run takes 3 % fewer Newton iterations (16080 against 16560 for the nominal
  at tt -40 C), which is less than the noise of the bench times here.

We also tried, and left out:

- One DC sweep over the codes, each point starting from the last code's solution. Half the points
  (every code where a bit falls) still fell back to gmin stepping, so it saved only 45 %. The
  points reached by continuation landed up to 0.04 % away from the operating points in the
  current, which is within the solver's tolerance but enough to move the band steps, and seed 3 at
  tt -40 C found no solution at all where its plain operating point had converged.
- `noopiter` (no plain Newton start) saved 17 % but moved a jump by 0.014 band steps, more than the
  spread between the seeds that decides the worst seed.

## Results

Tolerances: a figure that a row judges must stay within 1 % of itself or a tenth of its margin to
the limit, whichever is larger. An informational figure must stay within 1 % of itself or an
absolute amount, whichever is larger: 0.05 mV for the comparator's trips and windows, 0.01 ps for
the phase figures. The nominal frequency must stay within 0.001 GHz and ladder_only_error_mv within
0.01 mV. Seeds, worst seeds, lanes, bands, vctl and toggle counts must not change. Every figure
holds, and every row stays met.

| bench | CPU before, all points (s) | CPU after, all points (s) | paired cost of one seed run |
|---|---|---|---|
| wcomp_mc (3 points) | 1750 | 1383 | 0.71 |
| phases (3 points) | 996 | 633 | 0.69 |
| handover (6 points) | 704 | 795 | 0.97 (Newton iterations) |

The handover bench's times went up with the machine's load, not with its work.

### wcomp_mc

| figure | tt before | tt after | ss before | ss after | ff before | ff after | tolerance | holds |
|---|---|---|---|---|---|---|---|---|
| window_min_mv | 173.836 | 173.835 | 162.655 | 162.657 | 183.849 | 183.848 | 1 % or 0.05 mV | yes |
| window_min_seed | 19 | 19 | 19 | 19 | 19 | 19 | exact | yes |
| window_nominal_mv | 179.914 | 179.918 | 168.761 | 168.763 | 189.931 | 189.929 | 1 % or 0.05 mV | yes |
| offset_sigma_mv | 2.00289 | 2.00283 | 2.11966 | 2.11968 | 1.98397 | 1.9841 | 1 % or a tenth of the margin to 4 mV | yes |
| hi_assert_sigma_mv | 1.98125 | 1.98135 | 2.01909 | 2.01919 | 1.96417 | 1.9642 | 1 % or 0.05 mV | yes |
| hi_release_sigma_mv | 1.93339 | 1.93339 | 1.96679 | 1.96677 | 1.9299 | 1.92991 | 1 % or 0.05 mV | yes |
| lo_assert_sigma_mv | 2.00289 | 2.00283 | 2.11966 | 2.11968 | 1.93357 | 1.93341 | 1 % or 0.05 mV | yes |
| lo_release_sigma_mv | 2.00082 | 2.00082 | 2.01117 | 2.01115 | 1.98397 | 1.9841 | 1 % or 0.05 mV | yes |
| hi_assert_mv | 2.17449 | 2.17614 | 1.08463 | 1.08573 | 2.55872 | 2.55797 | 1 % or 0.05 mV | yes |
| hi_release_mv | -9.7351 | -9.73478 | -12.626 | -12.6259 | -7.88288 | -7.88245 | 1 % or 0.05 mV | yes |
| lo_assert_mv | -2.73987 | -2.74172 | -1.426 | -1.42727 | -3.62229 | -3.62132 | 1 % or 0.05 mV | yes |
| lo_release_mv | 10.2581 | 10.2575 | 13.4868 | 13.4867 | 8.33695 | 8.33688 | 1 % or 0.05 mV | yes |
| hysteresis_min_mv | 10.8147 | 10.8143 | 12.3111 | 12.3123 | 9.40022 | 9.39997 | 1 % or 0.05 mV | yes |
| hysteresis_min_seed | 9 | 9 | 9 | 9 | 9 | 9 | exact | yes |
| toggles_max | 1 | 1 | 1 | 1 | 1 | 1 | exact | yes |
| band_step_mv | 98.4533 | 98.4626 | 76.8022 | 76.8022 | 128.833 | 128.833 | 1 % or 0.05 mV | yes |
| band_step_band | 14 | 14 | 7 | 7 | 14 | 14 | exact | yes |
| band_step_dc_mv | 116.402 | 116.402 | 87.52 | 87.52 | 143.256 | 143.256 | 1 % or 0.05 mV | yes |
| band_step_dc_band | 14 | 14 | 11 | 11 | 14 | 14 | exact | yes |
| window_step_ratio | 1.76567 | 1.76549 | 2.11785 | 2.11786 | 1.42703 | 1.42703 | 1 % or a tenth of the margin to 1 | yes |
| ladder_only_error_mv | 0.00120754 | 0.00308833 | 0.00171797 | 0.00185424 | 0.0031736 | 0.002806 | 0.01 mV | yes |
| power_uw | 6.60123 | 6.60123 | 5.1778 | 5.1778 | 9.08121 | 9.08121 | 1 % | yes |
| seeds | 30 | 30 | 30 | 30 | 30 | 30 | exact | yes |

| point | CPU before (s) | CPU after (s) | wall before (s) | wall after (s) | run |
|---|---|---|---|---|---|
| tt | 579.7 | 437.4 | 327.3 | 267.1 | build/runs/mccut/wcomp_tt |
| ss | 575.2 | 490.2 | 322.3 | 246.6 | build/runs/mccut/wcomp_ss |
| ff | 594.8 | 455.4 | 314.1 | 264.2 | build/runs/mccut/wcomp_ff |

### phases

| figure | tt before | tt after | ss before | ss after | ff before | ff after | tolerance | holds |
|---|---|---|---|---|---|---|---|---|
| band | 6 | 6 | 7 | 7 | 6 | 6 | exact | yes |
| vctl_v | 0.3746 | 0.3746 | 0.336 | 0.336 | 0.3784 | 0.3784 | exact | yes |
| seeds | 30 | 30 | 30 | 30 | 30 | 30 | exact | yes |
| spacing_err_ps | 1.829 | 1.829 | 2.053 | 2.055 | 2.154 | 2.152 | 1 % or a tenth of the margin to 4 ps | yes |
| worst_seed | 16 | 16 | 28 | 28 | 16 | 16 | exact | yes |
| worst_lane | 3 | 3 | 7 | 7 | 3 | 3 | exact | yes |
| spacing_mean_ps | 1.124 | 1.125 | 1.007 | 1.007 | 1.325 | 1.326 | 1 % or 0.01 ps | yes |
| spacing_sigma_ps | 0.305 | 0.304 | 0.312 | 0.312 | 0.354 | 0.355 | 1 % or 0.01 ps | yes |
| nominal_err_ps | 0.016 | 0.016 | 0.018 | 0.018 | 0.015 | 0.015 | 1 % or 0.01 ps | yes |
| nominal_freq_ghz | 4.0001 | 4.0004 | 4.0002 | 4.0003 | 3.9992 | 3.9999 | 0.001 GHz | yes |
| lane0_worst_ps | 1.646 | 1.647 | 1.433 | 1.433 | 1.932 | 1.933 | 1 % or 0.01 ps | yes |
| lane1_worst_ps | 1.272 | 1.275 | 1.323 | 1.32 | 1.647 | 1.642 | 1 % or 0.01 ps | yes |
| lane2_worst_ps | 1.451 | 1.451 | 1.294 | 1.293 | 1.677 | 1.678 | 1 % or 0.01 ps | yes |
| lane3_worst_ps | 1.829 | 1.829 | 1.53 | 1.529 | 2.154 | 2.152 | 1 % or 0.01 ps | yes |
| lane4_worst_ps | 1.582 | 1.583 | 1.275 | 1.275 | 1.962 | 1.966 | 1 % or 0.01 ps | yes |
| lane5_worst_ps | 1.475 | 1.476 | 1.31 | 1.311 | 1.644 | 1.653 | 1 % or 0.01 ps | yes |
| lane6_worst_ps | 0.963 | 0.966 | 1.007 | 1.007 | 1.224 | 1.234 | 1 % or 0.01 ps | yes |
| lane7_worst_ps | 1.765 | 1.766 | 2.053 | 2.055 | 1.974 | 1.977 | 1 % or 0.01 ps | yes |
| lane0_rms_ps | 0.628 | 0.629 | 0.516 | 0.517 | 0.787 | 0.789 | 1 % or 0.01 ps | yes |
| lane1_rms_ps | 0.672 | 0.672 | 0.618 | 0.618 | 0.805 | 0.804 | 1 % or 0.01 ps | yes |
| lane2_rms_ps | 0.585 | 0.586 | 0.494 | 0.494 | 0.745 | 0.747 | 1 % or 0.01 ps | yes |
| lane3_rms_ps | 0.715 | 0.716 | 0.638 | 0.639 | 0.856 | 0.855 | 1 % or 0.01 ps | yes |
| lane4_rms_ps | 0.714 | 0.714 | 0.615 | 0.615 | 0.854 | 0.854 | 1 % or 0.01 ps | yes |
| lane5_rms_ps | 0.624 | 0.624 | 0.534 | 0.533 | 0.758 | 0.759 | 1 % or 0.01 ps | yes |
| lane6_rms_ps | 0.565 | 0.565 | 0.545 | 0.546 | 0.652 | 0.651 | 1 % or 0.01 ps | yes |
| lane7_rms_ps | 0.745 | 0.745 | 0.664 | 0.665 | 0.894 | 0.895 | 1 % or 0.01 ps | yes |

| point | CPU before (s) | CPU after (s) | wall before (s) | wall after (s) | run |
|---|---|---|---|---|---|
| tt | 331.3 | 203.6 | 296.9 | 104.7 | build/runs/mccut/phases3_tt |
| ss | 308.8 | 201.6 | 286.1 | 109.5 | build/runs/mccut/phases3_ss |
| ff | 356.2 | 228 | 307.9 | 117.8 | build/runs/mccut/phases3_ff |

### handover

| figure | tt -40 before | tt -40 after | tt 125 before | tt 125 after | ss -40 before | ss -40 after | ss 125 before | ss 125 after | ff -40 before | ff -40 after | ff 125 before | ff 125 after | tolerance | holds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| jump_worst_steps | 0.0215353 | 0.0215353 | 0.0602507 | 0.0602507 | 0.0332056 | 0.0332056 | 0.0778509 | 0.0778509 | 0.032046 | 0.032046 | 0.0523979 | 0.0523979 | 1 % | yes |
| jump_worst_seed | 26 | 26 | 0 | 0 | 28 | 28 | 29 | 29 | 5 | 5 | 18 | 18 | exact | yes |
| jump_nominal_steps | 0.0212668 | 0.0212668 | 0.0561225 | 0.0561225 | 0.0257317 | 0.0257317 | 0.0704382 | 0.0704382 | 0.0164364 | 0.0164364 | 0.0452353 | 0.0452353 | 1 % | yes |
| jump_sigma_steps | 0.00192524 | 0.00192524 | 0.00369945 | 0.00369945 | 0.00306429 | 0.00306429 | 0.00460808 | 0.00460808 | 0.00324057 | 0.00324057 | 0.00276692 | 0.00276692 | 1 % | yes |
| jump_3sigma_steps | 0.024544 | 0.024544 | 0.0609783 | 0.0609783 | 0.0284567 | 0.0284567 | 0.0839196 | 0.0839196 | 0.0261581 | 0.0261581 | 0.0487802 | 0.0487802 | 1 % | yes |
| jump_steps | 0.024544 | 0.024544 | 0.0609783 | 0.0609783 | 0.0332056 | 0.0332056 | 0.0839196 | 0.0839196 | 0.032046 | 0.032046 | 0.0523979 | 0.0523979 | 1 % or a tenth of the margin to 0.25 | yes |
| seeds | 30 | 30 | 30 | 30 | 30 | 30 | 30 | 30 | 30 | 30 | 30 | 30 | exact | yes |
| offset_nominal_mv | 1.24703 | 1.24703 | 4.47467 | 4.47467 | 2.18052 | 2.18052 | 3.28417 | 3.28417 | 1.17861 | 1.17861 | 5.33138 | 5.33138 | 1 % | yes |
| step_least_tail_pct | 5.37585 | 5.37585 | 5.47239 | 5.47239 | 5.25845 | 5.25845 | 5.3229 | 5.3229 | 5.4674 | 5.4674 | 5.57457 | 5.57457 | 1 % | yes |
| step_least_head_pct | 5.10433 | 5.10433 | 4.83067 | 4.83067 | 4.93254 | 4.93254 | 3.75148 | 3.75148 | 5.23378 | 5.23378 | 5.20114 | 5.20114 | 1 % | yes |
| devices | 58 | 58 | 58 | 58 | 58 | 58 | 58 | 58 | 58 | 58 | 58 | 58 | exact | yes |

| point | CPU before (s) | CPU after (s) | wall before (s) | wall after (s) | run |
|---|---|---|---|---|---|
| tt -40 | 152.1 | 171.5 | 157.4 | 171.6 | build/runs/mccut/handover_tt_m40 |
| tt 125 | 109.3 | 126.6 | 112.7 | 126.4 | build/runs/mccut/handover_tt_125 |
| ss -40 | 140.6 | 164.3 | 144.4 | 164.1 | build/runs/mccut/handover_ss_m40 |
| ss 125 | 75.6 | 82.9 | 78.7 | 83 | build/runs/mccut/handover_ss_125 |
| ff -40 | 129.8 | 142.8 | 132.9 | 142.6 | build/runs/mccut/handover_ff_m40 |
| ff 125 | 97 | 106.5 | 98.7 | 106.3 | build/runs/mccut/handover_ff_125 |

## Not run

The other temperature ends of wcomp_mc and phases are not rows and were not run. The faults were
not run, since none of them uses these benches. Two sets of runs were steps on the way: the 40 ps
wcomp_mc run at ff (build/runs/mccut/wcomp_ff40, 12 retries) and the five-cycle phases runs of
the intermediate commit (build/runs/mccut/phases_tt, phases_ss and phases_ff, CPU 296, 218 and
354 s, every figure within the same tolerances).

## A merge we did not make

The phases bench repeats a band search and a tuning run at every corner (20 to 52 s of wall time,
three or four band runs) to find its 4 GHz point. The oscillator bench already tunes every band at
the same corners, so it could run the phase seeds from its own tuning table and save that fit. The figures phases.spacing_err_ps and phases.seeds (rows phase_spacing and phase_seeds)
would then become figures of the oscillator bench, which renames locked figures, so we did not
do it.
