# Model agreement: the model stood 4 MHz off the transistor deck at tt

In the clean-clone CI run of a3f84df the model's response to the 100 ps reference step differed
from the transistors by 29.2 % of the step at tt (13.7 % at ss, 16.7 % at ff). The transistor
loop settled with 7 ps of overshoot and the model with 31 ps, and the difference grew for about
13 cycles and then decayed slowly, as the response to a frequency step does.

## Cause

The loop bench linearised the band in use with a straight line fitted over the whole window, then
moved it by the whole deck's offset from the oscillator bench. At tt the lock point (0.3055 V) sits
near the bottom of the window, where band 7's local gain is 4.19 GHz/V against the line's 4.42. The
preset lock point was computed with the line's slope, so the transistor deck started at
4.0013 GHz, while the model, reading the same vctl off its line, started at 3.9970 GHz. That
4.3 MHz gap ramps the phase by about 4 ps a reference cycle, which the two loops then corrected
each in its own way.

## Fix

The lock point is now read off the measured band table moved by the deck's offset, and the model's
band in use is the tangent at that point: through the target frequency with the local gain of the
measured segment. With the tangent through the deck's true operating point, the model rerun on the
transistor record of that CI run (build/runs/s7/agree/tt, model against schematic) differs by
3.5 % at most over 60 cycles and 1.9 % over the first 36.

Whole loop bench runs with the tangent (build/runs/s7/loop_tt and loop_ff, schematic against model,
before the open run moved beside the settling run) gave 2.85 % at tt and 3.37 % at ff, both
largest at cycle 10, and `locked` 1 at both corners.

The same CI run showed a second fault, in the measurement. The count check of the transistor step run
counted divided edges between consecutive reference edges, so at ff, where the error passes through
zero in the tenth cycle, one edge moved across a period boundary and the check read a missing edge
(`count_ok` 0, `locked` 0). The windows are now centred on the reference edges. On the same ff
record the check reads one edge a cycle and the right sign.

A third fault sat in the retry. When the ff step run stopped at 2.5 ps and ran again at 2 ps, it kept
the reference delay and lock point of the open run at 2.5 ps. The ring's period moves by about
0.1 % between the two steps (12 ps over 2.6 cycles at ff, build/runs/step5, schematic), about
4 MHz, so the ff step began at 89.4 ps in place of 100 ps and off its lock point by the same kind
of offset as above. A step run that falls back to 2 ps now repeats its open run at 2 ps and takes
its lock point, timing and the model's tangent from that run.

The first run with the tangent at ss 125 C still differed by 21.5 % (build/runs/s7/loop_ss), with
the same rising-then-decaying difference. The open run took the deck's frequency from the last two
divided periods before the pump turns on, and the first of them carries the ring's start-up: at ss
it ran 3998.9 ps against 4003.0 ps for the next one, so the lock point came out 3 MHz low. The
model rerun on that transistor record from the deck's true frequency at its preset vctl
(build/runs/s7/agree_ss, model against schematic) differs by 5.4 % at most. The open run now
takes only the last whole divided period before the pump turns on.

In the clean-clone CI run of bb7e628, with all of the above, the model and the transistors differ
by 2.85 % at tt, 4.51 % at ss and 3.37 % at ff over 40 cycles, and `locked` is 1 at every corner.
