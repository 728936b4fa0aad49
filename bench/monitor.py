#!/usr/bin/env python3
"""Phase monitor bench on transistors."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

SKEWS_PS = np.arange(-40, 41, 2)
# The block fits need only the mean step and the mean reading offset. Every third skew of the sweep
# keeps the skews spread over the phase of a step from 8 to 14 ps, where every fifth would alias
# with a 10 ps step.
FIT_SKEWS_PS = SKEWS_PS[::3]
# Comparisons 340 ps apart. On the CI records of the 400 ps schedule every recorded node was within
# 0.1 % of the supply 316 ps after a comparison began (ss 125 C), and at 340 ps every code of the
# nine points and of the tap_length fault at ss stayed the same.
PERIOD = 340e-12
WIDTH = float(os.environ.get("MONITOR_WIDTH", "40e-12"))
EDGE = 30e-12
START = 300e-12
LONG_SKEW = 150e-12
# The hold after the sweep gives the leakage for power_uw from its second half. On the CI records
# of every corner 1 ns read under 0.4 % more power than 4 ns and the same last code.
HOLD = 1e-9
REFERENCE = 250e6
TAPS = 9
SAMPLED = [f"q{index}" for index in range(8)]
CELLS = ("mon_tap", "mon_sampler", "mon_gate")
# the record's vectors, in the order that wrdata writes them after time
COLUMNS = (["v(vdd)", "i(vmonitor)", "v(up)", "v(dn)"] + [f"v({name})" for name in SAMPLED + ["lead"]]
           + [f"v(xmon.tap{index})" for index in range(TAPS)])


def arguments(argv=None):
    """Corner and temperature from the environment under signoff, else from the command line, and
    whether to run the block fits' short sweep."""
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("temp", nargs="?", type=float)
    parser.add_argument("--fit", action="store_true",
                        help="every third skew and no hold: mean step and reading offset only")
    found = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_CORNER"):
        return os.environ["SIGNOFF_CORNER"], None, found.fit
    return found.corner, found.temp, found.fit


def folder(corner, temp):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return spice.ROOT / "build/runs/monitor" / (corner if temp is None else f"{corner}_{temp:g}")


def cells():
    """Signoff's netlist where signoff runs us, else the monitor's own leaf cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT}/analog/{cell}.sp"\n' for cell in CELLS)


def schedule(skews_ps=SKEWS_PS):
    """Rise times of up and dn for every comparison, the long first one included."""
    skews = np.concatenate(([LONG_SKEW], np.asarray(skews_ps) * 1e-12))
    cycles = []
    for index, skew in enumerate(skews):
        first = START + index * PERIOD
        up = first if skew >= 0 else first - skew
        dn = first + skew if skew >= 0 else first
        cycles.append((up, dn, first + abs(skew) + WIDTH))
    return skews, cycles


def pulse_source(name, node, rises, falls):
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {{vdd}}", f"{fall:.4e} {{vdd}}", f"{fall + EDGE:.4e} 0"]
    return f"V{name} {node}_src 0 pwl({' '.join(points)})\nR{name} {node}_src {node}_in 50\n"


def deck(cycles, stop, corner=None, temp=None):
    ups = [cycle[0] for cycle in cycles]
    dns = [cycle[1] for cycle in cycles]
    ends = [cycle[2] for cycle in cycles]
    text = "* phase monitor bench\n" + spice.header(corner, temp) + cells() + spice.parents("monitor")
    text += "Vdd vdd 0 {vdd}\nVmonitor vmonitor 0 {vdd}\n"
    text += """
.subckt bench_inverter a y vdd vss fins=3
Np y a vdd vdd pmos_lvt l=20n nfin={fins}
Nn y a vss vss nmos_lvt l=20n nfin={fins}
.ends bench_inverter
"""

    # detector outputs from inverter pairs
    text += pulse_source("up", "up", ups, ends) + pulse_source("dn", "dn", dns, ends)
    for node in ("up", "dn"):
        text += f"X{node}1 {node}_in {node}_mid vdd 0 bench_inverter fins=2\n"
        text += f"X{node}2 {node}_mid {node} vdd 0 bench_inverter fins=3\n"

    text += "Xmon up dn " + " ".join(SAMPLED) + " lead vmonitor 0 monitor\n"

    # synchroniser inputs as loads
    for name in SAMPLED + ["lead"]:
        text += f"Xload{name} {name} {name}_load vdd 0 bench_inverter\n"

    # start from set latch states, since the operating point turns to NaN at ff and -40 C
    text += ".ic " + " ".join(f"v({name})=0" for name in SAMPLED + ["lead"]) + " v(xmon.first)={vdd}\n"

    text += f"""
