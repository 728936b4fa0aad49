# CI time of the budget bench

The budget bench spent 676 to 718 s of CPU a corner in the clean-clone CI run of af45bcf, and
about 84 % of it went into the eight ISF transients (one unkicked, six kicked nodes and the double
kick on outp). Each of those ran 26 ns of the tuning deck at 1/200 of the period, 32 kicks 3 + 1/32
periods apart from 1.5 ns on. The fit took 67 to 87 s and the frequency run 24 to 33 s. The
`.noise` runs take a few seconds in all.

| part (CPU s) | tt CI | tt now | ss CI | ss now | ff CI | ff now |
|---|---|---|---|---|---|---|
| fit | 87 | 63 | 70 | 95 | 67 | 68 |
| frequency | 24 | 22 | 28 | 26 | 33 | 28 |
| ISF transients | 595 | 292 | 575 | 334 | 613 | 308 |
| noise runs | 3 | 3 | 3 | 3 | 3 | 3 |
| bench time, CPU | 710.1 | 381.0 | 676.2 | 459.4 | 717.9 | 407.8 |
| bench time, wall | 1338.3 | 236.7 | 941.7 | 264.4 | 963.7 | 254.2 |

"CI" is the `# bench time` line and the bench's own parts line of the af45bcf logs, "now" those of
build/runs/cut/budget_tt, budget_ss and budget_ff (commit of this note, schematic devices, model
loop). The fit and frequency parts are unchanged code, so their spread (63 to 95 s) is the machine's
load, as is most of the wall time.

## What was cut

The kicks now sit 1.5 + 1/32 periods apart from 1 ns on, and each is read from the edges one period
or more after it. Each ISF run is then 13.5 ns long instead of 26.0 ns at 4 GHz, with the same 32
kicks, the same 10 aC, the same 1/200-period step and the same double-kick run. Three things let us
do this.

- The phase shift of a kick has settled one period after it. Read again from the CI waves with only
  the edges from 1.0 to 1.5 periods after each kick, the ISFs at tt, ss and ff moved by at most
  1.2 % and the ring's jitter by at most 0.23 %.
- With a half-period step on top of 1/32, neighbouring kicks land half a cycle apart. The kicks
  still walk once across the cycle, at the same phases.
- The ring is on its orbit from the first cycle of the run (p0 has the same swing in every cycle),
  so the lead before the first kick can be shorter. The bias points for `.noise` now come from the
  cycle that starts at the third rising edge instead of the fifth.

## The older kick train at ff

With kicks 3 + 1/32 periods apart the kicks walk straight along the cycle, and at ff the result
depends on where the train starts. We ran the older train once more at ff with only the start moved
by one period (1.75 ns, build/runs/cut/budget_repeat_ff, 702.0 s CPU). The double-kick check read
14.19 % and failed the bench, where the CI run read 9.23 %. The same test on the new train (start at
1.25 ns, build/runs/cut/budget_repeat15_ff, 411.9 s CPU) moved every figure by 1.7 % or less.
A train 2 + 1/32 periods apart that still walks straight along the cycle (build/runs/cut/budget2_ff,
494.5 s CPU) read in between. The ISF figures and the jitter of the failed run come from its waves, read with
the bench's own functions and the CI run's `.noise` tables, since the bench stopped before printing.

| ff, kick train | start (ns) | linearity error (%) | jitter (ps) | ISF rms outp, outn, headp, tailp, headn, tailn (fs/aC) |
|---|---|---|---|---|
| 3 + 1/32 (CI af45bcf) | 1.5 | 9.23 | 2.969 | 1.155, 1.201, 0.849, 0.846, 0.857, 0.892 |
| 3 + 1/32, one period later | 1.75 | 14.19, fails | 2.981 | 1.197, 1.183, 0.892, 0.857, 0.867, 0.865 |
| 2 + 1/32 | 1.5 | 4.37 | 2.951 | 1.164, 1.181, 0.843, 0.851, 0.875, 0.859 |
| 1.5 + 1/32 (this commit) | 1.0 | 1.02 | 2.953 | 1.172, 1.170, 0.853, 0.867, 0.868, 0.839 |
| 1.5 + 1/32, one period later | 1.25 | 1.13 | 2.956 | 1.177, 1.175, 0.857, 0.856, 0.870, 0.853 |

