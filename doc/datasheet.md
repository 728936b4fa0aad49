# gurnard-rx datasheet

gurnard-rx is the receive clock of a four-lane serial PHY. It is an integer-N charge-pump ring PLL
that multiplies a 187.5 to 281.25 MHz reference by 16 and hands eight phases, 45 degrees apart, at
3.0 to 4.5 GHz to the lanes' quarter-rate samplers. The oscillator is a ring of four
pseudo-differential stages with 16 current bands. A digital frequency detector picks the band at
start-up, a tristate PFD, a current-steering pump and a passive filter then lock the phase, and the
same band logic follows temperature drift after lock. A delay line on the detector's pulses and a
counter on the divided clock report phase and frequency through the register bus.

This is a pre-layout design on the ASAP7 predictive models (low-threshold FinFETs). The analog part
is transistor-level SPICE with ideal resistors and capacitors and 0.15 fF on every local net, and
no source or drain junction areas. The control logic is SystemVerilog, routed on the ASAP7 standard
cells. Nothing here comes from silicon or from an extracted layout of the analog part.

## Where the figures come from

Every figure below names its run. "CI" runs are the clean-clone runs of `.ci/run`, which calls
`signoff run signoff/gurnard.toml` and keeps every bench's output under `build/signoff/gurnard/`.
A figure marked schematic comes from ngspice on the transistor netlists, and one marked model comes
from the behavioural loop, whose blocks are fitted at the same corner from transistor benches. The
jitter is an estimate from the impulse sensitivity function and `.noise` of the schematic's devices,
carried through the model's closed loop. It is not a noisy transient. The logic's timing comes from
OpenSTA on the routed database of the stock OpenROAD flow.

## Block diagram

```
 ref --buf--+----------------------------------> clk_ref (gurnard_ctrl) <--- register bus
            v                                      | band[3:0] search cp_en      ^ wc_hi wc_lo mon_q mon_lead div4
        +------+ up/dn +----+ vctl +--------+      v                             |
 div -->| pfd  |------>| cp |--+-->| bias   | band_dac --> slew_rc --+           |
        +--+---+       +----+  |   | (V->I) |------------------------+           |
           | monitor <- up/dn  |   +--------+               +-------v-----+      |
           | (8 taps)          +- loop_filter (R, C1, C2)   | ring: 4     |--> 8 x outbuf --> lanes
           |                   +- wcomp --> wc_hi/wc_lo     | ring_stage  |
           +<------------ div, div4 <-- divider (4 x tspc_div2) <---------+
```

## Ports

The IP comes as two parts, the analog top `gurnard_analog` and the logic `gurnard_ctrl`, wired
together as in the diagram. Each of mon_q0 to mon_q7 and mon_lead drives one flop input of
gurnard_ctrl over a local net and nothing more, since a heavier load can leave the monitor's lead
sampler unset at ss 125 C, and a leading reference then reads negative. These are the ports a user
connects.

| port | part | direction | description |
|---|---|---|---|
| ref | analog | in | reference clock, 187.5 to 281.25 MHz, 0 to VDD |
| ph0 to ph7 | analog | out | phases 0 to 315 degrees, each drives one lane input (20 fF route and a kit INVx4) |
| vdd, vss | analog | supply | 0.7 V, 5 % either way |
| vctl | analog | analog out | control voltage, for test only |
| clk_ref | logic | in | the buffered reference from the analog top |
| rst_n | logic | in | reset, low active, asynchronous assertion |
| paddr[3:0], psel, penable, pwrite, pwdata[7:0] | logic | in | register bus on clk_ref |
| prdata[7:0] | logic | out | register read data |
| lock, lol, oor | logic | out | lock, loss of lock, band out of range (also in STATUS) |

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 0.665 to 0.735 V |
| junction temperature | -40 to 125 C |
| reference frequency | 187.5 to 281.25 MHz |
| output frequency | 16 times the reference, 3.0 to 4.5 GHz |
| corners simulated | tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C, each with both temperature ends where a row asks for it |
| resistor and capacitor spread | 1.0 at tt, 1.2 at ss, 0.8 at ff |
| threshold mismatch | 30 mV sigma for one fin at 20 nm, scaled by the square root of the device area |

