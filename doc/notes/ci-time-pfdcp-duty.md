# CI time of the pfdcp and duty benches

In the clean-clone CI run of af45bcf the pfdcp bench took 1457 s of CPU over its three corners and
the duty bench 1135 s over its six points. We cut the pfdcp bench by about a third with every figure
kept. We found no cut for the duty bench that keeps its reading figure, so it is unchanged.

## Where the time went

We timed copies of the tt decks of the CI run one at a time (build/runs/probe, schematic, run by
hand outside signoff). Per corner the pfdcp bench runs:

| runs at tt | count | CPU each (s) | CPU (s) |
|---|---|---|---|
| band centre, oscillator deck at the window's centre | 7 | 6.9 | 48 |
| gain, oscillator deck at 0.2, 0.5 and 0.8 of the window | 3 | 9.8 | 29 |
| detector alone, 18 ns | 9 | 11.9 | 107 |
| pump charge at -6 and +6 ps of lead, 1 ns plus three periods | 6 | 26 (250 MHz) | about 160 |
| ripple, five cycles | 3 | 33.7 (250 MHz) | about 105 |
| static sweep (DC) | 1 | 0.4 | 0.4 |

The duty bench's cost is its read deck (8 lanes, monitor and ladder, 108 ns at 2 ps, about 185 s).
The edge deck takes a few seconds.

## What we cut in the pfdcp bench

**Detector runs end after the second pulse pair.** The figures `deadzone_ps` and `reset_ps` use one
pulse pair per lead, and `pfd.widths` reads the pair that starts 1.5 ns before the last period. In
the CI runs' own waves the second pair matched the fourth within 0.001 ps at tt, ss and ff for all
nine leads, so the bench's detector runs now stop at 7 ns instead of 18 ns (`pfd.SHORT_STOP`). The
first pair, up to 0.15 ps off after the enable, is still not read. `pfd.deck` and `pfd.widths` are
unchanged, so the detector block bench, the loop bench and the model fit get the same 18 ns deck.

**One pump run for both leads.** The charge at each lead came from its own run, whose third cycle
was read. The second cycle's charge matched the third's within 0.0002 aC (tt, 250 MHz), so a
first cycle at -6 ps is enough to settle the pump. fb is now a PWL source with its edges at -6, -6
and +6 ps in turn (`cp.steps_deck`), and the second and third cycles give the two charges. With
the +6 ps cycle following a -6 ps one instead of another +6 ps one the charge moved by 0.01 aC at
tt, or 0.0002 ps of lead, and over the three corners the offsets moved by at most 0.001 ps. The
PWL times are written with twelve digits, since six would move an edge by up to 0.005 ps at
187.5 MHz. At 250 MHz one run of 12.5 ns replaces two of 13 ns.

**The gain comes from the band search.** After bands 0 and 15, the search's bands run at the gain
points (0.2, 0.2, 0.5, 0.8) instead of only the centre, and the chosen band's gain is read from that
run. The centre from that deck agreed with the centre-only deck within 0.0002 GHz in every CI run,
while every target lies at least 0.6 % from the midpoint of its two band centres, so the band
choice is the same. This adds 2.2 ns to each searched band and removes the three gain runs of
4.8 ns.

Each of these cuts simulated time. No figure is read from another bench's run, and every deck
keeps its step and options.

## What we tried and left out

| attempt | where | result |
|---|---|---|
| charge leads -5 and 0 ps | pfdcp, ff | fb's edge on ref's edge at lead 0 stopped the run with "Timestep too small" (build/runs/cut4) |
| charge leads -5 and +0.5 ps | pfdcp, ff | offsets moved by up to 0.0075 ps and ripple amplitudes by up to 6 %, and one refinement still ran: 453 s of CPU (build/runs/cut5) |
| ripple run of three or four cycles | pfdcp, CI waves cut short | amplitude within 1 %, but the drift a cycle grew by 28 to 72 % with four cycles and about threefold with three, and at ff the 187.5 and 250 MHz runs of three cycles fail the bench's drift check |
| duty read deck at 4 and 5 ps | duty, ss -40 C | "Timestep too small" at node in0 within the first 0.3 ns |
| duty read deck at 2.5 ps | duty, ss -40 C | "Timestep too small" at 51 ns |
| duty read deck at 3 ps | duty, ss -40 C | 181 s of CPU against 188 s, since the sources' breakpoints set most steps; `average_error_pct` 0.074 to 0.121 |
| lane sources as B-sources, no breakpoints | duty, ss -40 C | 54098 time points against 85935 and 143 s of CPU, but the 4.5 GHz lane at 55.25 % read 55 instead of 56 %, so `read_error_pct` went from 0.752 to 0.591 |
| `.save` of only the written vectors | duty read deck, pfd deck | no change in CPU |

