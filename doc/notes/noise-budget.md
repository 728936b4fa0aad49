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

The fit's tuning decks come from the oscillator bench, which still builds the landed ring's deck
(nb_slew and nb). Until that bench is ported, `corner_fit.ring_deck()` moves the deck's slew filter,
bias and ring lines onto the new ports, puts a div_tap on every phase as in the analog top and hangs
the divider's 1 fF on tap0's output. A deck without exactly the landed lines fails. A tuning run that
stops with "Timestep too small" at the 2 ps step runs once more at 1 ps, and the bench names every
such run. On the rebuilt ring band 7 at ff -40 C stopped at 2 ps on the corner of a vctl step.
Only the parts of the fit that the budget uses (the pump and park sweep and the tuning runs) are
ported so far, and the model, start, drift and loop benches still need their own port.

## Ring devices

The ISF comes from the same tuning deck (ring, band DAC, slew filters, bias, div_taps, the eight
output buffers and their lane loads) held at the lock point, with a step of 1/200 of the period. We
run it once unkicked and once for every node of the first stage that a drain or source touches
(outp, outn, headp, headn, tailp, tailn). The node list and devices are read from the ring and
ring_stage netlists, so the band and fine heads and tails of the rebuilt stage are all covered. Each
kicked run puts 32 charge kicks of 10 aC into its node, 1.5 + 1/32 periods apart from 1 ns on, so
that the kicks walk once across the cycle and neighbouring kicks land half a cycle apart. A kick's
delay is the mean shift of the differential crossings of p0 and p4 from one period after it up to
the next kick, taken against the unkicked run, less the shift before it. Until the CI time cut the
kicks sat 3 + 1/32 periods apart from 1.5 ns on and were read from 1.5 periods after each
(doc/notes/ci-time-budget.md). The ISF is that delay over the charge (s/C), with its phase counted from the rising crossing of
p0 over p4.

Note that the unkicked run carries the same kick source into a dummy resistor. Without it the
breakpoints of the kicks changed the time steps, and every node showed the same false ISF of a few
fs per kick. The first kicked node (outp) is kicked once more in a run of its own with twice the
charge at the same kick times, and the bench fails if any kick where the single-kick ISF is at
least a quarter of its peak gives more than 10 % away from twice it. The double kicks used to sit
between the single ones in the same run and were compared with the interpolated ISF. The rebuilt
ring's ISF at outp is about a tenth of a cycle wide at ff -40 C, so four such kicks found none where
it is large (build/runs/budget/ff-40_checks4), and sixteen read 1.160 in the signoff run after the
pump reference and band_dac changes, an interpolation error. With equal kick times the same point
gives 5.76 % (run budgetfix/ff-40, 2.980 ps).

The kicks were 20 aC until the search followers were left on in lock (doc/notes/slew-followers.md).
That moved the lock point for 4 GHz at tt from band 7 at 0.310 V to band 6 at 0.375 V, and there
the 20 aC kick that lands on the trailing flank of the outp ISF, at phase 0.022 just after the edge,
is no longer small: the double kick reads 0.879 of twice the single one. The ratio at that kick
falls fast with the charge, so the kicks are now 10 aC. At ff the kick on the rising flank at phase
0.424 reads 1.092 with 10 aC and 1.078 with 14 aC. That is 0.8 % inside the check's 10 %, so the
check has little room left at ff, and we have not found what sets that kick's ratio (it does not
follow the charge as the tt flank does). With that kick train moved one period later the same ff
point read 14.19 % and failed the check, so the ratio was mostly the train's own scatter. The
present train of kicks 1.5 periods apart reads 1.02 % at ff, and 1.13 % when moved by a period
(doc/notes/ci-time-budget.md). Runs of the older train, schematic, budget bench
under `signoff sim`: build/runs/follow/budget_<corner> (10 aC) and budget14_<corner> (14 aC) on the
followers-on design, where the 20 aC run at tt was overwritten by the 10 aC one and its figure is
from its log as read before that, and build/runs/charge/budget_tt on the design before it:

| design, corner | charge (aC) | lock point | linearity error (%) | worst kick | jitter (ps) |
|---|---|---|---|---|---|
| followers off, tt | 20 | band 7, 0.3095 V | 3.36 | | 3.324 (CI d4609fb) |
| followers off, tt | 10 | band 7, 0.3095 V | 3.03 | | 3.319 |
| followers on, tt | 20 | band 6, 0.3746 V | fails | 0.879 at phase 0.022 | |
| followers on, tt | 14 | band 6, 0.3746 V | fails | 0.894 at phase 0.022 | |
| followers on, tt | 10 | band 6, 0.3746 V | 4.52 | 0.955 at phase 0.022 | 3.247 |
| followers on, ss | 10 | band 7, 0.3360 V | 2.07 | | 3.716 |
| followers on, ff | 14 | band 6, 0.3784 V | 7.82 | 1.078 at phase 0.424 | 2.965 |
| followers on, ff | 10 | band 6, 0.3784 V | 9.23 | 1.092 at phase 0.424 | 2.969 |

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

