Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each finding below was worked as a concrete case, and the plan was changed where it held. The last
column names the test or run that covers the case today, or says that the part is not built yet and
which piece of work will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Target above band 15, a divider that drops edges, or a monitor offset that keeps the code at
       2: search hands over, vctl rails, and the sequencer waits in acquire for ever with lock, lol
       and oor all low.
     - hang
     - Acquire times out after 1024 reference cycles, sets lol and restarts when auto_restart is
       set. oor rises when band 15 still wants more (wc_hi) or band 0 still wants less (wc_lo) for
       64 cycles, in acquire or track. Lock asks for a code within +-3 steps.
     - The time-out and oor paths are in the sequencer and reached by the short logic test
       (tests/test_rtl.py). The four named cases of the logic's self-checking testbench are not
       yet built (the logic testbench work).
   * - R2
     - The first TSPC stage was sized below the ring's fastest frequency (band 15 at the pump's top,
       up to 7.4 GHz at ff), so it drops edges in search and the count reads slow.
     - lock failure
     - The divider must divide at 1.1 times the ring's fastest frequency at every corner and
       crossing.
     - Rows divider_speed and divider_headroom (div bench), at both temperature ends of every
       corner.
   * - R3
     - One count in 32 is 3.1 % of frequency while the park offset is 0.9 to 1.75 %, so search can
       pick a band whose lock point lies below VL.
     - misplaced lock
     - Search counts the divide-by-4 tap (128 counts in 32 cycles, 0.78 %), vctl parks at VL +
       15 % of the window, and the fine path stays linear from VL - 0.4 W to VH + 0.2 W.
     - The div4 count is in the RTL (band_search) and in the short logic test. Row start_settled
       (start bench).
   * - R4
     - With the same fine current in every band, band 15 spans only 8.8 % and a 9 % step leaves 4 to
       7 % overlap.
     - row missed
     - Kvco raised to about 4 GHz/V with Icp cut to 15 uA, steps at most 0.75 of a band's span, and
       a geometric band ladder of about 6.3 %.
     - Row band_overlap, over all 15 pairs at both temperature ends (osc bench).
   * - R5
     - The model had no phase monitor, yet lock depends on it.
     - row unmeasurable
     - A behavioural monitor in the model quantises the PFD's up/dn skew with the step and offset
       of the monitor bench.
     - The model's monitor feeds the logic's lock detect in the behavioural cold start
       (model/run.py). Rows lock_time and drift_lock (start and drift benches).
   * - R6
     - The 1.6 MOhm slew resistor's noise reaches the band mirror's gate and gives 1.3 to 3.5 ps.
     - row missed
     - 160 kOhm with 50 pF keeps the time constant, and the slew path is held to 0.7 ps.
     - Not yet built: the noise budget (budget bench) must list the slew resistor and the band
       mirror as sources.
   * - R7
     - Presetting band and vctl does not set the ring's or divider's phase, so the model and the
       transistors start from different errors.
     - row unmeasurable
     - The loop bench first runs the deck open-loop to find the divided edges, then places the
       reference 100 ps after one; the model starts from the same vctl and error.
     - The loop bench (bench/loop.py) runs the whole deck open-loop once, moves the lock point by
       the deck's own frequency, and starts the transistor step run and the model from the same
       vctl and error, the model taking the measured band's tangent there (row model_agreement,
       40 cycles).
   * - R8
     - Stage and buffer sigmas of 0.7 and 0.5 ps put the worst of 30 seeds over 4 ps in 16 to 52 %
       of draws.
     - row at risk
     - Stage sigma at most 0.5 ps and buffer sigma at most 0.35 ps, with the error taken from each
       seed's best-fit grid.
     - Not yet built: row phase_spacing (phases bench, corner work).
   * - R9
     - A loop 0.03 to 3 % off frequency still counts within one of 32, and a wrapping phase code
       never stays at full scale for 4096 cycles in a row.
     - lock kept while slipping
     - Loss of lock counts div4 over 1024 cycles, and full-scale cycles over a sliding window of
       4096.
     - In the RTL (lock_detect). The "slow slip of 0.1 %" case of the logic testbench is not yet
       built.
   * - R10
     - The settling run was estimated at 800k time points on about 600 devices, beyond a 25 minute
       budget.
     - CI time
     - Measure ngspice's cost per time point on the ring and on the whole deck first, and size the
       loop run from it.
     - The run-time table in the README, from measured runs. The whole transistor deck costs about
       14 to 20 s a reference cycle at tt, so a settling run on transistors would take 40 to 60
       minutes. The loop bench runs the two-run fallback (see V1).
   * - A1
     - At a 187.5 MHz reference, search starts with div4 near 1.4 GHz (1.8 GHz with spread) while
       the div4 counter was timed for 1.15 GHz only. A counter that misses every second edge reads
       about 120, below 128, so search stops in band 15 and acquire times out again and again.
     - lock failure
     - The div4 domain must be constrained in the flow to a quarter of the ring's fastest
       frequency (band 15, vctl at the pump's top, about 2.1 GHz at ff), minimum pulse width
       included.
     - The flow's SDC clocks div4 at 420 ps, a quarter of the ring's fastest frequency at ff -40 C
       (9.38 GHz in the div bench of CI c03e6aa), and the flow bench checks the counter's minimum pulse width with 40 % and with
       60 % high. The counter's increment is the block's worst setup path (rows flow_setup and
       flow_hold).
   * - A2
     - With the loop locked at 4 GHz and a 1024-cycle window the count sits at 0x1000 and 0x0FFF.
       A read of the low byte, an update, and a read of the high byte give 0x10FF (4.25 GHz) or
       0x0F00 (3.75 GHz).
     - wrong reading
     - Address 3 holds the low byte, and reading it latches the high byte for address 4.
     - Register block rtl/regs.sv. Its Icarus test and the logic bench's case freq_read read
       address 3 then 4 across an update from 0x0FFF to 0x1000.

Review after the first transistor loop
--------------------------------------

The first closed loop on transistors was reviewed again from its netlists, benches and run
records. These findings follow the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The closed run took 18 to 41 s a reference cycle with a 1.25 ps step and kit cells from the
       extracted netlist, so 170 cycles took one to two hours and loop_lock_tt stayed open.
     - CI time
     - Kit cells come from the schematic netlist, and the settling run uses a behavioural
       oscillator and divider beside the transistor blocks, with a transistor run of 46 cycles for
       the count, the sign and the model comparison over 40 cycles. The planned 5 ps step (1/50
       of the period) stopped the runs with "Timestep too small", at ff before the pump turned on,
       whatever the deck options, so the loop runs take 2.5 ps with a damped trap
       (doc/notes/loop-deck-timestep.md, doc/notes/loop-step.md).
     - Row loop_lock_tt (loop bench) and the run-time table in the README.
   * - V2
     - In manual mode the logic still drove band 15 and search high through reset, dragging the
       preset slew node and vctl, so the bench needed three open-loop runs.
     - CI time
     - With manual_band_en the band outputs carry the manual band and search stays low from reset.
     - Icarus case manual_reset (tests/test_rtl.py); the loop bench runs one open-loop run.
   * - V3
     - During search the 50 pF slew capacitor still hangs on the DAC's diode, so the band current
       settles with a time constant near 400 ns against 32 ns of settling.
     - lock failure
     - During search the capacitor is switched off nb_slew, a transmission gate ties nb_slew to
       nb_raw, and a buffer that runs only in search keeps the capacitor at nb_raw
       (doc/notes/slew-precharge.md).
     - Bias bench, rows search_settle_step, search_settle_span and band_slew at every corner and
       both temperature ends.
   * - V4
     - Band 15 at VH reaches 4.33 GHz at ss 125 C, and band 0 stops at the bottom of the fine range
       at -40 C.
     - row missed
     - A threshold-referenced band current with a start-up branch, a floor current into the DAC's
       output diode and a ladder of about 12 % a code, a ring starved on both edges, and a
       beta-multiplier pump reference (doc/oscillator.md). The changed plan went to one reviewer
       with the specification; the findings are in the table below.
     - Osc bench, rows range_low, range_high, band_overlap and band_step at both temperature ends
       of every corner. The passive crossings still miss (listed in signoff/pending).
   * - V5
     - The model settled at +79 ps with the measured pump currents of 13.7 and 14.75 uA, where
       charge balance over the 38 ps reset allows about 3 ps.
     - row unmeasurable
     - The model's detector flops set their rise and fall delays. XSPICE d_dff adds them to its
       clock and reset delays and defaults both to 1 ns, so every pulse lasted 1040 ps.
     - Known-answer test with the currents 7 % apart in both orders (tests/test_model.py). The
       model now settles at +1.2 ps with the measured currents.
   * - V6
     - The pump bench fails at ff and -40 C, and the four-stage divider has no operating point there
       without uic.
     - lock failure
     - Both were operating-point failures, not circuit faults. The detector's dynamic nodes have
       no DC path while en is high with both clocks low, so the pump and detector benches hold en
       low through the operating point as the logic does, with more Newton iterations. The
       divider's matrix is singular at -40 C, so its benches and the loop decks add 10 GOhm from
       every node to ground (doc/notes/pump-cold-operating-point.md,
       doc/notes/divider-operating-point.md).
     - Pump, detector and div benches at both temperature ends of every corner. Row loop_lock at
       ff.
   * - V7
     - vpark is a 246 kOhm tap of the window ladder switched onto the 19.2 pF filter, so vctl is far
       below the park voltage when search counts.
     - misplaced lock
     - vpark comes from a two-stage buffer that the ladder sees only at its input gate, and the
       park switch is a 144-fin transmission gate (36 to 76 Ohm).
     - Bias bench, row park_settle (vctl within 5 mV of vpark after 8 cycles of 281.25 MHz, from
       either rail) at every corner and both temperature ends.
   * - V8
     - The one-fin first inverter of outbuf gives about 4.5 ps rms a phase against 0.35 ps budgeted.
     - row missed
     - outbuf's stages are 32/32 and 48/40 fins. Its delay sigma from a 1-sigma shift of each
       device is 0.29 ps, but the ring stage's is 1.17 ps against 0.5 ps (doc/oscillator.md).
     - Row phase_spacing (phases bench, not built yet); the ring stage is listed in
       signoff/pending.
   * - V9
     - Only the falling edge is starved, so the lanes see about 82 % duty cycle.
     - row at risk
     - Both edges are starved, each stage making its pmos head bias from nb.
     - Osc bench, rows duty_low and duty_high (45 to 55 % at about 4.5 GHz) at both temperature
       ends of every corner.
   * - V10
     - The pump's up and dn currents differ by +7 % at the bottom of the fine range and -10.5 % at
       the top at tt, so the static phase offset moves with every drift move.
     - wrong reading
     - A replica at vctl with a servo amplifier sets the up source, and up, upb, dn and dnb come
       from matched paths (doc/notes/pump-mismatch.md). With the pump reference's Vgs/R loop the
       mismatch at the two ends of the fine range is +0.69 and -1.83 % at ss 125 C and within
       0.4 % at tt and ff (pump bench, build/runs/pump/ref2_*), so the static offset moves by about
       1 ps across the window, a tenth of a monitor step.
     - Pump bench figures mismatch_low_pct and mismatch_high_pct; row monitor_reading.


Review of the changed oscillator plan
-------------------------------------

The reworked ring, buffers, band DAC, slew filter, bias and park path (doc/oscillator.md) went to
one reviewer who had only the specification, that plan and its netlists. The review was by reading
and hand calculation, with no simulation, so the figures below marked as estimates are the
reviewer's arithmetic, not bench results. The ring and bias rework answered O3 and O6 and took up
O1 and O7, and the others are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - When search falls, nb_slew moves from nb_raw to the held capacitor, which carries the
       precharge buffer's random offset (about 9.6 mV rms from its 20-fin pair and 10-fin loads,
       estimate), so the band current can step by about one band at 1 sigma.
     - lock failure
     - Let the DAC's diode settle the capacitor for 1 to 2 us with the buffer off before search
       ends, or grow the buffer's pair and loads about tenfold.
     - The reworked ring runs on the slew capacitors in search, driven by followers of 0.4 to
       0.5 mV offset sigma that stay on in lock, so their offset no longer moves the band current
       at handover (W2, doc/notes/slew-followers.md). The handover bench runs 30 seeds.
   * - O2
     - The range misses at the passive crossings: at ss 125 C with passives at 0.8 the slowest band
       starts at 3.71 GHz, and ff 125 C at 0.665 V is not run.
     - row missed
     - A coarse range trim of the band reference (for instance x0.8, x1, x1.25) set by search.
     - Not yet built. Osc bench at the crossings (signoff/pending, crossings).
   * - O3
     - nb is unfiltered, and the bias devices in its branch (Nband, Npsum, Npout, Nnb) modulate all
       eight halves of the ring together: about 10 ps rms from 100 kHz to 100 MHz (estimate)
       against the 4 ps jitter row.
     - row at risk
     - Split each tail and head into a band device on a filtered bias and a fine device on nb.
     - Built in the ring and bias rework (band devices on the slew capacitors, nb gone). Budget
       bench, jitter 2.98 to 3.72 ps.
   * - O4
     - The park settles vctl but not C1 behind 8 kOhm (tau 92 to 207 ns), so a search that ends
       after one or two windows leaves vctl near C1's voltage, not vpark.
     - misplaced lock
     - Hold the park for at least 1 us after power-up and restart, or park C1's node.
     - Not yet built. Bias bench with the shortest search.
   * - O5
     - The DAC's small fractional devices (1 to 11 fins) give a largest step of 13 to 15 % as a
       median under mismatch and a non-monotonic carry at code 7 to 8 in 15 to 35 % of samples
       (estimate).
     - row at risk
     - Larger units and a bit 3 ratio moved toward its geometric value.
     - Not yet built. A mismatch run of the osc bench.
   * - O6
     - Each stage makes its own head bias (Nrep, Nrpd), so their mismatch goes straight into phase
       spacing (1.17 ps a stage measured against 0.5 ps), Nrep is near the edge of saturation at
       ss 0.665 V, and the replicas burn about 0.6 mW.
     - row at risk
     - A pb port fed by one shared replica at low density.
     - Built in the rework as one shared 72-fin replica behind its own slew filter. Phases bench,
       1.77 to 2.16 ps.
   * - O7
     - The common mode of the ring has positive loop gain, and only the 16-fin keepers oppose a
       static state with even phases high; not settled by hand.
     - start failure
     - Stronger keepers or a start-up that forces one stage differential, if a test shows a latch.
     - The test showed a latch at bands 7 and 15 at ss 125 C on the reworked ring
       (doc/notes/ring-static-state.md). The logic starts in band 0 and retries a stopped ring
       (logic bench cases stopped_ring and late_start). A start from the latched state on the
       oscillator bench is not built.
   * - O8
     - The band mirrors after the reference are not cascoded, so a 5 % supply change moves band
       current by 10 to 15 % at the top codes (estimate).
     - row at risk
     - Replica-biased or cascoded mirror outputs.
     - Not yet built. Osc bench at VDD +-5 %.
   * - O9
     - The park point is 25 to 28 mV above VL, near the 3-sigma offset of the park buffer.
     - low
     - Park at about 0.3 W, or blank the comparator after search.
     - Not yet built.
   * - O10
     - Kvco is reported at one vctl only, while Icp R Kvco spans 2.1 times over corners.
     - low
     - Sweep Kvco over the window at the bands holding 3.0 and 4.5 GHz.
     - Model bench (bandwidth and margin rows) covers the bands in use at each corner.
   * - O11
     - Several stacked devices have under 0.1 V of headroom at ss 0.665 V and -40 C (Npm, Nbtail,
       Nfine above VH).
     - low
     - An operating-point margin print for every stacked device.
     - Not yet built.