At tt the new train moved by a period (build/runs/cut/budget_repeat15_tt, 482.2 s CPU on a busier
machine) read 3.254 ps against 3.255 ps, every ISF within 0.25 % and a linearity error of 2.26 %
against 1.92 %. At ss (build/runs/cut/budget_repeat15_ss, 395.5 s CPU) it read 3.709 ps against
3.708 ps, every ISF within 0.05 % and the same 0.29 %.

So at ff the CI figures of the older train carry a scatter of about 5 % in the ISFs and several
points in the linearity error, and the ff linearity figure of 9.23 % can't be held to a tolerance.
On the new train the jitter stays within 0.6 % of the CI figure at every corner, which is what the
rows judge.

## Figures

Tolerances: 2 % for jitter_ps (the rows allow 4 ps, and a tenth of the margin is 2.5 % or more) and
for the ring's jitter and the ISF rms figures, one percentage point for each share, and equal
printed digits for every figure that the change does not touch (operating point, gains, `.noise`
densities and the jitter of every source but the ring). The jitter row is met at every corner before
and after, and the stretch of 3 ps is missed at tt and ss and met at ff before and after.

| figure | tolerance | tt CI | tt now | ss CI | ss now | ff CI | ff now | holds |
|---|---|---|---|---|---|---|---|---|
| jitter_ps | 2 % | 3.247 | 3.255 | 3.716 | 3.708 | 2.969 | 2.953 | yes |
| share_ring_pct | 1 point | 77.50 | 77.61 | 78.58 | 78.49 | 79.34 | 79.11 | yes |
| share_bias_other_pct | 1 point | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | yes |
| share_fine_vtoi_pct | 1 point | 1.34 | 1.34 | 1.49 | 1.49 | 1.05 | 1.06 | yes |
| share_fine_diodes_pct | 1 point | 3.15 | 3.14 | 2.88 | 2.89 | 2.83 | 2.86 | yes |
| share_fine_copy_pct | 1 point | 0.54 | 0.53 | 0.43 | 0.44 | 0.51 | 0.52 | yes |
| share_band_dac_pct | 1 point | 0.88 | 0.88 | 0.56 | 0.56 | 1.66 | 1.67 | yes |
| share_followers_pct | 1 point | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.01 | yes |
| share_head_replica_pct | 1 point | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | yes |
| share_ring_gates_pct | 1 point | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | yes |
| share_slew_resistors_pct | 1 point | 1.02 | 1.01 | 0.50 | 0.50 | 2.31 | 2.34 | yes |
| share_pump_pct | 1 point | 2.16 | 2.15 | 2.33 | 2.34 | 1.61 | 1.62 | yes |
| share_filter_resistor_pct | 1 point | 13.32 | 13.26 | 13.17 | 13.23 | 10.56 | 10.68 | yes |
| share_reference_pct | 1 point | 0.09 | 0.09 | 0.05 | 0.05 | 0.11 | 0.12 | yes |
| jitter_ring_ps | 2 % | 2.858 | 2.867 | 3.294 | 3.285 | 2.645 | 2.627 | yes |
| jitter_bias_other_ps | equal | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | yes |
| jitter_fine_vtoi_ps | equal | 0.376 | 0.376 | 0.453 | 0.453 | 0.305 | 0.305 | yes |
| jitter_fine_diodes_ps | equal | 0.577 | 0.577 | 0.631 | 0.631 | 0.499 | 0.499 | yes |
| jitter_fine_copy_ps | equal | 0.237 | 0.237 | 0.245 | 0.245 | 0.213 | 0.213 | yes |
| jitter_band_dac_ps | equal | 0.305 | 0.305 | 0.279 | 0.279 | 0.382 | 0.382 | yes |
| jitter_followers_ps | equal | 0.021 | 0.021 | 0.019 | 0.019 | 0.026 | 0.026 | yes |
| jitter_head_replica_ps | equal | 0.015 | 0.015 | 0.013 | 0.013 | 0.017 | 0.017 | yes |
| jitter_ring_gates_ps | equal | 0.014 | 0.014 | 0.014 | 0.014 | 0.015 | 0.015 | yes |
| jitter_slew_resistors_ps | equal | 0.327 | 0.327 | 0.262 | 0.262 | 0.451 | 0.451 | yes |
| jitter_pump_ps | equal | 0.477 | 0.477 | 0.567 | 0.567 | 0.376 | 0.376 | yes |
| jitter_filter_resistor_ps | equal | 1.185 | 1.185 | 1.349 | 1.349 | 0.965 | 0.965 | yes |
| jitter_reference_ps | equal | 0.095 | 0.095 | 0.086 | 0.086 | 0.100 | 0.100 | yes |
| jitter_ring_white_ps | 2 % | 2.847 | 2.856 | 3.283 | 3.273 | 2.634 | 2.615 | yes |
| jitter_ring_flicker_ps | 2 % | 0.247 | 0.249 | 0.277 | 0.276 | 0.242 | 0.241 | yes |
| frequency_step_ps | equal | 2 | 2 | 2 | 2 | 2 | 2 | yes |
| band | equal | 6 | 6 | 7 | 7 | 6 | 6 | yes |
| vctl_v | equal | 0.3746 | 0.3746 | 0.3360 | 0.3360 | 0.3784 | 0.3784 | yes |
| ring_freq_ghz | equal | 3.9999 | 3.9999 | 3.9996 | 3.9996 | 3.9993 | 3.9993 | yes |
| kvco_ghz_per_v | equal | 4.698 | 4.698 | 3.921 | 3.921 | 4.827 | 4.827 | yes |
| k_nbb_ghz_per_v | equal | 28.468 | 28.468 | 18.675 | 18.675 | 38.931 | 38.931 | yes |
| k_pbb_ghz_per_v | equal | -22.031 | -22.031 | -14.212 | -14.212 | -31.251 | -31.251 | yes |
| k_nf_ghz_per_v | equal | 8.003 | 8.003 | 5.476 | 5.476 | 9.514 | 9.514 | yes |
| k_pf_ghz_per_v | equal | -6.902 | -6.902 | -4.930 | -4.930 | -8.088 | -8.088 | yes |
| k_vctl_through_shared_ghz_per_v | equal | 4.648 | 4.648 | 3.943 | 3.943 | 4.952 | 4.952 | yes |
| icp_ua | equal | 14.916 | 14.916 | 12.635 | 12.635 | 18.217 | 18.217 | yes |
| pump_duty_pct | equal | 0.882 | 0.882 | 1.192 | 1.192 | 0.671 | 0.671 | yes |
| bandwidth_mhz | equal | 8.460 | 8.460 | 7.116 | 7.116 | 8.596 | 8.596 | yes |
| shared_fm_1e5_hz | equal | 543.2 | 543.2 | 335.2 | 335.2 | 862.6 | 862.6 | yes |
| shared_fm_1e6_hz | equal | 58.0 | 58.0 | 42.8 | 42.8 | 86.2 | 86.2 | yes |
| shared_fm_1e7_hz | equal | 29.6 | 29.6 | 29.8 | 29.8 | 27.0 | 27.0 | yes |
| shared_fm_1e8_hz | equal | 29.2 | 29.2 | 29.6 | 29.6 | 25.7 | 25.7 | yes |
| nbb_noise_1e5_nv | equal | 12.346 | 12.346 | 11.358 | 11.358 | 14.526 | 14.526 | yes |
| nbb_noise_1e6_nv | equal | 1.185 | 1.185 | 1.078 | 1.078 | 1.438 | 1.438 | yes |
| nbb_noise_1e7_nv | equal | 0.118 | 0.118 | 0.107 | 0.107 | 0.143 | 0.143 | yes |
| pbb_noise_1e5_nv | equal | 13.517 | 13.517 | 12.702 | 12.702 | 15.434 | 15.434 | yes |
| pbb_noise_1e6_nv | equal | 1.270 | 1.270 | 1.180 | 1.180 | 1.505 | 1.505 | yes |
| pbb_noise_1e7_nv | equal | 0.126 | 0.126 | 0.117 | 0.117 | 0.149 | 0.149 | yes |
| nf_noise_1e5_nv | equal | 2.747 | 2.747 | 3.822 | 3.822 | 2.043 | 2.043 | yes |
| nf_noise_1e6_nv | equal | 2.350 | 2.350 | 3.294 | 3.294 | 1.791 | 1.791 | yes |
| nf_noise_1e7_nv | equal | 2.306 | 2.306 | 3.236 | 3.236 | 1.764 | 1.764 | yes |
| pf_noise_1e5_nv | equal | 2.289 | 2.289 | 3.448 | 3.448 | 1.609 | 1.609 | yes |
| pf_noise_1e6_nv | equal | 2.016 | 2.016 | 3.067 | 3.067 | 1.446 | 1.446 | yes |
| pf_noise_1e7_nv | equal | 1.986 | 1.986 | 3.026 | 3.026 | 1.428 | 1.428 | yes |
| isf_outp_rms_fs_per_ac | 2 % | 1.3749 | 1.3878 | 1.5764 | 1.5690 | 1.1546 | 1.1722 | yes |
| isf_outn_rms_fs_per_ac | 2 % | 1.3834 | 1.3854 | 1.5742 | 1.5711 | 1.2008 | 1.1698 | no at ff |
| isf_headp_rms_fs_per_ac | 2 % | 0.9844 | 0.9937 | 1.0934 | 1.1007 | 0.8491 | 0.8528 | yes |
| isf_tailp_rms_fs_per_ac | 2 % | 0.9552 | 0.9584 | 0.9964 | 0.9784 | 0.8458 | 0.8667 | no at ff |
| isf_headn_rms_fs_per_ac | 2 % | 0.9919 | 0.9899 | 1.1038 | 1.0898 | 0.8572 | 0.8683 | yes |
| isf_tailn_rms_fs_per_ac | 2 % | 0.9572 | 0.9575 | 0.9838 | 0.9925 | 0.8921 | 0.8388 | no at ff |
| linearity_err_pct | none (see above) | 4.52 | 1.92 | 2.07 | 0.29 | 9.23 | 1.02 | - |
| cpu_seconds | the figure cut | 710 | 381 | 676 | 459 | 718 | 408 | - |
| wall_seconds | the figure cut | 1338 | 237 | 941 | 264 | 963 | 254 | - |

