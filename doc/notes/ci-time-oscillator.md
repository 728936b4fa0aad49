# CI time of the oscillator, divider and monitor benches

In the clean-clone CI run of af45bcf the oscillator, divider and monitor benches took 1880 s of CPU
(osc 1202, div 286, monitor 392), and the tap_length fault another 256 s rerunning the monitor at
six points. With the cuts below the same points took 1261 s in our runs, every figure staying within
the tolerance given for it and no row changing its verdict. Every figure here is from the
schematic.

## Oscillator bench

A tuning run is one transient a band at 2 ps, with vctl stepped through its points. The shared deck
spends 1.5 ns on the first point, the start-up, and 1.1 ns on each later one, and measures each
segment from 0.25 ns after its step. Bands 0 and 15 took all seven points (8.1 ns) and the others
four (4.8 ns), so a corner cost 83.4 ns of tuning transient and 3 ns of duty-cycle run at 1 ps.

We cut three things.

- Bands 1 to 15 start at the window's bottom, measure it from 0.4 to 1.15 ns, and then step every
  0.95 ns. For these bands the first point of the shared deck (0.4 of the window below VL) was
  start-up only, since no figure reads it.
- Band 15 drops the 0.25 and 0.75 points, which no figure reads. Band 0 keeps the shared deck with
  its four points, because fmin_pump_ghz reads the shared deck's first segment, and that segment
  ramps to the next level from 1.08 to 1.5 ns.
- The duty-cycle run measures 1 ns after 0.5 ns of start-up, in place of 1.5 ns after 1.5 ns.

The CI run keeps every band's waveform, so we checked the cuts on those records first. At every
corner the frequency came within 0.02 % of its settled value 0.3 ns after start-up or after a vctl
step, and shortened windows changed no frequency by more than 0.007 % as long as they held three
crossings. The window length is set by that count. Band 1 runs at 2.22 GHz at the window's bottom at
ff -40 C, so three half periods take 0.675 ns of the 0.75 ns first window, and at the centre 2.60 GHz
needs 0.58 ns of 0.7 ns. At twice the wire load the ring moves by under 1 %, so the windows keep
their crossings there too. The lanes' duty cycle read within 0.01 points and their frequency within
0.02 % for any window from 0.3 ns on. A corner now costs 51.5 ns of tuning transient and 1.5 ns of
duty-cycle run.

The other benches call osc.deck, osc.simulate and osc.frequencies with their defaults, and these
are unchanged: the new arguments (start, segment, startup, span) default to the shared deck, whose
text is the same as before for every band at three supplies, five point sets and three steps. POINTS,
WINDOW_POINTS, TABLE_POINTS, STEP, START, SEGMENT and SETTLE keep their values. The bench's own
timing is in TUNING_START, TUNING_STARTUP, TUNING_SEGMENT, TUNING_EDGE_POINTS, DUTY_START and
DUTY_WINDOW, and osc.tuning_run gives each band its points and timing.

| point | before wall / CPU (s) | after wall / CPU (s) | run folder |
|---|---|---|---|
| ff_temp_-40 | 246.9 / 233.0 | 83.4 / 146.1 | build/runs/osccut/osc_ff_m40/spec/osc/ff_temp_-40.0 |
| ff_temp_125 | 191.4 / 185.5 | 62.9 / 113.4 | build/runs/osccut/osc_ff_125/spec/osc/ff_temp_125.0 |
| ss_temp_-40 | 194.2 / 200.9 | 64.8 / 121.2 | build/runs/osccut/osc_ss_-40/spec/osc/ss_temp_-40.0 |
| ss_temp_125 | 192.9 / 178.9 | 78.4 / 114.4 | build/runs/osccut/osc_ss_125/spec/osc/ss_temp_125.0 |
| tt_temp_-40 | 406.5 / 216.3 | 102.1 / 137.4 | build/runs/osccut/osc_tt_-40/spec/osc/tt_temp_-40.0 |
| tt_temp_125 | 191.2 / 187.7 | 63.1 / 111.4 | build/runs/osccut/osc_tt_125/spec/osc/tt_temp_125.0 |
| sum | 1423.1 / 1202.3 | 454.7 / 743.9 | |

