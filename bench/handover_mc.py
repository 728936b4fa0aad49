#!/usr/bin/env python3
"""Handover bench: the band current's jump when search falls, over fixed mismatch seeds."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc
import spice

DECK = spice.ROOT / "bench/handover_mc.sp"
HAND_BEGIN = "* hand-run header\n"
HAND_END = "* end of hand-run header\n"
SHIFTS = "* seed shifts\n"

SEEDS = 30
CODES = tuple(range(16))
NODES = ("tail", "head")
STATES = ("held", "free")

# every device of the DAC and of the filter block, by instance in the deck
INSTANCES = (("xdac", "band_dac"), ("xslew", "slew_rc"))


# deck

def template():
    text = DECK.read_text()
    if text.count(HAND_BEGIN) != 1 or text.count(HAND_END) != 1 or text.count(SHIFTS) != 1:
        raise spice.SimulationError(f"{DECK} lacks its hand-run marks or its seed mark")
    return text


def deck(text, header, alters):
    """The hand-run deck with the corner's header and cells in place of its own, and seed shifts."""
    head, rest = text.split(HAND_BEGIN)
    _, tail = rest.split(HAND_END)
    return head + header + tail.replace(SHIFTS, alters)


def cells():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT}/analog/{cell}.sp"\n' for _, cell in INSTANCES)


def devices(sigvt):
    """(instance, device, sigma) for every transistor of the DAC and the filter block, in a fixed order."""
    return [(instance, device, sigma) for instance, cell in INSTANCES
            for device, sigma in osc.mismatch_devices(spice.subcircuit(cell), sigvt)]


# measurements

def currents(found):
    """Band currents by state and node, one value a code, from a run's printed figures."""
    names = [f"{state}_{node}_{code}" for state in STATES for node in NODES for code in CODES]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"run lacks {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    table = {(state, node): np.array([found[f"{state}_{node}_{code}"] for code in CODES], float)
             for state in STATES for node in NODES}
    for (state, node), values in table.items():
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"no {node} current {state} at some code")
    return table


def band_steps(held):
    """Band step at each code as a share of its current: the smaller of the steps to its neighbours.
    The current must rise with the code, else a step has no meaning."""
    held = np.asarray(held, float)
    rises = np.diff(held)
    if len(held) < 2 or not np.all(rises > 0):
        raise ValueError("band current does not rise with the code")
    below = np.concatenate(([np.inf], rises))
    above = np.concatenate((rises, [np.inf]))
    return np.minimum(below, above) / held


def shares(table, steps):
    """The jump when search falls at each code, in band steps, by node. Both the jump and the step are
    shares of the band current, so a seed whose DAC runs a few per cent high is not charged for it."""
    return {node: (table["free", node] - table["held", node]) / table["held", node] / steps[node]
            for node in NODES}


def summary(nominal, seeded):
    """Systematic, random, 3-sigma and worst-seed figures. nominal maps node to the jumps at each code
    with nominal devices, seeded maps seed to the same for that seed's devices."""
    if len(seeded) < 2:
        raise ValueError("too few seeds for a sigma")
    figures, where = {}, {}

    worst = (-1.0, None, None, None)
    for seed, jumps in seeded.items():
        for node in NODES:
            values = np.asarray(jumps[node], float)
            if not np.all(np.isfinite(values)):
                raise ValueError(f"missing jump in seed {seed}")
            code = int(np.argmax(np.abs(values)))
            if abs(values[code]) > worst[0]:
                worst = (abs(values[code]), seed, node, CODES[code])
    figures["jump_worst_steps"], figures["jump_worst_seed"] = worst[0], worst[1]
    where["worst"] = worst[1:]

    three, spread, system = (-1.0, None, None), (-1.0, None, None), (-1.0, None, None)
    for node in NODES:
        stack = np.array([seeded[seed][node] for seed in seeded], float)
        sigma = stack.std(axis=0, ddof=1)
        bias = np.abs(np.asarray(nominal[node], float))
        for index, code in enumerate(CODES):
            if bias[index] + 3 * sigma[index] > three[0]:
                three = (bias[index] + 3 * sigma[index], node, code)
            if sigma[index] > spread[0]:
                spread = (sigma[index], node, code)
            if bias[index] > system[0]:
                system = (bias[index], node, code)
    figures["jump_nominal_steps"], figures["jump_sigma_steps"] = system[0], spread[0]
    figures["jump_3sigma_steps"] = three[0]
    where.update(nominal=system[1:], sigma=spread[1:], three=three[1:])
    figures["jump_steps"] = max(figures["jump_3sigma_steps"], figures["jump_worst_steps"])
    figures["seeds"] = len(seeded)
    return figures, where


# runs

def run(text, header, table, seed, folder):
    name = "nominal" if seed is None else f"seed{seed}"
    log = spice.run(deck(text, header, osc.mismatch_alters(table, seed)), folder, name)
    found = spice.values(log)
    offsets = [found.get(f"held_{node}_offset_{code}") for node in NODES for code in CODES]
    if any(value is None for value in offsets):
        raise ValueError(f"{name} lacks its follower offsets")
    return currents(found), np.array(offsets, float)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    entry, temp, _, folder = spice.bench_point("handover", arguments.corner, arguments.temp)
    sigvt = float(os.environ.get("SIGNOFF_SIGVT", entry["params"]["sigvt"]))
    base = int(os.environ.get("SIGNOFF_SEED") or 0)
    began, cpu = time.monotonic(), time.process_time()

    text = template()
    header = spice.header(temp=temp) + cells()
    table = devices(sigvt)

    nominal, offsets = run(text, header, table, None, folder)
    steps = {node: band_steps(nominal["held", node]) for node in NODES}
    seeded = {}
    for seed in range(base, base + arguments.seeds):
        seeded[seed] = shares(run(text, header, table, seed, folder)[0], steps)
    figures, where = summary(shares(nominal, steps), seeded)

    figures["offset_nominal_mv"] = float(np.max(np.abs(offsets))) * 1e3
    for node in NODES:
        figures[f"step_least_{node}_pct"] = float(np.min(steps[node])) * 100
    figures["devices"] = len(table)
    figures["seconds"] = time.monotonic() - began
    children = os.times()
    figures["cpu_seconds"] = time.process_time() - cpu + children.children_user + children.children_system

    for label, (*place,) in where.items():
        print(f"# {label}: " + ", ".join(str(item) for item in place))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError, KeyError) as problem:
        print(f"handover bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
