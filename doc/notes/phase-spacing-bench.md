# Phase-spacing bench

The phases bench (`bench/phases.py`, `make phases`) measures how far each lane's rising edge sits
from an ideal grid of eight edges 45 degrees apart, untrimmed, at 4 GHz over 30 fixed mismatch seeds.
It prints `spacing_err_ps` for the phase_spacing row and `seeds` for the phase_seeds row.

## Deck and operating point

The deck is the oscillator bench's tuning deck at a fixed vctl: ring, band DAC, slew filters,
bias, the eight output buffers with their 20 fF routes and lane inverters, and a div_tap on every
phase. The tap on p0 carries the divider's 1 fF, and the other seven drive only their wire. Search
is held high, as in the oscillator bench. The band and vctl come from a short fit at the corner, as
in the other benches. We measure the park voltage from the bias block's DC sweep, let the band
search start from bands 7 and 8 (the pair that brackets 4 GHz at tt), run the chosen band on the
fit's vctl points at 2 ps, and take the lock point for 4 GHz from that band's table. At tt 25 C this
takes a DC sweep and three band runs.

The fit's DC sweep (`corner_fit.Fit.pump_and_park`) still names the landed slew_rc and bias ports.
Until the model's fit is ported, the bench runs it through a subclass that rewrites those two
instance lines to the new ports before the deck is run, and leaves any other deck alone.

Every seed then runs 1.75 ns at 1.25 ps (200 steps a cycle). Its first 0.5 ns carry the ring's
start-up and are skipped, and three cycles after lane 0's first rising edge are measured. The runs
used to skip 1.5 ns of a 3 ns run and read five cycles, and on those waveforms three cycles from
0.5 ns give every figure within 0.01 ps (note "CI time of the mismatch benches"). Seeds run two at a
time, and a nominal run without mismatch goes with them.

## Mismatch

Every device of the four ring stages, the eight divider taps and the eight buffers gets a threshold
shift through `alter @n.<instance>.<device>[delvtrand]`, drawn from a normal distribution with
sigma = sigvt / sqrt(nfin x L / 20 nm). The devices, fins and lengths are read from the netlist that
signoff gives (analog/ outside signoff), and sigvt is the corner's parameter. Seed n draws its 112
shifts (64 in the ring, 16 in the taps, 32 in the buffers) from
NumPy's generator seeded with n (plus `SIGNOFF_SEED` where it is set), always in the same device
order. The band DAC, the slew filters with their head replica, and the bias stay nominal.

## Grid fit

For each lane the three rising edges at vdd/2 are taken from lane 0's first edge on. The period is the
seed's own, the mean over the lanes of the span from first to last edge divided by two. Lane k's
edges are compared with a grid through lane 0's first edge at k/8 of the period, each edge folded to
its own cycle, and averaged over the three cycles. The grid's time offset is then fitted by least
squares, which removes the mean of the eight offsets. A seed's error is the largest remaining
distance, and `spacing_err_ps` is the largest over the seeds.

The measurement stops the bench instead of giving a number when a lane has fewer than three edges,
when edges are missing, doubled or unsorted (a gap more than 20 % off the period), or when a lane
lands nearer another lane's slot (phases out of order). A seed that fails in ngspice or whose ring
does not start is counted out of `seeds`, and the bench then prints no `spacing_err_ps` and exits
non-zero. We chose to fail both rows because a worst taken over fewer draws would read better than
the design is, and a ring that does not start at one seed is a design failure in its own right.

## Results

These runs are on the reworked ring with a tap on every phase (schematic, transistors, folders under
build/runs/phases/ of the r-osc worktree).

| corner | band, vctl (V) | worst over 30 seeds (ps) | mean, sigma of a seed's worst (ps) | nominal error (ps) | seeds | wall time |
|---|---|---|---|---|---|---|
| tt 25 C | 7, 0.3412 | 1.805 (seed 16, lane 3) | 1.111, 0.298 | 0.016 | 30 | 2 min 11 s |
| ss 125 C | 8, 0.3268 | 2.051 (seed 28, lane 7) | 1.006, 0.312 | 0.017 | 30 | 2 min 9 s |
| ff -40 C | 7, 0.3273 | 2.070 (seed 16, lane 3) | 1.293, 0.334 | 0.015 | 30 | 2 min 28 s |

The row's limit is 4 ps, so ff -40 C, which missed at 5.23 ps on the landed ring, now has about 2
ps of margin. The divider's load on p0 no longer moves lane 0, and the nominal ring sits within
0.017 ps of its grid. The ring stage's delay sigma is now 0.58 ps against 1.17 ps on the landed
ring (doc/notes/osc-ring-rework.md).

## Landed ring at tt 25 C

The run is build/runs/phases/tt25 (schematic, transistors, tt, 25 C). Search gave band 7 and the
lock point 0.3112 V, where the nominal ring ran at 4.0019 GHz.

| figure | this bench | review finding W10 |
|---|---|---|
| worst over 30 seeds (ps) | 3.985 (seed 29, lane 6) | 3.995 (seed 29) |
| mean of each seed's worst lane (ps) | 2.170 | 2.14 |
| sigma of each seed's worst lane (ps) | 0.686 | 0.70 |
| rms move of one lane about its nominal place (ps) | 0.94 to 1.33 | 1.0 to 1.35 |
| nominal error (ps) | 0.691, lane 0 late | lane 0 about 0.8 late |
| seeds that ran | 30 | 30 |

| lane | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| worst over seeds (ps) | 2.766 | 2.763 | 2.853 | 2.641 | 1.782 | 3.408 | 3.985 | 2.416 |

The figures agree with W10's run to within a few percent, with the same worst seed. The row passes
at tt by 15 fs, which is no margin at all. The lanes' spread is still set by the ring stage's delay
sigma, and the nominal offset of lane 0 is the divider's load on p0. Both are what the ring and bias
plan addresses. In the clean-clone CI run of 79272ec the other corners gave 2.763 ps at ss 125 C and 5.229 ps at ff -40 C, which misses, and the doubled wire load has not been run with this bench.

The whole bench took 2 min 43 s of wall time and 306 s of CPU (user and system, ngspice included)
on a machine shared with other runs. The fit took 31 s and the 31 transient runs 132 s, about 9 s of
CPU each.

Under signoff the bench first read its seed offset with `int(os.environ.get("SIGNOFF_SEED", "0"))`,
which fails, because signoff sets `SIGNOFF_SEED` to an empty string for a row without samples. It
now takes an empty value as 0, so the seeds are 0 to 29 both by hand and under signoff.