## Divider bench

The divider's search stepped up a 4 GHz grid to the first failure and then halved the bracket down to
0.25 GHz, each run 64 input cycles at 80 points a cycle, after a two-point ring run on the shared
oscillator deck.

- The grid now runs from the 4 GHz power clock in 8 GHz steps (4, 12, 20, ... and 40 GHz last). Each
  bracket from 4 + 8k to 12 + 8k halves to 8 + 8k, a point of the old grid, so from there the search
  runs the same decks as before and ends on the same frequency, for any divider that divides every
  clock below its limit (as the old grid also assumed). It saves up to two runs a point (none at
  ss 125 C).
- The ring run is band 15 at the pump's top alone, with the oscillator bench's 1.15 ns start-up, in
  place of the window's top and the pump's top on the 2.6 ns shared deck.
- A run takes 40 points a cycle in place of 80. The 3 ps cap still holds below 8.3 GHz, so the
  4 GHz run that gives the power figures is the same deck as before. At all six points every
  frequency that both searches ran gave the same verdict, the last bracket included.

The number of cycles and the settling before the check stay as they were, since they set how many
divided edges the check sees.

| point | before wall / CPU (s) | after wall / CPU (s) | run folder |
|---|---|---|---|
| ff_temp_-40 | 77.3 / 53.6 | 33.9 / 31.2 | build/runs/osccut/div40_ff_-40/spec/div/ff_temp_-40.0 |
| ff_temp_125 | 66.5 / 51.1 | 44.8 / 33.7 | build/runs/osccut/div40_ff_125/spec/div/ff_temp_125.0 |
| ss_temp_-40 | 68.4 / 41.8 | 21.7 / 21.6 | build/runs/osccut/div40_ss_-40/spec/div/ss_temp_-40.0 |
| ss_temp_125 | 63.3 / 40.9 | 32.4 / 25.7 | build/runs/osccut/div40_ss_125/spec/div/ss_temp_125.0 |
| tt_temp_-40 | 86.2 / 49.1 | 27.0 / 26.8 | build/runs/osccut/div40_tt_-40/spec/div/tt_temp_-40.0 |
| tt_temp_125 | 91.2 / 50.0 | 25.0 / 24.7 | build/runs/osccut/div40_tt_125/spec/div/tt_temp_125.0 |
| sum | 452.9 / 286.5 | 184.8 / 163.7 | |

## Monitor bench

- The hold after the sweep is 1 ns in place of 4 ns. It gives only the leakage for power_uw, read
  over its second half. On the CI records 1 ns read at most 0.012 uW (0.4 %) more power than 4 ns at
  every point and the same last code.
- Comparisons come 340 ps apart in place of 400 ps. On the CI records every recorded node was within
  0.1 % of the supply 316 ps after a comparison began (ss 125 C) and within 1 % after 285 ps. The
  long first comparison ends its pulses 120 ps before the second begins.

A run now simulates 15.6 ns in place of 21.1 ns. The CPU time fell by less than that, because the
operating point and device set-up are fixed, and idle steps converge in fewer iterations. The block
fits' short sweep (`--fit`, run by the loop, start, drift and model benches) has no hold and takes
the new period, so it simulates 5.4 ns in place of 6.3 ns. Run by hand at tt, ss and ff
(build/runs/osccut/monfit340_tt, _ss, _ff) it printed step_mean_ps 10.142, 13.567 and 7.846 and
read_offset_steps -0.258, -0.284 and -0.372, the same as the start bench's fits in CI af45bcf, in
13.3 to 13.7 s of CPU against 15.4 to 15.6 s there.

