# Band current reference and oscillator range

## Design

The band current now starts from a threshold-referenced loop inside band_dac. Nvg's gate-source
voltage sits across Rvg (57 kOhm), Nvs passes that current, and the pmos pair Npd and Npm closes the
loop. Nothing in the loop depends on VDD, and since Rvg is of the filter's resistor type the current
goes as 1/rfac. The loop has a second stable state with no current, so Rsu, Nsd and Nsu inject
current into it until ns rises, and then Nsd holds the injector off.

Npd feeds two mirrors of 12 fins each. Nfl puts a fixed floor current straight into the output
diode, and Npn feeds the code chain. The chain is four switched mirror stages, each multiplying the
current by its ratio when its bit is set:

| bit | ratio | share a code |
|---|---|---|
| 0 | 9/8 | 12.5 % |
| 1 | 15/12 | 11.8 % |
| 2 | 19/12 | 12.2 % |
| 3 | 19/8 | 11.4 % |

The floor keeps the frequency steps even near band 0. There the ring's frequency rises much faster
than its current, because the ring has an offset current below which it barely runs. The fine V-to-I
in bias is unchanged in form, with Rfine at 27 kOhm to bring Kvco near 4.6 GHz/V at tt, and Npsum
and Npout widened to 32 fins because nb reaches 0.47 V at ss, where VDD is 0.665 V.

Diode currents at the operating point (schematic, `op` of band_dac, slew_rc and bias, scratch decks
under build/runs/osc/scratch/op):

| corner | band 0 at VL - 0.4 W (uA) | band 0 at VL (uA) | band 15 at VH (uA) |
|---|---|---|---|
| tt 25 C | 17.7 | 19.3 | 52.6 |
| tt -40 C | 17.5 | 18.9 | 53.4 |
| tt 125 C | 18.6 | 20.4 | 52.1 |
| ss -40 C | 13.8 | 14.6 | 40.6 |
| ss 125 C | 14.7 | 16.0 | 39.4 |
| ff -40 C | 23.3 | 25.3 | 71.9 |
| ff 125 C | 24.5 | 26.9 | 70.1 |

## Results

The oscillator bench (schematic) gave, with Kvco taken at the band nearest 4 GHz and the lane duty
cycle at about 4.5 GHz:

| corner | fmin (GHz) | fmax (GHz) | overlap min (%) | step max (%) | Kvco (GHz/V) | lane duty (%) | run |
|---|---|---|---|---|---|---|---|
| tt 25 C | 2.34 | 6.90 | 30.8 | 7.3 | 4.59 | 49.4 to 49.6 | build/runs/osc/tt25_d |
| tt -40 C | 2.15 | 7.26 | 27.1 | 8.1 | 4.95 | 49.7 to 49.8 | build/runs/osc/tt-40_d |
| tt 125 C | 2.56 | 6.45 | 36.0 | 6.5 | 4.09 | 49.1 to 49.3 | build/runs/osc/tt125_d |
| ss -40 C | 2.15 | 6.33 | 27.8 | 7.4 | 4.14 | 49.4 to 49.6 | build/runs/osc/ss-40_d |
| ss 125 C | 2.49 | 5.54 | 37.3 | 5.8 | 3.24 | 48.6 to 48.9 | build/runs/osc/ss125_d |
| ff -40 C | 2.23 | 8.23 | 28.1 | 8.7 | 5.64 | 49.9 to 49.9 | build/runs/osc/ff-40_d |
| ff 125 C | 2.70 | 7.39 | 35.9 | 7.0 | 5.06 | 49.5 to 49.6 | build/runs/osc/ff125_d |

Every band oscillated over the whole fine range in every run, since the bench stops on a segment
with too few edges. The band DAC, slew filter and bias together draw 0.24 mW at tt, 25 C. Each run
took 270 to 450 s of wall time at two jobs, and the tt, 25 C run took 636 s with the mismatch runs.

## Why not a PTAT loop

The first reference was a beta multiplier (Nna of 4 fins against Nnr of 32 fins, 11 kOhm). Its
current rises with temperature, about 0.78 times at -40 C and 1.35 times at 125 C. It failed at both
ends: fmin was 3.08 GHz at ss, 125 C (schematic, build/runs/osc/ss125_a) while band 0 at ff, -40 C
ran near 1.2 GHz at the bottom of the fine range, too slow to count in the bench's first segment
(schematic, build/runs/osc/ff-40_a). The cause is the ring. With an ideal current into the ring
diode (scratch ring sweep with 32-fin tails, build/runs/osc/scratch/v3_*), 30 uA gave 3.08 GHz at
ss, 125 C and 1.76 GHz at ff, -40 C. We think the low thresholds at ff let the head and the tail
conduct together for longer on each slow input edge, so less of the current moves the output. Either
way the reference must give ff cold more current than ss hot, which a PTAT current does not. A sum
of the PTAT loop and the threshold loop in the ratio 2 to 9 passed at ss, 125 C and ff, 125 C
(build/runs/osc/ss125_c, build/runs/osc/ff125_c) and still left band 0 at ff, -40 C too slow
(build/runs/osc/ff-40_c). The threshold loop alone, 9 % stronger, moved ff, -40 C up and ff, 125 C
down, and is what stands.

A shunt resistor across the PTAT loop's diode, tried first as a cheaper way to add a falling share,
made the loop current depend on the shunt in a strongly nonlinear way (about a quarter of the
expected current at tt with 56 kOhm), so it was dropped.

## Open points

Both passive crossings fail (schematic, run once each). With ss at 125 C and rfac = cfac = 0.8, fmin
is 3.71 GHz (build/runs/osc/ss125_rfac0.8), and with ff at -40 C and rfac = cfac = 1.2, bands 0 to 2
run too slowly at the bottom of the fine range (build/runs/osc/ff-40_rfac1.2). The band current and
the fine current both go as 1/rfac, while the ring's own offset current does not, so a 25 % passive
shift against the process moves the whole range by more than its margin. A fix needs a band current
that follows rfac less than the fine path does, or still more range per ladder.

A rerun on the present tree gave the same (build/runs/crossings/osc_ss125_fac0.8 and
osc_ff-40_fac1.2, schematic). At ff -40 C with passives at 1.2, band 0 runs near 1.0 GHz at the
bottom of the fine range, too slow for the bench's 1.1 ns segments. With 3.3 ns segments
(build/runs/crossings/diag_osc_ff-40_fac1.2_long) the range rows pass (1.17 to 5.91 GHz) but the
largest band step is 11.4 % (band 11 to 12), since with a third less current the bands sit nearer
the ring's offset current. The crossing of ff at 125 C and 0.665 V passes, with fmin at 2.90 GHz
(build/runs/crossings/osc_ff125_0v665).

The fine V-to-I still has an offset that moves with process and temperature, since Nfine runs in
weak inversion at the bottom of the fine range. Its current at VL grows with temperature and at ff,
which is one reason ff, 125 C has the least margin on fmin.

The top band now reaches 8.36 GHz at the pump's top at ff, -40 C (build/runs/osc/ff-40_d), against
5.3 GHz for the one-edge ring at tt, so the divider's first stage must toggle at about 9.2 GHz
there. The range at ff is wider than the rows need, and it is the price of enough range at
ss, 125 C.

Kvco at ss, 125 C is 3.24 GHz/V, at the low end of what the loop was designed for.
