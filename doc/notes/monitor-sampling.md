# Monitor sampling

The first sampler was a clocked inverter into a latch with a long-channel keeper, clocked by a pulse from a NOR of the stop signal and its delayed copy. That pulse rose about 20 ps after the later detector edge and was still high when the detector reset 40 ps after it. The arbiter's `first` output had already returned high by then, and the keeper held most samplers against the weak stacked input, so every code read +8. We now make the pulse with one NAND3 of up, dn and the delayed stop, and clock each sampler through a single nmos foot under two write stacks. At tt the pulse rises 11 to 14 ps and ends 33 to 34 ps after the later edge, ahead of the reset, and the sweep reads the same with the reset at 30 ps as at 40 ps. A pulse that ended at 20 ps (stronger clock driver) was too short to write any sampler, so the write time sets the pulse width.

The set-reset latch still failed to flip at first (q stalled near 0.31 V), because one-fin write stacks could not pull against the latch's pull-up. The write stacks have two fins and the latch pmos are 60 nm long, which gives a clean write at every corner.

Series stacks in the start NOR and the pulse NAND3 made the reading depend on which input came first. The input that switches nearest the output shares less charge, so the offset moved by 4 to 6 ps with the sign of the skew. Both gates now have mirrored stacks, so up and dn see the same position, and the thresholds of the two signs now differ by about 2 ps at tt.

The code then read 1 at zero skew, although a straight line through the other thresholds put the first one near half a step. With both inputs rising together, both start nmos pull at once and the whole NAND3 stack has to discharge, which we take to make the start earlier and the pulse later by a few picoseconds. We moved the first threshold out by an alignment tap and a short launch delay in front of the line. The code now reads 0 at zero skew at every corner.

The samplers show hysteresis. A tap that is still rising when the pulse ends writes only partly, and the latch then falls back to its old state. In the sweep, which runs from -40 to 40 ps, the first threshold is at about 5 ps for dn first (previous code larger) and 13 ps for up first (previous code smaller) at tt, and 3 ps against about 9 ps at ff. The untrimmed error stays below 1.4 steps, but the zero-skew margin at ff is only about 0.4 step on the dn side. A faster write would cut both, and is left open.