The tap_length fault judges step_max_ps, which the long first comparison gives. We applied its patch
in the worktree, ran the monitor at ss -40 C and ss 125 C and removed the patch again. It read
14.420 and 17.031 ps as in CI af45bcf (build/runs/osccut/fault340_ss_-40 and fault340_ss_125), so the
fault is still caught at ss 125 C. Its other figures were also the same, power_uw 0.01 uW higher.
These two runs took 50.3 and 47.8 s of CPU against 42.1 and 42.8 s in CI, two at a time on a loaded
machine.

| point | before wall / CPU (s) | after wall / CPU (s) | run folder |
|---|---|---|---|
| ff | 52.7 / 45.9 | 45.7 / 45.7 | build/runs/osccut/monitor340_ff/spec/monitor/ff |
| ff_temp_-40 | 53.8 / 42.6 | 38.2 / 38.2 | build/runs/osccut/monitor340_ff/spec/monitor/ff_temp_-40 |
| ff_temp_125 | 52.9 / 41.6 | 38.9 / 38.9 | build/runs/osccut/monitor340_ff/spec/monitor/ff_temp_125 |
| ss | 54.1 / 41.2 | 38.8 / 38.7 | build/runs/osccut/monitor340_ss/spec/monitor/ss |
| ss_temp_-40 | 63.5 / 46.5 | 39.0 / 38.8 | build/runs/osccut/monitor340_ss/spec/monitor/ss_temp_-40 |
| ss_temp_125 | 56.9 / 43.5 | 39.7 / 39.6 | build/runs/osccut/monitor340_ss/spec/monitor/ss_temp_125 |
| tt | 48.4 / 41.3 | 33.6 / 33.6 | build/runs/osccut/monitor340_tt/spec/monitor/tt |
| tt_temp_-40 | 59.2 / 44.1 | 39.8 / 39.8 | build/runs/osccut/monitor340_tt/spec/monitor/tt_temp_-40 |
| tt_temp_125 | 63.5 / 45.1 | 40.4 / 40.4 | build/runs/osccut/monitor340_tt/spec/monitor/tt_temp_125 |
| sum | 505.0 / 391.8 | 354.1 / 353.7 | |

## Figures

Before is CI af45bcf and after is our run at the same point (folders in the tables above), shown as
"before / after" where they differ. Each row's figure is held to a tolerance below the larger of 1 %
of the figure and a tenth of its margin to the limit at its thinnest point, so no row can change its
verdict. That rule gives 0.098 points for step_max_pct (9.79 % at ff -40 C, limit 10), where we took
0.075, 0.138 ps for step_max_ps (13.79 ps at ss 125 C, limit 15), where we took 0.12, 0.068 steps for
read_err_steps (1.318 at ff, limit 2), where we took 0.065, and 0.49 points for the duty cycles
(limits 45 and 55 %), where we took 0.4. Every frequency may move by 0.1 %, the overlaps by 0.2
points, and band numbers, codes and the divider's searched limit (a 0.25 GHz grid) must stay equal.
Powers may move by 1 %, or by one printed digit where that is more. The run-time figures are
readings of the cut itself.

### Oscillator

