# Passive crossings on the reworked ring

We ran the oscillator, divider, bias and monitor benches again at the crossings after the ring and
bias rework (build/runs/crossings2, schematic, the corner's models with a header of the crossing's
own rfac, cfac, temperature and supply).

At ss 125 C with rfac = cfac = 0.8, band 0 starts at 3.73 GHz, so 3.0 to 3.73 GHz is not covered,
and the bands crowd together (largest step 5.31 %). The bias bench there stops with "code step not
seen", because its one-code step moves the band current by only 1.67 %. At ff -40 C with 1.2 the
oscillator bench stops because band 0 gives fewer than three edges in its first vctl segment. The
bands above band 0 miss the step and overlap rows there.

The cause is the one found before the rework (finding O2). The band and fine currents are set by
resistors and go as 1/rfac, while the ring's own offset current does not. Short resistors push
every band up and compress the spread, and long ones slow band 0 below what the bench's segments can
time. The fix is a band reference that does not follow the resistors, or a trim of the band
current, and it is not made yet. The row `crossings` in signoff/pending keeps the figures.
