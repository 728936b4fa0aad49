# Tuning deck stall at -40 C after the ring rework

The drift bench at tt stopped in its block fit, because the oscillator's tuning deck for band 8 at
-40 C failed with "Timestep too small" at 5.88 ns (trouble with node `vb3#branch`). That is the
start of the last vctl step (0.411 to 0.455 V in 20 ps). The stop repeats on the same deck, so it
is not a matter of load on the machine. The same deck with one capacitor on p0 in place of the
eight div_tap cells stopped at its first time point on `xdac.pd`, so the taps are not the cause.

| deck (band 8, tt -40 C, schematic) | result |
|---|---|
| as the fit wrote it, 2 ps | stops at 5.88 ns |
| 1 ps step | runs through |
| 2 ps with `rshunt=1e10` | runs through |
| 2 ps, one 1 fF load on p0 instead of the taps | stops at 0 s |

The loop decks already give every node 10 GOhm to ground below 0 C, where the divider's dynamic
nodes left the operating point singular. The tuning deck needs the same shunt below 0 C, which
belongs in bench/osc.py. With that shunt the drift bench ran through at tt (band changes 1, largest
phase error 44.96 ps, lock drops 0, model with the ring fitted at -40 and 125 C, schematic, run
build/scratch/overlay2/build/runs/drift/tt). The runs are under build/scratch/stall and were made
on this branch's tuning deck with its instances moved to the new ports by hand, as bench/osc.py was
not yet ported here.
