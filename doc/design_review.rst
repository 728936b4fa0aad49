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
     - Row divider_headroom. The div bench is not yet built (corner work); the first stage's
       speed at tt is measured by bench/blocks/divider.py.
   * - R3
     - One count in 32 is 3.1 % of frequency while the park offset is 0.9 to 1.75 %, so search can
       pick a band whose lock point lies below VL.
     - misplaced lock
     - Search counts the divide-by-4 tap (128 counts in 32 cycles, 0.78 %), vctl parks at VL +
       15 % of the window, and the fine path stays linear from VL - 0.4 W to VH + 0.2 W.
     - The div4 count is in the RTL (band_search) and in the short logic test. Row start_settled
       is not yet built (start bench, model work).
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
       (model/run.py). Rows lock_time and drift_lock are not yet built (start and drift benches).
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
       vctl and error (row model_agreement, 60 cycles).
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
     - Not yet built: the logic's OpenROAD flow. The rule is kept in the pending list against the
       flow rows.
   * - A2
     - With the loop locked at 4 GHz and a 1024-cycle window the count sits at 0x1000 and 0x0FFF.
       A read of the low byte, an update, and a read of the high byte give 0x10FF (4.25 GHz) or
       0x0F00 (3.75 GHz).
     - wrong reading
     - Address 3 holds the low byte, and reading it latches the high byte for address 4.
     - Not yet built: the register block. Its test must read across an update from 0x0FFF to
       0x1000.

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
       oscillator and divider beside the transistor blocks, with a transistor run of 66 cycles for
       the count, the sign and the model comparison. The planned 5 ps step (1/50 of the period)
       stopped the runs with "Timestep too small" every few tens of cycles, so the loop runs take
       2.5 ps with a damped trap (doc/notes/loop-deck-timestep.md).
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
     - Drive the capacitor from a low-impedance copy of nb_raw during search, or hold it apart and
       precharge it.
     - Not yet built (corner work). The transistor cold start waits for it.
   * - V4
     - Band 15 at VH reaches 4.33 GHz at ss 125 C, and band 0 stops at the bottom of the fine range
       at -40 C.
     - row missed
     - A supply-independent reference, more range in the band ladder, and a floor of current in
       band 0, reviewed again as a change of the architecture.
     - Not yet built (corner work). Rows range_low, range_high, band_overlap and band_step.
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
     - Mend both blocks.
     - Not yet built (corner work). Row loop_lock at ff.
   * - V7
     - vpark is a 246 kOhm tap of the window ladder switched onto the 19.2 pF filter, so vctl is far
       below the park voltage when search counts.
     - misplaced lock
     - A low-impedance vpark, and the same source impedance in the model.
     - Not yet built (corner work).
   * - V8
     - The one-fin first inverter of outbuf gives about 4.5 ps rms a phase against 0.35 ps budgeted.
     - row missed
     - Wider stages and a sharper input edge, or each phase paired with its complement.
     - Not yet built. Row phase_spacing (phases bench).
   * - V9
     - Only the falling edge is starved, so the lanes see about 82 % duty cycle.
     - row at risk
     - Starve both edges, or take each lane clock from the differential pair.
     - Not yet built (corner work).
   * - V10
     - The pump's up and dn currents differ by +7 % at the bottom of the fine range and -10.5 % at
       the top at tt, so the static phase offset moves with every drift move.
     - wrong reading
     - Longer or cascoded sources, the up current set by a replica at the actual vctl, and matched
       upb and dnb delays.
     - Not yet built (corner work). Row monitor_reading.