The duty trials ran outside signoff with the bench's own header (build/runs/trial/duty_*). At
ss -40 C the comparator of the 4.5 GHz lane at 55.25 % decides within about 0.03 % of duty of its
threshold, so any change to the time points of the read deck can flip that decision, and the
reading error then moves by a whole 1 % step. We kept the duty bench as it is. A cheaper read
would need lanes whose comparators do not sit on a threshold, which is a change to the bench's
stimulus, not to its cost.

## A merge we did not make

The pfdcp bench's static pump sweep and its detector runs measure what the block fits of the loop,
model, start and drift benches also measure at each corner (`blocks/cp.py` and the detector deck).
One run could serve both, but `icp_up_ua`, `icp_dn_ua`, `icp_mismatch_pct`, `reset_ps` and
`deadzone_ps` would then be printed by another bench, and the locked `ref_spur_stretch` row reads
`pfdcp.ref_spur_dbc`, so we left them where they are. They cost about 35 s a corner after the cuts.

## CPU before and after

From the `# bench time` lines. After: runs under build/runs/cut3 (schematic, `signoff sim -j 1`,
on a machine shared with other work).

| bench, point | before, CI af45bcf (wall / CPU, s) | after (wall / CPU, s) | run |
|---|---|---|---|
| pfdcp tt | 382 / 453 | 146 / 279 | build/runs/cut3/pfdcp_tt |
| pfdcp ss | 385 / 466 | 177 / 324 | build/runs/cut3/pfdcp_ss |
| pfdcp ff | 413 / 538 | 209 / 393 | build/runs/cut3/pfdcp_ff |
| pfdcp, all | 1457 | 996 | |
| duty, six points | 1135 | unchanged | not run |

## Figures before and after

pfdcp's only row is `ref_spur_stretch` (at most -35 dBc, a stretch row), and it stays met at every
corner with about 73 dB of margin. The tolerances below come from the bench's own accuracy, not
from that margin. The bench accepts a lead whose last-cycle charge is under 0.01 ps of pump
current, and the ripple deck places fb to 0.001 ps (six digits of its delay), which moves the
amplitude at the reference by about 1 %. So offsets hold to 0.01 ps, the amplitude to 3 % and the
spur to 0.3 dB. The figures that come from the same decks as before (currents, gains, lock points,
bands, detector widths) hold to 0.1 % or better. The drift a cycle is a start-up remnant that
follows the lead's last digit, and it is held to 0.005 uV a cycle or 10 %, whichever is larger.

Before is the CI run of af45bcf, after the runs build/runs/cut3/pfdcp_tt, _ss and _ff (schematic,
nominal devices).