## Start-up and lock

After rst_n rises the logic selects band 15 and counts the divided clock over 32 reference cycles.
On frequency the count is 128. While it is above 128 the band steps down, and a count of 16 to 128
ends the search. The pump then turns on and lock is declared once the phase monitor has read within
3 steps of zero for 64 cycles. A ring that does not start (a count below 16) is parked in band 0 for
288 cycles and searched again, and after three such tries lol is set. After lock the window
comparator on vctl moves the band by one step, slewed over more than 11 us, when vctl has left its
window for 64 cycles. rtl/README.md gives the sequencer in full.

## Registers

The bus is 8 bits wide on clk_ref. A write takes effect at the end of its access cycle (psel and
penable high), and prdata is valid in the access cycle with no wait states. Unmapped addresses
read 0. `make regs RUN=ss125` prints these registers from a loop bench run as a user reads them.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart, 2 auto_restart, 3 track_en, 4 manual_band_en | 0x0d | read and write; restart is a one-cycle pulse and reads 0 |
| 1 | BAND | 3:0 band in use on read, manual band on write | 0x00 | read and write |
| 2 | STATUS | 2:0 state, 3 lock, 4 lol, 5 oor | | read; writing 1 to bit 4 clears lol |
| 3 | FREQ low | 7:0 of the div4 count over the window | 0x00 | read; latches the high byte |
| 4 | FREQ high | 15:8, as latched by the last read of address 3 | 0x00 | read |
| 5 | WINDOW | 3:0 n, window of 2^n reference cycles, at most 13 | 0x0a | read and write; a write restarts the count |
| 6 | PHASE | phase code in monitor steps, two's complement, positive when the reference leads | | read |
| 7 | PHASE_MAX | largest code magnitude since cleared (0 to 8) | 0x00 | read; any write clears |
| 8 | MOVES | drift band moves since cleared, stops at 255 | 0x00 | read; any write clears |

The output frequency is FREQ x 4 x f_ref / 2^n. For example, locked at 4 GHz on a 250 MHz
reference with the reset window (n = 10), FREQ reads 0x1000. The states are reset (0), search (1),
acquire (2), locked (3), lost (4) and park (5). The phase in ps is the code times the monitor step,
which is 8.0 to 13.8 ps over the corners (monitor bench, CI 4f60ec1, schematic).

## Results

The table below holds every row of the specification and the project's own rows, with the figure
at each corner as signoff read it from the benches and signoff's verdict. It is written by
`bench/datasheet.py` from the run folder of a signoff run. The source column says where a figure
comes from: schematic (ngspice on the transistor netlists), model (the behavioural loop fitted at
the corner), estimate (the jitter budget), RTL (zero-delay logic) or layout (OpenSTA on the routed
logic).

