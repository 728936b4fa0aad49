# Noise budget

The budget bench (`bench/budget.py`, `make budget`) estimates the random jitter of the locked PLL,
integrated from 100 kHz to 100 MHz, at one corner. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate from the ring's impulse sensitivity
function (ISF) and from `.noise` at DC bias points. It is not the jitter of a transient, and the
bench prints a line saying so. The devices are the schematic's and the loop is the model's, fitted
at the corner.

## Operating point

The bench first finds the band and control voltage that the loop would hold at 4 GHz (250 MHz
times 16), the same way as the model bench. It sweeps the pump and park path, fits the filter,
runs the band search at the park voltage and takes the lock point and Kvco from the chosen band's
measured line. It also measures the pump currents at that point and the PFD's reset pulse. These
give the loop gain of the model's equations, with the detector's half-period sampling delay.

## Ring devices

The ISF comes from the oscillator bench's tuning deck (ring, band DAC, slew filter, bias, the eight
output buffers and their lane loads) held at the lock point, with a step of 1/200 of the period. We
run it once unkicked and once for every node of the first stage that a drain or source touches
(outp, outn, pb, headp, headn, tailp, tailn). The node list and devices are read from the ring and
ring_stage netlists. Each kicked run puts 32 charge kicks of 20 aC into its node, 3 + 1/32 periods
apart, so that the kicks walk once across the cycle. A kick's delay is the mean shift of the
differential crossings of p0 and p4 from 1.5 periods after it up to the next kick, taken against the
unkicked run, less the shift before it. The ISF is that delay over the charge (s/C), with its phase
counted from the rising crossing of p0 over p4.

Note that the unkicked run carries the same kick source into a dummy resistor. Without it the
breakpoints of the kicks changed the time steps, and every node showed the same false ISF of a few
fs per kick (build/runs/budget_wt/tt25_a, 10 aC kicks, stopped after its ISF runs). The first
kicked node also takes four kicks of twice the charge, and the bench fails if these give more than
10 % away from twice the single-kick ISF where the ISF is at least a quarter of its peak.

Each device's drain current noise comes from one `.noise` run (sparse solver, since KLU breaks
`.noise`). Every device of the first stage is copied 32 times, once for each of 32 equal steps of
one unkicked cycle, between ideal sources at that step's node voltages. Its drain current is copied
into a 1 Ohm sum by a current-controlled source, so ngspice's contribution of each copy is that
copy's drain current noise. The 1/f part is ngspice's own `1overf` term, and the rest is white.

We treat the noise as cyclostationary in the usual way. Each device is a stationary source whose
density follows its bias over the cycle, and the current flows from its drain node to its source
node, so its ISF is Γ = h(drain) − h(source). The white part folds in from every harmonic of the
carrier, so the excess time has S(f) = mean(Γ² S_white) / (2πf)². The 1/f part lies far below the
carrier, so only the DC term counts, (mean(Γ √S_1/f))² / (2πf)². The four stages are time-shifted
copies of one another, so the ring is four times the first stage.

## Shared bias node

Every stage hangs on nb, so its noise moves all stages together and acts as frequency modulation.
We measure K_nb = df/dV(nb) in the tuning deck with a series source of ±5 mV in the ring's nb input
at the lock point, and take the noise density at nb from `.noise` of the bias chain: band DAC, slew
filter with search low, bias with vctl held, and the ring's nb gates as load (their other terminals
at their cycle means). The excess time is then K_nb² S_nb / (f0² (2πf)²). The bench fails if the
stages share any node other than nb and the supplies, since it has no such path for another.

## Loop

| source | enters as | transfer to the output |
|---|---|---|
| ring devices | ISF and device noise, as above | 1/(1+G), high-pass |
| nb (band DAC, slew resistor and switches, bias, ring gates) | K_nb times the density at nb | 1/(1+G) |
| filter resistor | 4kTR through the divider of R, C1 and C2 onto vctl, times Kvco | 1/(1+G) |
| pump | output current noise with both sources steered into vctl, over (Icp fref)² | G/(1+G), low-pass |
| reference | a floor of -150 dBc/Hz at 250 MHz, flat | G/(1+G) |

The pump reaches vctl only during the reset pulse, so its white part is scaled by the duty (reset
pulse times fref) and its 1/f part by the duty squared. The pump deck includes the bias block, so its
reference devices count as pump noise.

## Result at tt 25 C

Run build/runs/budget_wt/tt25_final (schematic devices, model loop). Band 7 at vctl = 0.3112 V
runs at 4.0019 GHz with Kvco 4.19 GHz/V and K_nb 46.6 GHz/V. Icp is 14.69 uA, the pump duty 0.88 %
and the closed-loop bandwidth 7.35 MHz. The density at nb is 32.2, 16.5, 14.5 and 14.2 nV/sqrt(Hz)
at 100 kHz, 1, 10 and 100 MHz, the same as in finding W9 of the design review.

