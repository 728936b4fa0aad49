# Model: event oscillator for the long runs

The start, drift and logic benches ran the model's oscillator at its own rate, with the step
bounded to 10 points a period of the band in use. The sine out of `model/vco.va` went through an
`adc_bridge`, which switches on the first time point past the crossing, so every edge reached the
divider up to one step late (25 ps at 4 GHz). The phase node `cycles` does not show that, but the
detector does, and the loop locked the late edge to the reference. The 205 us drift ramp took 755
to 970 s a corner and each 25.5 us cold start of the start bench 70 to 130 s.

## Fix

The deck now has a second oscillator, chosen by `"oscillator": "event"` in the parameters, and the
three benches use it. It is the same `gurnard_vco` with two new parameters. With `divide=4` its
output runs at a quarter of the ring's rate, so one bridge gives div4 directly. With `land` set,
each step is bounded to end 0.05 ps past the next edge of that output at the present frequency, so
the bridge switches on the edge and the step needs no other bound from the oscillator. The bridge
carries 2 ps, its own delay plus that of the divide-by-4 stage it replaces. The preset step runs
and the divider fault of the logic bench keep the ring oscillator.

We first tried what the settling deck does, an XSPICE `d_osc` driven by the frequency formula in a
B-source, with the phase node as a separate integral. `d_osc` does not integrate its control. It
takes each half period from one sample of the control near the end of the half period before, so
its edges drift away from any integral whenever the frequency moves. With a 6 % step of the
control (5 ns time constant) the `d_osc` edges fell 0.0012 of its period behind the integral for
good, 1.2 ps at 1 GHz (model probe, build/runs/evosc/dosc_probe). A band search takes
several such steps, so the phase node would have read tens of picoseconds off the edges the
detector sees. Landing the step on the edges keeps one integral for both.

The reference also left the analog side. Every edge of its pulse source was a breakpoint, after
which ngspice restarts the step at a tenth of the 2 ps edge and doubles it back over a dozen points.
A `d_osc` at fref, gated off until a quarter period before `tref0`, gives the same edges with no
time points. They come about 0.4 ps earlier than through the pulse's bridge.

With both, the deck's step limit is a reference period over 8. In lock that is one point per edge
of the quarter-rate output, and it leaves about ten points on the filter's fast pole (about 6 ns at
tt) and on the slew bypass (5 ns).

## Runs

Cold start at 250 MHz for 8 us with the default tt parameters (model, build/runs/evosc/probe_cold):

| oscillator, reference, step limit | time points | wall time | lock | settled error |
|---|---|---|---|---|
| ring, 10 points a period, pulse (ring) | | 29.5 s | 1.880 us | -7.93 ps |
| event, pulse, tref/32 (event, first version) | 177776 | 11.7 s | 1.876 us | -1.66 ps |
| event, clock, tref/32 (varD) | 129903 | 8.1 s | 1.876 us | -2.05 ps |
| event, clock, tref/8 (varB) | 77770 | 4.0 s | 1.876 us | -2.05 ps |

The start bench at tt (build/runs/evosc/start_tt, 238 s with its fit of 213 s), and each cold run
again with the ring oscillator on the same fitted parameters (build/runs/evosc/compare). Both are
model runs, two at a time:

| reference | lock, ring | lock, event | largest error after lock, ring / event | settled error, ring / event | run time, ring / event |
|---|---|---|---|---|---|
| 187.5 MHz | 3.941 us | 3.947 us | 25.18 / 2.05 ps | -22.73 / -2.05 ps | 70 / 12 s |
| 250 MHz | 2.028 us | 2.004 us | 8.42 / 2.05 ps | -7.83 / -2.05 ps | 89 / 15 s |
| 281.25 MHz | 1.909 us | 1.895 us | 2.71 / 2.04 ps | -2.59 / -2.04 ps | 99 / 13 s |

Search and the final band were the same both ways, and no band moved after lock. The 187.5 MHz
reference now leaves search in band 2, where the earlier start run (the CI run of a3f84df) found
band 3 and locked at 3.515 us. That comes from the fit, since the filter's C2 and the fitted ladder
have changed since, and the ring oscillator takes band 2 on today's parameters as well. On that
run's own parameters (its params_*.json) the event oscillator gives (model,
build/runs/evosc/compare, ci_*):

| reference | lock, that run (ring) | lock, event | settled error, that run / event |
|---|---|---|---|
| 187.5 MHz | 3.515 us | 3.531 us | -22.80 / -2.05 ps |
| 250 MHz | 2.144 us | 2.140 us | -7.78 / -2.05 ps |
| 281.25 MHz | 1.941 us | 1.924 us | -2.59 / -2.04 ps |

The ring oscillator on those parameters gave 3.515 us, 25.27 ps and -22.80 ps at 187.5 MHz again
(ci_187p5_ring), so the ring path itself is unchanged.

The phase errors are the figures that changed. With the ring oscillator the settled error held
the bridge's lateness, which depends on where the time points fall against the edges and reached
23 ps at 187.5 MHz.
With exact edges every reference settles at -2.05 ps, because div comes 3.05 ps after the phase
and the reference edge 1 ps after its own time.

The drift bench at tt (build/runs/evosc/drift_tt, 463 s with its fit of 290 s) ran its 205 us
ramp in 172 s. The same ramp from the same parameters ran again both ways, side by side (model,
build/runs/evosc/compare, drift_ring and drift_event):

| oscillator | ramp run | lock | band changes | largest error after lock | error before the band change | lock drops |
|---|---|---|---|---|---|---|
| ring, 10 points a period | 755 s | 0.772 us | 1 (94.5 us) | 31.07 ps | -9.2 ps | 0 |
| event | 181 s | 0.759 us | 1 (95.4 us) | 38.64 ps | -3.1 ps | 0 |

The largest error is the overshoot after the band change, 40.3 ps above the error just before it
with the ring oscillator and 41.7 ps with the event one. The figure grows by about the offset that
the bridge's late edges used to hold the other way.

The logic bench (build/runs/evosc/logic_before and logic_after) passed all 12 cases both ways, with
no unknown outputs, in 390 s of cases before and 88 s after. The slip case caught the slip 1334
cycles after it began against 310 before, inside the 2048 allowed. The 1024-cycle count flags a
miss of two div4 edges or more, and the window in which the slip begins loses fewer than that, so
the exact edges flag it at the end of the next window. With the ring oscillator the jitter of
the bridge's edges can add the second edge to the first window.

## d_cosim messages

The event decks log a few "XSPICE time is behind vtime" messages from d_cosim, 1 to 12 a run,
all during reset, search or acquire and none after lock. d_cosim runs the logic when a step is
about to be accepted, and ngspice can still shorten that step afterwards, so the logic has run up
to a few hundred picoseconds past the redone step. Its outputs are scheduled at its own time plus
its delay, so they come out at the same time either way, and the lock times above agree with the
ring oscillator's within 1.2 %. At a step limit of tref/32 the 8 us cold start gave none and the same
results as at tref/8.