The ISF rms figures hold 2 % at tt and ss and miss it at ff for outn (-2.6 %), tailp (+2.5 %) and
tailn (-6.0 %), which is the size of the older train's own scatter at ff shown above (tailn read
0.892 and 0.865 on the two starts). The linearity error is lower at every corner (1.92, 0.29 and
1.02 % against 4.52, 2.07 and 9.23 %). The check itself is unchanged: the same kicks at twice the
charge, the same quarter-of-peak selection and the same 10 % limit.

## Measured and not taken

- One ngspice process for the eight ISF decks. Loading the deck and its operating point take 0.9 s
  of CPU, so this would save about 7 s a corner.
- A train 2 + 1/32 periods apart cuts 31 % (494.5 s CPU at ff) and keeps the straight walk along the
  cycle, but its ff figures move as far as the new train's (tailn -3.7 %, linearity 4.37 %).
- The step of the kick runs stays at 1/200 of the period. Each kick is a triangle two steps wide,
  so the step also sets the kick's shape on the 25 ps wide outp ISF at ff.
- The fit measures only what the budget uses (pump currents at the lock point, park voltage for the
  search, filter, band, lock point and Kvco, reset pulse for the pump duty). It is the block fit of
  model/corner_fit.py, which the model, start, drift and loop benches repeat at every corner.
  Serving the budget from the model bench's fit would save 63 to 95 s a corner, but it would move
  every budget figure (budget.jitter_ps and the rest) under the model bench's name, so it is not
  done here.
- The frequency run needs its eight offset segments for the central differences of the four node
  gains.

## Not run

The budget rows have no temperature ends, so tt, ss and ff are every point of the bench, and each
was run once with the new train and once more with its start moved by a period. The older train
was run once more at ff only. The planted faults do not run the budget bench.
