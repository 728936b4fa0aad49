# Pump reference over temperature

The pump's reference diode (Nncp in `bias`) now takes a third of its current from the beta
multiplier and two thirds from a Vgs/R loop of its own. The beta multiplier's current rises with
temperature and the Vgs/R current falls, so the pump current now rises by only about 2 % from -40 to
125 C at every corner. Before this change it rose by 65 to 67 %. This answers review finding W1.

## Cause

The beta multiplier's current is close to PTAT. On its own it set the pump at 11.8 uA at tt -40 C
and 19.6 uA at tt 125 C, and at ff 125 C at 24.8 uA. The reworked ring's Kvco does not follow it (see
the table below), so Icp Kvco rose by 41 to 87 % from -40 to 125 C at each corner, and the loop
bandwidth rose with it. On the landed ring the model bench gave 14.0 MHz at ff 125 C against the
12 MHz of `bandwidth_high`.

## Circuit

| device | fins | current at tt 25 C | purpose |
|---|---|---|---|
| Npref | 2 (was 4) | 2.5 uA | beta multiplier share, from rgate |
| Npvc | 4 | 5 uA | Vgs/R share, from vgate |
| Nncp | 3 (was 2) | 7.5 uA | reference diode, still 2.5 uA a fin |
| Npv1, Npv2 | 2 each | 2.5 uA each | Vgs/R branches |
| Nvg | 4 | 2.5 uA | diode whose Vgs sits across Rvg |
| Rvg | 103.5 kOhm times rfac | 2.5 uA | sets the loop current |

The diode keeps its density, so nbias_cp sits where it did and the pump, park buffer and dump
followers keep their currents at tt 25 C. The Vgs/R loop copies the core's structure: an amplifier
(16-fin pair, 2.5 uA tail) holds vb at va, its dominant pole is 2 pF on vgate, and a start-up (2 MOhm,
one-fin sense and kick devices) pulls vgate down while va is low. Rvg is the loop filter's resistor
type, as Rref is. Nvg at 0.6 uA a fin has a Vgs that falls fast enough for a third of beta multiplier
to balance it. A denser Nvg would need a quarter or less from the beta multiplier, which means Npref
at one fin and worse matching.

We first tried two simpler loops (DC runs under `build/runs/pumpref/refdc`, schematic):

- band_dac's loop (Npd, Npm, Nvg, Nvs, Rvg) with a pmos copy of pd into the diode, half of the
  current. The copy's source-drain voltage follows VDD while the diode Npd's does not, so the
  reference moved by 0.74 to 1.47 % for VDD -5 to +5 %, over the 1 % of `pump_reference_supply` at
  tt -40 C, tt 25 C, ss -40 C and ff -40 C (`refdc/dac`).
- a pmos Vgs/R loop whose follower drives the diode directly. It has no mirror in VDD, but at ss -40 C
  and VDD -5 % the follower runs out of drain room, and in a first sizing the change reached 1.8 to
  12.7 % there (`refdc/try1`).

In the core's form both branches and the copy have their drains near 0.3 V, so the copy tracks its
branch over VDD. A first start-up with a 2-fin sense device let go too early and took 510 ns at
ss 125 C (10 ns ramp), against 377 ns for the core alone. One fin, as in the core, gives the core's
time (`build/runs/pumpref/startvar`).

## Kvco of the reworked ring

Schematic, a local deck (`build/runs/pumpref/kvco.py`) of ring, band_dac, slew_rc with search high,
bias, outbuf with the lane loads, div_tap on every phase and one TSPC stage on the p0 tap. Each run
is 4 ns at a 2 ps step with vctl held at two points for 2 ns each, and Kvco is the slope between the
frequencies of the two holds. The thirds are the lowest and highest third of the window (VL to VL +
W/3 and VH - W/3 to VH). The oscillator bench itself still has the old ports.

| corner | band 0, low third | band 0, high third | band 7, low third | band 7, high third |
|---|---|---|---|---|
| tt -40 C | 3.70 | 4.82 | 4.12 | 4.96 |
| tt 25 C | 3.95 | 4.75 | 4.20 | 4.75 |
| tt 125 C | 4.08 | 4.45 | 4.15 | 4.34 |
| ss -40 C | 3.50 | 4.68 | 3.72 | 4.65 |
| ss 125 C | 3.87 | 4.18 | 3.81 | 3.97 |
| ff -40 C | 3.84 | 4.97 | 4.47 | 5.29 |
| ff 125 C | 4.29 | 4.73 | 4.49 | 4.72 |

Kvco in GHz/V. Runs are under `build/runs/pumpref/kvco/<corner><temp>_b<band>_<third>`, and each took 7
to 15 s. From -40 to 125 C the low thirds rise (up to 12 %) and the high thirds fall (up to 15 %), so
no pump current that depends only on temperature can hold every figure. The mix is chosen so that
the worst rise and the worst fall are about equal. That asks for a pump that rises by 1.8 % at tt,
2.9 % at ss and 0.1 % at ff, and it rises by 1.7, 2.3 and 1.9 %.

Note that at ss -40 C the whole deck's operating point failed (trouble at xdac.pd) even with
`itl1=1000` and node sets. Those four runs skip the operating point and start from the operating
point of band_dac, slew_rc and bias alone with the ring kicked (`uic`). In the band 7 runs there,
the two halves of each hold agree in frequency within 0.01 %.

## Results