<!-- results: generated by bench/datasheet.py, do not edit by hand -->
| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| loop_lock_tt | the closed loop at 250 MHz and divide-by-16 by the specification's two runs: the settling run, with the oscillator and divider behavioural and fitted to their benches at the corner and every other block on transistors, starts from preset codes with a phase error, settles and holds its lock flag; reference cycles of the whole deck on transistors, started in lock, show one divided edge a cycle and a correction of the right sign (schematic) | at least 1 | 1 |  |  | schematic, loop bench; met |
| loop_lock | the same two runs at every corner (schematic) | at least 1 | 1 | 1 | 1 | schematic, loop bench; met |
| monitor_reading | monitor's untrimmed reading of the settled loop's static phase error against the waveform's value, in the settling run, where the monitor, detector and pump are transistors (schematic) | at most 2 steps | 0.49 | 0.28 | 0.64 | schematic, loop bench; met |
| model_agreement | largest difference between the model fitted at the corner and the whole deck on transistors in the response to a reference phase step, as a share of the step (schematic) | at most 20 % | 6.98 | 9.03 | 18.84 | schematic, loop bench; met |
| power | supply power of the locked loop at 4 GHz, with eight buffers loaded by lane inputs (transistors, schematic) | at most 20 mW | 3.259 |  |  | schematic, loop bench; met |
| flow_setup | worst setup slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 ns | 0.0308 |  |  | layout, flow bench; met |
| flow_hold | worst hold slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 ns | 0.0099 |  |  | layout, flow bench; met |
| flow_violations | routing DRC, antenna, slew, capacitance and fanout violations of the routed logic | at most 0 | 0 |  |  | layout, flow bench; met |
| drift_band_change | band steps taken during the -40 to 125 C ramp in 200 us (model) | at least 1 | 1 | 1 | 1 | model, drift bench; met |
| drift_phase | largest phase error during the ramp (model) | at most 100 ps | 48.19 | 41.07 | 50.82 | model, drift bench; met |
| drift_lock | times the lock flag fell during the ramp (model) | at most 0 | 0 | 0 | 0 | model, drift bench; met |
| jitter | integrated random jitter, 100 kHz to 100 MHz, estimated from the impulse sensitivity function and .noise (model) | at most 4 ps | 3.255 | 3.708 | 2.953 | estimate, budget bench; met |
| jitter_stretch | integrated random jitter, estimated as above (model) | at most 3 ps (stretch) | 3.255 | 3.708 | 2.953 | estimate, budget bench; missed on the schematic (stretch) |
| range_low | lowest frequency of the slowest band inside the control window (transistors, schematic) | at most 3 GHz | 2.061 / 2.327 | 2.161 / 2.369 | 2.022 / 2.355 | schematic, osc bench; met |
| range_high | highest frequency of the fastest band inside the control window (transistors, schematic) | at least 4.5 GHz | 8.23 / 7.296 | 7.267 / 6.349 | 9.23 / 8.292 | schematic, osc bench; met |
| band_overlap | least overlap of adjacent bands, as a share of the lower band's span over the window (transistors, schematic) | at least 20 % | 32.63 / 45.31 | 42.57 / 52.42 | 26.88 / 40.63 | schematic, osc bench; met |
| band_step | largest step between adjacent bands at the window's centre, as a share of frequency (transistors, schematic) | at most 10 % | 8.86 / 8.42 | 7.91 / 7.49 | 9.79 / 9.15 | schematic, osc bench; met |
| lock_time | cold start to lock flag, worst of the 187.5, 250 and 281.25 MHz references (model) | at most 5 us | 3.653 | 3.685 | 3.493 | model, start bench; met |
| start_settled | band moves in the 20 us after a cold-start lock, over the three references (model) | at most 0 | 0 | 0 | 0 | model, start bench; met |
| bandwidth_low | least closed-loop -3 dB bandwidth over the references and bands in use (model) | at least 4 MHz | 5.963 / 6.732 | 5.272 / 6.104 | 6.71 / 7.536 | model, model bench; met |
| bandwidth_high | greatest closed-loop -3 dB bandwidth over the references and bands in use (model) | at most 12 MHz | 9.321 / 8.073 | 8.921 / 7.544 | 9.875 / 8.88 | model, model bench; met |
| phase_margin | least phase margin over the references and bands in use (model) | at least 55 deg | 61.25 / 61.83 | 60.38 / 61.83 | 58.03 / 58.92 | model, model bench; met |
| phase_spacing | largest distance of any phase from the best-fit ideal grid at 4 GHz, untrimmed, over the mismatch seeds (transistors, schematic) | at most 4 ps | 1.829 | 2.055 | 2.152 | schematic, phases bench; met |
| phase_seeds | fixed mismatch seeds in the phase_spacing run | at least 30 | 30 | 30 | 30 | schematic, phases bench; met |
| ref_spur_stretch | reference spur from the detector and pump bench with the measured oscillator gain (transistors, schematic) | at most -35 dBc (stretch) | -108.9 | -110.1 | -107.9 | schematic, pfdcp bench; met on the schematic (stretch) |
| divider_speed | highest input frequency that the divide-by-16 chain divides correctly (transistors, schematic) | at least 4.5 GHz | 21.75 / 19.25 | 18 / 15.75 | 24.75 / 22.5 | schematic, div bench; met |
| divider_headroom | highest frequency the divider divides over the ring's fastest (band 15, vctl at the pump's upper limit), same corner (transistors, schematic) | at least 1.1 | 2.593 / 2.595 | 2.432 / 2.441 | 2.629 / 2.667 | schematic, div bench; met |
| monitor_step | largest step of the phase monitor's delay line (transistors, schematic) | at most 15 ps | 9.629 / 11.1 | 11.98 / 13.79 | 7.975 / 9.209 | schematic, monitor bench; met |
| monitor_sweep | worst untrimmed reading error of the monitor over a detector skew swept from -40 to 40 ps (transistors, schematic) | at most 2 steps | 1.182 | 1.056 | 1.318 | schematic, monitor bench; met |
| logic_tests | failed checks of the logic's self-checking testbench, run around the loop's model | at most 0 | 0 |  |  | RTL, logic bench; met |
| logic_reset | outputs still unknown after reset in the Icarus reset test | at most 0 | 0 |  |  | RTL, logic bench; met |
| search_settle_step | band current within a quarter step of its final value after code 15 to 14 with search high, inside the 8 settling cycles (transistors, schematic) | at most 32 ns | 4.034 / 5.789 | 6.451 / 9.275 | 2.405 / 3.46 | schematic, bias bench; met |
| search_settle_span | the same for code 15 to 0 (transistors, schematic) | at most 32 ns | 9.724 / 14.26 | 16.1 / 23.55 | 5.412 / 8.074 | schematic, bias bench; met |
| band_slew | 10-90 % slew of a one-code band step with search low (transistors, schematic) | at least 11 us | 17.45 / 17.44 | 25.12 / 25.05 | 11.18 / 11.18 | schematic, bias bench; met |
| park_settle | worst distance of vctl from vpark 8 cycles of 281.25 MHz after search rises, from vctl at 0 V and at VDD, filter attached (transistors, schematic) | at most 5 mV | 2.187 / 2.617 | 2.706 / 3.038 | 1.836 / 2.296 | schematic, bias bench; met |
| pump_reference_supply | change of the pump reference current from VDD - 5 % to VDD + 5 % (transistors, schematic) | at least -1 % and at most 1 % | 0.1319 / 0.1454 | 0.2059 / 0.2159 | 0.09421 / 0.1177 | schematic, bias bench; met |
| handover_jump | jump of the band current when search falls, in band steps at every code for tails and heads: the larger of the worst of 30 fixed mismatch seeds and the nominal jump plus 3 sigma, every band_dac and slew_rc device shifted (transistors, schematic) | at most 0.25 steps | 0.02454 / 0.06098 | 0.03321 / 0.08392 | 0.03205 / 0.0524 | schematic, handover bench; met |
| duty_low | lowest duty cycle of the eight lane clocks at about 4.5 GHz (transistors, schematic) | at least 45 % | 49.89 / 49.44 | 49.73 / 49.08 | 50.06 / 49.71 | schematic, osc bench; met |
| duty_high | highest duty cycle of the eight lane clocks at about 4.5 GHz (transistors, schematic) | at most 55 % | 49.9 / 49.45 | 49.73 / 49.09 | 50.06 / 49.72 | schematic, osc bench; met |
| duty_monitor_reading | worst distance of the monitor's reading from the lane's duty cycle, over 45 to 56 % at 3.0, 4.0 and 4.5 GHz: one step of the threshold ladder (transistors, schematic) | at most 1 % | 0.683 / 0.438 | 0.752 / 0.379 | 0.617 / 0.481 | schematic, duty bench; met |
| duty_monitor_average | worst distance of the duty that an averager's output stands for from the lane's duty cycle, half of the reading's budget (transistors, schematic) | at most 0.5 % | 0.102 / 0.232 | 0.074 / 0.335 | 0.135 / 0.213 | schematic, duty bench; met |
| duty_monitor_load | delay that the monitor's tap adds to a lane edge at 4 GHz, rising or falling, a twentieth of the phase spacing row (transistors, schematic) | at most 0.2 ps | 0.0471 / 0.0606 | 0.0534 / 0.0695 | 0.0432 / 0.0545 | schematic, duty bench; met |
| duty_monitor_settle | time for every averager to come within 0.25 % of VDD of its lane's duty from a full step, before the read starts 60 ns after the phases (transistors, schematic) | at most 60 ns | 24.5 / 24.19 | 32.88 / 32.86 | 17.84 / 17.5 | schematic, duty bench; met |
| duty_monitor_power | supply power of the whole monitor, eight taps and comparators and the threshold ladder, 0.5 % of the power row (transistors, schematic) | at most 100 uW | 40.49 / 47.47 | 28.77 / 34.31 | 58.19 / 66.8 | schematic, duty bench; met |
| wcomp_window | least window between hi and lo asserting over 30 mismatch seeds, over the largest band step in vctl at the window's centre (transistors, schematic) | at least 1 | 1.765 | 2.118 | 1.427 | schematic, wcomp_mc bench; met |
| wcomp_toggles | most toggles of hi or lo as vctl crosses its trip once, over 30 mismatch seeds (transistors, schematic) | at most 1 | 1 | 1 | 1 | schematic, wcomp_mc bench; met |
| wcomp_offset | largest sigma of the four trip points over 30 mismatch seeds (transistors, schematic) | at most 4 mV | 2.003 | 2.12 | 1.984 | schematic, wcomp_mc bench; met |

