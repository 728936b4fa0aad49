# Divider speed and headroom

The divider is four TSPC toggle stages. The first stage sees the ring's own frequency, so it sets
the chain's speed. Its clock comes from div_tap, a 2-fin inverter on p0, and every other phase
carries an equal tap so that the divider's load does not skew lane 0. The `div` bench finds the
highest clock that tap and chain divide by 16 and compares it with the ring's fastest frequency
(band 15, vctl at 0.2 W over the pump's top) measured in the same run at the same corner and
temperature.

## How the bench measures

The clock is a rail-to-rail sine through 100 Ohm into div_tap, whose output (with its wire load)
clocks the first stage. A sine rises from 20 to 80 % in 0.205 of a period, slower than the ring
itself (0.143 to 0.172 for band 15 at the pump's top, printed as `ring_rise_share`), so the tap is
not given a sharper input than it will see. The sine starts at 0 V, because with the tap's input at
mid-rail the operating point failed at 125 C. The tap's supply is measured on its own.
Each trial runs 64 input cycles at 80 points a cycle (3 ps at most) and checks the last 48. A trial
passes when div4 and div both swing past 90 % and 10 % of VDD and every rising edge of div4 (div)
comes 4 (16) input periods after the last one, within 5 %. The search steps up in 4 GHz steps to the
first failure and then halves to 0.25 GHz. The first failure ends the grid, so a pass above a
failing window is never reported. Supply power is taken at 4 GHz.

The ring is a full transistor run of the oscillator bench for band 15, so every run measures the
ring as it stands in the tree. Its top band was being moved up while these runs were made, which is
why the ring figure at ff -40 C moved from 7.91 to 8.36 GHz between two runs.

## Results

With the tap (schematic, folders under `build/runs/div/` of the r-osc worktree), tap and chain
divide at least 2.49 times faster than the ring's fastest at every point that ran. ff -40 C has the
fastest ring. The 2-fin tap is strong enough, so it keeps its size. At ss 125 C the bench stops in
its band 15 ring run, because the search followers hold pb_band 19.1 mV off pb_raw
(doc/notes/osc-ring-rework.md). The bench's search alone, run by hand there, found tap and chain
dividing to 15.75 GHz, 2.44 times the ring's 6.456 GHz at the pump's top with search low
(build/runs/diag/div_ss125 and build/runs/osc/ss125_search_low, 38 s). That is a diagnostic, not
the bench's figure.

| corner | temperature (C) | fmax (GHz) | ring fastest (GHz) | headroom | chain power at 4 GHz (uW) | tap power (uW) | ring rise share | wall time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 21.75 | 8.20 | 2.65 | 8.37 | 1.66 | 0.145 | 50 |
| tt | 25 | 20.50 | 7.74 | 2.65 | 8.33 | 1.88 | 0.156 | 46 |
| tt | 125 | 19.25 | 7.07 | 2.72 | 8.64 | 2.39 | 0.172 | 49 |
| ss | -40 | 18.00 | 7.22 | 2.49 | 6.85 | 1.26 | 0.143 | 46 |
| ss | 125 | stopped | | | | | | 5 |
| ff | -40 | 24.75 | 9.19 | 2.69 | 10.51 | 2.31 | 0.147 | 48 |
| ff | 125 | 22.50 | 8.05 | 2.80 | 10.84 | 3.43 | 0.171 | 50 |

The runs below drove the chain straight from a pulse source with 12 ps edges, before the tap and
the reworked ring (schematic, run folders under `build/runs/div/`).

| corner | temperature (C) | fmax (GHz) | ring fastest (GHz) | headroom | power at 4 GHz (uW) | folder |
|---|---|---|---|---|---|---|
| tt | -40 | 23.25 | 7.37 | 3.16 | 8.29 | tt-40 |
| tt | 25 | 22.00 | 6.99 | 3.15 | 8.25 | tt25 |
| tt | 125 | 20.75 | 6.52 | 3.18 | 8.52 | tt125 |
| ss | -40 | 19.25 | 6.40 | 3.01 | 6.78 | ss-40 |
| ss | 125 | 17.25 | 5.59 | 3.09 | 6.99 | ss125 |
| ff | -40 | 26.50 | 8.36 | 3.17 | 10.41 | ff-40 |
| ff | 125 | 24.25 | 7.47 | 3.24 | 10.68 | ff125 |

The limits are 4.5 GHz and a headroom of 1.1, so the chain needs no speed change. Power at tt is
under 2 % of the 0.5 mW budget. Note that ss at -40 C is one of the crossings.

At the supply crossing (ff, 125 C, 0.665 V, folder `ff125_0v665`) the chain divides to 22.0 GHz
against a ring of 7.03 GHz, a headroom of 3.13.

The passives move the ring but not the divider. With rfac = cfac = 0.8 at ss the ring reaches
7.41 GHz at -40 C (headroom 2.60, `ss-40_rc0.8`) and 6.15 GHz at 125 C (headroom 2.80,
`ss125_rc0.8`). With 1.2 at ff and -40 C it drops to 6.03 GHz (headroom 4.39, `ff-40_rc1.2`).

## Slow clocks

With the step set to a fraction of the period alone, a 1 GHz trial stopped with "Timestep too small"
at the first clock edge, because the step (12.5 ps) was longer than the edge. The step is now
capped at a quarter of the edge. With that, a 1 GHz input (125 MHz at the last stage) divides at
ss and ff at 125 C (folders `hold_ss125_f1` and `hold_ff125_f1`). That is about half the lowest
band's bottom at tt (1.88 GHz, `build/runs/osc/tt25`), so the dynamic nodes hold through the
slowest clock that the ring gives there.
