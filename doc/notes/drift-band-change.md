# Drift ramp: no band change at ss

The drift bench first started the behavioural loop cold at -40 C and ramped it to 125 C in 200 us.
The reworked ring drifts by a few per cent over that range at most (+252 ppm/K at tt, +427 at ff,
-85 at ss, fitted from the oscillator bench at both ends), which moves vctl by less than a band's
span over the window. The bench picked its reference so that search left the cold lock as near as
it could to the edge that the drift drives vctl toward. At ss the ring slows by 1.4 % over the
ramp, about 15 mV of vctl, while the highest lock point search can leave sits 0.42 of the window
below VH, so the ramp ended without a band change (0 changes, build/runs/drift10/ss, model, first
attempt; the clean-clone CI run of a3f84df gave the same).

Tracking itself leaves a lock point anywhere in the window, since each drift move puts the loop a
band's step away from the edge it crossed. The ramp now starts from such a point. The loop locks at
-40 C in manual mode on the band that search leaves for 250 MHz, with the reference set so that
the lock point sits 0.3 of the ramp's expected vctl travel inside the window edge that the drift
drives toward (at least 0.04 of the window, clear of the comparator's hysteresis). At 3 us the band
is handed to the logic's own tracking, and the ramp runs from 4 to 204 us.

At ss this gives one band change (8 to 9), 39.6 ps of largest phase error and no lock drop
(build/runs/s7/drift_ss, model, second attempt: reference 273.3 MHz, lock point 0.4107 V against
VH 0.4161 V, expected travel 15.2 mV, ramp run 732 s).

In the clean-clone CI run of bb7e628 every corner takes one band change with no lock drop: 38.6 ps
of largest phase error at tt, 29.5 ps at ss and 46.8 ps at ff (model, on the event oscillator).
