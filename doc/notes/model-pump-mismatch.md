# Model settles far off with unequal pump currents

With the pump currents measured on the transistor pump at tt (13.7 uA up, 14.75 uA down), the model's
phase-step response settles at +79 ps instead of near zero. Charge balance over the detector's 38 ps
reset pulse allows only about 3 ps for that mismatch. Each other group of fitted parameters
(oscillator, comparator, detector, monitor) leaves the settled error near -1 ps (runs
build/runs/bisect_*, model only). So the model's up and dn pulses are not as short as its
reset_delay says, or its pump does not integrate them as the transistor pump does.

Not fixed yet. Until it is, the loop bench sizes its closed run at 170 cycles, because the model's
error never stays inside the lock window, and row model_agreement stays open.
