# Oscillator tuning runs at 2 ps

The tuning deck of the oscillator bench (ring, band DAC, slew filter, bias, eight buffers and lane
loads) ran at a 1 ps step. The same deck serves the model's block fits and the loop bench's
tuning, and the divider bench runs it for band 15, so its cost shows up in five benches. We now run
it at 2 ps, about 60 steps a cycle of the fastest band (8.2 GHz at ff -40 C). The duty-cycle run
keeps 1 ps and the mismatch runs keep 0.5 ps, since they time single edges.

## Why not 2.5 ps

At 2.5 ps every band at ff -40 C stopped with "Timestep too small" within the first 0.51 ns, at the
band DAC's reference node (`xdac.pd`). Trap with `xmu=0.45` and gear stopped there as well (bands
0 and 15, `build/runs/fits/trial/ff-40_b*_2p5_*`), and at 2 ps both bands ran through. This looks
like the same first-try divergence at a sharp edge as in the loop decks (note "Loop decks at a 5 ps step"),
which a shorter step makes rarer.

Where 2.5 ps did run, trap's period error at the fast bands was too large. At tt 25 C bands 11, 14
and 15 moved by 0.10 to 0.12 % against 1 ps. The error goes with the square of frequency times step,
so it is largest at band 15 at the pump's top, and at 2 ps it stays under 0.1 % at every corner.

At 2 ps one run (band 2 at ff -40 C) stopped at the very end of the transient, with the accepted
data complete to the stop time, and moving the stop 20 ps later moved the failure with it. We take
the last step to be a rounding residue of the stop time. The deck now stops half a step past its last
segment, so the last step is never a residue. The samples that the figures use are unchanged.

## Comparison

Oscillator bench, schematic, each corner run at 1 ps before the change and at 2 ps after it
(folders under `build/runs/fits/`, named `osc_<step>_<corner><temp>`). The duty-cycle point is
picked from the tuning table, so its band and vctl move with it.

| figure | tt 25 C, 1 / 2 ps | ss 125 C, 1 / 2 ps | ff -40 C, 1 / 2 ps |
|---|---|---|---|
| fmin_ghz | 2.3408 / 2.3411 | 2.4856 / 2.4856 | 2.2294 / 2.2299 |
| fmax_ghz | 6.9049 / 6.9004 | 5.5432 / 5.5408 | 8.2340 / 8.2262 |
| overlap_min_pct | 30.43 / 30.44 | 35.92 / 35.91 | 27.89 / 27.85 |
| step_max_pct | 7.17 / 7.17 | 6.05 / 6.05 | 8.54 / 8.54 |
| step_min_pct | 4.87 / 4.86 | 2.98 / 2.97 | 6.31 / 6.30 |
| kvco_ghz_per_v | 4.536 / 4.534 | 3.172 / 3.170 | 5.548 / 5.546 |
| fmax_pump_ghz | 6.9858 / 6.9809 | 5.5889 / 5.5864 | 8.3603 / 8.3524 |
| fmin_pump_ghz | 2.0966 / 2.0968 | 2.2579 / 2.2580 | 1.9449 / 1.9452 |
| ring, buffer and bias power (mW) | 1.037, 0.509, 0.241 / 1.037, 0.511, 0.241 | 0.812, 0.455, 0.217 / 0.812, 0.456, 0.217 | 1.395, 0.579, 0.292 / 1.395, 0.581, 0.292 |
| duty_min_pct, duty_max_pct | 49.44, 49.58 / 49.44, 49.58 | 48.65, 48.90 / 48.65, 48.90 | 49.85, 49.94 / 49.85, 49.94 |
| duty_freq_ghz (band) | 4.5092 / 4.5094 (8) | 4.5112 / 4.5121 (10) | 4.5052 / 4.5046 (7) |

The band step and overlap figures are ratios of band frequencies and moved by at most 0.04 of a
percentage point. Largest change of any control point from the window's bottom up, 2 ps against
1 ps (and 2.5 ps against 1 ps), in per cent, with each band's frequency at the window's top at 1 ps:

| band | tt 25 C top (GHz) | 2 ps | 2.5 ps | ss 125 C top (GHz) | 2 ps | 2.5 ps | ff -40 C top (GHz) | 2 ps |
|---|---|---|---|---|---|---|---|---|
| 0 | 3.2400 | +0.011 | +0.020 | 3.1970 | -0.006 | -0.011 | 3.2882 | +0.025 |
| 1 | 3.3829 | +0.011 | +0.017 | 3.3062 | -0.006 | -0.010 | 3.4671 | +0.023 |
| 2 | 3.5492 | +0.009 | +0.017 | 3.4212 | -0.007 | -0.012 | 3.6534 | +0.025 |
| 3 | 3.7288 | +0.009 | +0.016 | 3.5640 | -0.007 | -0.013 | 3.8779 | +0.026 |
| 4 | 3.9567 | +0.008 | +0.014 | 3.7340 | -0.010 | -0.019 | 4.1639 | +0.024 |
| 5 | 4.1726 | +0.006 | +0.010 | 3.8901 | -0.012 | -0.022 | 4.4315 | +0.023 |
| 6 | 4.3907 | -0.007 | -0.016 | 4.0350 | -0.014 | -0.024 | 4.7020 | +0.017 |
| 7 | 4.6319 | -0.010 | -0.026 | 4.1957 | -0.016 | -0.027 | 5.0194 | +0.013 |
| 8 | 4.8767 | -0.016 | -0.034 | 4.3885 | -0.019 | -0.032 | 5.3192 | -0.011 |
| 9 | 5.1526 | -0.021 | -0.043 | 4.5641 | -0.022 | -0.038 | 5.6806 | -0.021 |
| 10 | 5.4159 | -0.026 | -0.053 | 4.7219 | -0.023 | -0.042 | 6.0404 | -0.030 |
| 11 | 5.7107 | -0.071 | -0.102 | 4.8960 | -0.028 | -0.048 | 6.4467 | -0.042 |
| 12 | 6.0466 | -0.045 | -0.078 | 5.1001 | -0.031 | -0.055 | 6.9321 | -0.057 |
| 13 | 6.3471 | -0.053 | -0.091 | 5.2578 | -0.035 | -0.063 | 7.3694 | -0.070 |
| 14 | 6.6181 | -0.060 | -0.104 | 5.4027 | -0.038 | -0.070 | 7.7858 | -0.081 |
| 15 | 6.9049 | -0.070 | -0.120 | 5.5432 | -0.044 | -0.076 | 8.2340 | -0.095 |

The divider bench at ff -40 C (`build/runs/fits/div_2ps_ff-40`) still divides up to 26.5 GHz, as in
the CI run of bb7e628. Its ring run (band 15 at the window's top, then the pump's top) gave
8.3548 GHz against 8.3631 GHz for the same deck at 1 ps (`build/runs/fits/trial/ring_1ps_ff-40`),
so the headroom went from 3.1687 to 3.1718, which is that 0.1 % and nothing else.

## The least overlap at -40 C

At -40 C the least band overlap is that of band 14 over band 15, a difference of two frequencies
6 to 7 GHz from two runs, so it magnifies their errors 45 to 55 times. There it moved by more than
the bands did (schematic, 1 ps runs made with the bench as it was before the change):

| corner | overlap_min_pct, 1 / 2 ps | largest band change | runs |
|---|---|---|---|
| tt -40 C | 27.30 / 27.08 | -0.089 % (band 14, window top) | osc_1ps_tt-40, osc_2ps_tt-40 |
| ss -40 C | 27.08 / 27.36 | -0.055 % (band 15, pump top) | osc_1ps_ss-40, osc_2ps_ss-40 |

The two corners moved in opposite directions. Bands 14 and 15 at tt -40 C run again at 1.5 ps and
1.25 ps (`build/runs/fits/trial/ov_tt-40_*`) give an overlap of 27.10 % at both steps, as at 2 ps,
against 27.29 % from the same bands at 1 ps. So no step above 1 ps brings this figure back to its
1 ps value, and we have not shown which of the two is nearer a settled one. The figure stays 7 points clear of its limit
of 20 %. At ff 125 C the bench at 2 ps gave 2.7051 to 7.3858 GHz, 35.69 % least overlap and a
7.14 % largest step (`osc_2ps_ff125`), which match the CI run of bb7e628 to its printed digits.

## Cost

The bench runs above were made while the machine's load went from light to full, so their CPU
times do not compare with each other. The deck's own counts do. Bands at tt 25 C one after the other
(`build/runs/fits/trial/cost_tt25_*`), and at ss 125 C with each pair of steps side by side
(`cost_ss125_*`), on the same machine:

| deck | step | time points | Newton iterations | transient time |
|---|---|---|---|---|
| band 7 at tt 25 C, four points | 1 ps | 4829 | 15519 | 20.2 s |
| | 2 ps | 2429 | 9154 | 10.5 s |
| | 2.5 ps | 1952 | 8476 | 9.5 s |
| band 15 at tt 25 C, seven points | 1 ps | 8147 | 27680 | 36.7 s |
| | 2 ps | 4097 | 17535 | 23.0 s |
| | 2.5 ps | 3293 | 15774 | 21.3 s |
| band 8 at ss 125 C, four points | 1 ps | 4829 | 15587 | 27.5 s |
| | 2 ps | 2429 | 8553 | 15.2 s |
| band 15 at ss 125 C, seven points | 1 ps | 8147 | 26945 | 42.7 s |
| | 2 ps | 4097 | 15598 | 25.9 s |

Half the time points take more iterations each (3.5 to 4.3 against 3.2 to 3.4), so a band costs
0.5 to 0.65 of its 1 ps time. Going on to 2.5 ps would save only another 7 to 10 % of the iterations.

The whole bench at ss 125 C, run before and after the change side by side on a busy machine
(`osc_ab_1ps_ss125` with one job and `osc_ab_2ps_ss125` with two), took 365 s and 261 s of CPU. It
gains less than its bands do, since the duty-cycle run stays at 1 ps and the load on the machine
was not the same over both runs. Both gave the same figures as the earlier runs at their step.
