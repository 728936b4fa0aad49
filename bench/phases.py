#!/usr/bin/env python3
"""Phase-spacing bench: the eight lanes' rising edges against an ideal grid over fixed mismatch seeds."""
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT / "bench", ROOT / "model"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import corner_fit  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

TARGET = 4e9
SEEDS = 30
LANES = 8
# The transient has no noise, so three cycles serve as well as five.
CYCLES = 3
STEPS_PER_CYCLE = 200
# Edges are read from 0.5 ns, two periods after the ring starts from its initial condition. On the
# CI af45bcf waveforms, three cycles from there gave every figure within 0.01 ps of five from 1.5 ns.
BEGIN = 0.5e-9
# two periods of room for lane 0's first edge and the last lane's delay
STOP = BEGIN + (CYCLES + 2) / TARGET
# The search starts from the bands that bracket 4 GHz at tt, so at most corners the fit takes two
# short band runs and one full one.
START_BANDS = (7, 8)
KIT = ["INVx4_ASAP7_75t_L"]


# edge arithmetic

def lane_edges(times, lanes, level, begin):
    """Rising edges of every lane from lane 0's first rising edge at or after begin, CYCLES of them a lane."""
    rises = [osc.crossings(times, lane, level)[0] for lane in lanes]
    first = rises[0][rises[0] >= begin]
    if len(first) == 0:
        raise spice.SimulationError("lane 0 never rises after the start-up: the ring did not start")
    found = []
    for index, edges in enumerate(rises):
        edges = edges[edges >= first[0]]
        if len(edges) < CYCLES:
            raise spice.SimulationError(f"lane {index} rises {len(edges)} times, fewer than {CYCLES}: "
                                        "the ring did not start or the lane is stuck")
        found.append(edges[:CYCLES])
    return found


def period_of(edges):
    """Mean period over the lanes, from each lane's first and last edge."""
    spans = [(lane[-1] - lane[0]) / (len(lane) - 1) for lane in map(np.asarray, edges) if len(lane) > 1]
    if len(spans) != len(edges) or not all(np.isfinite(spans)) or min(spans) <= 0:
        raise spice.SimulationError("edges give no period")
    return float(np.mean(spans))


def grid_error(edges, period):
    """Each lane's mean rising edge minus the best-fit grid of lanes period / LANES apart, lane 0 first.

    The grid's time offset is fitted by least squares, which is the mean of the lanes' offsets from
    a grid through lane 0's first edge."""
    count = len(edges)
    if count < 2 or not np.isfinite(period) or period <= 0:
        raise spice.SimulationError("need two or more lanes and a positive period")
    slot = period / count
    reference = float(np.asarray(edges[0], float)[0])
    offsets = []
    for index, lane in enumerate(edges):
        lane = np.asarray(lane, float)
        if lane.ndim != 1 or len(lane) < 2 or not np.all(np.isfinite(lane)):
            raise spice.SimulationError(f"lane {index}: garbled edges")
        if np.any(np.abs(np.diff(lane) / period - 1) > 0.2):
            raise spice.SimulationError(f"lane {index}: missing, extra or unsorted edges")
        shift = lane - reference - index * slot
        shift -= period * np.round(shift / period)
        offsets.append(shift.mean())
    residual = np.array(offsets) - np.mean(offsets)
    wrong = np.flatnonzero(np.abs(residual) > slot / 2)
    if len(wrong):
        raise spice.SimulationError(f"lane {wrong[0]} lies nearer another lane's slot: phases out of order")
    return residual


def worst(errors):
    """Largest absolute error over seeds (rows) and lanes, with its seed row and lane."""
    table = np.abs(np.asarray(errors, float))
    if table.ndim != 2 or table.size == 0 or not np.all(np.isfinite(table)):
        raise spice.SimulationError("error table is garbled")
    row, lane = np.unravel_index(int(np.argmax(table)), table.shape)
    return float(table[row, lane]), int(row), int(lane)


# mismatch draws

def ring_stages():
    names = re.findall(r"^(X\w+)\s.*\bring_stage\s*$", (ROOT / "analog/ring.sp").read_text(), re.M | re.I)
    if not names:
        raise spice.SimulationError("no ring_stage instance in the ring")
    return [f"xring.{name.lower()}" for name in names]


def devices(sigvt):
    """Every ring_stage, div_tap and outbuf device as (instance path, device, sigma), in a fixed order."""
    stage = osc.mismatch_devices(spice.subcircuit("ring_stage"), sigvt)
    tap = osc.mismatch_devices(spice.subcircuit("div_tap"), sigvt)
    buffer = osc.mismatch_devices(spice.subcircuit("outbuf"), sigvt)
    found = [(instance, device, sigma) for instance in ring_stages() for device, sigma in stage]
    found += [(f"xtap{lane}", device, sigma) for lane in range(LANES) for device, sigma in tap]
    found += [(f"xbuf{lane}", device, sigma) for lane in range(LANES) for device, sigma in buffer]
    return found


# runs

