# Duty-cycle monitor

The duty-cycle monitor reads the duty cycle of each of the eight lane phases in steps of 1 %, from
42.5 to 57.5 %. Each phase drives a small tap inverter, and the tap's output is averaged by an RC
filter. For a rail-to-rail tap output the average is (1 - d) VDD for a lane duty d. A static
comparator on each phase compares that average with a threshold from a resistor ladder on the same
supply, so the reading does not depend on VDD, and the logic steps the threshold and counts how many
thresholds each phase is above.

The monitor is not part of the loop. `duty_monitor` is placed beside `gurnard_analog` at the level
above it, on the lane nets ph0 to ph7, with each tap at the lane end of its 20 fF route. It is not
instanced in `gurnard_analog` or `loop_core`, so the loop and oscillator benches do not carry its
devices.

## Cells

| cell | contains |
|---|---|
| duty_tap | tap inverter and a two-pole RC averager, one per phase |
| duty_comp | static two-stage comparator with an output inverter, one per phase |
| duty_ref | threshold ladder with a one-hot transmission-gate select, and the comparators' bias |
| duty_monitor | eight taps, eight comparators and one duty_ref, with wire loads (parent) |

## Ports

| port | direction | meaning |
|---|---|---|
| ph0 to ph7 | in | lane phases, at the lane inputs |
| sel0 to sel15, selb0 to selb15 | in | one-hot threshold code and its complement, from the logic |
| q0 to q7 | out | high when the phase's duty is above the selected threshold |
| vdd, vss | supply | the ladder and the taps must share vdd, since the reading is a ratio to it |

Code c stands for a duty of 42.5 + c %. A read must start at least 60 ns after the phases do, and
hold each code for at least 3 ns before q is taken. A phase that is above n of the sixteen
thresholds reads 42 + n %, the middle of the step it falls in, so a phase at 46.2 % is above codes
0 to 3 and reads 46 %. Reads of 42 and 58 % are out of range.

## Sizes

| device | size | reason |
|---|---|---|
| tap inverter | 3 pmos and 2 nmos fins, 20 nm | trips within 13 mV of mid-rail at every corner and adds 5 fins to the lane net, against 24 of the lane's INVx4 |
| averager | 125 kOhm and 10 fF, then 500 kOhm and 5 fF | poles at 1.25 and 2.5 ns, so the ripple is at most 0.65 mV peak to peak at 3 GHz (tt 25 C run), and the light second stage keeps the slow time constant near 4.4 ns (note "Duty monitor averager settling") |
| comparator pair | pmos, 8 fins, 80 nm | 7.5 mV offset sigma for the pair, about 1.1 % of duty (see Limits) |
| comparator tail and second stage | 2 fins, 80 nm, from a shared bias diode | about 3.5 uA in each stage, enough to resolve 1 mV within a 3 ns code |
| ladder | 42.5 kOhm, fifteen 1 kOhm steps, 42.5 kOhm | 1 % of VDD a step, 7 uA, about 25 kOhm behind the threshold |
| threshold select | transmission gates of 1 fin a side | a DC level, with little junction on the threshold node |

We first built a clocked comparator, but its kickback moved the averagers and the threshold by tens
of millivolts at every decision (note "Duty monitor comparator"). The static comparator only kicks
the averager when its output flips, by about 2 mV and toward the decision already taken. The tap's
trip point sets a fixed time offset on both lane edges, which is why the tap is sized 3 to 2 (note
"Duty monitor tap threshold").

## Testbench

`make duty CORNER=ss TEMP=125` runs `bench/duty.py` at one corner. Eight ideal pulse sources, each
with ramps of a quarter period behind 100 Ohm, drive an outbuf into 20 fF and a kit INVx4 lane input,
as on the top level. The eight lanes run at 4.0 GHz (source duty 44.0, 49.5 and 54.8 %), 3.0 GHz
(44.6 and 55.3 %) and 4.5 GHz (44.3, 50.0 and 54.0 %). The outbuf moves the duty by about 1 %, so
each lane's duty is measured at its own mid-rail crossings and is the known answer. The read starts
at 60 ns and steps the sixteen codes, 3 ns each. A second deck drives two equal lanes from one source
at 4 GHz, one with a tap and one without, at a 0.25 ps step. The bench prints:

| figure | meaning |
|---|---|
| read_error_pct | worst distance of a reading from its lane's duty |
| average_error_pct | worst distance of the duty that an averager's output stands for from its lane's duty, over the read |
| edge_delay_ps | larger of the rising and falling delays that the tap adds to a lane edge |
| settle_ns | worst time for an averager to stay within 0.25 % of VDD of its own level before the read, from VDD at the start |
| power_uw | the whole monitor's supply power during the read |

The read deck uses a 2 ps step and the monitor's power counts the eight taps at their mixed
frequencies. The edge figure is the mean over six cycles of each edge.

## Results

Duty bench on the schematic, one run a row in `build/runs/duty_<corner><temp>`:

| corner | reading error (%) | average error (%) | edge delay (ps) | settling (ns) | power (uW) |
|---|---|---|---|---|---|
| limit | at most 1 | at most 0.5 | at most 0.2 | at most 60 | at most 100 |
| tt -40 C | 0.683 | 0.102 | 0.0471 | 24.50 | 40.49 |
| tt 25 C | 0.568 | 0.088 | 0.0524 | 24.50 | 43.04 |
| tt 125 C | 0.438 | 0.232 | 0.0606 | 24.19 | 47.47 |
| ss -40 C | 0.752 | 0.074 | 0.0534 | 32.88 | 28.77 |
| ss 125 C | 0.379 | 0.335 | 0.0695 | 32.86 | 34.31 |
| ff -40 C | 0.617 | 0.135 | 0.0432 | 17.84 | 58.19 |
| ff 125 C | 0.481 | 0.213 | 0.0545 | 17.50 | 66.80 |

A reading is the middle of a 1 % step, so up to 0.5 % of the reading error comes from the ladder's
step alone. The rest is the averager and the comparator. The averager's own error follows the tap's
trip point. It reads up to 0.34 % low at ss 125 C, where the tap trips about 13 mV over mid-rail,
and it is largest at 4.5 GHz. The tap adds 0.04 to 0.07 ps to a lane edge.

With every wire load doubled at ss 125 C (the bench with WIRE_SCALE=2, run
`build/runs/duty_ss125_wires2x`) the average error grows to 0.410 % and the reading error to
0.643 %, and the other figures move little. The other corners were not run with doubled loads.
Each run took 176 to 186 s of wall time with the read and edge decks running side by side, so the
bench adds about 18 CPU-minutes to CI over its six runs (both temperature ends of each corner).

## Limits

Mismatch is not simulated. From sigvt, the comparator pair alone has an offset sigma of 7.5 mV
(about 1.1 % of duty), and the one-fin mirror below it adds more. The tap's trip point moves by
about 14 mV at one sigma, about 0.4 % of duty at 4 GHz. An untrimmed reading can therefore be off by
more than a step on some phases, and the rows above hold only for the nominal devices. The register block has no duty read yet, and
the select lines and outputs are ports for it.
