# Settling run with a behavioural oscillator

A closed run of the whole transistor deck costs 15 to 25 s a reference cycle at tt, so the settling
run puts a behavioural oscillator and divider beside the transistor detector,
pump, filter, bias, band current, comparator and monitor.

## What stalled first

Our first hybrid decks used an analog oscillator model. With the Verilog-A oscillator ngspice took
over 20 Newton iterations a time point and steps under a picosecond, so 4 ns took three minutes.
With the oscillator's phase integrated by a B-source on a 1 F capacitor it ran fast, but stopped
with "Timestep too small" 12 ps after every edge of cp_en from the logic, at the end of the
bridge's ramp. A 50 ps RC after the bridge moved the failure to the next logic event rather than
removing it.

## What runs

The oscillator is now an XSPICE `d_osc` at a quarter of the ring's frequency, driven by vctl through
the band's own tuning table from the oscillator bench (moved by the whole deck's measured offset
at the preset vctl). It gives div4 directly, a `d_fdiv` by 4 gives div, and one `dac_bridge` with
15 ps edges hands both to the transistor blocks. The edge times are computed events, so nothing in
the oscillator limits the step, and the deck runs at the same step as the transistor deck. The digital
nodes have names of their own (`d_quarter`, `d_sixteenth`), because the logic's `adc_bridge` also
makes `d_div4` from the analog div4, and a node driven twice is not reported.

At a 5 ps step the settling deck took about 6.5 s a reference cycle at tt (build/runs/dev1), and at
the 2.5 ps that the loop runs now take, 2049 s for 173 cycles, about 12 s a cycle (settle_tt25 in
build/runs/tt25c, schematic).