def shortened(text):
    """The deck stopped at STOP in place of the oscillator bench's longer run."""
    text, count = re.subn(r"^\.tran (\S+) \S+ 0 (\S+)$", rf".tran \1 {STOP:.4g} 0 \2", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError("deck has no single .tran line to stop at STOP")
    return text


def seed_run(band, vctl, vdd, temp, step, folder, table, seed):
    name = "nominal" if seed is None else f"seed{seed}"
    sub = folder / name
    text = shortened(osc.deck(band, vdd, temp, vctl, osc.mismatch_alters(table, seed), step))
    text = text.replace("{kit}", spice.kit_cells(KIT, sub)).replace("duty.txt", f"{name}.txt")
    spice.run(text, sub, name)
    data = corner_fit.read_columns(sub / f"{name}.txt", 13)
    times, lanes = data[0], data[3:3 + LANES]
    edges = lane_edges(times, lanes, vdd / 2, BEGIN)
    period = period_of(edges)
    return grid_error(edges, period), period


def seed_name(seed):
    return "nominal" if seed is None else f"seed {seed}"


def summary(results):
    """Printed figures and failures from each seed's (residual, period) or failure, nominal under None.

    A seed that failed, for instance a ring that never started, is counted out of seeds and leaves
    no spacing_err_ps, so both rows fail rather than report a worst over fewer draws."""
    failed = {seed: result for seed, result in results.items() if isinstance(result, Exception)}
    good = [seed for seed in results if seed is not None and seed not in failed]
    lines = [f"seeds = {len(good)}"]
    problems = [f"{seed_name(seed)} failed: {failure}" for seed, failure in failed.items()]
    if None not in results:
        problems.append("no nominal run")
    if not good and not failed:
        problems.append("no seeds ran")
    if problems:
        return lines, problems

    errors = np.array([results[seed][0] for seed in good])
    spacing, row, lane = worst(errors)
    per_seed = np.abs(errors).max(axis=1)
    nominal, period = results[None]
    lines += [f"spacing_err_ps = {spacing * 1e12:.3f}",
              f"worst_seed = {good[row]}",
              f"worst_lane = {lane}",
              f"spacing_mean_ps = {per_seed.mean() * 1e12:.3f}"]
    if len(per_seed) > 1:
        lines.append(f"spacing_sigma_ps = {per_seed.std(ddof=1) * 1e12:.3f}")
    lines += [f"nominal_err_ps = {np.abs(nominal).max() * 1e12:.3f}",
              f"nominal_freq_ghz = {1e-9 / period:.4f}"]
    lines += [f"lane{index}_worst_ps = {np.abs(errors[:, index]).max() * 1e12:.3f}" for index in range(LANES)]
    # spread of each lane about its nominal place
    lines += [f"lane{index}_rms_ps = {np.sqrt(np.mean((errors[:, index] - nominal[index]) ** 2)) * 1e12:.3f}"
              for index in range(LANES)]
    return lines, []


def write_table(path, results):
    with open(path, "w") as handle:
        handle.write("seed,period_ps," + ",".join(f"lane{lane}_ps" for lane in range(LANES)) + "\n")
        for seed, result in results.items():
            name = "nominal" if seed is None else seed
            if isinstance(result, Exception):
                handle.write(f"{name},failed\n")
                continue
            residual, period = result
            handle.write(f"{name},{period * 1e12:.4f}," + ",".join(f"{value * 1e12:.4f}" for value in residual) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    entry, temp, _, folder = spice.bench_point("phases", arguments.corner, arguments.temp)
    sigvt = float(os.environ.get("SIGNOFF_SIGVT", entry["params"]["sigvt"]))
    base = int(os.environ.get("SIGNOFF_SEED") or 0)
    began = time.monotonic()

    # band and vctl for 4 GHz at the park voltage
    fit = corner_fit.Fit(folder / "fit", entry["name"], temp)
    try:
        park = corner_fit.park_source(fit.pump_and_park())["vpark"]
        band = fit.search([TARGET], park, start=START_BANDS)[TARGET]
        measured = fit.tune([band])
    finally:
        fit.close()
    vdd = fit.vdd
    vctl, _ = corner_fit.lock_point(measured[band], TARGET)
    step = float(f"{1 / TARGET / STEPS_PER_CYCLE:.4g}")
    fitted = time.monotonic()

    # nominal and seeded runs, two at a time
    table = devices(sigvt)
    seeds = [None] + [base + index for index in range(arguments.seeds)]

    def job(seed):
        try:
            return seed_run(band, vctl, vdd, temp, step, folder, table, seed)
        except spice.SimulationError as failure:
            return failure

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(seeds, pool.map(job, seeds)))
    write_table(folder / "phases.csv", results)
    lines, problems = summary(results)
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.4f}")
    print("\n".join(lines))
    for problem in problems:
        print(f"phases bench: {problem}", file=sys.stderr)
    print(f"fit_seconds = {fitted - began:.1f}")
    print(f"seed_seconds = {time.monotonic() - fitted:.1f}")
    print(f"# run {folder}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as problem:
        print(f"phases bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
