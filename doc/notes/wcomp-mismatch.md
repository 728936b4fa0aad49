# Window comparator under mismatch

The first window comparator had 2-fin 20 nm pairs. Over 30 seeds at ss 125 C its trips moved 32 to
39 mV rms, which left as little as 41.5 mV of a 139 mV window and lost the hysteresis in 6 seeds
(review findings W3 and W7). The comparator is now sized for an offset sigma well under 4 mV, and
the bench `wcomp_mc` checks it over 30 fixed seeds at every corner.

## Design

Each side is a mirror-loaded pair followed by a common-source stage and an inverter.

| part | devices | why |
|---|---|---|
| pairs | 64 fins, 160 nm | 1.3 mV threshold sigma a device, weak inversion |
| loads | 32 fins, 320 nm | 1.3 mV sigma |
| common-source stage | 16 fins, 320 nm, a quarter of the tail current | the load's density, so it switches with the pair's output at the load diode's level |
| keeper | 12 fins, 320 nm mirror of the load (3/8 of a branch) and a 2-fin switch | hysteresis of 10 to 15 mV |
| tails | twice a resistor-fed diode (300 kOhm into 4 fins at 200 nm, about 1.1 uA at ss 125 C and 1.8 uA at ff -40 C) | no current from the taps, and a current that holds from ss 125 C 0.665 V to ff -40 C 0.735 V |

The tails no longer hang on the ladder's taps, so vl and vh only see the pairs' gates. The pairs'
gate charge still kicked the taps (about 240 kOhm) by 25 mV as an output switched, more than the
hysteresis (first sizing, tt 25 C, ladder of plain resistors). The comparator now has 1 pF at its
vl and vh inputs, and the kick is at most 0.36 mV in the nominal runs at tt, ss and ff.
The taps still move by up to 4.1 mV over the ramp at ff -40 C (2.3 mV at tt, 1.4 mV at ss), as the
pairs' gate charge follows vctl through the 240 kOhm, which is part of what the trips carry.

## Failure: trips inside the window at ss 125 C

With an inverter straight after the pair, the first sizing held 3.2 mV of sigma at tt 25 C but
8.0 mV at ss 125 C, with the trips 12 to 19 mV inside the taps and the hysteresis lost in some
seeds (least -3.8 mV, 7 toggles; the ss run was in build/runs/wcomp_mc/ss125, since overwritten by
the final design's run). The inverter
switches near VDD/2, about 50 mV above the tail, so the output pair device was in triode at the
trip. The common-source stage now switches where the output equals the load diode's voltage, so
both pair devices see the same drain voltage, and the asserting trips sit within 4 mV of the taps at
every corner.

## Bench

`bench/wcomp_mc.sp` is a plain deck (`ngspice -b bench/wcomp_mc.sp` runs it at tt 25 C) with the
comparator and the bias block on supplies of their own. vctl starts at the window's centre, rises
through VH, falls through VH and VL and rises back, at 0.2 mV/ns within 25 mV of each tap and
1 mV/ns elsewhere. A trip is where hi or lo crosses VDD/2, about 1.5 mV late against a DC sweep.
`bench/wcomp_mc.py` runs the deck once with nominal devices and once for each of seeds 0 to 29,
with `delvtrand` on all 27 comparator devices. The seeds run on the bias block's ladder alone, and
the bias block's devices are not varied (doc/notes/wcomp-bench-convergence.md gives the reasons).

The band step in vctl is measured by the bench at the corner in two steps. A DC deck
(`bench/wcomp_mc_step.sp`) holds the outputs of one ring stage and reads its head and tail
current (band plus fine) for every code against vctl. Taking the stage's period as
C V (1/Ihead + 1/Itail), each band step is the rise in vctl that band b needs to match band b + 1
at the window's centre. The two largest pairs are then run on the oscillator bench's tuning deck
with search low, and the larger of their two measured steps is the figure. The upper band of a pair
is needed only at the centre, so its run stops after the centre point. The DC estimate came out
18 % high for bands 14 and 15 and 2 % high for bands 7 and 8 at tt 25 C (101.2 and 78.0 mV measured,
119.9 and 79.5 mV from DC), since the band devices give less frequency for their current than the
fine devices at the top of the ladder. That is why the ring runs are kept.

| figure | meaning |
|---|---|
| window_min_mv, window_min_seed | least distance from lo asserting to hi asserting, and its seed |
| offset_sigma_mv | largest of the four trips' sigmas (each printed as well) |
| hysteresis_min_mv, hysteresis_min_seed | least hysteresis of either comparator, and its seed |
| toggles_max | most crossings of VDD/2 by one output on one pass of its trip |
| band_step_mv, band_step_band | largest band step in vctl from the ring runs, and the lower band of the pair |
| window_step_ratio | window_min_mv over band_step_mv |
| ladder_only_error_mv | largest trip difference of the nominal devices between the ladder alone and the whole bias block; over 0.5 mV the bench fails |

## Results

30 seeds at each corner's own temperature, schematic, the final design (runs under
build/runs/wcomp_mc).

