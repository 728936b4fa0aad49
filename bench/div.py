#!/usr/bin/env python3
"""Divider speed, and its headroom over the ring's fastest frequency at the same corner."""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spice  # noqa: E402

CYCLES = 64
SETTLE = 16
# 40 points a cycle gave the same verdict as 80 at every frequency of the search at all six points,
# the last bracket included
POINTS_PER_CYCLE = 40
EDGE = 12e-12
# The grid runs from the power clock in 8 GHz steps, so every bracket's midpoint is a point of the
# former 4 GHz grid and the halving visits the same frequencies from there.
FIRST = 4e9
GRID = 8e9
RESOLUTION = 0.25e9
TOP = 40e9
POWER_CLOCK = 4e9
TOLERANCE = 0.05
RING_BAND = 15
# the pump's top, 0.2 of the window above it, where the ring is fastest
RING_POINTS = (1.2,)


def cells():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT}/analog/{cell}.sp"\n' for cell in ("div_tap", "tspc_div2"))


def deck(frequency, temp):
    period = 1 / frequency
    # The tap's output edges stay sharp at slow clocks, and with the former pulse clock a step over a
    # quarter of its 12 ps edge stopped the run at the first edge.
    step = min(period / POINTS_PER_CYCLE, EDGE / 4)
    # shunt every node with 10 GOhm, since at -40 C the off devices leave the TSPC nodes too little
    # conductance for an operating point
    return f"""* divider chain at {frequency / 1e9:.3f} GHz
{spice.header(temp=temp)}{cells()}{spice.parents("divider")}
Vdd vdd 0 {{vdd}}
Vtap vtap 0 {{vdd}}

* rail-to-rail sine through 100 Ohm in place of p0, into the tap as on the top level
* A sine rises from 20 to 80 % in 0.205 of a period and the ring's band 15 in 0.14 to 0.17 over the
* corners, so the tap's output edge is not flattered. It starts at 0 V, since with the tap's input at mid-rail the
* operating point failed at 125 C.
Vclk src 0 sin({{vdd / 2}} {{vdd / 2}} {frequency} 0 0 -90)
Rclk src p0 100
Xtap p0 dclk vtap 0 div_tap
Cw_dclk dclk 0 {{cwire}}
Xdiv dclk div4 div vdd 0 divider
Cdiv4 div4 0 1f
Cdiv div 0 2f

.options method=trap rshunt=1e10
.tran {step} {CYCLES * period} 0 {step}
.control
set wr_singlescale
run
wrdata wave.txt v(dclk) v(div4) v(div)
meas tran supply avg i(Vdd) from={SETTLE * period} to={CYCLES * period}
meas tran tap_supply avg i(Vtap) from={SETTLE * period} to={CYCLES * period}
.endc
.end
"""


def read_wave(path):
    """Time, div4 and div columns of a wrdata file with one time column."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) < 10:
        raise ValueError(f"{path}: expected time, clk, div4 and div columns")
    return data[:, 0], data[:, 2], data[:, 3]


def rising(times, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return times[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (times[index + 1] - times[index])


def divided(times, wave, period, ratio, vdd):
    """True where the wave swings rail to rail and rises once every ratio input periods."""
    if np.max(wave) < 0.9 * vdd or np.min(wave) > 0.1 * vdd:
        return False
    edges = rising(times, wave, vdd / 2)
    expected = math.floor((times[-1] - times[0]) / (ratio * period))
    if len(edges) < max(expected, 2):
        return False
    return bool(np.max(np.abs(np.diff(edges) / (ratio * period) - 1)) <= TOLERANCE)


def check(path, frequency, vdd):
    times, div4, div = read_wave(path)
    keep = times > SETTLE / frequency
    return all(divided(times[keep], wave[keep], 1 / frequency, ratio, vdd) for wave, ratio in ((div4, 4), (div, 16)))


def search(passes, first=FIRST, grid=GRID, resolution=RESOLUTION, top=TOP):
    """Highest passing frequency: a grid upward to the first failure, then halving below it."""
    good, bad = 0.0, None
    frequency = first
    while good < top:
        if not passes(frequency):
            bad = frequency
            break
        good = frequency
        frequency = min(frequency + grid, top)
    if bad is None:
        return good
    while bad - good > resolution:
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def supply(log, name="supply"):
    """Average supply current from the deck's measure line."""
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise ValueError(f"no {name} measure in the log")
    return float(found[1])


def power_uw(log, vdd, name="supply"):
    return -supply(log, name) * vdd * 1e6


def rise_share(times, wave, low, high):
    """Mean 20 to 80 % rise time of a clock as a share of its period; a sine gives 0.205."""
    starts, ends = rising(times, wave, low), rising(times, wave, high)
    if len(ends) < 3 or len(starts) < 3:
        raise ValueError("fewer than three rising edges")
    rises = [end - starts[starts < end][-1] for end in ends if np.any(starts < end)]
    period = (ends[-1] - ends[0]) / (len(ends) - 1)
    return float(np.mean(rises) / period)


def ring_rise_share(path, vdd, begin):
    """The same for the ring's p0 in the oscillator bench's last vctl segment."""
    data = np.loadtxt(path, ndmin=2)
    keep = data[:, 0] >= begin
    return rise_share(data[keep, 0], data[keep, 1], 0.2 * vdd, 0.8 * vdd)


def headroom(divider_fmax, ring_fmax):
    if ring_fmax <= 0:
        raise ValueError(f"ring frequency {ring_fmax} is not positive")
    return divider_fmax / ring_fmax


def main():
    entry = spice.corner()
    temp, vdd = entry["temp"], entry["vdd"]
    label = f"{entry['name']}{temp:g}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/runs/div" / label)
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()
    figures = {}

    # ring at band 15, vctl 0.2 W over the pump's top
    timing = {"start": osc.TUNING_START, "segment": osc.TUNING_SEGMENT, "startup": osc.TUNING_STARTUP}
    _, rows, *_ = osc.simulate(RING_BAND, vdd, temp, folder / "ring", RING_POINTS, **timing)
    ring_fmax = rows[-1, 0]
    last = osc.windows(len(RING_POINTS), **timing)[-1][0]
    ring_rise = ring_rise_share(folder / "ring" / f"band{RING_BAND}.txt", vdd, last)

    # divider search
    def passes(frequency):
        run_folder = folder / f"f{frequency / 1e9:.3f}"
        log = spice.run(deck(frequency, temp), run_folder, "div")
        if frequency == POWER_CLOCK:
            figures["power_uw"] = power_uw(log, vdd)
            figures["tap_power_uw"] = power_uw(log, vdd, "tap_supply")
        result = check(run_folder / "wave.txt", frequency, vdd)
        print(f"# {frequency / 1e9:.3f} GHz {'divides' if result else 'fails'}", file=sys.stderr)
        return result

    fmax = search(passes)
    if fmax >= TOP:
        print(f"# divides at the top of the search, {TOP / 1e9:g} GHz", file=sys.stderr)
    if "power_uw" not in figures:
        passes(POWER_CLOCK)

    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"ring_fmax_ghz = {ring_fmax / 1e9:.4f}")
    print(f"headroom = {headroom(fmax, ring_fmax):.4f}")
    print(f"power_uw = {figures['power_uw']:.2f}")
    print(f"tap_power_uw = {figures['tap_power_uw']:.2f}")
    print(f"ring_rise_share = {ring_rise:.3f}")
    print(f"bench_seconds = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as problem:
        print(f"div bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
