# Model bench: loop gain follows the oscillator's Kvco

The first run of the model bench at tt 25 C (build/runs/model/tt25-a) took its blocks from a tree
in which the ring had just been reworked. The bands in use were 1, 5 and 7, with Kvco of 8.77, 7.39
and 6.52 GHz/V at their lock points, about twice the design point of 4 GHz/V. With the pump at
15.0 uA and the filter at 8 kOhm, 18 pF and 1.2 pF, the crossover rose to 6.9 to 8.9 MHz, past the
pole at about 4 fc, and the rows failed:

| figure | limit | tt25-a | model-tt25 |
|---|---|---|---|
| bw_min_mhz | >= 4 | 11.97 | 7.33 |
| bw_max_mhz | <= 12 | 16.11 | 9.28 |
| pm_min_deg | >= 55 | 47.79 | 56.35 |

The rerun on a later tree (build/runs/model/model-tt25, bands 3, 7 and 9, Kvco 4.97, 4.45 and
4.08 GHz/V) meets all three. Both runs are schematic blocks with the loop equations of the model.
With Icp at 15 uA and the filter as drawn, the loop equations alone meet all three rows for Kvco
from about 2.2 GHz/V up to 5.55 GHz/V at 187.5 MHz, 6.3 GHz/V at 250 MHz and 6.5 GHz/V at
281.25 MHz (a sweep in steps of 0.05 GHz/V). The slowest reference sets the upper end, because its
sampling delay is the longest, so the fine gain of the lowest bands in use must stay below about
5.5 GHz/V.

At ss 125 C on the same later tree (build/runs/model/model-ss125) the margin at 187.5 MHz came out
at 54.98 degrees, 0.02 below the row. That reference locks in band 2 with Kvco 3.56 GHz/V, Icp
15.9 uA and R at 9.6 kOhm, so its crossover (4.79 MHz) sits well above the margin's peak near
3.1 MHz, and the 2.67 ns sampling delay takes another 4.6 degrees. Icp rises with the corner while
R follows rfac, so their product is 29 % above tt. This is open.

The clean-clone CI run of a3f84df gave 52.99 degrees at ss 125 C and 187.5 MHz (band 2, Kvco
4.04 GHz/V, Icp 16.2 uA), the second miss. The crossover there (5.4 MHz) sat at 0.44 of the pole
that C2 makes with R (12.3 MHz at ss), so the pole took 24 degrees. C2 is now 0.8 pF, about C1/22,
which moves that pole to 18 MHz at ss and 26 MHz at tt and costs nothing at the zero. The loop
equations on the same fitted figures gave a least margin of 58.4 degrees over the three corners
and references, with the bandwidth from 5.8 to 9.9 MHz. The model bench on the changed filter
(build/runs/s7/model_{tt,ss,ff}, schematic blocks with the model's equations) gives:

| corner | pm_min_deg | bw_min_mhz | bw_max_mhz |
|---|---|---|---|
| tt 25 C | 61.72 | 7.35 | 8.35 |
| ss 125 C | 58.74 | 6.01 | 10.29 |
| ff -40 C | 59.11 | 7.67 | 7.82 |

A smaller C2 lets more of the pump's ripple through to vctl. With a 5 % pump mismatch over the
38 ps reset pulse the net charge a cycle is about 28 aC, 36 uV on 0.8 pF, which is small against
the loop's own correction.
