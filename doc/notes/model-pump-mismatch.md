# Model: pump mismatch and the detector's flop delays

With the pump currents measured on the transistor pump at tt (13.7 uA up, 14.75 uA down) and the
detector's 38 ps reset, the model settled at +77 ps of static phase error, where charge balance
allows 38 ps x 1.05 / 13.7 = 2.9 ps.

We ran the model's detector and pump alone, with ref and div as pulse sources at fixed skews and
the pump into a held vctl (runs in build/runs/pump_mismatch, pfd_before). The pump's charge per
cycle matched Iup t_up - Idn t_dn, so the bridges were not at fault. Both pulses, however, lasted
1040 ps instead of 38 ps, and each started 1 ns after its clock edge. XSPICE `d_dff` adds its own
`rise_delay` or `fall_delay` to `clk_delay`, `set_delay` and `reset_delay`, and both default to
1 ns. Our flop model set only the last three. A 1040 ps reset gives 1040 ps x 1.05 / 13.7 = 80 ps,
which is the error we saw.

The flop model now sets `rise_delay` and `fall_delay` to 1 ps like every other gate. The or gate
and the flops' reset add 3 ps after the and gate, so the and gate takes `reset_delay` minus 3 ps,
and with coincident edges both pulses last exactly `reset_delay` (pfd_fixed). Because the pump now
acts from the first of the two edges, the preset step's first row is read from the phase before
either edge, not at the reference edge.

| run (tt, band 9, started in lock) | 50 points a period | 200 points a period |
|---|---|---|
| 13.7 / 14.75 uA, 38 ps, before the fix | +77.1 ps | |
| 13.7 / 14.75 uA, 38 ps | +1.2 ps | +1.1 ps |
| 14.2 / 14.2 uA, 38 ps | -3.7 ps | -2.3 ps |

The matched run's negative value comes from the divider's digital delays and from the bridge on the
oscillator, which takes each crossing at the next time point and so moves the divided edge by up to
one step (3.4 ps at 50 points a period, 0.8 ps at 200). That shift depends on where the edges fall,
so it does not cancel exactly between runs. Against the matched run the mismatch gives +4.9 ps at
50 points and +3.4 ps at 200, against 2.9 ps from charge balance. The known-answer test in the model's
tests therefore uses a 100 ps reset at 200 points a period, where 7 % of mismatch must give 7 ps.
It gives -7.1 ps with up larger and +7.5 ps with dn larger (runs in build/model/tests).
