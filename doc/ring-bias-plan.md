# Ring and bias rework: plan for review

We plan to split every starving device of the ring into a band device and a fine device. The band
devices take their gates straight from the slew capacitors, so nothing noisy sits between the filter
and the ring. The fine devices take their gates from two diodes fed by a V-to-I that runs at 48 times
the current of the landed one. Each stage loses its own head-bias replica, and one shared replica
ahead of a second, matched slew filter makes the heads' band bias. The divider's input is balanced
across the eight phases, and the pump reference becomes a sum of the beta multiplier and a copy of
band_dac's Vgs/R current.

Nothing here is built. Every figure comes from a schematic run of the landed cells or of a short
candidate deck, in a folder under `build/runs/plan/`, or is marked as an estimate, which means
arithmetic on those runs. No bench of the project was run or changed.
One reviewer has since worked through this plan, and its findings (P1 to P8, Design review,
section "Review of the ring and bias plan") must be answered before the plan is built.

The change answers findings W1, W9 and W10 of the architecture's design review (section "Review after
the corners closed") and findings O3 and O6 of our own review (Design review, section "Review of the
changed oscillator plan"). In the landed ring every tail and every stage replica hangs on nb, and the
four small devices that make nb after the slew filter give about 18 ps of random jitter against the
specification's 4 ps. The per-stage replicas also set most of the stage's delay sigma (1.17 ps against
0.5 ps).

## Ring stage

The stage keeps its topology (two starved inverters with a cross-coupled keeper, starved on both
edges) and its switches. Each half gets the devices below.

| device (each half) | landed | planned | gate |
|---|---|---|---|
| switches | 64 fins, 20 nm | unchanged | input |
| keepers | 16 fins, 20 nm | 16 fins, 40 nm | other output |
| band tail | 48 fins, 40 nm | 96 fins, 100 nm | nbb (nb_band) |
| fine tail | none | 48 fins, 80 nm | nf |
| band head | 48 fins, 40 nm | 96 fins, 100 nm | pbb (pb_band) |
| fine head | none | 48 fins, 80 nm | pf |
| head-bias replica (Nrep, Nrpd) | 32 and 32 fins in every stage | none | |

The band devices keep the landed ratio of 12 to their master, since band_dac's output diode becomes 8
fins at 100 nm. The fine devices are sized from Kvco. With 64 fins each (a quarter of the V-to-I's
current, 12 times the landed Nfine current, as the landed tails get) the candidate ring ran at 6.1
GHz/V over the window against 4.4 to 4.6 today (see "Candidate ring" below), so we plan 48 fins, which
brings it back to about 4.6 GHz/V (estimate).

## Band path