The reviewer found sound: the ring's wiring and phase order, both references' start-up and loop
polarity, the slew filter's timing, noise and leakage, the precharge and park buffers' stability,
the park switch's on-resistance, charge injection and hot leakage, the window ladder, the duty cycle
at 4.5 GHz, and the netlist rules.

Review after the corners closed
-------------------------------

With the loop locked at the three corners, the design was read again from its netlists, benches,
model and notes, with short runs at the temperature ends that the corners leave out, 30 fixed
mismatch seeds of the comparator, the precharge buffer and the ring, and `.noise` of the ring's bias
chain.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The pump reference is a beta multiplier, so the pump current rises with absolute
       temperature and Icp R Kvco with it. The model bench gives 14.01 MHz at ff 125 C at the
       187.5 MHz reference (band 0, 24.6 uA), against 12 MHz.
     - row missed
     - The pump reference is now a third beta multiplier and two thirds a Vgs/R loop of its own in
       the bias block, so the pump rises 1.7 to 2.3 % from -40 to 125 C
       (doc/notes/pump-reference-temperature.md). Together with the reworked ring's flatter Kvco the
       model bench also takes each band in use locked at VL and at VH, with the tangent Kvco and
       the pump read there, and gives 5.27 to 9.87 MHz and at least 58.02 deg at both ends of every
       corner. The drift model takes the band ladder and the pump measured at both ends of the ramp
       and interpolates them (doc/notes/loop-gain-window-ends.md).
     - Model bench at both temperature ends of every corner, worst of the lock points that search
       leaves and of VL and VH of each band in use (bandwidth_low, bandwidth_high, phase_margin).
       Drift bench rows.
   * - W2
     - The precharge buffer's offset (8.1 mV sigma at ss 125 C) moves the band current by about
       one band rms when search falls, and waiting for the slew filter cannot cure it.
     - lock failure
     - Auto-zero the buffer in the first settling cycles, or grow it about a hundredfold. The
       reworked ring runs on the slew capacitors during search, and their followers have 0.4 to
       0.5 mV of offset sigma, but with the followers off in lock their systematic offset of up to
       4.7 mV moved the band current by 0.49 to 1.51 band steps at 3 sigma when search fell. The
       followers now stay on and the slew resistors hang on their outputs, so the offset is the
       same on both sides of the handover: 0.025 to 0.084 steps at 3 sigma or the worst seed,
       worst at ss 125 C (seed 29), for 1.46 to 1.63 mW more in lock at tt. The oscillator and
       budget failures that withdrew it once came from the tap capacitors in the bias block and
       from the budget's kick size at band 6's lock point (doc/notes/slew-followers.md,
       doc/notes/handover-bench.md).
     - Handover bench at both temperature ends of every corner (row handover_jump); start bench
       for the cold start within 5 us.
   * - W3
     - The window comparators' trips move 32 to 39 mV rms with mismatch, leaving as little as
       41.5 mV of window and losing the hysteresis in 6 of 30 seeds.
     - lock failure
     - Pairs of 64 fins at 160 nm, loads of 32 fins at 320 nm and a common-source stage at the
       load's density, which puts the trips within 4 mV of the taps. Over 30 seeds the largest trip
       sigma is 1.98 to 2.12 mV and the least hysteresis 8.9 to 12.7 mV. The park point stays at
       VL + 0.15 W. At 0.3 W the top bands' lock points crowd the hi trip, and at 0.2 W the noise
       budget's kick check failed at tt (doc/notes/wcomp-mismatch.md).
     - wcomp_mc bench at each corner's own temperature (rows wcomp_offset, wcomp_window,
       wcomp_toggles), run once by hand at the other temperature ends. Logic cases lo_trip_inward
       and hi_trip_inward. The wider hysteresis left the drift bench's ramp short of the trip at tt
       and ss; the model now holds each output between its two trips and the drift bench places
       its lock point from the asserting trip, and the drift rows are met at tt, ss and ff again
       (doc/notes/wcomp-mismatch.md).
   * - W4
     - The bias bench reads a code step that never happened as settled in 0 ns.
     - wrong pass
     - The step must be seen, else the figure fails. The record must move more than four
       quarter-steps for code 15 to 0 and three for the one-code step, whose size sets the quarter.
     - tests/test_bias.py (a record without its step fails).
   * - W5
     - The loop bench builds its model from the design's own filter values and a corner table of
       its own, not from the model bench's netlist fit.
     - wrong figure
     - One filter fit and one source of corner parameters. The loop bench fits R, C1 and C2 from
       the netlist as the model bench does and takes supply and passives from the corner that
       signoff names. model/fit.py has no corner table.
     - tests/test_loop_model.py (R changed in a copy of the filter netlist).
   * - W6
     - The oscillator bench's frequency arithmetic, the monitor bench's arithmetic and the loop
       bench's code decode have no known-answer tests.
     - wrong pass
     - Short tests on synthetic waves with known answers, both orders and a garbled file. They
       showed that the oscillator bench counted a sample exactly at zero as two crossings and lost
       the edge next to a NaN without a word. Both are fixed, and the tt figures are unchanged
       (doc/notes/osc-crossing-count.md). The monitor bench reads its record by column name.
     - tests/test_osc.py, tests/test_monitor.py, tests/test_loop.py, and tests/test_faults.py for
       the values that freq_unlatched's header names (0x10FF and 0x0F00).
   * - W7
     - The comparator bench drives vl and vh from ideal sources, while the design takes them from
       ladder taps that also bias the comparators.
     - wrong figure
     - Take vl and vh from the bias block. The comparator block bench runs the mismatch bench's
       deck with nominal devices and the whole bias block.
     - bench/blocks/wcomp.py in the loop bench's fit. The start and drift fits run the same deck
       from model/corner_fit.py on a quicker ramp away from the taps (trips within 0.31 mV of the
       block bench's, doc/notes/ci-time-fits.md).
   * - W8
     - The clean-clone CI run took 98 minutes of the 120 allowed, with the noise budget, the
       phase-spacing seeds and the logic flow still to come.
     - CI time
     - Longest benches first, fits that run only what their bench needs (tuning runs at 2 ps,
       a short monitor sweep), a settling deck that ends itself, time points around the
       reference edges that cure the ff stop, and every other bench at a lower priority than the
       loop (doc/notes/ci-time.md, doc/notes/loop-ff-stop.md). Every bench ends its output with
       its wall and CPU time, its simulations included (doc/notes/bench-time.md).
     - The clean-clone CI run's wall and CPU time in the README, with each bench's at each corner.
   * - W9
     - Every stage's tails and head bias hang on the shared nb, whose gain (about 48.7 GHz/V at tt)
       turns the thermal noise of four small bias devices into about 18 ps of jitter.
     - row missed
     - Band devices on the slew capacitors with nothing in series, and a fine V-to-I at 48 times
       the current (doc/oscillator.md). The budget bench gives 3.3 to 3.7 ps, about 80 % from the
       ring's own devices (doc/notes/noise-budget.md).
     - Budget bench (jitter row).
   * - W10
     - The worst lane over 30 seeds sits 3.995 ps from its grid at tt, with no margin, and the
       nominal ring has lane 0 about 0.8 ps late from the divider's load on p0 alone.
     - row at risk
     - One shared head replica, band devices at 100 nm and a div_tap on every phase. The phases
       bench gives 1.8 to 2.2 ps over 30 seeds at every corner, and the nominal ring sits within
       0.02 ps of its grid.
     - Phases bench (phase_spacing, phase_seeds).
   * - W11
     - The clean-clone CI run of af45bcf used 6.61 CPU-hours, so on a two-core machine it needs
       about three hours against CI's limit of 120 minutes.
     - CI time
     - Every bench but the loop measures only what its figures need (shorter tuning segments,
       fewer search points, shorter ISF and seed runs, coarser steps where the figures allow), each
       cut checked against the af45bcf figures (doc/notes/ci-time.md). The loop bench is unchanged,
       since its step run at 2 ps missed model_agreement at ff, and it alone takes about 2.3
       CPU-hours, so the goal is not met (pending ci_time).
     - The clean-clone CI runs' wall and CPU time in the README, on six cores and pinned to two.
   * - W12
     - With ISF kicks 3 + 1/32 periods apart, the budget bench's double-kick check read 9.23 % at ff
       in CI af45bcf and 14.19 %, a failure, with the train started one period later; the ff ISFs
       moved by up to 5 %.
     - wrong figure
     - Kicks 1.5 + 1/32 periods apart, each read from one period after it, so neighbouring kicks
       land half a cycle apart (doc/notes/ci-time-budget.md).
     - Budget bench: the check reads 1.02 and 1.13 % at ff on the two starts, and jitter_ps stays
       within 0.6 % of CI af45bcf.
   * - W13
     - 1 fF on a monitor output leaves the lead sampler unset at ss 125 C, so a leading reference
       reads negative. No device gives junction areas.
     - doc gap
     - The datasheet and README state both conditions.
     - Not covered (pending junction_areas).
   * - W14
     - At ff -40 C with passives at 1.2 the oscillator's range was written as not measured, though
       the bands above band 0 miss the step and overlap rows.
     - doc gap
     - Written as a miss.
     - Not covered (pending crossings).

Review of the ring and bias plan
--------------------------------

The plan in doc/ring-bias-plan.md (split band and fine devices, band gates on the slew capacitors,
one shared head replica, a balanced divider load and a mixed pump reference) went to one reviewer
who had only the specification and that plan. The reviewer rebuilt the planned stage from the
plan's device table and ran short decks of its own (schematic, DC, .noise and transients of a few
ns), so the figures below are the reviewer's runs or arithmetic on them, not project benches. The
plan was revised on these findings, and the Fix column says what the revision does. It has since
been built, with the departures listed in the plan, and the last column says what covers each
finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Band 15 at VH at ss 125 C and 0.665 V gives about 6.3 GHz with 48-fin fine devices
       (estimate from the 64-fin candidate's 6.82 GHz). An extracted ring at 0.45 to 0.8 of its
       schematic then tops out at 2.8 to 5.0 GHz, so the 4.5 GHz top is missed below a factor of
       about 0.72, and more band current cannot make it up (the rebuilt ring stops near 7.2 GHz).
     - row missed (extracted)
     - The plan designs for 0.70 of the schematic at the top with the doubled wire load. With
       20 nm keepers and code 15 raised by 1.18 the rebuilt stage gives 6.43 GHz at ss 125 C.
       Half the extra load a phase (mostly outbuf's input) gave 8.00 GHz, a factor of 0.56, but
       outbuf keeps its size for phase spacing, so factors under 0.70 stay open while nothing
       analog is drawn on this kit.
     - Built without the raised code 15. Band 15 at ss 125 C reaches 6.29 GHz with search high
       (oscillator bench), so 4.5 GHz holds down to 0.715 of the schematic, and 0.721 with every
       wire load doubled (make wires2x, 6.24 GHz).
   * - P2
     - With 40 nm keepers a ring that starts latched stays latched at the top bands (ss 125 C and
       0.665 V from 30 to 40 uA of band current, tt 25 C at 50 uA), while 20 nm keepers start.
       Search starts in band 15.
     - start failure
     - Keepers back to 16 fins at 20 nm. The sequencer holds band 0 from reset and search then
       loads band 15, since a running ring stayed running up to 80 uA at ss 125 C and 100 uA at
       ff -40 C, and a static ring dropped to band 0 and raised again came back running.
       band_search reads a window under 16 edges as a stopped ring and goes back to band 0, with
       lol after three tries.
     - Reset band and stopped-count retry built (logic bench cases stopped_ring and late_start).
       The built ring held its static state at bands 7 and 15 at ss 125 C
       (doc/notes/ring-static-state.md). A start from that state on the oscillator bench is not
       built.
   * - P3
     - The 48-fin ring's Kvco hardly moves with temperature (tt 4.56 GHz/V at -40 C, 4.39 at
       125 C), while the plan mixed the pump reference against the landed Kvco, which falls 11 to
       22 % when hot. Equal shares then move Icp Kvco by +13 to +19 % over temperature, and the
       bandwidth at ff 125 C to about 12.2 to 13.2 MHz.
     - row at risk
     - Kvco of the rebuilt stage with 20 nm keepers measured at both ends of every corner. One
       third beta multiplier holds Icp Kvco within 2 % over temperature, with 8.80 MHz at
       ff 125 C and 6.16 MHz at ss -40 C (computed).
     - Built as a Vgs/R loop in the bias block. Model bench at both temperature ends, 6.24 to
       9.17 MHz. The built ring's Kvco thirds move up to 12 to 15 % over temperature, more than
       this finding assumed.
   * - P4
     - The shared head replica (8 fins at 100 nm) has about 8 to 12 mV of offset sigma, which moves
       frequency 5 to 8 % a sigma. The 11 % bottom margin at ff 125 C is then 1.4 to 2 sigma.
     - row at risk
     - Replica at 72 fins and 100 nm on both sides (9 times the DAC's current), about 1.7 to
       2.7 % of frequency a sigma (estimate).
     - Built at 72 fins. No mismatch run of the replica yet.
   * - P5
     - A class-A search follower at 100 uA a side reaches 2.2 to 2.7 mS at ss 125 C, not 3.5 mS,
       so a quarter step on 50 pF takes 26 to 31 ns against 28.4 ns. The head step at ss 125 C is
       15 to 21 mV, not at most 15.
     - row at risk
     - Follower pair, load and tail doubled at the same density (400 uA), about 19 ns to a
       quarter step of 21 mV at ss 125 C (estimate).
     - Built with 0.7 to 1 mA tails. Bias bench, search_settle_step at most 9.6 ns and
       search_settle_span at most 24.7 ns (ss 125 C).
   * - P6
     - The replica's nmos copy has 143 to 161 mV of drain room at ss 125 C, so the heads carry
       0.68 to 0.77 of the tail current, which costs 8 % of the top frequency at ss.
     - low
     - Unchanged. At the DAC's own band-15 currents the copy carries 0.93 of its share at
       ss 125 C. A pmos diode and heads at half density (0.97) are held in reserve.
     - Built as planned, not measured on its own.
   * - P7
     - At ff 125 C, 0.665 V and R at 0.8 the V-to-I's master has 49 mV of drain room at VH + 0.2 W
       and Kvco falls 25 % there.
     - low
     - Rows added to the plan's table. At 0.665 V the fine range ends at 0.466 V with 89 mV of
       drain room and a slope 5 % under that below VH. The 49 mV case is at 0.514 V, outside it.
     - Built as planned. The drain-room table is not a project bench.
   * - P8
     - The fine path's noise adds the pf and nf branches at equal weight, while the measured head
       and tail gains are 20.3 and 25.1 GHz/V, so the fine path is about 0.88 ps, not 0.80.
     - low
     - Each branch weighted by its own gain, 0.88 ps at tt VH and the other rows scaled by 1.10
       (estimate), 2.23 ps in the budget's sum.
     - Budget bench on the built ring. The fine V-to-I, its diodes and its copy give about 4 %
       of the variance.

The reviewer found sound: that the shared replica's offset leaves the phase spacing alone (under
0.01 ps for 20 mV), the V-to-I's drain-room table, the 48-fin Kvco and span, the doubled wire load
(0.6 % of frequency), the band gates' leakage through 160 kOhm, and the plan's jitter, stage sigma,
power and follower arithmetic. It did not check the landed cells, the DAC, pump and filter, the
divider's new phase load, phase spacing under mismatch, a latched start at ff -40 C, or the search
and handover logic.
