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
the control logic is SystemVerilog, routed on the ASAP7 standard cells. Nothing here comes from
silicon or from an extracted layout of the analog part.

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
together as in the diagram. These are the ports a user connects.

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
which is 8 to 14 ps over the corners.

## Results

The table below holds every row of the specification and the project's own rows, with the figure
at each corner as signoff read it from the benches and signoff's verdict. It is written by
`bench/datasheet.py` from the run folder of a signoff run. The source column says where a figure
comes from: schematic (ngspice on the transistor netlists), model (the behavioural loop fitted at
the corner), estimate (the jitter budget), RTL (zero-delay logic) or layout (OpenSTA on the routed
logic).

<!-- results: generated by bench/datasheet.py, do not edit by hand -->
<!-- end of results -->

FURTHER_PLACEHOLDER
