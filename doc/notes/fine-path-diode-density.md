# Fine path diode density

The planned fine path (ring and bias rework plan) scales the landed V-to-I by 48, so its master
carries up to about 400 uA at the top of the fine range at tt, and its source sits at about 0.2 V
there. The master's drain is the pmos diode pf, so pf must stay well above that source.

Our first candidate used 64-fin diodes, each feeding 16-fin fine devices at 1 to 4. At 40 nm the
master was left with 47 mV of drain-source voltage at VH + 0.2 W at tt, and with 20 mV once the
diodes and fine devices went to 80 nm for matching, since twice the length at the same fins doubles
the current density and raises pf's source-gate voltage. At 80 nm the master left saturation there.
Its current stopped at 350 uA (394 uA at 40 nm), the gain from vctl to nf fell to 0.07 (0.19 at 40
nm), and the fine path's jitter at that point rose to 2.70 ps, against 1.12 ps at 40 nm and 0.65 ps
lower in the range (schematic, tt 25 C, `build/runs/plan/fine_tt25_l80` and
`build/runs/plan/fine_tt25`).

We now size the diodes for density rather than for ratio alone. With 256-fin diodes at 80 nm and
64-fin fine devices (still 1 to 4), the master keeps 109 mV at tt, 97 mV at ss 125 C and 119 mV at
ff -40 C at the top of the fine range, and the jitter stays between 0.66 and 0.85 ps over the range
at all three corners (schematic, `build/runs/plan/fine_<corner><temperature>_l80_d256_f64`). The plan
then trims the fine devices to 48 fins to bring Kvco back, which leaves the diodes and the noise
referred to vctl as they are.
