# Oscillator, divider and phase benches on the reworked ring

The oscillator, divider and phases benches now run the first build of the ring and bias rework
(commit 4f20d6c). Their deck has the new ports: the ring stages take nb_band and pb_band from the
slew filters and nf and pf from the fine V-to-I, and a div_tap sits on every phase. The tap on p0
carries the divider's 1 fF (the load that hung on p0 itself before), and the other seven drive only
their wire. Search is held high, as before, so the followers in slew_rc drive both slew capacitors
from their raw nodes. The 50 pF capacitors start at the operating point, and every band run checks
that nb_band and pb_band stay within 15 mV of nb_raw and pb_raw from the operating point on. A gap
above that stops the bench.

Every figure here is schematic, from runs in this worktree under `build/runs/`. A run with search
low (`--search-low`, folder suffix `_search_low`) turns the followers off, so the ring runs as it will
after handover. It is a diagnostic and feeds no row.

## Oscillator rows

Search high, 16 bands and the duty run, two jobs. Kvco is at the band nearest 4 GHz at the window's
centre, and power is at that band and point. Bias power includes the two followers, which draw
current only while search is high.

| corner | fmin (GHz) | fmax (GHz) | overlap min (%) | step max (%) | Kvco (GHz/V, band) | lane duty (%) | ring / buffers / bias (mW) | wall time (s) | folder |
|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 2.082 | 7.597 | 39.2 | 9.02 | 4.52 (7) | 49.66 | 0.483 / 0.528 / 0.885 | 89 | osc/tt25 |
| tt -40 C | 1.969 | 8.035 | 33.5 | 9.82 | 4.59 (7) | 49.86 to 49.87 | 0.468 / 0.501 / 0.787 | 91 | osc/tt-40 |
| tt 125 C | 2.167 | 6.947 | 43.7 | 8.36 | 4.28 (7) | 49.43 | 0.525 / 0.584 / 1.045 | 91 | osc/tt125 |
| ss -40 C | 2.073 | 7.084 | 39.6 | 8.58 | 4.24 (7) | 49.52 to 49.53 | 0.328 / 0.410 / 0.537 | 87 | osc/ss-40 |
| ss 125 C | stopped | | | | | | | 20 | osc/ss125 |
| ff -40 C | 1.925 | 9.007 | 28.3 | **10.85** | 4.89 (6) | 50.02 to 50.03 | 0.647 / 0.581 / 1.164 | 96 | osc/ff-40 |
| ff 125 C | 2.191 | 7.903 | 38.6 | 9.15 | 4.65 (6) | 49.79 to 49.80 | 0.732 / 0.734 / 1.491 | 92 | osc/ff125 |

The limits are fmin at most 3.0 GHz, fmax at least 4.5 GHz, overlap at least 20 %, step at most
10 % and duty between 45 and 55 %. The eight div_taps draw 0.008 to 0.019 mW. At ss 125 C the bench
stopped at band 15 (pb_band 19.1 mV off pb_raw), so no row has a figure there. The same run with
search low gives the table below. The plots doc/plots/tuning_<corner><temp>.png come from these
runs, and tuning_ss125_search_low.png stands in for ss 125 C. The landed ring's tuning_ss125.png
is removed, and tuning_ss125_rfac0.8.png is still the landed ring's.

| corner, search low | fmin (GHz) | fmax (GHz) | overlap min (%) | step max (%) | Kvco (GHz/V, band) | lane duty (%) | folder |
|---|---|---|---|---|---|---|---|
| ss 125 C | 2.242 | 6.353 | 46.6 | 7.70 | 3.90 (7) | 49.15 to 49.16 | osc/ss125_search_low |
| tt 25 C | 2.109 | 7.847 | 35.9 | 9.28 | 4.52 (6) | 49.67 | osc/tt25_search_low |
| ff -40 C | 1.939 | 9.223 | 26.0 | 11.08 | 4.90 (6) | 50.05 | osc/ff-40_search_low |

Band 15 at ss 125 C reaches 6.353 GHz at the window's top with search low and 6.017 GHz with search
high, against 6.476 GHz on the plan's rebuilt stage. An extracted ring then keeps 4.5 GHz down to a
factor of 0.71 of the schematic (0.75 with search high), just short of the 0.70 that the plan
designs for. The doubled wire load was not run.

## Delay sigma

