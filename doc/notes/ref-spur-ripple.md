# Reference spur: a ripple of a few tenths of a microvolt

The pfdcp bench places fb at the lead where the pump's charge per cycle is zero and runs the
detector, pump, bias and filter for five reference cycles. At that lead the up and dn pulses
nearly cancel, so vctl carries a spike of about 60 uV peak-to-peak at tt 25 C, and its component
at the reference is only about 0.34 uV. That is below ngspice's default `vntol` of 1 uV, so we
checked that the figure is the circuit's and not the solver's.

## Tolerances and step

The ripple deck at 250 MHz, tt 25 C, fb 2.648 ps ahead of ref at 0.3824 V (schematic,
build/runs/scratch/tol, four cycles). The pump current's component at the reference, times the
filter's impedance there (about 730 Ohm), is a second estimate that does not go through vctl.

| run | options | amplitude at 250 MHz (uV) | peak-to-peak (uV) | pump current at 250 MHz (nA) | time (s) |
|---|---|---|---|---|---|
| base | trap, 0.5 ps, defaults | 0.3395 | 60.12 | 0.437 | 25.2 |
| mid | reltol 1e-4, vntol 1e-8 | 0.3381 | 60.12 | 0.435 | 25.9 |
| step | 0.25 ps | 0.3383 | 60.16 | 0.435 | 50.6 |

The three agree within 0.5 %, and 0.437 nA times 730 Ohm gives 0.32 uV, so the bench keeps the
defaults and the 0.5 ps step of the pump bench. Tighter still (reltol 1e-5, vntol 1e-9, abstol
1e-15, chgtol 1e-19) stopped with "Timestep too small" on the sense source at the first step.

## Failure: a drift limit in volts

The first build refined the lead whenever vctl drifted by more than 0.1 uV a cycle, which is about
0.13 ps of lead at 15 uA on 18.8 pF. At ff -40 C the 250 MHz run tripped it, and the refined run
drifted just as much (-0.071 uV a cycle) with a residual charge of only 0.0004 ps of pump current
(build/runs/pfdcp_ff). In the five-cycle run at the same point with the lead refined to a charge
of 0.0001 ps, vctl still moved by -0.130, -0.066, -0.042 and -0.033 uV from one cycle to the next
(build/runs/pfdcp_final_ff/ripple_250_refined1). The drift is a slow start-up of the pump and its
bias, not charge left by the lead, and in the four-cycle runs the amplitude of the last cycle and
of the one before agreed within 0.7 %.

The bench now refines the lead from the last cycle's charge and fails when the drift a cycle
exceeds half the ripple's amplitude at the reference. The line through the last cycle's ends is
taken out before the amplitude, so only the curvature of what is left reaches the figure.

## The amplitude follows the lead closely

The same run at ff -40 C and 250 MHz gave 0.3585 uV with fb 2.6596 ps ahead and 0.3332 uV at
2.6465 ps (build/runs/pfdcp_ff, ripple_250 and ripple_250_refined), 7 % for 0.013 ps. The charge
decks that give the lead have the bias block on a supply of its own, so the ripple deck's zero
charge sits up to 0.02 ps away. The bench therefore refines the lead until the last cycle's charge
is under 0.01 ps of pump current (twice at most). At tt 25 C and 187.5 MHz one refinement moved the
lead by 0.012 ps and the amplitude from 0.163 to 0.193 uV, so the spur figures carry about 1.5 dB
of uncertainty from the lead.