The slew capacitor moves onto the ring's band gates. In slew_rc, nb_raw reaches nb_band through Rslew
(160 kOhm), and Cslew (50 pF) hangs on nb_band itself with no switch in series. A shared head replica
(an 8-fin, 100 nm copy of the DAC's output diode into an equal pmos diode) makes pb_raw, which reaches
pb_band through another 160 kOhm with 50 pF to VDD. Both filters use the same R and C types, so head
and tail currents slew together during a drift move. The replica's mismatch moves every head by the
same amount, so it changes duty and frequency but not phase spacing.

We rejected keeping the landed hold switch between the capacitor and the gates. Its on-resistance sits
in series with the capacitor, and its thermal noise reaches the gates unfiltered. With a resistor
standing in for it on both filters, the band path gave 0.58 ps at 15 Ohm, 1.12 ps at 100 Ohm and 3.32
ps at 1 kOhm, against 0.42 ps with the capacitors straight on the gates (schematic, tt 25 C,
`noise_tt25`, runs `band_hold*` and `band_filtered`).

During search the ring now runs on the capacitor nodes, so the precharge buffer becomes a follower
that drives each capacitor from its raw node. It must settle one band step (at most about 15 mV on
nb_band) to a quarter step within the 8 settling cycles, which is 28 ns at 281.25 MHz. That needs
about 200 uA of output current each way and about 3.5 mS of loop transconductance on 50 pF (estimate),
drawn only while `search` is high. The follower's offset is now seen while search counts and then
decays through Rslew after handover, so the fix of W2 (auto-zero in the first band's settling cycles,
or about 1 mV of offset sigma) is a prerequisite of this plan.

## Fine path

The V-to-I in bias is the landed one scaled by 48: Nfine of 768 fins at 40 nm over Rfine of 562.5 Ohm
(the loop filter's resistor type), into a pmos diode pf. A pmos copy of pf feeds an nmos diode nf. The
fine heads mirror pf and the fine tails mirror nf, and both diodes are 256 fins at 80 nm. The master's
source rises to about 0.2 V at the top of the fine range, so the diodes must run at a low current
density to leave it drain room. Our first candidate, with 64-fin diodes, left the master 47 mV at 40
nm and 20 mV at 80 nm at the top of the range at tt, and its noise rose there (see the note "Fine path
diode density"). The band mirror and the ring diode of the landed bias (Nband, Npsum, Npout and Nnb)
go away.

We took the fine path's noise from `.noise` (sparse solver) on the V-to-I, both diodes and 16 fine
gates of 64 fins, with vctl noiseless. The fine devices' size does not change the noise referred to
vctl, so the figures hold for 48 fins once Kvco is back at its landed value. The output is the sum of
the pf and nf noise, each divided by its gain from vctl and weighted by half of the corner's Kvco, so
it reads in Hz/sqrt(Hz) and goes through the corner's loop. The loops use the landed Kvco at the band
nearest 4 GHz (Oscillator, band current, bias and park, section Results) and the pump's 14.9 and 16.26
uA at tt and ss. For ff we took 14.7 uA, scaled from the reference, since ff has no pump figure.

| corner | vctl (V) | point | master (uA) | drain room (mV) | referred to vctl, 10 MHz (nV/sqrt(Hz)) | jitter (ps) | run |
|---|---|---|---|---|---|---|---|
| tt 25 C | 0.210 | VL - 0.4 W | 41.0 | 434 | 6.14 | 0.71 | fine_tt25_l80_d256_f64 |
| tt 25 C | 0.455 | VH | 357.5 | 147 | 6.92 | 0.80 | same |
| tt 25 C | 0.490 | VH + 0.2 W | 408.7 | 109 | 7.29 | 0.85 | same |
| ss 125 C | 0.432 | VH | 304.1 | 133 | 8.58 | 0.75 | fine_ss125_l80_d256_f64 |
| ss 125 C | 0.466 | VH + 0.2 W | 341.1 | 97 | 9.35 | 0.82 | same |
| ff -40 C | 0.478 | VH | 460.0 | 159 | 5.80 | 0.81 | fine_ff-40_l80_d256_f64 |
| ff -40 C | 0.514 | VH + 0.2 W | 530.3 | 119 | 6.05 | 0.85 | same |

With the 40 nm diodes of the first candidate, the same path at 24 times the landed current gave 1.41
times the jitter of the path at 48 times at all four points (`fine_tt25`), as thermal noise should. So
64 times would bring tt at VH to about 0.7 ps (estimate) for a third more current. The master's slope
was 1.11, 1.42 and 1.46 mA/V over the three segments of the fine range at tt, from 17 % below to 10 %
above their mean, and Kvco follows it together with the ring's own df/dI. The master's gate adds about
17 fF to vctl, against C2 of 0.8 pF (`cgg`).

## Candidate ring

To see what the new stage does to range and Kvco, we ran the ring of the table above with 64-fin fine
devices, the landed band_dac with its 8-fin, 100 nm output diode, both slew filters, the shared head
replica, the fine path, the eight buffers with their lane loads and a 2-fin div_tap on every phase.
Each run holds vctl for 4 ns (schematic, `build/runs/plan/candidate`). The landed figures at the same
points come from the oscillator bench's deck (`build/runs/plan/landed`, `knodes_tt25_b7`) or, for the
range ends, from the CI run of bb7e628.

| corner | band | vctl (V) | candidate (GHz) | landed (GHz) |
|---|---|---|---|---|
| tt 25 C | 7 | 0.280 (VL) | 4.257 | 3.871 |
| tt 25 C | 7 | 0.310 | 4.425 | 3.995 |
| tt 25 C | 7 | 0.455 (VH) | 5.318 | 4.640 |
| tt 25 C | 5 | 0.280 and 0.455 | 3.680 and 4.753 | |
| ss 125 C | 15 | 0.432 (VH) | 6.824 | 5.54 |
| ff 125 C | 0 | 0.294 (VL) | 2.674 | 2.70 |
| ff -40 C | 0 | 0.221 (VL - 0.4 W) | 2.011 | oscillates |
| tt -40 C | 14 | 0.280 and 0.455 | 7.171 and 8.179 | |
| tt -40 C | 15 | 0.280 and 0.455 | 7.666 and 8.653 | 7.26 at VH |

The new ring is faster for the same band current at the top of the range and about as fast at the
bottom, so the top margin at ss 125 C grows from 23 % to 52 % while band 0 at ff 125 C stays 11 %
under 3.0 GHz. We think the weaker 40 nm keepers give most of this, but no run separates the causes.
Kvco over the window at band 7 rose from 4.39 to 6.06 GHz/V (5.64 at band 15, -40 C), which would lift
the bandwidth at ff 125 C by about a third, so the fine devices shrink to 48 fins as above. The 48-fin
version has not been run.

## Divider load

In the landed ring the divider's 1 fF hangs on p0 alone. With the oscillator bench's deck at band 7
and vctl at 0.31 V, lane 0 sat 0.83 ps late and the others moved by up to 0.41 ps. With no load, or
with equal loads, every lane sat on the grid to within 0.001 ps (schematic, tt 25 C, `divload_tt25`).
We plan a small leaf cell, div_tap (a 2-fin inverter), on every phase. The one on p0 clocks the
divider and the other seven drive only their wire. Equal 1 fF loads would cost 5.5 % of frequency,
while the eight 2-fin inverters cost 0.5 % against the landed ring (3.978 against 3.997 GHz, run
`inverter2`). The div bench must still show that a 2-fin inverter clocks the first TSPC stage at 1.1
times the fastest band.

## Pump reference

band_dac gets one more port, nbias_cp, through which a pmos copy of its Vgs/R loop current joins the
beta multiplier's current in the pump's reference diode. Over -40 to 125 C the beta multiplier went
from 3.96 to 6.68 uA at tt and the Vgs/R copy from 4.95 to 3.96 uA, and ss and ff behave alike
(schematic, DC temperature sweep, `reftemp`). With about equal shares at 25 C, trimmed by fins to keep
the pump at 15 uA at tt, and with the landed Kvco at both ends of each corner, Icp Kvco changes by at
most 6.8 % from -40 to 125 C at any corner, against 32 to 51 % today (computed, `w1mix.py`). The
loop's equations with that pump give 11.27 MHz and 59.7 degrees at ff 125 C with the 187.5 MHz
reference, where the landed pump gives 14.02 MHz (computed, `w1bw.py`, landed Kvco). That is only 6 %
under the 12 MHz limit, so the new fine path's Kvco must not grow at ff.

## Ports

| block | landed ports | planned ports |
|---|---|---|
| ring_stage | inp inn outp outn nb vdd vss | inp inn outp outn nbb pbb nf pf vdd vss |
| ring | p0 to p7, nb, vdd, vss | p0 to p7, nb_band, pb_band, nf, pf, vdd, vss |
| slew_rc | nb_raw nb_slew search vdd vss | nb_raw nb_band pb_band search vdd vss |
| bias | vctl nb_slew nb pbias_cp nbias_cp vl vh vpark vdd vss | vctl nf pf pbias_cp nbias_cp vl vh vpark vdd vss |
| band_dac | b0 b1 b2 b3 nb_raw vdd vss | b0 b1 b2 b3 nb_raw nbias_cp vdd vss |
| div_tap (new leaf) | | in out vdd vss |

The analog top, the oscillator, bias and loop decks, and the model's fit follow these ports.

## Budgets

### Jitter

Each source is its frequency noise through the closed loop's high-pass, integrated from 100 kHz to 100
MHz at 4 GHz with the model's loop equations (`jitter.py`). On the tt loop, 38 Hz/sqrt(Hz) flat gives
0.96 ps, in line with the rule of thumb of the architecture's jitter budget. We measured the K of each
landed node with DC sources on nb and pb and the ring with its eight buffers and lane loads
(`knodes_*`). For the band path we took the whole tail's and head's K as upper bounds of the band
devices' K, and both filters' noise as correlated. The ring's gates in `.noise` are static devices of
the same size, because the noise analysis found no operating point with the ring itself.

| corner, point | K of nb, tails alone, heads alone (GHz/V) | landed nb chain (ps) | band path (ps) | fine path at VH (ps) |
|---|---|---|---|---|
| tt 25 C, band 7, 0.31 V, 4.00 GHz | 48.70, 25.05, -20.30 | 18.17 | 0.42 | 0.80 |
| ss 125 C, band 10, 0.35 V, 4.53 GHz | 27.67, 14.22, -13.89 | 14.19 | 0.34 | 0.75 |
| ff -40 C, band 5, 0.386 V, 3.91 GHz | 64.96, 33.66, -27.37 | 18.17 | 0.55 | 0.81 |

The landed figure at tt is close to the 18.6 ps of W9. Runs are `knodes_<corner><temperature>_b<band>`
and `noise_<corner><temperature>` (schematic). The whole budget at the worst corner then reads as
follows.

| source | planned (ps) | kind |
|---|---|---|
| ring devices | 1.5 | architecture budget, not run |
| pump and filter R | 1.2 | architecture budget, not run |
| band path | 0.55 | schematic, ff -40 C |
| fine path, worst point of the fine range | 0.85 | schematic, tt and ff |
| reference, divider and buffers | 0.32 | architecture budget, not run |
| sum in rms | 2.19 | estimate |

The band path fits the 0.7 ps line for the slew resistor and band mirror. The fine path takes 0.85 ps
against the 0.5 ps line for bias and DAC, so the sum rises from 2.1 to 2.2 ps. That is still under the
limit of 4 ps and the stretch of 3 ps, but only if the ring and the pump meet their shares, which no
run has shown yet. Each fine device's own channel noise is local to its stage and belongs to the
ring's share.

### Stage delay sigma

We scaled the landed per-device figures (schematic, tt 25 C, 4.5 GHz, `build/runs/osc/tt25_d`) by the
square root of gate area. A fine device counts with its share of the half's current, at most about 19
% at VH (67 of 357 uA at band 7 with 48-fin devices, from the fine run and the knodes operating
point).

| group | landed (ps) | planned (ps, estimate) |
|---|---|---|
| head-bias replica | 0.65 and 0.59 | 0, one shared replica |
| tails | 0.66 | 0.30 |
| heads | 0.54 | 0.24 |
| nmos keepers | 0.36 | 0.25 |
| fine tail and head | none | 0.12 |
| stage in rms | 1.17 | 0.47 |

That meets the 0.5 ps share with little margin, so the first build run is the oscillator bench's
mismatch option on the new stage. With the divider balanced the systematic term is gone, and outbuf
stays at 0.29 ps.

### Range

The band current path (reference, ladder and mirror ratio) is unchanged. Today the least margins are
2.70 GHz at VL for band 0 at ff 125 C (10 % under 3.0 GHz) and 5.54 GHz at VH for band 15 at ss 125 C
(23 % over 4.5 GHz), schematic, CI run of bb7e628. The candidate ring kept the first (2.674 GHz) and
widened the second to 6.82 GHz, and band 0 still ran at the bottom of the fine range at ff -40 C. The
least overlap today is at tt -40 C (27 %). There bands 14 and 15 of the candidate overlapped by 51 %
with a 6.3 % step, and with the spans scaled by 0.75 for 48-fin fine devices about 35 % would remain
(estimate). Only these points were run, so every corner's steps and overlap are still to be measured,
and the divider must be checked against a fastest band about a fifth above today's. The passive
crossings miss today (band 0 at 3.71 GHz at ss 125 C with passives at 0.8), and this plan does not
change why, since band and fine currents both still go as 1/rfac. The wider top margin helps against
the doubled wire load and an extracted ring at 0.45 to 0.8 of its schematic, but the bottom does not
move, so the fix of O2 is still needed.

### Power

At band 7, tt 25 C, the landed ring drew 1.039 mW and the same ring without its replicas 0.445 mW
(`knodes_tt25_b7`), so the replicas cost 0.59 mW. The candidate at band 5 and the window's centre
(4.20 GHz) drew 0.469 mW in the ring and 0.387 mW in band_dac, the filters, the replica and the fine
path together, against 1.04 mW and 0.24 mW for ring and bias today at 4 GHz (schematic,
`build/runs/osc/tt25_d`). The pump reference and the ladder were not in the candidate deck and draw
about 0.02 mW (estimate). That is about 0.4 mW less, far inside the 20 mW row. The follower draws only
in search.

### Start-up

At power-up both capacitors are empty and `search` is high from reset, and the followers charge them
to band 15 in about 0.1 us at 200 uA. Search must not count before they settle, which the 1 us park
hold of O4 covers. The band_dac and pump references keep their start-up branches, and the new copy
only adds current once band_dac runs. vctl is parked before counting, so the fine path is biased from
the start. The keeper change touches O7, so the ring's start from a latched and from a mid-rail state
must be run at every corner.

## Open questions for the reviewer

- Is 0.85 ps for the fine path worth its 0.33 mW, or should the V-to-I run at 64 times?
- Can a follower on 50 pF settle a band step in 28 ns at ss with the offset that W2 asks for?
- Is the 0.47 ps stage sigma from area scaling credible, given that the landed breakdown sums to
  more than the landed total?
- Will the bandwidth at ff 125 C (11.27 MHz, computed) hold once the new Kvco is measured?
- The candidate ring runs up to 23 % faster at the top for the same current. Is the weaker keeper
  the cause, and does it leave enough margin against a latched start (O7)?
- Do the 100 nm band devices leave headroom at ss 0.665 V (O11)?
