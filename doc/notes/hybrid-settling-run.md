# Settling run with a behavioural oscillator stalls

The fallback settling run put a behavioural oscillator and dividers beside the transistor detector,
pump, filter, comparator, monitor and bias. With the Verilog-A oscillator, ngspice took over 20
Newton iterations a time point and steps under a picosecond, so 4 ns took three minutes. With the
oscillator's phase integrated by a B-source on a 1 F capacitor it ran fast with default tolerances,
but stopped with "timestep too small" 12 ps after every edge of cp_en from the logic, at the end of
the bridge's ramp. A 50 ps RC after the bridge moved the failure to the next logic event rather than
removing it.

The whole transistor deck, with the same RC on the logic outputs, runs through those events, so
the loop bench uses it for the settling run as well as the step comparison. The cost is the run
time in the README.
