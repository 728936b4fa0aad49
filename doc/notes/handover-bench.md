# Handover bench

The handover bench (`bench/handover_mc.py` with the deck `bench/handover_mc.sp`) measures how far
the band current moves when `search` falls. The deck holds band_dac and slew_rc with the ring's
band devices as load (four stages of two 96-fin tails on nb_band and two 96-fin heads on pb_band,
drains at half the supply). For every code it solves the operating point with `search` high, where
the followers hold the slew capacitors, and again with `search` low, where the filters have relaxed.
The jump is the difference of the two band currents.

A designer can run the deck by hand from the project root (`ngspice -b bench/handover_mc.sp`), which
gives the nominal currents at tt 25 C. The Python runner swaps the lines between the hand-run marks
for the corner's header and cells and runs the deck 31 times: once with nominal devices and once for
each of the seeds 0 to 29 (offset by `SIGNOFF_SEED` under signoff). Every transistor of band_dac and
slew_rc gets a `delvtrand` shift drawn with `numpy.random.default_rng(seed)`, with sigma = sigvt /
sqrt(nfin x L / 20 nm). We shift the DAC too because the followers' offset depends on the level at
which they work, and the DAC sets that level.

## Figures

A jump is counted in band steps. At each code the step is the smaller of the nominal current steps
to the two neighbouring codes, as a share of the current. The jump is also taken as a share of the
seed's own current, so a seed whose DAC runs a few per cent high is not charged for that. Tails and
heads are judged separately, and the worst of the two counts.

| figure | meaning |
|---|---|
| jump_nominal_steps | largest jump over the 16 codes with nominal devices (the systematic part) |
| jump_sigma_steps | largest sigma of the jump over the 30 seeds at one code (the random part) |
| jump_3sigma_steps | largest nominal jump plus three sigma at one code |
| jump_worst_steps, jump_worst_seed | largest jump of any seed at any code, and that seed |
| jump_steps | the larger of jump_3sigma_steps and jump_worst_steps (row handover_jump, at most 0.25) |
| offset_nominal_mv | largest follower offset in search with nominal devices |
| step_least_tail_pct, step_least_head_pct | smallest nominal band step, in per cent of the current |

Comment lines starting with `#` name the seed, node and code of each figure.

## Operating points at -40 C

The first runs used plain operating points. At tt -40 C and ss -40 C some seeds found no operating
point ("Transient op failed", trouble at xdac.pd, the DAC's reference loop), and at ff -40 C the bias
bench's levels deck put the band 0 current 0.6 % off the solution that a run at reltol 1e-6 found,
which is a tenth of a band step. Tighter tolerances (reltol 1e-5 or 1e-6) fixed the accuracy but
stopped more seeds from converging. A shunt of 100 GOhm from every node to ground
(`.options rshunt=1e11`) let every tried deck converge, and its answers agree with the tight runs
within 0.03 % of the band current (about 0.005 band steps). It draws at most 7 pA a node. The bias
bench's levels deck has the same shunt.

## Cost

One corner and temperature takes 31 ngspice runs of 32 operating points each (33 in these runs, with
one more only to read the supply, which the deck now takes from its source), 70 to 162 s of CPU
on one process (71 to 163 s of wall time, runs `build/runs/handover/a5_handover_mc_*`). The row runs at both temperature ends
of the three corners, so CI spends about 12 minutes of CPU on it (708 s in these runs).

## Results

Followers left on in lock (doc/notes/slew-followers.md), schematic, runs build/runs/follow/handover_<corner>
under `signoff sim`, 30 seeds at each point. Jumps in band steps; the row takes the larger of
3 sigma and the worst seed.

| point | nominal | sigma | 3 sigma | worst (seed) | row figure |
|---|---|---|---|---|---|
| tt -40 C | 0.021 | 0.002 | 0.025 | 0.022 (26) | 0.025 |
| tt 125 C | 0.056 | 0.004 | 0.061 | 0.060 (0) | 0.061 |
| ss -40 C | 0.026 | 0.003 | 0.028 | 0.033 (28) | 0.033 |
| ss 125 C | 0.070 | 0.005 | 0.084 | 0.078 (29) | 0.084 |
| ff -40 C | 0.016 | 0.003 | 0.026 | 0.032 (5) | 0.032 |
| ff 125 C | 0.045 | 0.003 | 0.049 | 0.052 (18) | 0.052 |

The row (at most 0.25) is met at every point, worst at ss 125 C. The nominal part is most of it: the
followers' offset still differs a little between sensing the capacitor through the bypass gate and
sensing their own output, as the bias bench's release column shows (0.08 to 0.32 %).
