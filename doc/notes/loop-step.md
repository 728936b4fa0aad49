# Loop decks at a 5 ps step

The two closed decks of the loop bench still run at 2.5 ps (2 ps on a retry). We tried to bring
them back to 5 ps, one option at a time, on copies of a complete CI run of the decks cut to about
20 reference cycles after the pump turns on. Nothing we tried lets them run at 5 ps at ff -40 C,
and tt stops as well, so the step stays where it is. All runs are schematic and sit in
`build/runs/step5`, one folder a run, named after corner, deck and setting.

## Where the runs stop

At 5 ps with the present options (trap, `xmu=0.45`, `vntol=1e-5`, 10 GOhm shunts below 0 C):

| deck | corner | stop | what switches there |
|---|---|---|---|
| step (whole loop) | ff -40 C | 0.061 ns | band inputs crossing the kit buffers, first divider stage |
| settling | ff -40 C | 8.61 ns | reference edge that clocks cp_en high |
| step | tt 25 C | 31.2 ns | about five cycles after the pump turns on |
| settling | tt 25 C | 24.6 ns | about four cycles after the pump turns on |
| step | ss 125 C | 6.2 ns | before the pump turns on |
| settling | ss 125 C | none in 94 ns | |

The same copies at 2.5 ps reproduce the CI runs exactly. The ff settling copy stops at 52.63 ns
as CI did (`ff_settle_s2p5_control`), and the ss settling and tt step copies give the CI edges to
within 1e-6 ps (`ss_settle_s2p5_control`, `tt_step_s2p5_control`).

## Why they stop

At every stop the last time point used the whole Newton limit on each try, 100 iterations (300 with
`itl4=300`), while the step was cut by eight each time down to 6e-24 s. From a converged point a
step that short should converge in a couple of iterations, so the retries cannot be starting
from the last accepted solution. They start from the last Newton iterate instead. The BSIM-CMG
devices come in through OSDI, which evaluates them at the previous iterate with no predictor and no
limiting, and ngspice does not reset that iterate when it rejects a step. Once one try at a sharp
edge diverges, every shorter try begins from the diverged point and fails too. We read this from
the ngspice source and the runs below, and did not build a patched simulator to confirm it.

Two runs point the same way. With the XSPICE parts replaced by sources at their start values, the
step deck stops at 58 ps naming node ref (`ff_step_s5_noxspice_diag`). Ref is idle behind 50 Ohm
at that time, far from the switching divider, so the whole solution is gone rather than one node.
Under `set ngdebug` the operating point of the same deck reports NaN at ref before gmin stepping
rescues it (`ff_step_s5_ngdebug`). With the XSPICE parts in, ngspice names no node at the stop
("cause unrecorded").

So the step size only decides how often a first try diverges. At 2.5 ps that is rare at tt and ss
and happened once in each deck's CI run at ff. At 5 ps it happens within a few cycles.

## What we tried

Runs on the ff decks, 5 ps unless noted. "Reached" is where the run stopped.

| setting | step deck reached | settling deck reached |
|---|---|---|
| present options | 0.061 ns | 8.61 ns |
| gear, `maxord=2` | 0.649 ns | 0.606 ns |
| trap, `xmu=0.5` | 0.152 ns | |
| trap, `xmu=0` | 0.281 ns | |
| trap, `maxord=1` | 9.50 ns after 673 s, then ngspice aborted on heap corruption | |
| `set xtrtol=7` (trtol for XSPICE decks) | 0.436 ns | 8.61 ns |
| `set xtrtol=0.5` or `0.2` | first points (0.05 ps) | |
| `reltol=1e-4` | no operating point | no operating point |
| `reltol=3e-3 vntol=1e-4 abstol=1e-10` | 0.037 ns | |
| `itl4=300` | 0.061 ns | |
| `gmin=1e-10` | 0.059 ns | |
| `rshunt=1e9` | 0.061 ns | |
| `cshunt=1e-17` | 0.649 ns | no operating point |
| `minbreak=1e-14` | 0.061 ns | |
| KLU instead of Sparse | 0.061 ns | |
| `convstep=10 convabsstep=1` (bridge input limiting off) | 0.061 ns | 8.67 ns |
| the same with gear | | 8.67 ns |
| `convstep=100 convabsstep=100` | 0.061 ns | |
| logic bridge edges 50 ps instead of 20 ps | | 4.61 ns |
| logic bridge input delay 5 ps instead of 1 ps | | 8.61 ns |
| divided-clock bridge edges 30 ps instead of 15 ps | | 8.61 ns |
| the same with the input limiting off | | 4.61 ns |
| 4 ps step | ran 20 ns, 3847 steps rejected | 20.6 ns |
| 3.125 ps step | ran 20 ns | |

Turning off the input limiting of the bridges moves the settling deck past the reference edge, to
the enable buffer's edge 65 ps later, but at tt it stopped earlier than without it (16.6 against
24.6 ns). Slower bridge edges do not help either, and the 50 ps edges stop at the reference edge a
cycle earlier.

## Cost and accuracy where 5 ps ran

The ss settling deck ran its 94 ns at 5 ps in 173 s of transient, against 338 s at 2.5 ps on the
same machine, so 7.3 s instead of 14.4 s a reference cycle. Its divided-minus-reference error moved
by up to 0.91 ps against the 2.5 ps run, over the 0.5 ps that we allow. About half of that is the
measurement itself. The buffered reference edge is over in a few 5 ps points, so its crossing,
found by linear interpolation between points, moves by up to 0.49 ps. The divided edges moved by up
to 0.55 ps.

The step deck gains nothing from a larger step, and its edges move. Its ring sets the step through
the truncation error for much of the run. On this machine at ff, 20 ns took 287 s at 2.5 ps,
300 s at 4 ps and 329 s at 3.125 ps (`ff_step_s2p5_control`, `ff_step_s4_base`,
`ff_step_s3p125_base`). At tt, 5 ps took 502 s for 31 ns against 377 s for 32 ns at 2.5 ps, with
8.8 Newton iterations a point instead of 3.9 (`tt_step_s5_base`, `tt_step_s2p5_control`). The
ring's period also depends on the step, so the divided edges of the tt run at 5 ps came 18 to
28 ps away from the 2.5 ps run over the four cycles it reached.

The same holds between 2.5 and 2 ps. Our 2.5 ps copy of the ff step deck puts the first divided
edge 12 ps away from the CI run, which had been retried at 2 ps, and the ff settling copy differs
from its 2 ps run by up to 0.79 ps. A retried step run therefore starts from a different error than
the open-loop run at 2.5 ps that set its reference delay, which is what the 89 ps step at ff
(against about 100 ps at tt and ss) in that CI run shows.

## What the benches do

The settling run keeps its 2.5 ps step with the 2 ps retry, and the whole deck's open and step runs
now take 1.25 ps with a 1 ps retry, for the model comparison (doc/notes/loop-model-agreement-ff.md).
A larger step needs a simulator that
restarts a rejected time point from the last accepted solution, or device models with voltage
limiting. Deck options cannot supply either.
