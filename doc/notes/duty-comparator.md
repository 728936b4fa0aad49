# Duty monitor comparator

The first read-out used a clocked StrongARM comparator on each phase (8-fin, 80 nm input pair, a
4-fin tail on a 1 GHz read clock, set-reset latch on its outputs). Its kickback wrecked both inputs.
The threshold node, which sits behind about 25 kOhm of ladder, swung from 0.26 to 0.77 V on every
clock edge, and each averager's 10 fF moved by up to 20 mV. A node pulled down at the decision was
pushed back up at reset, so the mean stayed close but the value at the decision did not, and every
comparator read every code as below the duty. Larger capacitors would have slowed the ladder and the
averagers well past a read, so we replaced the comparator with a static two-stage one (pmos pair,
nmos mirror, a balanced second stage, an output inverter). With DC on both inputs there is nothing
periodic to kick. Only a flip of the output still reaches the averager, by about 2 mV, and it pushes
the average toward the decision already taken.

The static comparator first read every duty mirrored about 50 % (a lane at 46.2 % read 53 %),
because avg sat on the diode side of the mirror. avg now drives the output side, so q is high when
the duty is above the threshold.

With a 1 uA bias and 2 ns a code, the three 4.5 GHz lanes read one step high at tt 25 C. The
deciding code had only 1.2 to 1.5 mV of overdrive, and q was still falling at the end of the slot.
The bias is now about 2 uA and a code is held for 3 ns. The logic must hold each code at least that
long.

Figures are from design runs of the duty bench at tt 25 C that were not kept.
