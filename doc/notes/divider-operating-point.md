# Divider operating point

## Cause

The first TSPC stage had no static path on its output node (qb) while the clock is low, nor on the
precharge node (b) while the clock is high. One stage alone solved, but a chain of four had no
operating point in ngspice. Gmin and source stepping both failed, every node came back as NaN, and
`.options rshunt` did not help. The same floating output would also droop from leakage when the last
stages run slowly at the hot corner.

## Fix

We added a weak keeper inverter (l=40n, one fin) from q back to qb, and a weak pmos on b gated by
qb. The b keeper is off whenever b is discharged, so it never fights the evaluation. With both
keepers the four-stage chain solves its operating point and still divides at 22 GHz at tt.

## Still open

At ff and -40 C the four-stage chain again has no operating point (trouble at the clock input). A
transient with `uic` runs and divides up to 25.75 GHz, but the bench runs without `uic`, so it fails
at ff until the operating point is solved.
