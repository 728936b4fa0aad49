# Search followers

In the reworked band path the ring runs on the slew capacitors while search counts, so slew_rc
drives each 50 pF capacitor from its raw node during `search`. nb_band is driven by an nmos-pair
OTA with pmos loads, and pb_band by a pmos-pair OTA with nmos loads. Each is a single-stage 5T
follower whose only slow pole is its capacitor in search. Both followers stay on all the time, and
each filter's 160 kOhm hangs on its follower's output rather than on the raw node. In search a
transmission gate of 96 fins a side bypasses the resistor and the follower senses the capacitor.
Outside search the follower senses its own output and drives the resistor. No DC current flows
through the bypass or the resistor in either state, so the follower works at the same point on both
sides of the handover and its offset, systematic and random, does not move the band current when
search falls (section Handover below). The worst settling is band 15 to 0 on the heads at ss 125 C.
It settles linearly over most of the step, so gm (and not slew) sets the tail currents.

| follower | pair | loads | tail at ss 125 C | offset sigma |
|---|---|---|---|---|
| nb_band | nmos, 2880 fins, 100 nm | pmos, 2048 fins, 200 nm | 0.70 to 0.78 mA | 0.40 mV |
| pb_band | pmos, 3840 fins, 100 nm | nmos, 4096 fins, 100 nm | 0.94 to 1.05 mA | 0.48 mV |

The sigma uses sigvt = 30 mV / sqrt(nfin L / 20 nm) for each device of the pair and of the mirror,
with the mirror referred to the input by gm_load/gm_in (0.62 and 1.26 at ss 125 C, operating point).
The tail range is band 0 to band 15. Both followers and their reference draw 1.67 to 1.86 mA at ss
125 C, 2.08 to 2.33 mA at tt 25 C (1.46 to 1.63 mW) and 2.76 to 3.41 mA at ff, in search and out of
it (operating points, search low, `build/runs/handover/explore/cur_*`). In lock at tt 25 C this adds
about 1.5 mW to the 1.59 mW that the loop bench measured with the followers off (estimate, the loop
bench was not run again), far inside the 20 mW row.

## Failures on the way

Each of these was found with the bias bench or its levels deck (schematic) and fixed as described.
Items 4 and 5 belong to the earlier build, which switched the followers off outside search. Its
parking switches and headers went with the change described under Handover.

1. The first cut's pmos pair on nb_band had 27 mV across its tail at band 15 at ss 125 C, because
   nb_band reaches 0.44 V on a 0.665 V supply. The tail starved and nb_band sat 5 mV under nb_raw.
   The tail follower now has an nmos pair.
2. On pb_band the first cut's output sat near 0.19 V against a load diode at 0.34 V, so the output
   load left saturation and pb_band sat 19 mV above pb_raw at band 15 at ss 125 C. The loads now run
   in weak inversion at low density.
3. With 16-fin output switches the drop across the switch held pb_band's slew to about 5 mV/ns, and
   band 15 to 0 took 40 ns at ss 125 C. The switches are now 96 fins.
4. Outside search the open switches leaked through Rslew (192 kOhm at ss), which put nb_band 10 mV
   above nb_raw with 16 fins and 41 mV with 96 fins. The OTA outputs were then parked on the raw
   nodes, so the open switch had almost no voltage across it.
5. Parking moved the followers' off-state leakage into the DAC's output diode: 1.9 uA at ss 125 C
   and 3.5 uA at ff 125 C, which raised the band current by 12 to 16 % once search fell. Drain
   pull-ups on the load diodes added another 1.3 uA at ff 125 C. The pull-ups went, and a 384-fin
   40 nm header (tail follower) and footer (head follower) on the loads left 0.6 to 0.8 uA, for
   33 mV of the loads' room at band 15.
6. With the enable device gone from the reference branch, the tails rose to 0.90 and 1.20 mA at
   band 15 at ss 125 C, 15 to 20 % over the design. Rpre went from 14 to 17 kOhm, which gives 0.78
   and 1.05 mA again.
7. The feedback select was first drawn with 4-fin gates. The 3840-fin gate of the head pair then
   sat behind a few kOhm inside the loop, and band 15 to 0 overshot by 0.40 of the settling
   tolerance at ff -40 C (`build/runs/handover/a1_bias_ff-40`). With 16-fin gates it overshoots by
   0.075.

## Handover

A 5T follower's output sits at the band's level, while its load diode sits at a level set by the
OTA's own current. In these models the offset follows about 0.04 times that difference, up to
5.3 mV in search (ff 125 C). In the earlier build the follower turned off when search fell and the
filter relaxed to the raw node, so the band current moved by that offset, and the followers'
off-state leakage into the DAC's diode (0.6 uA at ss 125 C) added to it. The handover bench
(doc/notes/handover-bench.md) puts the jump at 0.19 to 0.78 band steps with nominal devices and at
0.49 to 1.51 steps at 3 sigma, against the quarter step that the matching budget allows. Most of
the spread over seeds comes from the DAC's own mismatch, which moves the level at which the
followers work, and not from the followers' pairs.

We made three attempts at this offset. The first two were exploration decks
(`build/runs/slew-explore`) and were not kept.

1. A two-stage follower whose output device matches the first stage's load density. With 2 pF of
   Miller capacitance it rang at about 25 MHz and did not settle. Stable compensation needs roughly
   Cc = gm1 C_L / (0.4 gm2), which is 15 to 30 pF with loads large enough for the random offset
   (estimate).
