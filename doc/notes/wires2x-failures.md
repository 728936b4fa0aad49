# Failures with doubled wire loads

`make wires2x` in the clean clone of c03e6aa (1x figures from its CI run, 46 runs at 2x, 1553 s,
schematic) found two items that fail only at twice the wire load.

## Monitor step at ss

The monitor step reads 16.27 ps at ss -40 C and 18.85 ps at ss 125 C against at most 15 (11.98 and
13.79 ps at 1x). The tap cells are small, and their internal nodes carry a wire load each, so the
step grows about 36 %, far more than the ring (under 1 %). The fix is to size the taps for the
extra load, with the step at ss 125 C and 2x as the case. It is not built, and the row is listed in
signoff/pending under wires2x_monitor_step.

## Loop bench at ss and ff

The loop bench's open run of the whole deck stopped at its operating point at ss 125 C and ff -40 C
("Transient op failed, timestep too small", after gmin and source stepping failed). Adding rshunt,
presetting all eight phases or lowering gmin did not help (open deck of the ss run, cut to 20 ps).
The bench retries only a stop inside the transient, not a failed operating point. A start from the
bias blocks' own operating point with uic, as the pump reference work did for the tuning deck at
ss -40 C, is the next thing to try. Listed under wires2x_loop.