Run: clean-clone CI run of c3a2086. Two figures in a cell are -40 C / 125 C, and one is at the corner's own temperature (tt 25 C, ss 125 C, ff -40 C). The flow rows are the worse of the slow and fast library corners, and the logic rows have no corner, so both stand under tt.
<!-- end of results -->

## Closed loop and other figures

These figures have no row of their own. All come from the clean-clone CI run of 4f60ec1 and are
schematic. In the loop bench the settling run has the ring and divider behavioural (fitted to the
oscillator bench at the corner) and every other block on transistors, and the step run is the whole
loop on transistors for 46 reference cycles.

| figure | tt 25 C | ss 125 C | ff -40 C | bench |
|---|---|---|---|---|
| settling time after a 100 ps phase step (us) | 0.232 | 0.256 | 0.200 | loop |
| static phase error, divided minus reference (ps) | -4.95 | -3.77 | -5.00 | loop |
| pump current at the 250 MHz lock point, up / dn (uA) | 14.92 / 14.92 | 12.64 / 12.65 | 18.22 / 18.22 | pfdcp |
| PFD reset pulse (ps) | 37.8 | 52.2 | 28.4 | pfdcp |
| PFD dead zone (ps) | 0 | 0 | 0 | pfdcp |
| Kvco at the 250 MHz lock point, search low (GHz/V) | 4.63 | 3.93 | 4.93 | pfdcp |
| vctl ripple at lock, 250 MHz, peak to peak (mV) | 0.058 | 0.037 | 0.077 | pfdcp |

