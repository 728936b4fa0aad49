# CI time

CI runs `make test` in a clean clone: the project's tests, the pending list, and `signoff run` on
`signoff/gurnard.toml`, which starts one bench run a row and corner, as many at a time as the
machine gives it cores. The loop bench's three corners start first at normal priority, and every
other bench runs under `nice -n 10` on what is left. A machine may come with two cores, where CI
must end within 120 minutes, so we size CI by its CPU time: at most 3 CPU-hours, and under 110
minutes on two cores.

The clean-clone CI run of af45bcf used 6.61 CPU-hours. The clean-clone run of 4f60ec1 uses
6.01 CPU-hours with every row, corner, temperature and fault of af45bcf, so the goal is not met.
The loop bench alone takes 2.4 CPU-hours of it, and we found no cut of the loop bench that
keeps its figures.

## Where the CPU went

CPU time of each bench over all its points, from the `# bench time` lines of the two clean-clone
CI runs (user and system time of the bench and of every ngspice run under it):

| bench | cut | CPU in CI af45bcf (s) | CPU in CI 4f60ec1 (s) |
|---|---|---|---|
| loop | no | 8264 | 8492 |
| budget | yes | 2104 | 1321 |
| wcomp_mc | yes | 1750 | 1365 |
| pfdcp | yes | 1457 | 1095 |
| osc | yes | 1202 | 851 |
| duty | no | 1135 | 1558 |
| model | yes | 1038 | 684 |
| phases | yes | 996 | 697 |
| drift | yes | 908 | 807 |
| handover | one operating point a run | 704 | 862 |
| flow | no | 698 | 737 |
| start | yes | 616 | 523 |
| monitor | yes | 392 | 350 |
| div | yes | 286 | 174 |
| bias | no | 150 | 166 |
| logic | no | 65 | 74 |
| all benches | | 21767 | 19755 |
| faults (filter_resistor, flow_async_clocks, tap_length, freq_unlatched) | through the model and monitor cuts | 1877 | 1716 |
| whole run, `/usr/bin/time -v` (user and system) | | 23793 (6.61 h) | 21619 (6.01 h) |

The cut benches went from 10,749 to 7,867 s (27 % less). The benches whose work did not change
(loop, duty, bias, flow, logic, and handover, which lost one of 33 operating points a run) took
873 s more, the duty bench 37 % more on the same decks. The run of af45bcf had the machine's eight
cores to itself, while the run of 4f60ec1 was pinned to six while the two-core run of the same commit
used the other two, and we have not separated how much of the difference that explains. Hand runs
of the cut benches on a loaded machine gave figures close to CI's (osc 744 s, budget about 1250 s,
phases 633 s, model 685 s; the bench notes name the runs).

## Cuts

Each cut simulates less where a figure does not need it, and each was checked against the figures
of CI af45bcf at the same points before it landed. The notes named in the table give the reasoning,
the runs and every figure before and after.

| bench | cut | note |
|---|---|---|
| osc | bands 1 to 15 start at the window's bottom and step every 0.95 ns, band 15 drops the two points that no figure reads, the duty run reads 1 ns after 0.5 ns | ci-time-oscillator.md |
| div | search grid in 8 GHz steps that halves onto the former 4 GHz grid, 40 points a cycle above 8.3 GHz | ci-time-oscillator.md |
| monitor | 1 ns hold after the sweep, comparisons 340 ps apart | ci-time-oscillator.md |
| model, start, drift | band search on the points each bench uses from start bands near the answers, comparator on a quicker ramp away from the taps, detector deck cut to two cycles | ci-time-fits.md |
| budget | ISF kicks 1.5 + 1/32 periods apart, each read one period after it, so an ISF run is 13.5 ns instead of 26 ns | ci-time-budget.md |
| wcomp_mc | ramp at a 30 ps step bound (20 ps on a retry), upper band of a ring pair on two points | ci-time-mismatch.md |
| phases | three cycles a lane from 0.5 ns, so a seed run stops at 1.75 ns | ci-time-mismatch.md |
| handover | the supply read from its source, one operating point fewer a run | ci-time-mismatch.md |
| pfdcp | detector runs end at 7 ns, one charge run gives both leads, the gain comes from the search runs | ci-time-pfdcp-duty.md |
| duty | none: every cheaper read deck stopped or moved the reading error | ci-time-pfdcp-duty.md |
| flow | none; the time-out is 60 minutes, since on two cores the flow starts beside the last loop corner at lower priority | |
| loop | none, see below | |