| figure | ff -40 | ff 125 | ss -40 | ss 125 | tt -40 | tt 125 | tolerance | worst change | holds |
|---|---|---|---|---|---|---|---|---|---|
| fmin_ghz | 2.0220 | 2.3548 | 2.1613 | 2.3692 | 2.0607 / 2.0606 | 2.3268 | 0.1 % | 0.005 % | yes |
| fmax_ghz | 9.2297 / 9.2300 | 8.2914 / 8.2919 | 7.2668 / 7.2670 | 6.3492 / 6.3493 | 8.2307 / 8.2305 | 7.2963 / 7.2965 | 0.1 % | 0.006 % | yes |
| overlap_min_pct | 26.88 | 40.65 / 40.63 | 42.58 / 42.57 | 52.42 | 32.60 / 32.63 | 45.31 | ±0.2 points | 0.03 points | yes |
| step_max_pct | 9.79 | 9.15 | 7.91 | 7.48 / 7.49 | 8.86 | 8.42 | ±0.075 points | 0.01 points | yes |
| step_min_pct | 7.82 / 7.84 | 5.77 | 5.67 | 3.69 | 6.92 | 4.87 | ±0.1 points | 0.02 points | yes |
| kvco_ghz_per_v | 4.901 / 4.899 | 4.650 / 4.648 | 4.235 / 4.234 | 3.886 | 4.581 / 4.580 | 4.286 | 0.5 % | 0.043 % | yes |
| kvco_band | 6 | 5 | 7 | 7 | 6 | 6 | equal | equal | yes |
| fmax_pump_ghz | 9.4120 / 9.4116 | 8.4334 / 8.4335 | 7.4020 / 7.4023 | 6.4528 / 6.4529 | 8.3874 / 8.3875 | 7.4173 / 7.4175 | 0.1 % | 0.004 % | yes |
| fmin_pump_ghz | 1.8533 | 2.1370 | 2.0349 | 2.1821 | 1.9069 | 2.1290 | 0.1 % | 0.000 % | yes |
| ring_power_mw | 0.660 | 0.729 / 0.728 | 0.334 | 0.378 | 0.453 | 0.522 | 1 % | 0.137 % | yes |
| outbuf_power_mw | 0.600 | 0.728 | 0.422 | 0.471 / 0.472 | 0.477 | 0.579 / 0.580 | 1 % | 0.212 % | yes |
| bias_power_mw | 2.983 | 3.306 | 1.484 / 1.483 | 1.706 | 2.069 / 2.068 | 2.351 | 1 % | 0.067 % | yes |
| tap_power_mw | 0.012 | 0.019 / 0.018 | 0.007 / 0.008 | 0.010 | 0.009 / 0.008 | 0.013 | ±0.001 mW | 0.001 mW | yes |
| power_freq_ghz | 4.0363 / 4.0368 | 3.9476 / 3.9483 | 4.0738 / 4.0739 | 4.0515 / 4.0514 | 3.8825 / 3.8830 | 3.9953 / 3.9955 | 0.1 % | 0.018 % | yes |
| duty_min_pct | 50.06 | 49.71 | 49.73 | 49.08 | 49.89 | 49.44 | ±0.4 points | 0 points | yes |
| duty_max_pct | 50.06 | 49.72 | 49.73 | 49.09 | 49.90 | 49.45 | ±0.4 points | 0 points | yes |
| duty_freq_ghz | 4.4982 / 4.4984 | 4.4990 | 4.4985 / 4.4984 | 4.4984 | 4.4931 / 4.4930 | 4.4976 | 0.1 % | 0.004 % | yes |
| duty_band | 7 | 7 | 8 | 9 | 8 | 8 | equal | equal | yes |
| duty_vctl_v | 0.4003 / 0.4002 | 0.3735 / 0.3734 | 0.3720 | 0.3201 | 0.3454 / 0.3453 | 0.3358 / 0.3357 | ±0.001 V | 0.0001 V | yes |
| nb_hold_mv | 0.83 | 3.87 | 1.84 | 2.25 | 1.05 | 3.18 | ±0.5 mV | 0 mV | yes |
| pb_hold_mv | 1.21 | 5.37 | 2.18 | 3.30 | 1.25 | 4.50 | ±0.5 mV | 0 mV | yes |
| sim_seconds | 443.6 / 156.7 | 347.3 / 116.3 | 367.2 / 121.0 | 350.3 / 147.3 | 776.1 / 190.6 | 354.0 / 116.9 | run time, expected to fall | | |
| seconds_per_point | 1.04e-02 / 5.93e-03 | 8.23e-03 / 4.45e-03 | 8.70e-03 / 4.63e-03 | 8.30e-03 / 5.64e-03 | 1.83e-02 / 7.27e-03 | 8.39e-03 / 4.47e-03 | run time, expected to fall | | |

tap_power_mw is printed with one digit of 0.001 mW, so its tolerance is that digit.

### Divider