The bench's mismatch option shifts each device of stage 1, of the tap on p0 and of buffer 0 by its
own 1-sigma threshold in turn (schematic, tt 25 C, band 8 at 0.3819 V, 4.50 GHz, build/runs/osc/
tt25_mismatch, 23 runs at 0.5 ps, 272 s of wall time). The stage gives 0.583 ps at worst (rising
edge of p0) against 0.54 ps in the plan's estimate and the 0.5 ps share, so it is 17 % over.

| group in stage 1 | rising (ps) | falling (ps) |
|---|---|---|
| band tails | 0.185 | 0.335 |
| band heads | 0.248 | 0.086 |
| fine tails | 0.095 | 0.163 |
| fine heads | 0.131 | 0.049 |
| nmos keepers | 0.407 | 0.122 |
| pmos keepers | 0.162 | 0.314 |
| nmos switches | 0.137 | 0.136 |
| pmos switches | 0.087 | 0.091 |
| stage, all devices in rms | 0.583 | 0.537 |

The keepers, which stay at 16 fins and 20 nm, are now the largest group. The tap on p0 adds 0.007
ps, and buffer 0 gives 0.284 ps against its 0.35 ps share.

## Divider and phase spacing

The div bench now drives the tap with a sine, and the tap clocks the chain. Tap and chain divide at
least 2.49 times faster than the ring's fastest wherever the bench ran, and 2.69 times at ff -40 C,
so the 2-fin tap keeps its size (doc/notes/divider-speed.md). The phases bench draws every
ring_stage, div_tap and outbuf device, and its worst lane over 30 seeds is 1.805, 2.051 and 2.070
ps at tt 25 C, ss 125 C and ff -40 C against the 4 ps limit (doc/notes/phase-spacing-bench.md).

## Band step at ff -40 C

The band_step row misses at ff -40 C by 0.85 points: 10.85 % from band 3 to 4 and 10.61 % from 11
to 12, which are the two carries into bit 2 of band_dac. With search low the steps are 11.08 and
10.69 %, so the followers are not the cause. On the landed ring the largest step at ff -40 C was
8.7 %. We think the band devices now carry a larger share of each half's current than the band
mirror did in the landed bias, so the frequency follows the DAC's ratio more closely. Every other
step at ff -40 C is between 7.97 and 9.69 %. The fix is in band_dac's ladder, where the ratio of
bit 2 over bits 0 and 1 together must come down at ff cold. That is part of the ladder rework of
finding O5, which must also raise code 15, so the two must be designed together.

Until that rework, bit 2 went from 19/12 to 25/16 (32-fin mirror, 18-fin switched copy, 5-fin
switch). A first try at 47/30 gave 10.04 %. At 25/16 the largest step at ff -40 C is 9.81 % (band 3
to 4) and the carry into bit 3 rose to 9.65 % (osc bench at ff -40 C and tt -40 C by hand, then CI
c03e6aa, schematic).

## Follower offset in search

These figures are from the first-cut followers. The followers that replaced them
(doc/notes/slew-followers.md) hold both nodes within 4.71 mV at every corner in CI c03e6aa, and the
oscillator bench runs at ss 125 C again.

With search high, pb_band sits above pb_raw and nb_band below nb_raw by an amount that grows with
the band. On pb_band and nb_band the gap is 0.7 and 0.8 mV at band 0 and 7.8 and 3.0 mV at band
15 at tt 25 C, and 19.1 and 5.1 mV at band 15 at ss 125 C. Both gaps lower the ring's current,
so band 15 at ss 125 C runs 5.1 to 6.4 % slower in search than after handover, most of a band
step, and band 0 1.0 to 1.4 % slower. At tt 25 C the top band's gap costs 3.2 % (7.597 against
7.847 GHz).

The cause is the followers' mirror loads in slew_rc. At band 15 at ss 125 C the head follower's
output (and pb_band) sits at 0.195 V while its diode-connected load sits at 0.343 V, and the tail
follower's output is at 0.437 V against 0.257 V on its diode. The two load devices then see drains
148 and 180 mV apart, and one stage has too little gain to hide that (DC operating point,
build/runs/diag/op_ss125). The search count reads the ring at the offset band bias, and the offset
then decays through Rslew after handover, so the band that search chose moves by up to a band
step. The fix belongs with the follower rework in slew_rc: a load whose two drains stay together
(cascoded or level-shifted), more gain, or the auto-zero of finding W2. It needs a gap of a few
millivolts at band 15 at ss 125 C before the oscillator and divider benches can run there with
search high.