The budget's cut moved two figures outside the tolerance we set. The ISF rms figures at ff moved by
up to 6 % (tailn) and the double-kick linearity figure went from 9.23 to 1.02 % at ff. The older
kick train itself moved by 5 % and failed its own check at 14.19 % when started one period later,
while the new train repeats within 1.7 %, so the older ff figures carried that scatter. The jitter,
which the rows judge, stays within 0.6 %.

The four planted faults are unchanged. Each already runs the shortest bench that judges its row:
`filter_resistor` must move a row of the model and runs the model bench (cheaper now by the fit's
cut), `tap_length` the monitor bench, `freq_unlatched` the logic bench and `flow_async_clocks` the
flow.

## Figures before and after

Every row's figure in the clean-clone CI run of 4f60ec1 against that of af45bcf, the last CI run
of the design as it stands. The issue that asked for these cuts named CI 577c2c6 as the reference,
but 65 commits of design changes lie between 577c2c6 and af45bcf (the search followers left on in
lock, the comparator sized for mismatch, the bandwidth at the window's ends, the handover and
comparator mismatch benches), so only af45bcf tells a cut from a design change. The tolerance is
1 % of the figure or a tenth of its margin to the limit, whichever is larger, and exact for counts
and flags. Every point of every row was compared, and the table gives the largest change of each
row that moved:

| row | figure | limit | points | largest change: point, af45bcf → 4f60ec1 | tolerance | holds |
|---|---|---|---|---|---|---|
| model_agreement | loop.step_err_pct | at most 20 | 3 | ff, 18.71 → 18.84 | 1 % or a tenth of the margin | yes |
| drift_phase | drift.phase_err_ps | at most 100 | 3 | ff, 50.79 → 50.82 | 1 % or a tenth of the margin | yes |
| jitter | budget.jitter_ps | at most 4 | 3 | ff, 2.969 → 2.953 | 1 % or a tenth of the margin | yes |
| jitter_stretch | budget.jitter_ps | at most 3 | 3 | ff, 2.969 → 2.953 | 1 % or a tenth of the margin | yes |
| range_low | osc.fmin_ghz | at most 3 | 6 | tt temp=-40, 2.0607 → 2.0606 | 1 % or a tenth of the margin | yes |
| range_high | osc.fmax_ghz | at least 4.5 | 6 | ff temp=125, 8.2914 → 8.2919 | 1 % or a tenth of the margin | yes |
| band_overlap | osc.overlap_min_pct | at least 20 | 6 | tt temp=-40, 32.6 → 32.63 | 1 % or a tenth of the margin | yes |
| band_step | osc.step_max_pct | at most 10 | 6 | ss temp=125, 7.48 → 7.49 | 1 % or a tenth of the margin | yes |
| lock_time | start.lock_time_us | at most 5 | 3 | tt, 3.648 → 3.653 | 1 % or a tenth of the margin | yes |
| phase_spacing | phases.spacing_err_ps | at most 4 | 3 | ss, 2.053 → 2.055 | 1 % or a tenth of the margin | yes |
| ref_spur_stretch | pfdcp.ref_spur_dbc | at most -35 | 3 | tt, -108.82 → -108.92 | 1 % or a tenth of the margin | yes |
| divider_headroom | div.headroom | at least 1.1 | 6 | ff temp=-40, 2.6296 → 2.6293 | 1 % or a tenth of the margin | yes |
| wcomp_window | wcomp_mc.window_step_ratio | at least 1 | 3 | tt, 1.76567 → 1.76549 | 1 % or a tenth of the margin | yes |
| wcomp_offset | wcomp_mc.offset_sigma_mv | at most 4 | 3 | ff, 1.98397 → 1.9841 | 1 % or a tenth of the margin | yes |

These rows read the same figure at every point in both runs: loop_lock_tt, loop_lock, monitor_reading, power, flow_setup, flow_hold, flow_violations, drift_band_change, drift_lock, start_settled, bandwidth_low, bandwidth_high, phase_margin, phase_seeds, divider_speed, monitor_step, monitor_sweep, logic_tests, logic_reset, search_settle_step, search_settle_span, band_slew, park_settle, pump_reference_supply, handover_jump, duty_low, duty_high, duty_monitor_reading, duty_monitor_average, duty_monitor_load, duty_monitor_settle, duty_monitor_power, wcomp_toggles.

The figures that no row judges are in the bench notes, each against its own tolerance. Two moved
beyond it, both in the budget bench at ff, as said above. The model agreement at ff moved from 18.71
to 18.84 %. The loop bench is unchanged, and the one change in its block fit is the comparator read
at a 30 ps step (trips within 0.002 mV), which feeds the model that the step is compared with. We
have not run the two fits side by side to confirm that this is the cause. The row keeps 1.16 points
of room.