| figure | ff -40 | ff 125 | ss -40 | ss 125 | tt -40 | tt 125 | tolerance | worst change | holds |
|---|---|---|---|---|---|---|---|---|---|
| fmax_ghz | 24.7500 | 22.5000 | 18.0000 | 15.7500 | 21.7500 | 19.2500 | equal | equal | yes |
| ring_fmax_ghz | 9.4120 / 9.4130 | 8.4341 / 8.4349 | 7.4022 / 7.4024 | 6.4530 / 6.4529 | 8.3878 / 8.3886 | 7.4178 / 7.4179 | 0.1 % | 0.011 % | yes |
| headroom | 2.6296 / 2.6293 | 2.6677 / 2.6675 | 2.4317 / 2.4316 | 2.4407 / 2.4408 | 2.5930 / 2.5928 | 2.5951 | 0.1 % | 0.011 % | yes |
| power_uw | 10.51 | 10.84 | 6.85 | 7.06 | 8.37 | 8.64 | 1 % | 0.000 % | yes |
| tap_power_uw | 2.31 | 3.43 | 1.26 | 1.70 | 1.66 | 2.39 | 1 % | 0.000 % | yes |
| ring_rise_share | 0.147 | 0.171 | 0.141 | 0.169 | 0.144 | 0.171 | ±0.005 | 0 | yes |
| bench_seconds | 77 / 34 | 66 / 45 | 68 / 22 | 63 / 32 | 86 / 27 | 91 / 25 | run time, expected to fall | | |

### Monitor

| figure | ff | ff -40 | ff 125 | ss | ss -40 | ss 125 | tt | tt -40 | tt 125 | tolerance | worst change | holds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| step_max_ps | 7.975 | 7.975 | 9.209 | 13.791 | 11.983 | 13.791 | 10.313 | 9.629 | 11.096 | ±0.12 ps | 0 ps | yes |
| step_min_ps | 7.428 | 7.428 | 8.567 | 12.788 | 11.137 | 12.788 | 9.578 | 8.952 | 10.311 | ±0.1 ps | 0 ps | yes |
| step_mean_ps | 7.846 | 7.846 | 9.045 | 13.567 | 11.803 | 13.567 | 10.142 | 9.467 | 10.914 | ±0.1 ps | 0 ps | yes |
| read_err_steps | 1.318 | 1.318 | 1.202 | 1.056 | 1.208 | 1.056 | 1.182 | 1.263 | 1.105 | ±0.065 steps | 0 steps | yes |
| read_offset_steps | -0.366 | -0.366 | -0.317 | -0.293 | -0.268 | -0.293 | -0.293 | -0.293 | -0.293 | ±0.02 steps | 0 steps | yes |
| zero_skew_code | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | equal | equal | yes |
| power_uw | 3.30 | 3.30 | 4.05 | 2.57 / 2.58 | 2.21 / 2.22 | 2.57 / 2.58 | 2.74 / 2.75 | 2.68 / 2.69 | 3.22 | 1 % | 0.452 % | yes |

## Not run

- The tap_length fault ran at two of its six points (ss -40 C and ss 125 C). At the other four the
  same decks apply, and step_max_ps comes from the first comparison, which the cuts leave alone.
- The benches that import the oscillator bench (loop, model, budget, wcomp_mc, phases, duty,
  handover_mc) were not run. They call the shared defaults, whose decks and windows are unchanged.
  The monitor's `--fit` mode was run by hand at tt, ss and ff, not inside the loop or model benches.
- We did not rerun the divider at 80 points a cycle. The comparison is with the verdicts in the CI
  logs.
- `make wires2x` was not run.
- The machine was shared (load 5 to 7 on 8 cores) during our runs and during CI, so CPU figures of
  single runs vary by about 10 % between identical decks.

## A merge we did not make

The divider bench's ring run repeats band 15 at the pump's top, which the oscillator bench also
simulates for fmax_pump_ghz. If the oscillator bench ran the divider search and printed the
headroom, one ring run a point (about 3 s of CPU) would go, but the locked figures div.fmax_ghz
and div.headroom (rows divider_speed and divider_headroom) would become osc figures. We left it.
