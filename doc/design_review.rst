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
     - The loop bench (bench/loop.py) runs the deck open-loop twice before it closes the loop, row
       model_agreement. The model's step response at tt still settles to a static error that the
       transistors do not show, so the row is open.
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
     - The run-time table in the README, from measured runs. The whole transistor loop costs 18 to
       41 s a reference cycle at tt, so a settling run is one to two hours a corner. The fallback with a
       behavioural oscillator stalled in ngspice, and the bench runs the whole deck instead.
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