| figure | tt 25 C | ss 125 C | ff -40 C | limit |
|---|---|---|---|---|
| offset sigma, largest trip (mV) | 2.00 | 2.12 | 1.98 | at most 4 (own row) |
| least window (mV, seed) | 173.8 (19) | 162.7 (19) | 183.8 (19) | |
| nominal window (mV) | 179.9 | 168.8 | 189.9 | |
| hi asserting / released against VH (mV) | +2.2 / -9.7 | +1.1 / -12.6 | +2.6 / -7.9 | |
| lo asserting / released against VL (mV) | -2.7 / +10.3 | -1.4 / +13.5 | -3.6 / +8.3 | |
| least hysteresis (mV, seed) | 10.8 (9) | 12.3 (9) | 9.4 (9) | about 10 |
| most toggles on one crossing | 1 | 1 | 1 | at most 1 (own row) |
| largest band step in vctl (mV, pair) | 101.2 (14-15) | 78.1 (7-8) | 131.2 (14-15) | |
| the same from DC (mV) | 119.9 | 90.0 | 146.1 | |
| least window over band step | 1.72 | 2.08 | 1.40 | at least 1 (own row) |
| comparator power (uW) | 6.6 | 5.2 | 9.1 | at most 100 |
| wall / CPU time (s) | 293 / 575 | 298 / 590 | 331 / 654 | |

The bench runs two ngspice processes (at a 20 ps step in these runs, 30 ps now). At about 10 CPU-minutes a run, the rows
are judged at each corner's own temperature only. The other temperature ends were run once by hand
with the same bench (runs build/runs/wcomp_mc/tt-40, tt125, ss-40 and ff125, schematic):

| figure | tt -40 C | tt 125 C | ss -40 C | ff 125 C |
|---|---|---|---|---|
| offset sigma, largest trip (mV) | 1.99 | 2.11 | 2.00 | 2.10 |
| least window (mV, seed) | 174.4 (19) | 171.7 (19) | 165.2 (19) | 181.0 (19) |
| least hysteresis (mV, seed) | 9.1 (9) | 12.4 (9) | 8.9 (28) | 12.7 (9) |
| most toggles on one crossing | 1 | 1 | 1 | 1 |
| largest band step in vctl (mV, pair) | 114.2 (14-15) | 95.8 (11-12) | 91.0 (14-15) | 109.4 (11-12) |
| least window over band step | 1.53 | 1.79 | 1.81 | 1.65 |
| comparator power (uW) | 6.2 | 7.3 | 4.4 | 10.4 |
| wall / CPU time (s) | 315 / 620 | 303 / 597 | 289 / 569 | 299 / 586 |

The hysteresis follows absolute temperature, as the pairs run in weak inversion, so it is least
at -40 C (8.9 mV at ss).

The largest steps belong to the top bands, which never carry a lock point between 3.0 and 4.5 GHz,
so the ratio is a lower bound for the bands in use.

## Park point

Search leaves the lock point between about one count below vpark (0.78 %, about 7 to 8 mV) and one
band step above it. With the trips 3 sigma inward, park_ref at VL + 0.15 W left 12 mV to lo at
ss 125 C and 16 mV at tt 25 C, while the room above was 44 to 58 mV. VL + 0.2 W would give 20 and
25 mV below and 50 and 35 mV above at ss and tt with the largest steps above. At
VL + 0.3 W a lock point a top band's step above vpark would sit 18 mV below hi at tt 25 C and 6 mV
beyond it at ff -40 C. From VL + 0.25 W on, the design point's targets at 187.5, 250 and 281.25 MHz
also fall within one count of a band edge, which the logic bench's drift case refuses.