2. Loads of the ring's own device type at the ring's density, with the tail current mirrored from
   the band and level-shifted inputs. At band 0 the offsets fell to 0.1 to 3 mV, but at band 15 the
   mirrored tail current compressed and the tail follower reached -25 mV at ss 125 C.
3. The followers stay on, and each filter's resistor is driven from its follower's output (kept).
   The offset is then present both in search and after it, so it no longer moves the band current
   at handover. It only shifts the band current by a fixed few mV, which the band search sees and
   takes into account. The offset does not have to be cancelled, and no timing signal is needed,
   which an auto-zero would have added to the logic, the analog top and every deck that places it.
   The cost is the followers' current in lock.

In search the follower must sense the capacitor, so that the bypass switch's drop stays inside the
loop. Outside search it must sense its own output, because sensing the capacitor through Rslew
would speed the slew up by the loop gain (about 25). A transmission gate of 16 fins a side selects
the feedback. Neither gate carries current, so the offset is the same in both states.

What is left is the ring's band devices' gate current through Rslew outside search, which the
bypass shorts in search. At band 15 it lifts pb_band 0.50 mV above the head follower's output at ss
125 C and 0.14 mV at ss -40 C (operating points, `build/runs/handover/explore/leak_*`), which gives
the heads' jump of 0.05 to 0.07 steps at 125 C. The tails' jump stays under 0.01 steps.

Handover bench, 30 seeds, every band_dac and slew_rc device shifted, schematic. Before is the
earlier build (commit 61a08dc with this bench, `build/runs/handover/base_handover_mc_<point>`),
after is this design (`build/runs/handover/a5_handover_mc_<point>`). Every worst figure is on the
heads. Figures are in band steps.

| point | before: nominal | sigma | 3 sigma | worst (seed) | after: nominal | sigma | 3 sigma | worst (seed) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 0.207 | 0.194 | 0.647 | 0.419 (29) | 0.021 | 0.002 | 0.025 | 0.022 (26) |
| tt 125 C | 0.314 | 0.158 | 0.787 | 0.662 (8) | 0.056 | 0.004 | 0.061 | 0.060 (0) |
| ss -40 C | 0.380 | 0.186 | 0.762 | 0.591 (9) | 0.026 | 0.003 | 0.028 | 0.033 (28) |
| ss 125 C | 0.784 | 0.241 | 1.506 | 1.345 (8) | 0.070 | 0.005 | 0.084 | 0.078 (29) |
| ff -40 C | 0.226 | 0.205 | 0.829 | 0.589 (29) | 0.016 | 0.003 | 0.026 | 0.032 (5) |
| ff 125 C | 0.188 | 0.131 | 0.490 | 0.365 (8) | 0.045 | 0.003 | 0.049 | 0.052 (18) |

The row handover_jump takes the larger of the 3-sigma and worst-seed figures, at most 0.25, at
both temperature ends of every corner.

Other benches run on this design (schematic unless marked model):

| bench | point | figures | run |
|---|---|---|---|
| osc | ff -40 C | 2.02 to 9.23 GHz, overlap 26.88 %, largest step 9.79 %, duty 50.06 % | build/runs/osc/ff-40 |
| osc | ss 125 C | 2.37 to 6.35 GHz, overlap 52.42 %, largest step 7.48 %, duty 49.1 % | build/runs/osc/ss125 |
| budget | ss 125 C | jitter 3.718 ps, of which the followers 0.019 ps | build/runs/budget/ss125 |
| start (model) | ss 125 C | worst lock 3.755 us over the three references, no band move after lock | build/runs/start/ss125 |

They match the clean-clone CI run of c03e6aa within 0.06 GHz, 0.6 point of overlap, 0.02 point of step,
0.01 ps of jitter and 0.03 us of lock time. The followers' noise reaches the ring through the
filters and adds almost nothing.

## Results

Schematic, `bench/bias.py`, run folders `build/runs/bias/<corner><temp>`, printed in
`build/runs/handover/a5_bias_<corner><temp>.out`, all run on this design. The settling rows allow
32 ns. Eight cycles of the fastest reference (281.25 MHz) are 28.4 ns, and every figure meets that
too. Slew is the faster of the two filters. The offset in search is the largest over both nodes at
bands 0 and 15, and it now stays after search falls.

| point | band 15 to 14 (ns) | band 15 to 0 (ns) | slew 10-90 (us) | park (mV) | reference supply (%) | offset in search (mV) | overshoot (tolerance) | pb_band at band 15 (V) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 4.03 | 9.72 | 17.45 | 2.19 | 0.132 | 1.25 | 0.005 | 0.204 |
| tt 125 C | 5.79 | 14.26 | 17.44 | 2.62 | 0.145 | 4.47 | 0.001 | 0.206 |
| ss -40 C | 6.45 | 16.10 | 25.12 | 2.71 | 0.206 | 2.18 | 0.000 | 0.170 |
| ss 125 C | 9.27 | 23.55 | 25.05 | 3.04 | 0.216 | 3.28 | 0.000 | 0.177 |
| ff -40 C | 2.40 | 5.41 | 11.18 | 1.84 | 0.094 | 1.18 | 0.075 | 0.238 |
| ff 125 C | 3.46 | 8.07 | 11.18 | 2.30 | 0.118 | 5.33 | 0.019 | 0.238 |

The slew at ff is 11.18 us against the 11 us row, 0.15 us less than in the earlier build, because
the filter is now driven from the follower's low output resistance instead of the DAC's diode.
The design this note replaces is described in slew-precharge.md.
