# Loop decks stop with "Timestep too small"

The loop decks were planned at a 5 ps step (1/50 of the period at 4 GHz). At that step the whole
transistor deck and the settling deck stopped with "Timestep too small" after a few to a few tens
of reference cycles, with the step cut to about 1e-23 s and no node named (runs under
build/runs/dev1, build/runs/opt and build/runs/sx at tt, schematic). The same deck stopped at the
same time point whatever gmin, reltol, abstol or iteration limit was set, and a small change to any
circuit moved the stop to another cycle.

## What we found

Three inverters of the kit's devices driven by a sine source stop the same way, with trap, at 5 ps
and at 2.5 ps. Gear, trap with `xmu=0.45` and trap at 1 ps run the same 200 ns through. This is
trap's undamped ringing on the small nodes of these devices.

In the loop decks most stops came 10 to 80 ps after a reference edge. The first ones were at the
logic's outputs. Only the six outputs that drive kit buffers had a 50 ps RC after their bridge, and
the bare bridge outputs (lock, state, code) stalled the solve at their ramp corners. Every logic
output now has the same RC, as an output cell and its wire would.

The later ones fell on the monitor's sample pulse, with a tap switching under it. With the monitor
replaced by a stub the settling deck ran 50 cycles through, and with the monitor's outputs cut from
the logic it still stopped, so the monitor's own nodes are the trouble, not the bridges. An extra
1 fF on the sampler's latch nodes also ran through, but the samplers then no longer wrote within
the pulse, and the monitor bench read +8 at every skew, so that was dropped.

| settling deck variant, 100 ns from the same start | result |
|---|---|
| trap, vntol 1e-5, 5 ps | stops at 28.6 ns |
| the same with gmin, reltol or itl4 changed | stops at 28.6 ns |
| gear, 5 ps (two decks) | stops at 20.6 to 68.7 ns |
| gear, 4 ps | stops at 68.6 ns |
| trap, xmu 0.45, vntol 1e-5, 5 ps (two decks) | one runs through, one stops at 16.6 ns |
| trap, xmu 0.45, vntol 1e-5, 2.5 ps (two decks) | both run through |

## What the benches do

Lock, settling, step and open-loop runs take a 2.5 ps step (1/100 of the period at 4 GHz) with trap,
`xmu=0.45` and `vntol=1e-5`. That is about twice the cost of 5 ps. A run that still stops is run once
more at 2 ps, and the stop is kept in retries.txt in its run folder. The monitor's robustness at a
coarser step is open.