## The loop bench

At each corner the loop bench runs the block fit, a 4-cycle open run of the whole transistor deck,
then the step run (46 reference cycles of the whole deck at 1.25 ps) beside the settling run (about
145 cycles of the deck with the behavioural oscillator at 2.5 ps). The step and settling runs take
about 1,650 and 1,150 s at each corner, nearly all of the bench's 2,800 to 2,860 s of CPU in CI
4f60ec1 (run times in the README).

- Step run at a larger step. With the whole deck at 2.5 ps the ff step run stopped with "Timestep
  too small" after 59 ns, and its retry at 2 ps read model_agreement 32.53 % against at most 20
  (18.71 % at 1.25 ps in CI af45bcf), because the band gates drift with the step
  (doc/notes/loop-model-agreement-ff.md). The bench took 3107 s of CPU, against 2739 s in CI af45bcf,
  since the stop cost a second open run (build/runs/step25/loop_ff, schematic, on a busy machine). The step stays at
  1.25 ps.
- Fewer compared cycles. The model is compared over 40 cycles. On the step runs of CI af45bcf the
  largest difference keeps growing to cycle 39 at tt (5.42 % over 30 cycles, 6.80 % over 36, 7.04 %
  over 40), so a shorter comparison would read a smaller figure. We kept 40 cycles.
- The settling run ends itself once the lock flag has held 64 cycles and the error has settled
  (doc/notes/settling-own-end.md), and its 2.5 ps step is the largest at which the monitor's sampler
  lets the solve through (doc/notes/loop-step.md).

## Two cores

A second clean clone of 4f60ec1 ran `.ci/run` pinned to cores 0 and 1 (`taskset -c 0,1`,
`/usr/bin/time -v`), beside the six-core run for its first 65 minutes. It took 3 hours 6 minutes (11,155 s by its own clock, `/usr/bin/time` 3:05:57) and 6.14
CPU-hours (21,907 s user and 198 s system), and ended SIGNOFF PASS: the specification check took
9997 s (45 of 45 items) and the faults 1046 s (4 of 4 caught). By 110 minutes it had finished 16 of its 68 bench
runs. The three loop corners took 3301, 3401 and 1746 s of wall time and 3272, 3351 and 2834 s of
CPU, 9457 s in all, more than on six cores (8492 s), since at the start the tt and ss corners ran
four ngspice processes on two cores. The benches took 19,957 s of CPU in this run, about the same as
on six cores (19,755 s), and the last loop corner ended 86 minutes in.

So a two-core machine needs about three hours, against the 110 minutes we aim at and the 120
after which CI stops a run.

## What 3 CPU-hours would take

The loop bench's floor is about 2.3 CPU-hours (8,264 and 8,492 s in the last two CI runs) as long as its step run needs 1.25 ps, which leaves
about 0.7 CPU-hours for everything else. Merges would save the block fits that several benches
repeat at the same corner, but each renames locked figures, so they wait for a change of the
locked rows:

| merge | saves (estimate) | figures it would rename |
|---|---|---|
| start and drift figures from the model bench's fit | 50 to 100 s of CPU a corner | start.lock_time_us, start.moves_after_lock, drift.band_changes, drift.phase_err_ps, drift.lock_drops |
| the budget from the model bench's fit | 63 to 95 s a corner | every budget figure, among them budget.jitter_ps |
| the phases bench's nominal point from the oscillator bench | the phases fit | phases.spacing_err_ps, phases.seeds |
| the divider search in the oscillator bench | about 3 s a point | div.fmax_ghz, div.headroom |
| pfdcp's pump currents, reset and dead zone from the block fits | part of pfdcp | pfdcp.ref_spur_dbc |

Together they come to a few hundred seconds, well short of the gap. A loop step run at 2.5 ps would
halve the loop's largest part (pending `loop_step`).

## Before the two-core goal

The clean-clone CI run of bb7e628 took 98 minutes. Four changes brought it to 43 minutes (CI of
79272ec): the locked rows start the loop, drift, budget and oscillator benches first, the tuning
decks take 2 ps, the block fits read the monitor from a short sweep and run bands 0 and 15 only up
to the park voltage, and the settling deck ends itself once its figures are decided (notes
"Oscillator tuning runs at 2 ps", "Short monitor sweep for the block fits", "The settling deck's
own end" and "Settling run stop at ff -40 C"). Every bench but the loop runs under `nice -n 10`.