| source | jitter (ps rms) | share of the variance (%) |
|---|---|---|
| nb from bias (Npout 9.40, Npsum 9.20, Nnb 8.33, Nband 7.68, Nfine 0.90 ps) | 17.53 | 90.13 |
| nb from slew filter switches (Nholdn 3.34, Nholdp 3.20 ps) | 4.62 | 6.27 |
| ring devices (white 3.19, 1/f 0.61 ps) | 3.24 | 3.09 |
| filter resistor | 1.12 | 0.37 |
| pump | 0.46 | 0.06 |
| nb from slew resistor | 0.42 | 0.05 |
| nb from band DAC | 0.29 | 0.02 |
| reference | 0.09 | 0.00 |
| nb from ring gates | 0.01 | 0.00 |
| total | 18.47 | |

doc/plots/budget_tt25.png shows the phase noise by source. The run folder holds `budget.csv` with
the same table, each device's part and the densities by frequency.

The same bench at the other two corners (schematic devices, model loop) gives:

| corner | band, vctl | K_nb, Kvco (GHz/V) | nb at 1 MHz (nV/sqrt(Hz)) | ring (ps) | nb (ps) | total (ps) | run |
|---|---|---|---|---|---|---|---|
| tt 25 C | 7, 0.3112 V | 46.6, 4.19 | 16.5 | 3.24 | 18.14 | 18.47 | build/runs/budget_wt/tt25_final |
| ss 125 C | 8, 0.3021 V | 29.0, 2.96 | 21.7 | 3.45 | 15.84 | 16.26 | build/runs/budget_wt/ss125 |
| ff -40 C | 6, 0.3512 V | 64.0, 5.41 | 12.7 | 3.00 | 18.22 | 18.51 | build/runs/budget_wt/ff-40 |

So ff -40 C is the worst of the three, by a small margin over tt. At ss 125 C the density at nb
is higher but K_nb is lower.

Among the ring devices the head bias pair (Nrep 1.37, Nrpd 1.16 ps), the heads (1.14, 1.11 ps) and
the tails (1.33, 1.29 ps) give most. The ring alone is twice its share in the plan's jitter budget
(gurnard-rx architecture, section Blocks, ports and budgets), which allows 1.5 ps.

The ISF's first-node check gave double kicks within 0.16 % of twice the single ones. The DC terms,
which carry the 1/f noise, were checked once outside the bench. Runs of the same deck with DC
currents into three nodes of the first stage (build/runs/budget_wt/dc_check and dc_check2,
schematic) gave -(df/f)/dI of 666 s/C at pb (±2 uA) against the ISF's DC value of 674, -143
against -144 at headp and 167 against 185 at tailp (±10 uA).

The whole bench took 928 s of CPU and 503 s of wall time with two ngspice processes on a machine
running other jobs. The fit took 139 s of CPU, the K_nb run 22 s, the eight ISF transients 764 s
and the three `.noise` runs about 2 s. An earlier run of the same bench (build/runs/budget_wt/tt25)
gave the same figures to the last digit.

## The jitter row misses

At 18.5 ps against 4 ps the row fails, and nb alone gives 18.1 ps of it. The cause is the one in
finding W9 of the design review. Every stage's tails and head bias take their gate from nb, K_nb is
eleven times Kvco, and nb carries the white noise of the four small devices after the slew filter
(Npout, Npsum, Nnb and Nband), which nothing filters. 71 % of that variance lies between 1 and
10 MHz at tt, around the loop's bandwidth. The fix is the change of the ring's bias that the review
asks for, so that the band current reaches the stages through a filter with nothing noisy after it
and the fine path's sensitivity is small. The bench measures whatever ring and bias are in
`analog/`, so it needs no change for that, unless the stages then share a second bias node.

## Caveats

- The kit's model cards carry no noise parameters, so the 1/f noise comes from the BSIM-CMG
  defaults. The white noise dominates here.
- The 1/f noise is taken to follow the instantaneous bias. Devices that switch off for part of the
  cycle have been reported to show less 1/f noise than that, so the ring's 1/f part is more likely
  high than low.
- K_nb is measured at DC and taken as flat up to 100 MHz. With a stage delay near 31 ps we expect
  the ring to follow nb far faster than that, but its response to nb over frequency was not
  simulated.
- The first stage drives the divider's 1 fF on p0 as well, so it is not quite like the other three
  that it stands for.
- Divider, output buffers, PFD and supply noise are not in the budget. The plan allows 0.3 ps for
  the divider and buffers.
- The same device's noise reaching the output by two paths is taken as uncorrelated. The bias
  block's reference core feeds the pump and the park buffer, and the nb branch is a separate path,
  so the overlap is small.
- The reference is a stated floor, not a simulation.