| figure | tt before | tt after | ss before | ss after | ff before | ff after | tolerance | holds |
|---|---|---|---|---|---|---|---|---|
| icp_up_ua | 14.918 | 14.918 | 12.643 | 12.643 | 18.219 | 18.219 | 0.1 % | yes |
| icp_dn_ua | 14.921 | 14.921 | 12.646 | 12.646 | 18.219 | 18.219 | 0.1 % | yes |
| icp_mismatch_pct | -0.021 | -0.021 | -0.024 | -0.024 | 0 | 0 | 0.01 % | yes |
| deadzone_ps | 0 | 0 | 0 | 0 | 0 | 0 | exact | yes |
| reset_ps | 37.81 | 37.81 | 52.15 | 52.15 | 28.36 | 28.36 | 0.05 ps | yes |
| kvco_ghz_per_v | 4.6262 | 4.6262 | 3.9282 | 3.9282 | 4.9256 | 4.9256 | 0.1 % | yes |
| offset_ps | -2.6827 | -2.6829 | -2.5313 | -2.5322 | -2.6867 | -2.6861 | 0.01 ps | yes |
| drift_uv_per_cycle | -0.01 | -0.01 | -0.0095 | -0.0123 | -0.0525 | -0.0506 | 0.005 uV or 10 % | yes |
| ripple_pp_mv | 0.05805 | 0.05805 | 0.0373 | 0.03731 | 0.07655 | 0.07652 | 1 % | yes |
| ripple_ref_uv | 0.3182 | 0.3182 | 0.2764 | 0.2749 | 0.3107 | 0.3094 | 3 % | yes |
| ref_spur_dbc | -108.82 | -108.92 | -109.97 | -110.06 | -107.94 | -107.94 | 0.3 dB | yes |
| ref_spur_worst_mhz | 187.5 | 187.5 | 187.5 | 187.5 | 281.25 | 281.25 | exact | yes |
| band_187p5 | 2 | 2 | 2 | 2 | 3 | 3 | exact | yes |
| lock_vctl_187p5_v | 0.3823 | 0.3823 | 0.3477 | 0.3477 | 0.3689 | 0.3689 | 0.1 % | yes |
| kvco_187p5_ghz_per_v | 4.6279 | 4.6279 | 4.0947 | 4.0947 | 4.6613 | 4.6613 | 0.1 % | yes |
| icp_up_187p5_ua | 14.936 | 14.936 | 12.673 | 12.673 | 18.178 | 18.178 | 0.1 % | yes |
| icp_dn_187p5_ua | 14.939 | 14.939 | 12.678 | 12.678 | 18.178 | 18.178 | 0.1 % | yes |
| offset_187p5_ps | -2.6375 | -2.6376 | -2.4392 | -2.4401 | -2.7349 | -2.7353 | 0.01 ps | yes |
| residual_187p5_ps | 0 | -0.0011 | -0.0028 | -0.0038 | 0 | 0 | magnitude at most 0.01 ps | yes |
| drift_187p5_uv_per_cycle | -0.0065 | -0.008 | -0.0177 | -0.0196 | -0.0553 | -0.0553 | 0.005 uV or 10 % | yes |
| ripple_pp_187p5_mv | 0.05987 | 0.05989 | 0.03964 | 0.03965 | 0.07191 | 0.07191 | 1 % | yes |
| ripple_ref_187p5_uv | 0.2934 | 0.2901 | 0.2906 | 0.2877 | 0.2186 | 0.2186 | 3 % | yes |
| spur_187p5_dbc | -108.82 | -108.92 | -109.97 | -110.06 | -111.32 | -111.32 | 0.3 dB | yes |
| band_250 | 6 | 6 | 7 | 7 | 6 | 6 | exact | yes |
| lock_vctl_250_v | 0.3758 | 0.3758 | 0.338 | 0.338 | 0.379 | 0.379 | 0.1 % | yes |
| kvco_250_ghz_per_v | 4.6262 | 4.6262 | 3.9282 | 3.9282 | 4.9256 | 4.9256 | 0.1 % | yes |
| icp_up_250_ua | 14.918 | 14.918 | 12.643 | 12.643 | 18.219 | 18.219 | 0.1 % | yes |
| icp_dn_250_ua | 14.921 | 14.921 | 12.646 | 12.646 | 18.219 | 18.219 | 0.1 % | yes |
| offset_250_ps | -2.6827 | -2.6829 | -2.5313 | -2.5322 | -2.6867 | -2.6861 | 0.01 ps | yes |
| residual_250_ps | -0.0052 | -0.0052 | -0.0023 | -0.0033 | -0.001 | 0 | magnitude at most 0.01 ps | yes |
| drift_250_uv_per_cycle | -0.01 | -0.01 | -0.0095 | -0.0123 | -0.0525 | -0.0506 | 0.005 uV or 10 % | yes |
| ripple_pp_250_mv | 0.05805 | 0.05805 | 0.0373 | 0.03731 | 0.07655 | 0.07652 | 1 % | yes |
| ripple_ref_250_uv | 0.3182 | 0.3182 | 0.2764 | 0.2749 | 0.3107 | 0.3094 | 3 % | yes |
| spur_250_dbc | -110.62 | -110.62 | -113.26 | -113.31 | -110.28 | -110.32 | 0.3 dB | yes |
| band_281p25 | 8 | 8 | 9 | 9 | 7 | 7 | exact | yes |
| lock_vctl_281p25_v | 0.337 | 0.337 | 0.3227 | 0.3227 | 0.4013 | 0.4013 | 0.1 % | yes |
| kvco_281p25_ghz_per_v | 4.4407 | 4.4407 | 3.8018 | 3.8018 | 5.1076 | 5.1076 | 0.1 % | yes |
| icp_up_281p25_ua | 14.791 | 14.791 | 12.591 | 12.591 | 18.3 | 18.3 | 0.1 % | yes |
| icp_dn_281p25_ua | 14.792 | 14.792 | 12.591 | 12.591 | 18.301 | 18.301 | 0.1 % | yes |
| offset_281p25_ps | -2.8929 | -2.8931 | -2.6616 | -2.6625 | -2.573 | -2.5733 | 0.01 ps | yes |
| residual_281p25_ps | -0.0052 | -0.0052 | -0.0052 | -0.0052 | -0.0007 | -0.0007 | magnitude at most 0.01 ps | yes |
| drift_281p25_uv_per_cycle | -0.0146 | -0.0146 | -0.0135 | -0.0135 | -0.0228 | -0.0228 | 0.005 uV or 10 % | yes |
| ripple_pp_281p25_mv | 0.04558 | 0.04558 | 0.03337 | 0.03337 | 0.0861 | 0.0861 | 1 % | yes |
| ripple_ref_281p25_uv | 0.2226 | 0.2226 | 0.2373 | 0.2373 | 0.4416 | 0.4416 | 3 % | yes |
| spur_281p25_dbc | -115.1 | -115.1 | -115.9 | -115.9 | -107.94 | -107.94 | 0.3 dB | yes |

The duty bench is unchanged, so its figures are those of CI af45bcf.