.options method=trap
.tran 1p {stop:.4e} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata monitor.txt {' '.join(COLUMNS)}
.endc
"""
    return text


def read_record(path):
    """The deck's record by vector name. The header must name exactly COLUMNS in their order, so a
    missing, extra or reordered vector fails instead of being read as another."""
    waves = measure.read_wrdata(path)
    names = list(waves)[1:]
    if names != COLUMNS:
        missing = [name for name in COLUMNS if name not in names]
        raise spice.SimulationError(f"{path}: columns {names} are not the deck's"
                                    + (f" (missing {', '.join(missing)})" if missing else " (order)"))
    return waves


def tap_steps(time, taps, level, after, before):
    """Delays between the taps' first rising edges in a window, and their mean step."""
    edges = np.array([first_rise(time, tap, level, after, before) for tap in taps])
    delays = np.diff(edges)
    if np.any(delays <= 0):
        raise spice.SimulationError(f"tap edges out of order: {np.round(edges * 1e12, 2).tolist()} ps")
    return delays, (edges[-1] - edges[0]) / (len(edges) - 1)


def reading_figures(skews, codes, errors):
    """Worst reading error, mean reading offset (steps) and the code at zero skew, where the sweep
    has one. skews holds the long first comparison, which has no code."""
    errors = np.asarray(errors, float)
    if not len(errors) or len(errors) != len(codes) or len(skews) != len(codes) + 1 \
            or not np.all(np.isfinite(errors)):
        raise spice.SimulationError("reading table is garbled")
    zero = np.flatnonzero(np.asarray(skews[1:]) == 0)
    return float(np.abs(errors).max()), float(errors.mean()), (int(codes[zero[0]]) if len(zero) else None)


def crossings(time, wave, level, after, before):
    """Rising crossings of level between two times, by linear interpolation."""
    window = (time >= after) & (time <= before)
    t, v = time[window], wave[window]
    found = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[found] + (level - v[found]) * (t[found + 1] - t[found]) / (v[found + 1] - v[found])


def first_rise(time, wave, level, after, before):
    found = crossings(time, wave, level, after, before)
    if not len(found):
        raise spice.SimulationError(f"no rising edge between {after * 1e12:.0f} and {before * 1e12:.0f} ps")
    return found[0]


def readings(time, up, dn, samples, skews, cycles, stop, step, level):
    """Code and error in steps of every comparison after the long first one, the code read from the
    samplers just before the next comparison (at the last, just before stop)."""
    codes, errors = [], []
    for index, (_, _, end) in enumerate(cycles):
        if index == 0:
            continue
        begin = START + index * PERIOD - 5e-12
        measured = first_rise(time, dn, level, begin, end) - first_rise(time, up, level, begin, end)
        read_at = stop - 1e-12 if index == len(cycles) - 1 else begin + PERIOD - 20e-12
        bits = [np.interp(read_at, time, wave) > level for wave in samples]
        code = sum(bits[:8]) * (1 if bits[8] else -1)
        codes.append(code)
        errors.append(code - measured / step)
        print(f"# skew {skews[index] * 1e12:6.1f} ps  measured {measured * 1e12:6.2f} ps  code {code:+d}  "
              f"error {errors[-1]:+.2f}", file=sys.stderr)
    return np.array(codes), np.array(errors)


def main():
    corner, temp, short = arguments()
    work = folder(corner, temp)
    work.mkdir(parents=True, exist_ok=True)
    skews, cycles = schedule(FIT_SKEWS_PS if short else SKEWS_PS)
    last = START + (len(cycles) - 1) * PERIOD
    stop = last + PERIOD + (0 if short else HOLD)
    spice.run(deck(cycles, stop, corner, temp), work, "monitor")

    waves = read_record(work / "monitor.txt")
    time = waves["time"]
    supply, current = waves["v(vdd)"].mean(), measure.supply_current(waves, "vmonitor")
    half = supply / 2
    samples = [waves[f"v({name})"] for name in SAMPLED + ["lead"]]
    taps = [waves[f"v(xmon.tap{index})"] for index in range(TAPS)]

    # tap delays from the long first comparison
    delays, step = tap_steps(time, taps, half, START, START + PERIOD)

    codes, errors = readings(time, waves["v(up)"], waves["v(dn)"], samples, skews, cycles, stop, step, half)
    worst, offset, zero_code = reading_figures(skews, codes, errors)

    print(f"step_max_ps = {delays.max() * 1e12:.3f}")
    print(f"step_min_ps = {delays.min() * 1e12:.3f}")
    print(f"step_mean_ps = {step * 1e12:.3f}")
    if short:
        # a comment after the figure would hide it from spice.values
        print(f"# short sweep of {len(errors)} skews, {skews[1] * 1e12:g} to {skews[-1] * 1e12:g} ps")
        print(f"read_offset_steps = {offset:.3f}")
        return
    print(f"read_err_steps = {worst:.3f}")
    print(f"read_offset_steps = {offset:.3f}")

    # supply power at the reference rate, from the sweep's charge and the hold's leakage
    sweep = (time >= START + PERIOD) & (time <= last + PERIOD)
    idle = time >= stop - HOLD / 2
    leakage = current[idle].mean()
    charge = np.trapezoid(current[sweep], time[sweep]) / (len(cycles) - 1) - leakage * PERIOD
    power = supply * (charge * REFERENCE + leakage)

    if zero_code is None:
        raise spice.SimulationError("the sweep has no comparison at zero skew")
    print(f"zero_skew_code = {zero_code}")
    print(f"power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"monitor bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
