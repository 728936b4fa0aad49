# gurnard-rx

gurnard-rx is the receive clock of a four-lane serial PHY. It is an integer-N charge-pump ring PLL
on ASAP7 low-threshold FinFETs that multiplies a 187.5 to 281.25 MHz reference by 16 and hands eight
phases, 45 degrees apart, at 3.0 to 4.5 GHz to the lanes' quarter-rate samplers. Locking is hybrid.
A digital frequency detector counts the divided clock and steps a 16-band oscillator down from its
fastest band, and then a tristate PFD, a current-steering pump and a passive second-order filter
take the remaining error. After lock the same band logic follows temperature drift one slewed band
step at a time. An eight-tap delay line on the detector's pulses measures the phase error.

It is a pre-layout design on the kit's predictive models. Every analog block is hand-written SPICE
under `analog/`, the control logic is SystemVerilog under `rtl/`, and the behavioural model is under
`model/`.

## Block diagram

```
 ref --buf--+----------------------------------> logic clk_ref (gurnard_ctrl)
            v                                      | band[3:0] search cp_en      ^ wc_hi wc_lo mon_q mon_lead div4
        +------+ up/dn +----+ vctl +--------+      v                             |
 div -->| pfd  |------>| cp |--+-->| bias   | band_dac --> slew_rc --+           |
        +--+---+       +----+  |   | (V->I) |------------------------+           |
           | monitor <- up/dn  |   +--------+               +-------v-----+      |
           | (8 taps)          +- loop_filter (R, C1, C2)   | ring: 4     |--> 8 x outbuf --> lanes
           |                   +- wcomp --> wc_hi/wc_lo     | ring_stage  |
           +<------------ div, div4 <-- divider (4 x tspc_div2) <---------+
```

| block | file | function |
|---|---|---|
| ring_stage | analog/ring_stage.sp | pseudo-differential stage, two inverters starved on the falling edge, cross-coupled keeper |
| ring | analog/ring.sp | four stages, eight phases |
| band_dac | analog/band_dac.sp | 4-bit geometric band current, about 10 % a code in current |
| slew_rc | analog/slew_rc.sp | 160 kOhm and 50 pF band slew, bypassed while `search` is high |
| bias | analog/bias.sp | band current mirror plus the V-to-I fine current into the ring's bias diode, pump references, window ladder |
| tspc_div2, divider | analog/tspc_div2.sp, analog/divider.sp | four TSPC divide-by-two stages, div4 tap after the second |
| pfd | analog/pfd.sp | tristate detector with its own flops and a delayed reset |
| cp | analog/cp.sp | 15 uA current-steering pump with a replica buffer and the park switch |
| loop_filter | analog/loop_filter.sp | R 8 kOhm, C1 18 pF, C2 1.2 pF |
| wcomp | analog/wcomp.sp | window comparator on vctl |
| outbuf | analog/outbuf.sp | two inverters into a lane input (20 fF route and a kit INVx4) |
| mon_tap, mon_sampler, mon_gate, monitor | analog/mon_*.sp, analog/monitor.sp | eight-tap line started by the first of up/dn, sampled on the second |
| gurnard_analog | analog/gurnard_analog.sp | analog top, logic inputs through kit buffers |
| gurnard_ctrl | rtl/ | sequencer, band search, lock detect, drift tracking, phase decode |

## Results

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make loop` | builds the OpenVAF model and the Verilator library, then runs the loop bench at `CORNER=tt TEMP=25` (or `CORNER=ss TEMP=125`), printing lock, phase error and the monitor's codes; the run is kept under `build/runs/<corner><temp>/` |
| `make test` | builds everything from source, runs the project's own tests, prints `signoff/pending` and runs `signoff run signoff/gurnard.toml` whole |
| `make model` | the behavioural cold start at tt |
| `make osc` | tuning curves of all 16 bands at one corner |

`make budget`, `make wires2x` and `make regs` are not built yet and say so.

Both main commands do their own set-up on a fresh machine of this kind once `.ci/run` has installed
the Python packages of `requirements.txt` (NumPy, SciPy, Matplotlib and pytest, pinned). ngspice 45,
OpenVAF, Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT` come with the machine.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the
project's benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason, and the design is not signed off.
`signoff/gurnard.limits.toml` is an equal copy of the locked limits, and `signoff/gurnard.toml`
includes it, names the leaf blocks and holds the benches.

RUNTIME_TABLE
