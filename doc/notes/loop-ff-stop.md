# Settling run stop at ff -40 C

The loop bench's settling run at ff -40 C stopped with "Timestep too small" at 356.636 ns, at the
89th reference edge, as in both clean-clone CI runs, and was run again from the start at 2 ps.
We reproduced the stop at a 2.5 ps step (build/runs/loopwork/ff-40/settle, retries.txt,
schematic). The settling deck now puts extra time points around every reference edge, and the
same deck then ran through without the retry.

## What switches at the stop

A copy of the deck that kept every node from 340 ns on (build/runs/loopwork/ff-40-diag) shows a
loop that has long been locked. The lock flag is high, and the divided edge comes 5.1 ps before the
buffered reference in every cycle. The stop falls 51 ps after the start of the reference source's
edge, on the rising edges of the monitor gate's `start` and `clk` (50.4 and 50.6 ps), while
`launch2` falls, the lead sampler resolves and the detector's reset pulse ends. The step there was
the full 2.5 ps (4.8 time points in each 10 ps), as the truncation error did not limit it.

The last four cycles before the stop put every one of these edges at the same time to within
0.1 ps, so no event of the circuit is new at the 89th edge. Only the placement of the time points
against the gate's edge changes from cycle to cycle, and once in a while the first Newton try at
that edge fails and every shorter try after it fails too (the note "Loop decks at a 5 ps step",
section "Why they stop").

## What we tried

All runs are copies of the ff -40 C settling deck of build/runs/loopwork/ff-40 (schematic).

| deck | result | run |
|---|---|---|
| as the bench wrote it, 2.5 ps | stops at 356.636 ns, 89th edge | ff-40/settle |
| paused three quarters of a cycle after each reference edge (the settling deck's own end) | stops at 368.636 ns, 92nd edge, at the same 51 ps | ff-40-stops |
| paused on the buffered reference's own level, twice a cycle | stops at 24.64 ns, 27 ps after a pause inside the reference edge | ident_vstops |
| the same deck without pauses, 80 ns | runs through | ident_vplain |
| paused as the settling deck does, with a time point every 5 ps from 120 ps before to 160 ps after each reference edge | runs through and ends itself at 579.6 ns (145 cycles), lock flag held 64 cycles, settled at 0.216 us, phase error -5.30 ps | ff-40-edges3 |

The pauses move the time points a little, about three extra points at each pause, because `stop
when time` sets a breakpoint. On 20 cycles of the same deck that moved the reference and divided
edges by up to 0.11 ps (ident_plain against ident_stops). It moved the stop by three cycles but
did not remove it. A pause on the reference's level lands inside a sharp edge, and the resume from
there failed at once, so the deck pauses at a quiet time.

## What the bench does

The settling deck has a source of its own (`Vedges`) that drives only a resistor and has a corner
every 5 ps from 120 ps before to 160 ps after each reference edge. ngspice makes each corner a
breakpoint and restarts trap there at first order with a tenth of the step, so the detector, the
monitor's gate and its samplers switch under steps of 2 ps or less, while the rest of the cycle
keeps 2.5 ps. That costs about a tenth more time points, 1814 a reference cycle against 1648
without them over 200 to 360 ns of the two ff runs above, and far less than the 2 ps retry did.
The retry stays for a run that still stops.

We have one ff run through with the extra points. It shows that this stop is gone, not that the
deck can never stop. The whole transistor deck (the step run) has no such points and still falls
back to 2 ps when it stops. A firmer cure would be in the monitor's gate, whose `start` and `clk`
were the fastest nodes at the stop, or in a simulator that restarts a rejected time point from the
last accepted solution.