The spur is computed from the ripple's component at the reference as narrowband FM,
20 log10(Kvco V1 / (2 f_ref)), on nominal devices. Mismatch in the pump and detector would raise it,
and no mismatch run of this bench is built.

The registers that the loop bench read through the bus at the end of its settling run at ss 125 C
(`make regs RUN=build/signoff/gurnard/spec/loop/ss` in the same CI run) read as follows. The bench
writes a 64-cycle window, so FREQ reads 0x00ff, one count short of 4 GHz because the window holds
part of the settling.

```
addr  name       raw   meaning
   0  CTRL       0x11  enable, manual_band_en
   1  BAND       0x07  band 7 in use
   2  STATUS     0x0b  locked (state 3), lock 1, lol 0, oor 0
   3  FREQ low   0xff  low byte of FREQ 0x00ff
   4  FREQ high  0x00  255 div4 edges in 64 cycles, ring at 3.9844 GHz
   5  WINDOW     0x06  2^6, 64 reference cycles
   6  PHASE      0x00  +0 steps, +0.0 ps
   7  PHASE_MAX  0x07  7 steps, 95.0 ps
   8  MOVES      0x00  0 band moves
```

The logic was routed by the stock OpenROAD flow on the ASAP7 low-threshold cells with clk_ref at
281.25 MHz and div4 at 2.38 GHz (420 ps, duty 40/60 either way). It has 2901 cells, 378.5 um2 of
cells in an 872.5 um2 core.

