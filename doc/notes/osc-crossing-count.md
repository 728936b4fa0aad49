# Crossing count of the oscillator bench

The oscillator bench takes each segment's frequency from the differential crossings of p0 and p4,
two a period, and returns half the count less one over the time between the first and the last.
The known-answer tests on synthetic waves found two ways in which that count went wrong without
an error.

A sample that falls exactly on zero was counted twice. The crossings were found where `np.sign`
of p0 - p4 changes, and `np.sign` gives an exact zero a side of its own, so the steps from -1 to 0
and from 0 to +1 both gave an edge, at the same time. A sine of 5 GHz sampled every 2 ps hits zero
on every half period, and the bench read it as 10.7 GHz. In a real run the two nodes have to agree
to all written digits at a sample, so this is rare, but each hit adds an edge and moves the
segment's frequency by about 1/n for n edges (3 % at 30 edges). A sample at zero now counts as
above it, as in `measure.crossings`, so the sides alternate and every edge is counted once.

A value that ngspice wrote as `nan` was dropped without a word. Its interpolated edge was NaN and
fell out of the segment's window, so a NaN next to a crossing lost that edge and read the segment
about 1/n slow. `frequencies` now refuses a record with a value that is not finite, and one that
does not have the deck's 13 columns.

Neither fix changes a figure of a clean run. The oscillator bench at tt, both temperature ends,
after the change (`build/runs/tests_osc_tt`, schematic) gives the figures of the clean-clone CI run
of 7c30cf9 to every digit that the datasheet prints, and the tuning plots it wrote are identical to the committed ones.

| figure, -40 / 125 C | CI 7c30cf9 | after the change |
|---|---|---|
| fmin_ghz | 2.046 / 2.309 | 2.0456 / 2.3088 |
| fmax_ghz | 8.198 / 7.243 | 8.1981 / 7.2427 |
| overlap_min_pct | 32.84 / 45.88 | 32.84 / 45.88 |
| step_max_pct | 8.88 / 8.41 | 8.88 / 8.41 |
| duty_min_pct | 49.9 / 49.45 | 49.9 / 49.45 |
