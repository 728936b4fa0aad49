# Loop step against the model at ff on the reworked ring

On the reworked ring the loop bench's step run at ff -40 C leaves the model after about 18 cycles.
The transistor loop takes the 100 ps step to -1.5 ps by cycle 18 with no overshoot, and then its
error runs away at about -1.2 ps a cycle to -26 ps at cycle 40, while the model overshoots to
+14.6 ps and decays. The row model_agreement reads 33.47 % against 20 % (signoff run of the ring
branch at 812b7b9, build/signoff/gurnard/spec/loop/ff/step_compare.txt). At tt 25 C it
reads 10.50 % and at ss 125 C 2.89 %, where the ring before the rework gave 2.23, 4.99 and 3.03 %.

## What we checked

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

## Status

The cause is not found. Candidates still to run are the pump reference's recovery from the pump's
switching (its Vgs/R loop has its dominant pole on 2 pF), the gates' coupling from the fine path,
and the step deck at a 2 ps step. The row is listed in signoff/pending with its figure.