| figure | slow library | fast library |
|---|---|---|
| setup slack (ns) | 0.0308 | 0.2079 |
| hold slack (ns) | 0.0207 | 0.0099 |
| minimum pulse width slack (ns) | 0.1281 | 0.1479 |
| slew, capacitance and fanout violations | 0 | 0 |

Routing DRC and antenna violations are 0. The duty-cycle monitor (doc/duty-monitor.md) sits beside
the analog top on the eight lane phases and reads each lane's duty in 1 % steps from 42 to 58 %.

## Plots

| plot | what it shows | made by |
|---|---|---|
| [tuning curves, tt -40 C](plots/tuning_tt-40.png) | frequency of every band over vctl, search high | osc bench, CI 4f60ec1 |
| [tuning curves, ss 125 C](plots/tuning_ss125.png) | the same at the slow corner | same |
| [lock transient, tt 25 C](plots/lock_loop_tt25.png) | settling run after a 100 ps step with the lock flag, and the whole loop on transistors against the model | loop bench, build/runs/tt25_full (whole deck at 2.5 ps), bench/plot_lock.py |
| [cold start, tt (model)](plots/lock_model_tt.png) | search, acquisition and lock of the behavioural loop | model/run.py |
| [phase noise by source, tt 25 C](plots/budget_tt25.png) | each source's phase noise through the closed loop and the integrated jitter (estimate) | budget bench, CI 4f60ec1 |
| [phase noise by source, ss 125 C](plots/budget_ss125.png) | the same at the slow corner | same |
| [routed logic](plots/flow_layout.png) | gurnard_ctrl after detailed routing, metals M2 to M7 | flow/plot_layout.py from make flow at fbb53e7 |

## Open items

Every row of the specification is met in CI 4f60ec1, which ended SIGNOFF PASS. The stretch jitter
of 3 ps is missed at tt (3.26 ps) and ss (3.71 ps) and met at ff (2.95 ps). These items of the
project's own are still open, and each stands in `signoff/pending` with its reason.

| item | best figure or state |
|---|---|
| duty monitor under mismatch | no mismatch run. The comparator pair's offset is about 1.1 % of duty sigma (estimate from sigvt), so an untrimmed reading can be off by more than one step |
| duty monitor in the logic | the threshold select and the read-out are driven only by the duty bench |
| pump current under mismatch | about 34 % sigma (linear estimate from one-device shifts of the schematic at tt 25 C), with no mismatch run of the loop |
| passive crossings | at ss 125 C with resistors and capacitors at 0.8, band 0 starts at 3.73 GHz, so 3.0 to 3.73 GHz is not covered (schematic, build/runs/crossings2). At ff -40 C with 1.2 the bands above band 0 step by more than 10 % and overlap by less than 20 % |
| doubled wire loads | the monitor step reaches 18.85 ps at ss 125 C (limit 15), and the whole loop deck's operating point fails at ss 125 C and ff -40 C (make wires2x in the clean clone of c03e6aa, schematic) |
| ring and bias plan | band 15 reaches 6.35 GHz at ss 125 C (osc bench, CI 4f60ec1, schematic), so 4.5 GHz holds down to an extraction factor of 0.709 |
| oscillator review | findings O2, O4, O5, O8, O9 and O11 are not built |
| transistor cold start | `make loop COLD=1` is not built (about five hours of the whole deck) |
| loop step | the whole deck needs 1.25 ps for the model comparison, against 5 ps planned |
| CI time | 6.01 CPU-hours and 65 minutes on six cores, and 3 hours 6 minutes (6.14 CPU-hours) pinned to two cores (clean-clone CI runs of 4f60ec1, `/usr/bin/time -v`), against at most 3 CPU-hours and 110 minutes on two cores |
| band order | a single band slower than the one below it is printed by the oscillator bench but judged by no row |
| comparator at the other temperature ends | the wcomp_mc rows run at each corner's own temperature; the other ends were run once by hand and held |
| junction areas | no device carries source or drain junction areas, so no figure includes their capacitance |
