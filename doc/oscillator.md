# Oscillator, band current, bias and park

This is the design of the ring, its phase buffers, the band DAC, the slew filter, the bias block and
the park path, as reworked after the first transistor loop. The first version starved only the
falling edge, took its band and pump currents from resistors to VDD and parked the filter on a bare
ladder tap. It missed the range at ss 125 C and at -40 C, gave the lanes about 82 % duty and left the
filter several microseconds away from the park voltage when search began.

## Ring and buffers

The ring has four pseudo-differential stages (eight phases 45 degrees apart). Each half of a stage is
an inverter (64-fin switches) with a cross-coupled keeper (16 fins). Both edges are starved, so the
ring nodes sit near 50 % duty. Each half has two heads and two tails in parallel:

| device (each half) | size | gate | sets |
|---|---|---|---|
| band tail | 96 fins, 100 nm | nb_band | band current, 12 times the DAC's output diode |
| band head | 96 fins, 100 nm | pb_band | the same current from the shared head replica |
| fine tail | 48 fins, 80 nm | nf | fine current, 48/256 of the V-to-I |
| fine head | 48 fins, 80 nm | pf | the same |

The band devices take their gates straight from the slew capacitors, so the only noise on them is
what the 160 kOhm and 50 pF filters let through. The earlier ring made its heads' bias in every stage
from a shared nb, and the four small devices that made nb gave about 18 ps of random jitter (review
finding W9) while the per-stage replicas set most of a stage's 1.17 ps of delay sigma (W10). The
band devices are long for the same reason. A 100 nm device of 96 fins has about a third of the
threshold sigma of the 48-fin 40 nm one it replaces.

The keepers stay at 20 nm. A ring of eight inverters with cross-coupled keepers also has a static
state with every other output high, and at high current that state is stable: at ss 125 C with vctl
at the window top it held at band 7 and band 15 after a current kick, while band 0 started
(schematic, 8 ns decks, build/runs/quick/kick2_ss125_*). A running ring does not fall into it when
its current rises, so the sequencer holds band 0 in reset and only loads band 15 when the search
begins, and the search treats a silent count as a stopped ring.

Each phase drives one outbuf, two inverters of 32/32 fins and 48/40 fins, into 20 fF of route and a
kit INVx4_ASAP7_75t_L lane input. Each phase also carries a div_tap inverter, and the one on p0
clocks the divider. With the divider's load on p0 alone lane 0 ran 0.83 ps late at tt 25 C, so every
phase gets the same tap.

## Band current

