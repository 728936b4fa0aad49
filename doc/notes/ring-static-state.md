# Ring static state at high band current

The reworked ring, like any ring of eight inverters with cross-coupled keepers, has a static state
with p0, p2, p4 and p6 high and the odd phases low. In that state each keeper pair sees equal
outputs, and only the keepers' strength against the stage's drive decides whether it holds.

## What we saw

Decks of the ring, band_dac, slew_rc (search high), bias, outbuf and div_tap loads were started from
the static state with a 20 uA, 20 ps kick into p0 at 0.3 ns and run for 8 ns (schematic, 2 ps step,
build/runs/quick/kick2_ss125_* in the ring worktree).

| corner | band | vctl (V) | result |
|---|---|---|---|
| ss 125 C | 0 | 0.266 (VL) | oscillates |
| ss 125 C | 7 | 0.4325 (VH) | held static, p0 and p4 at 0.504 V |
| ss 125 C | 15 | 0.4325 (VH) | held static, p0 and p4 at 0.511 V |

From the usual start (p0 low, p4 high) the same decks run, at 6.01 GHz in band 15. A ring started
in band 0 and stepped to band 15 with search high kept running while the band current rose
(build/runs/quick/ramp_ss125_b15_0.4325).

## Cause and fix

The plan's rebuilt stage, run by its reviewer, started from this state up to about band 15's
current, while the built ring holds it from band 7 at ss 125 C. We have not found which difference
makes it hold, and we did not strengthen the keepers, because that slows the top band. Instead the sequencer holds band 0 in reset and loads
band 15 only as search begins, and band_search reads a window of fewer than 16 div4 edges as a
stopped ring. The sequencer then parks in band 0 for 288 reference cycles and searches again, and
sets lol after three stopped tries (logic bench cases stopped_ring and late_start).

Not run: a start from the static state at the other corners, and on the oscillator bench.