Icp is the mean of up and down currents at the window's centre from `bench/blocks/cp.py` (schematic,
runs `build/runs/pumpref/cp_before/<corner><temp>` and `cp_after/<corner><temp>`, 31 to 41 s each).
Icp Kvco is given against tt 25 C with the same band and third, as the range over the four.

| corner | Icp before (uA) | Icp after (uA) | Icp Kvco before (%) | Icp Kvco after (%) |
|---|---|---|---|---|
| tt -40 C | 11.79 | 14.69 | -25.9 to -17.5 | -7.7 to +2.9 |
| tt 25 C | 14.90 | 14.90 | 0 | 0 |
| tt 125 C | 19.61 | 14.94 | +20.2 to +35.8 | -8.4 to +3.5 |
| ss -40 C | 9.86 | 12.40 | -41.4 to -34.8 | -26.2 to -18.0 |
| ss 125 C | 16.26 | 12.68 | -8.7 to +6.9 | -28.8 to -16.6 |
| ff -40 C | 14.84 | 18.25 | -3.2 to +10.8 | +19.1 to +36.3 |
| ff 125 C | 24.83 | 18.59 | +65.6 to +80.9 | +24.0 to +35.5 |

At ss and ff Icp carries 1/rfac, which the filter's resistance cancels. With the passives moved alone
at tt 25 C, Icp times rfac changes by +4.8 % at rfac 0.8 and -3.4 % at 1.2, against +8.5 % and -5.4 %
before (`build/runs/pumpref/rfac`, DC).

The loop figures below are computed, not simulated. They use the model's equations (`model/loop.py`)
with the filter and divide-by-16 as they are, the pump current above, each of the four Kvco figures
and each of the three references, and give the range of bandwidth and the least margin.

| corner | bandwidth before (MHz) | margin before (deg) | bandwidth after (MHz) | margin after (deg) |
|---|---|---|---|---|
| tt -40 C | 5.14 to 7.13 | 61.4 | 6.40 to 9.11 | 61.4 |
| tt 25 C | 6.95 to 8.82 | 61.5 | 6.95 to 8.82 | 61.5 |
| tt 125 C | 9.69 to 11.19 | 60.0 | 7.20 to 8.21 | 61.8 |
| ss -40 C | 4.80 to 6.73 | 62.5 | 6.12 to 8.70 | 60.6 |
| ss 125 C | 9.02 to 10.34 | 58.7 | 6.87 to 7.87 | 61.5 |
| ff -40 C | 5.70 to 7.88 | 56.6 | 6.85 to 9.77 | 58.4 |
| ff 125 C | 10.37 to 12.17 | 59.5 | 7.73 to 8.84 | 59.2 |

After the change the bandwidth stays within 6.1 to 9.8 MHz and the margin at or above 58.4 deg. The
model bench (`bench/model.py`) could not be run at ff 125 C or ss -40 C, since its fit decks still
use the old slew_rc ports.

The pump reference rows of `bench/bias.py` were run through its own `reference()` function
(`build/runs/pumpref/reference.py`), since the bench's other decks still use the old band ports.
Runs are under `build/runs/pumpref/ref_before` and `ref_after`, 4 to 5 s each.

| corner | iref after (uA) | supply change before (%) | supply change after (%) | start before (ns) | start after (ns) |
|---|---|---|---|---|---|
| tt 25 C | 5.03 | +0.011 | +0.159 | 195 | 194 |
| tt -40 C | 4.95 | +0.005 | +0.132 | 166 | 163 |
| tt 125 C | 5.05 | +0.034 | +0.145 | 234 | 233 |
| ss -40 C | 4.23 | +0.007 | +0.206 | 270 | 268 |
| ss 125 C | 4.33 | +0.064 | +0.216 | 377 | 375 |
| ff -40 C | 6.11 | +0.004 | +0.094 | 93 | 90 |
| ff 125 C | 6.24 | +0.023 | +0.118 | 137 | 136 |

The park buffer takes its tail and source from pbias_cp, so it now runs on less current at 125 C
than before. Its row (`bias.park_err_mv`, at most 5 mV) moved by at most 0.02 mV, with 3.04 mV at
ss 125 C as the worst (the bias bench's `park()` through `build/runs/pumpref/park.py`, runs
`park_before` and `park_after`, schematic, about 10 s each).

A 100 nA, 1 ns kick into va, vb or vgate moved nbias_cp by at most 0.22 mV, with no ringing, at tt 25
C, ss -40 C, ss 125 C, ff -40 C and ff 125 C (`build/runs/pumpref/kick`). The bias block draws 9.9 uA
more at tt 25 C (586.2 against 576.3 uA). Over the pump bench's other figures the mismatch at 125 C
dropped with the lower current (1.8 against 5.2 % at ss 125 C), and the rest moved little.

We also estimated the reference's mismatch at tt 25 C by shifting the threshold of each device of
the core and the pump references by its own sigma in turn (DC, `build/runs/pumpref/mismatch`) and
summing the changes of the copy current in rms. That gives 34 % a sigma after the change against 49 %
before. The largest terms after it are Nncp (20 %), Npv2 (18 %) and Npvc (13 %), and before it Npb
(29 %), Nncp (24 %) and Npref (19 %). Every device here is small and runs near weak inversion, so the
pump current's spread from mismatch is far larger than its spread over temperature. No row covers
it yet.

## Not run

The model bench, the loop bench and the oscillator bench, which all still use the old ports. The
noise of the new loop, which adds to the pump's share of the jitter budget. Mismatch beyond the
linear estimate above. Kvco of an extracted ring, which lowers the bandwidth at ss -40 C further, so
the mix and Rvg must be checked again on measured Kvco.