band_dac starts from a threshold-referenced loop: the Vgs of Nvg sits across Rvg (57 kOhm, the
filter's resistor type), so the current has no term in VDD and goes as 1/rfac. A start-up branch
(Rsu, Nsd, Nsu) pulls the loop out of its zero-current state. Two 12-fin copies leave the loop: a
fixed floor current straight into the output diode, which keeps the steps even near band 0 where the
ring barely runs below an offset current, and the input of a four-stage switched mirror chain with
ratios 9/8, 15/12, 19/12 and 19/8 (about 12 % of chain current a code). The output diode (8 fins,
L = 100 nm, a twelfth of a band tail) makes nb_raw.

## Slew filters and head replica

nb_raw reaches nb_band through 160 kOhm with 50 pF to ground (tau 8 us nominal). A head replica (72
fins at 100 nm from nb_raw into an equal pmos diode) makes pb_raw, which reaches pb_band through
another 160 kOhm with 50 pF to VDD. Both filters use the same parts, so heads and tails slew together
when the band moves in lock. The replica carries 9 times the DAC's current and the 96-fin heads
mirror it at 4 to 3. Its offset moves every head alike, so it changes duty and frequency but not the
phase spacing.

The ring runs on the capacitor nodes while search counts, so during search two followers drive each
capacitor to its raw node within the 8 settling cycles of a band step. They are off outside search,
behind series switches, so their leakage does not offset the filters.

## Bias

The fine V-to-I is a degenerated nmos (Nfine, 768 fins over Rfine, 562.5 Ohm of the filter's type)
into a pmos diode pf. A pmos copy feeds an nmos diode nf, and both diodes are 256 fins at 80 nm. It
runs at 48 times the current that the old single diode needed, which lowers its noise voltage at nf
and pf.

The pump reference sums two currents in the nbias_cp diode. A third (2.5 uA) comes from a beta
multiplier (Nra 2 fins, Nrb 32 fins, Rref 21 kOhm of the filter's type), whose current rises with
temperature, and two thirds (5 uA) from a Vgs/R loop (Nvg over Rvg, 103.5 kOhm), whose current
falls. Each has an amplifier that holds its two drains equal, so neither moves with VDD, and a
start-up kick. The pump then rises 1.7 to 2.3 % from -40 to 125 C at every corner, where the beta
multiplier alone rose 65 to 67 % and took the bandwidth to 14 MHz at ff 125 C (review finding W1,
doc/notes/pump-reference-temperature.md). The window
ladder (1 MOhm) sets VL = 0.40 VDD and VH = 0.65 VDD and a park reference at VL + 0.15 W; a two-stage
buffer (20 uA first stage, 120 uA output, Miller 0.3 pF with 1 kOhm) drives vpark, so the park switch
never loads the ladder.

## Park path

While search is high a transmission gate in the pump (144 fins a side) ties vctl to vpark. Its
on-resistance is 36 to 76 Ohm over corners and the buffer's output resistance 6 to 23 Ohm, so vctl
comes within 5 mV of vpark within eight cycles of the fastest reference, from either rail, even while
the filter's 18 pF charges through its 8 kOhm.

## Results

Oscillator bench (schematic), Kvco at the band nearest 4 GHz, lane duty at about 4.5 GHz:

| corner | fmin (GHz) | fmax (GHz) | overlap min (%) | step max (%) | Kvco (GHz/V) | lane duty (%) | run |
|---|---|---|---|---|---|---|---|
| tt 25 C | 2.34 | 6.90 | 30.8 | 7.3 | 4.59 | 49.4 to 49.6 | build/runs/osc/tt25_d |
| tt -40 C | 2.15 | 7.26 | 27.2 | 8.1 | 4.95 | 49.7 to 49.8 | build/runs/osc/tt-40_d |
| tt 125 C | 2.56 | 6.45 | 36.0 | 6.5 | 4.10 | 49.1 to 49.3 | build/runs/osc/tt125_d |
| ss -40 C | 2.15 | 6.33 | 27.8 | 7.4 | 4.14 | 49.4 to 49.6 | build/runs/osc/ss-40_d |
| ss 125 C | 2.49 | 5.54 | 37.3 | 5.8 | 3.24 | 48.7 to 48.9 | build/runs/osc/ss125_d |
| ff -40 C | 2.23 | 8.23 | 28.1 | 8.7 | 5.65 | 49.9 to 49.9 | build/runs/osc/ff-40_d |
| ff 125 C | 2.70 | 7.39 | 35.9 | 7.0 | 5.06 | 49.5 to 49.6 | build/runs/osc/ff125_d |

Power at tt 25 C and 4 GHz (same runs): ring 1.04 mW, buffers 0.51 mW, DAC, slew filter and bias
0.24 mW; the park buffer adds about 0.1 mW.

Delay sigma from a 1-sigma threshold shift of each device in turn, summed in rms (schematic, tt 25 C,
4.5 GHz, build/runs/osc/tt25_d): outbuf 0.29 ps rising and 0.25 ps falling against 0.35 ps budgeted;
ring stage 1.17 ps rising and 0.79 ps falling against 0.5 ps. The stage's own head bias, its tails and
its heads give most of it, so the ring stage is over its share of the phase-spacing budget.

Slew and park (bias bench, schematic, build/runs/bias/<corner>): band current within a quarter step
0.07 to 0.12 ns after a code step with search high, 10-90 % slew 11.3 to 25.6 us with search low, park
error 1.8 to 3.0 mV, pump reference change 0.004 to 0.064 % for VDD +-5 %.

## Known limits

- The passive crossings fail the range: at ss 125 C with rfac and cfac at 0.8 the slowest band starts
  at 3.71 GHz, and at ff -40 C with 1.2 bands 0 to 2 stop at the bottom of the fine range
  (build/runs/osc/ss125_rfac0.8, build/runs/osc/ff-40_rfac1.2). Band and fine currents go as 1/rfac,
  while the ring's own offset current does not.
- The pump reference is close to proportional to absolute temperature: 3.3 uA at ss -40 C and 8.4 uA
  at ff 125 C against about 5 uA at the three corners.
- The ring stage's delay sigma, above.
