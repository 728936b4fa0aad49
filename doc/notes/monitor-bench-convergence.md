# Monitor bench convergence

The kit's BUFx2_ASAP7_75t_L, with its extracted resistors and coupling capacitors, raised ngspice's Newton iterations from about 2.5 to about 15 a time point in the monitor bench, which made the run about ten times slower. The bench now drives up and dn from inverter pairs of its own and loads each output with an nfin=3 inverter. The same effect should be expected wherever kit cells sit in a long transient.

At ff and -40 C the operating point came out as NaN and the transient stopped with "timestep too small" at the first time point. Gmin and source stepping did not help and made the typical corner fail too. The bench skips the operating point (`uic`) and sets the latch outputs and the arbiter with `.ic`, and the first comparison comes 300 ps after the start, so the circuit has settled long before it.