## Shared bias nodes

Every stage hangs on four shared nodes: nbb and pbb, the band tails' and heads' gates on the slew
capacitors, and nf and pf, the fine tails' and heads' gates on the V-to-I's diodes. Noise on any of
them moves all stages together and acts as frequency modulation. We measure each node's gain
K = df/dV in the tuning deck at the lock point, with a series source in the ring's input for that
node alone, raised and then lowered by 5 mV while the other three stay at zero.

nbb and pbb both come from the band DAC's diode (pbb through the head replica), and nf and pf both
come from the V-to-I, so their noise is correlated and the nodes can't be added in power. The bench
therefore takes one `.noise` run on a measurement-only output, v(fm), made by four voltage-controlled
sources in series that sum the nodes' voltages times their gains in GHz/V. These sources are
noiseless and sit outside the IP's signal path. The deck holds the band DAC, slew_rc with search low,
bias with vctl from an ideal source, and every ring gate on the four nodes as load, with their other
terminals at their cycle means. Each device's contribution to v(fm) then carries the right sign and
weight on every node it reaches, and the excess time is S_fm / (f0² (2πf)²).

As a check, vctl's gain to v(fm) (onoise over inoise of the same run) must lie within 20 % of the
band's measured Kvco, which catches a node gain of the wrong sign or scale. It came to 0.99 to 1.03
of Kvco. The bench also runs `.noise` on each node alone for the record, and fails if the stages share
any node other than these four and the supplies.

The shared-node sources are grouped by block as follows.

| group | devices |
|---|---|
| band_dac | every device of band_dac, the output diode Nout among them |
| head_replica | Nrep and Nrpd in slew_rc |
| slew_resistors | Rslewn and Rslewp |
| followers | the rest of slew_rc: both followers, their bias and switches, and the search inverter |
| fine_vtoi | Nfine and Rfine in bias |
| fine_diodes | Npf and Nnf |
| fine_copy | Npcopy |
| bias_other | the rest of bias (reference core, window ladder, park buffer, pump reference) |
| ring_gates | the ring's gate devices on the four nodes |

## Loop

| source | enters as | transfer to the output |
|---|---|---|
| ring devices | ISF and device noise, as above | 1/(1+G), high-pass |
| shared nodes (groups above) | density of the gain-weighted sum | 1/(1+G) |
| filter resistor | 4kTR through the divider of R, C1 and C2 onto vctl, times Kvco | 1/(1+G) |
| pump | output current noise with both sources steered into vctl, over (Icp fref)² | G/(1+G), low-pass |
| reference | a floor of -150 dBc/Hz at 250 MHz, flat | G/(1+G) |

The pump reaches vctl only during the reset pulse, so its white part is scaled by the duty (reset
pulse times fref) and its 1/f part by the duty squared. The pump deck includes the bias block, so its
reference devices count as pump noise.

## Results

