# Follower offset between the oscillator bench and the loop decks

On the reworked ring the loop bench's open run at tt 25 C put the whole transistor deck 125.2 MHz
(3.1 %) above the oscillator bench at the preset point (band 7, vctl 0.3414 V), against +25.0 MHz
before the rework (CI 79272ec). The loop still locked, because the step run takes its lock point
from the open run, but the offset is a property of the design and not of the deck.

The oscillator bench's tuning deck holds `search` high, so slew_rc's followers drive nb_band and
pb_band, and their systematic offset starves the ring. The loop decks run with `search` low, where
the slew capacitors sit at the raw levels. A DC deck of band_dac, slew_rc and bias at band 7 gives
the levels below (tt 25 C, schematic, build/scratch/follower).

| search | nb_band - nb_raw (mV) | pb_band - pb_raw (mV) |
|---|---|---|
| low | -0.02 | -0.02 |
| high | -1.72 | +2.72 |

Both offsets lower the band current, so in a cold start the search counts a ring about 3 % slower
than the one the loop gets. After handover nb_band and pb_band move to the raw levels with the
filters' 8 us time constant, and the pump has to follow about 28 mV of vctl at 4.5 GHz/V. This is
the follower offset of finding W2, but systematic, and larger than the 1 mV the plan asks of the
random part. It should be trimmed in slew_rc (or auto-zeroed as W2 proposes) before the search is
trusted near a band edge. Note that the model bench, the start and drift benches and the loop
bench's fit all take the ring from the oscillator bench's deck, so their band tables carry the same
3 % until then.

The loop figures came from build/scratch/overlay/build/runs/tt25 (loop bench at a7b9db4 with the
tuning deck's instances moved to the new ports, since bench/osc.py was not yet ported on this
branch).