The park was moved to VL + 0.2 W and then back to VL + 0.15 W. With it at 0.2 W search left band 6
at 0.380 V for 4 GHz at tt 25 C instead of band 7 at 0.341 V, and the noise budget's own check
failed there: its double kicks gave 0.880 and 0.891 times the single ISF (the clean-clone CI run of
5a15aec and build/runs/check/budget_tt), where it allows 10 %. The lock points keep 12 mV to a trip
3 sigma inward at ss 125 C, which the logic bench's inward-trip cases cover. Moving the park up
waits for a budget bench whose kick check holds at the higher lock point.

## Checks after the change

Each bench was run once at ss 125 C with the final comparator and the park at VL + 0.2 W
(schematic for the blocks, model for the loop), before the park went back to VL + 0.15 W.

| bench | run | figures | wall / CPU (s) |
|---|---|---|---|
| comparator block bench, nominal, whole bias block | build/runs/blocks/wcomp | hi +1.08 / -12.63 mV, lo -1.43 / +13.49 mV, hysteresis 13.7 and 14.9 mV, one toggle, 5.18 uW | 36 / 36 |
| bias | build/runs/bias/ss125 | park_err_mv 2.98 (limit 5), vpark 0.2997 V | 23 / 23 |
| model | build/runs/model/ss125 | bandwidth 6.851 to 7.152 MHz, margin at least 62.30 deg, the same as before the change (model) | 55 / 96 |
| start | build/runs/start/ss125 | lock_time_us 3.744 (limit 5), moves_after_lock 0 (model) | 100 / 180 |
| logic, every case | build/runs/logic/bench | 16 cases, 0 failures, 0 unknown outputs; lo_trip_inward and hi_trip_inward pass | 64 / 64 |
| wcomp_mc under `signoff sim --corner ss` | build/signoff/gurnard.sim.wcomp_mc/spec | the same figures as the run above; wcomp_window, wcomp_toggles and wcomp_offset met | 302 / 594 |

Search leaves the same bands as before at ss 125 C (3, 7 and 9), so the lock points and the loop's
gain do not move. Note that the logic bench's model has a band step of about 63 mV at its design
point, against 78 to 131 mV for the largest steps on transistors, so its two trip cases cover the
logic's response and not the worst lock point of a chip.

## Failure: the drift bench took no band step

In the clean-clone CI run of d4609fb, the first with this comparator, the drift bench's temperature
ramp at tt and ss moved no band (drift_band_change 0, limit at least 1); ff moved one. The change was
taken back out in 4b58592 and came back once the cause below was fixed.

- Cause, in the bench. The drift bench places the cold lock point MIN_INSET (0.04 W, 6.7 mV at tt)
  inside VL or VH, clear of the comparator's hysteresis, and expects the ramp to carry vctl past the
  trip. At tt and ss the ramp moves vctl by only 11.3 and 11.4 mV. The old comparator's hysteresis
  left that enough room. This comparator's 13.0 mV at tt (14.9 mV at ss) does not: vctl ended at
  VL - 4.6 mV at tt, above lo's asserting trip at VL - 6.5 mV.
- Cause, in the model. The model's comparator was an adc_bridge whose hysteresis was a dead band:
  between its two trips its output was unknown, not held. A lock point inside the hysteresis, which
  a chip can have, could not be placed in the model at all.
- Fix, in the model. Each side is now two trips into an SR latch (model_deck.window_lines). hi sets
  at vh + H/2 and clears at vh - H/2, lo sets at vl - H/2 and clears at vl + H/2, and between them
  each holds its state, as the keepers do. tests/test_model_event.py runs vctl below and above each
  trip and back.
- Fix, in the bench. bench/drift.py places the lock point from the asserting trip, VL - H/2 or
  VH + H/2, with the same inset. The logic bench's inward-trip cases now move both trips of one side.

After the fix (schematic fits, model loop):

| run | corner | lock point (V) | asserting trip (V) | travel (mV) | band changes | phase error (ps) | wall / CPU (s) |
|---|---|---|---|---|---|---|---|
| build/runs/check/drift_tt | tt | 0.2840 | 0.2773 | 11.3 | 1 | 47.85 | 208 / 310 |
| build/runs/check/drift_ss | ss | 0.4278 | 0.4339 | 11.4 | 1 | 42.41 | 206 / 281 |
| build/runs/check/drift_ff | ff | 0.3023 | 0.2904 | 39.7 | 1 | 50.99 | 231 / 349 |

Each row of the drift bench is met at all three corners. The start bench (build/runs/check/start_tt, _ss
and _ff) gives lock in 3.696, 3.696 and 3.509 us with no move after lock, and the logic bench
(build/runs/check/logic2) passes its 16 cases with no unknown output.
