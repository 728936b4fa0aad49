# Window comparator bench: where ngspice stopped

The mismatch bench (`bench/wcomp_mc.py`) reads each seed's trips from a slow vctl ramp. Three
things stopped it while it was being built, all of them at the moment a comparator output switches.

## Large steps through a switching output

With a step bound of 2 ns, 0.5 ns, 0.2 ns and even 0.1 ns, the ramp stopped with "Timestep too
small" at the first trip (trouble reported on `xbias.ra`, `nbias_cp` or `vh`). Gear, backward
Euler, KLU, a tighter trtol or reltol, more iterations (itl4=100) and a larger gmin changed only
where it stopped. A ladder of plain resistors in place of the bias block stopped too, so it is the
comparator's own regenerative edge and not the bias block. As in the loop decks (the note on the
loop step), once Newton fails at the edge the retries start from the failed iterate of the kit
devices and never recover. At 20 ps every run so far went through. The deck now takes 30 ps to
save CPU time (note "CI time of the mismatch benches"), and a run that still stops is repeated once
at 20 ps in a `retry` folder. At 40 ps 12 of the 30 seeds at ff -40 C stopped where lo was
released, and at 80 ps the runs stopped too.

## DC sweeps through the folds

DC sweeps would give static trips with no ramp delay, and the first version of the bench used
four of them. At each fold ngspice has to jump to the other branch and falls back to gmin and
source stepping from scratch. With the whole bias block in the deck those fallbacks failed in 13 of
30 seeds at tt 25 C ("Transient op failed"), and with the ladder alone they still failed now and
then. The bench now uses the ramp, and the trips come about 1.5 mV late at 0.2 mV/ns against the
sweeps of the nominal comparator (static 450.35 and 282.55 mV against 452.05 and 281.06 mV for hi
and lo asserting, first sizing, tt 25 C, build/runs/wcomp_explore).

## The operating point with lo asserted

At ff -40 C seed 11 had no operating point with vctl 60 mV below VL, where lo is asserted, although
the same seed converged with vctl in the window. The ramp now starts at the window's centre, where
neither comparator is asserted, rises through hi, falls through hi and lo, and rises back through
lo. Seed 11 then ran (build/runs/wcomp_mc/ff-40/seed11/e.sp by hand, 15 s).

## The whole bias block in every seed

At the 20 ps step a seed with the whole bias block took about 33 s and one with the ladder alone
about 13 s at tt 25 C, and the trips agreed within 0.002 mV. The seeds run on the ladder alone: its
resistors and tap capacitors are copied from the bias block's netlist when the bench starts, so
they follow any change there. The nominal devices run both ways at every corner, and the bench
fails if any trip moves by more than 0.5 mV between them (`ladder_only_error_mv`, 0.001 to
0.002 mV at tt, ss and ff). The bias block's own devices carry no mismatch in this bench. Its
ladder is ideal resistors, and its only other load on the taps is the park buffer's gate on
park_ref.