All three runs are schematic devices through the model loop, at commit fc6c426 of this bench on the
rebuilt ring and bias (4f20d6c), under `build/runs/budget/<corner><temp>/`. Each folder holds
`budget.csv` with the table by source, each ring device's part, each shared-node device's part and
the densities by frequency. doc/plots/budget_tt25.png, budget_ss125.png and budget_ff-40.png show
the phase noise by source. The same bench under `signoff sim signoff/gurnard.toml budget --corner tt`
(signoff's header and netlist, build/signoff/budget_sim_tt) gave the same 3.268 ps in 318 s of wall
time.

| | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| band, vctl (V) | 7, 0.3412 | 8, 0.3268 | 7, 0.3274 |
| ring frequency (GHz) | 3.9986 | 3.9994 | 3.9977 |
| Kvco (GHz/V) | 4.497 | 3.921 | 4.387 |
| K of nbb, pbb (GHz/V) | 28.44, -22.45 | 18.18, -14.60 | 39.42, -31.66 |
| K of nf, pf (GHz/V) | 6.76, -6.05 | 5.11, -4.90 | 7.04, -6.03 |
| vctl's gain through the summed nodes (GHz/V) | 4.474 | 3.920 | 4.530 |
| noise at nbb, pbb, 1 MHz (nV/sqrt(Hz)) | 1.18, 1.28 | 1.16, 1.30 | 1.43, 1.51 |
| noise at nf, pf, 1 MHz (nV/sqrt(Hz)) | 2.53, 2.18 | 3.36, 3.13 | 2.06, 1.69 |
| Icp (uA), bandwidth (MHz) | 14.81, 8.00 | 16.16, 9.32 | 14.63, 6.36 |
| double-kick linearity error (%) | 4.35 | 4.69 | 5.81 |
| jitter (ps rms) | **3.27** | **3.40** | **3.36** |
| wall time, CPU time (s) | 305, 521 | 341, 567 | 386, 602 |
| tuning runs at 1 ps | none | none | band 7 of the fit |

Each source's jitter in ps rms, with its share of the variance in parentheses:

| source | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| ring devices | 2.90 (78.6 %) | 3.02 (78.9 %) | 3.01 (80.3 %) |
| filter resistor | 1.16 (12.6 %) | 1.20 (12.6 %) | 1.02 (9.1 %) |
| fine_diodes | 0.54 (2.75 %) | 0.56 (2.75 %) | 0.48 (2.07 %) |
| pump | 0.47 (2.07 %) | 0.57 (2.82 %) | 0.38 (1.24 %) |
| fine_vtoi | 0.37 (1.29 %) | 0.41 (1.47 %) | 0.32 (0.92 %) |
| slew_resistors | 0.34 (1.07 %) | 0.20 (0.34 %) | 0.61 (3.33 %) |
| band_dac | 0.33 (1.02 %) | 0.27 (0.65 %) | 0.54 (2.53 %) |
| fine_copy | 0.22 (0.45 %) | 0.21 (0.39 %) | 0.21 (0.38 %) |
| reference | 0.09 (0.08 %) | 0.10 (0.08 %) | 0.09 (0.07 %) |
| followers | 0.04 (0.01 %) | 0.03 (0.01 %) | 0.03 (0.01 %) |
| head_replica | 0.02 (0.00 %) | 0.01 (0.00 %) | 0.02 (0.01 %) |
| ring_gates | 0.02 (0.00 %) | 0.01 (0.00 %) | 0.02 (0.00 %) |
| bias_other | 0.00 | 0.00 | 0.00 |
| total | 3.27 | 3.40 | 3.36 |

The jitter row (at most 4 ps) passes at all three corners, and the stretch of 3 ps does not. On the
landed ring the same bench gave 18.47, 16.26 and 18.51 ps, with about 96 % of the variance through
nb (review finding W9). That path is gone. The band path (band DAC, head replica, slew resistors and
followers) now gives 0.47 ps at tt, 0.34 at ss and 0.81 at ff, and the fine path (V-to-I, diodes and
copy) 0.69, 0.73 and 0.62 ps. The plan estimated 0.42, 0.34 and 0.55 ps for the band path and 0.88
ps for the fine path at tt (doc/ring-bias-plan.md, section Budgets).

vctl's gain through the weighted sum came within 3.3 % of the band's measured Kvco at every corner,
so the four gains hold together. Note that at ff -40 C the band nodes' gains are about twice those
at ss 125 C, which is why the slew resistors and the DAC weigh more there.

The ring's own devices now set the figure. White noise gives 2.89 ps of their 2.90 ps at tt (1/f
0.26 ps), and the band tails and heads alone give 2.37 ps of it (Ntbp 1.25, Ntbn 1.26, Nhbp 1.11,
Nhbn 1.11 ps for the four stages together). The nmos keepers give 0.64 ps each, the fine tails and
heads 0.53 to 0.56 ps each and the pmos keepers 0.51 to 0.52 ps each. The ring alone is about twice its
share of 1.5 ps in the architecture's budget, so the stretch of 3 ps would need quieter band
devices. The filter resistor is next at 1.0 to 1.2 ps against its 1.2 ps share.

The ISF of outp peaks near 3.2 fs/aC at ff -40 C over about a tenth of a cycle, and the head and
tail nodes carry DC terms of 0.11 to 0.20 fs/aC, similar to those of the landed ring's tail and
head nodes.

## Caveats

- The kit's model cards carry no noise parameters, so the 1/f noise comes from the BSIM-CMG
  defaults. The white noise dominates here.
- The 1/f noise is taken to follow the instantaneous bias. Devices that switch off for part of the
  cycle have been reported to show less 1/f noise than that, so the ring's 1/f part is more likely
  high than low.
- The node gains are measured at DC and taken as flat up to 100 MHz. The ring's response to its
  bias nodes over frequency was not simulated.
- The shared-node deck holds search low. During search the followers drive the slew capacitors, but
  the budget is for the locked loop.
- Divider, output buffers, div_taps, PFD and supply noise are not in the budget. The plan allows
  0.3 ps for the divider and buffers.
- The same device's noise reaching the output by two paths is taken as uncorrelated. The bias
  block's reference core feeds the pump and the park buffer but none of the four shared nodes, so
  the overlap is small.
- The reference is a stated floor, not a simulation.
- The check of the ISF's DC terms against DC currents into the stage's nodes was made on the landed
  ring and has not been repeated on the rebuilt one.
