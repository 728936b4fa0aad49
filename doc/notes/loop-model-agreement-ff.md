# Loop step against the model at ff on the reworked ring

On the reworked ring the loop bench's step run at ff -40 C leaves the model after about 18 cycles.
The transistor loop takes the 100 ps step to -1.5 ps by cycle 18 with no overshoot, and then its
error runs away at about -1.2 ps a cycle to -26 ps at cycle 40, while the model overshoots to
+14.6 ps and decays. The row model_agreement reads 33.47 % against 20 % (signoff run of the ring
branch at 812b7b9, build/signoff/gurnard/spec/loop/ff/step_compare.txt). At tt 25 C it
reads 10.50 % and at ss 125 C 2.89 %, where the ring before the rework gave 2.23, 4.99 and 3.03 %.

## What we checked (three attempts)

- The band gates drift slowly in the step run: nb_band rises about 0.2 mV and pb_band falls about
  0.2 mV over the 184 ns, which raises the ring by about 0.8 MHz, the size of the run-away (about
  225 ppm of the divided period). vctl falls 1 mV over the same time, so the loop is steering
  against a ring that keeps speeding up.
- At t = 0 the logic's band bits are still 0, so the operating point puts nb_raw at band 0's level
  (0.3556 V) and it reaches band 6's 0.3791 V within 10 ns. The band gates start at their preset
  and jump about 0.06 mV as the ring starts (probe of the step deck, 60 ns, /tmp run, not kept).
- The running ring's mean gate current, over whole periods of a 12 ns tuning deck with search low,
  is -2.5 nA on nb_band and +1.7 nA on pb_band at ff -40 C. Presetting the gates at the level that
  this current gives through Rslew (0.33 and 0.21 mV away) left the run-away as it was (35.84 %)
  and made the open run's operating point fail at tt 25 C, so the preset went back to the DC levels
  (build/runs/loopfix).
- The tuning deck with the loop deck's options (xmu 0.45, rshunt 1e10) drifts about a third as
  fast as the whole deck, so the options alone do not explain it.

- With the ff gains from the budget bench (39.4 GHz/V on nb_band, -31.7 on pb_band) the band gates'
  drift over the 184 ns step run (+0.19 and -0.20 mV) raises the ring by about 14 MHz, which is 2.9
  mV of vctl, while the loop moved vctl only 1.7 mV. So the drift alone accounts for the run-away.
- The first 60 ns of the same step deck were run again at other steps and methods (probes, not
  kept). From 20 to 60 ns nb_band rose 0.020 mV at 2.5 ps (trap), 0.027 mV at 2 ps, 0.010 mV at
  1.25 ps and 0.018 mV at 2.5 ps with gear, and pb_band fell by about the same. A circuit effect
  would not shrink with the step, so most of the drift looks like the integration error of the
  ring's large band devices on the high-impedance filter nodes, not something the chip would do.

## Fix

The whole deck's open and step runs now take a 1.25 ps step (1 ps on a retry), and the settling run
keeps 2.5 ps. With the bench at that step (build/runs/step125, schematic) the row reads 13.96 % at
ff -40 C, and 5.25 % at tt 25 C and 1.57 % at ss 125 C, where it read 10.50 and 2.89 % at 2.5 ps,
so the smaller step moved the transistor response toward the model at every corner. The step run
takes about 1170 to 1210 s at each corner instead of 11 to 18 minutes, and the loop bench about
23 minutes. Every other loop figure stayed within rounding of the 2.5 ps runs (locked 1, monitor
error 0.55, 0.22 and 0.65 steps, power 1.590, 1.476 and 2.178 mW).
