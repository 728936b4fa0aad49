# Short monitor sweep for the block fits

The start, drift and loop benches fit the model's monitor from the monitor bench, and they read
only two of its figures: the mean step (`step_mean_ps`), which comes from the long first comparison,
and the mean reading offset (`read_offset_steps`), the mean error over the skew sweep. The logic's
lock detector counts in monitor steps, so both bear on lock time and lock drops. The full bench runs
41 skews from -40 to 40 ps and a 4 ns hold for the leakage, which the fits do not need.

`bench/monitor.py --fit` runs every third skew of the same sweep (14 skews, -40 to 38 ps) with no
hold, and prints the tap steps and the offset only. Signoff runs the bench with no argument, so its
rows still see the whole sweep, the worst error and the power. Every fifth skew would be cheaper,
but at 10 ps apart it samples the reading's sawtooth at one phase when the step is near 10 ps (tt),
and on the full run's own errors it moved the offset by up to 0.29 step. Every third skew is 6 ps
apart and stays spread over the phase for steps from 8 to 14 ps.

Schematic, monitor bench, runs under `build/runs/fits/`:

| corner | full sweep: step, offset | short sweep: step, offset | offset change | CPU time, full / short |
|---|---|---|---|---|
| tt 25 C | 10.142 ps, -0.293 steps (`mon_full_tt25`) | 10.142 ps, -0.258 steps (`mon_short_tt25`) | +0.035 step | 54 / 21 s |
| ss 125 C | 13.567 ps, -0.293 steps (`mon_full_ss125`) | 13.567 ps, -0.284 steps (`mon_short_ss125`) | +0.009 step | 50 / 22 s |
| ff -40 C | 7.846 ps, -0.366 steps (`mon_full_ff-40`) | 7.846 ps, -0.372 steps (`mon_short_ff-40`) | -0.006 step | 67 / 20 s |

The step is the same to the last digit, since the long comparison comes first in both decks. The
full runs were made with the bench as it was before the change, and the reworked bench with no
argument gives the same figures at tt 25 C (`mon_new_full_tt25`). The machine was lightly loaded for
the full runs and busier for the short ones, so the short runs' CPU times are upper figures.
