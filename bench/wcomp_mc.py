#!/usr/bin/env python3
"""Window comparator over 30 mismatch seeds: trips, hysteresis, toggles and the window left against the band step."""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "bench/wcomp_mc.sp"
STEP_DECK = ROOT / "bench/wcomp_mc_step.sp"
SEEDS = range(30)
WORKERS = 2
INSTANCE = "xwcomp"
TRIPS = ("hi_assert", "hi_release", "lo_assert", "lo_release")
RAMP_LINE = ".tran 0.1n {tend} 0 30p"
# largest distance of the nominal trips on the ladder alone from those on the whole bias block
LADDER_TOLERANCE = 0.5e-3
# control points of the ring runs, as shares of the window from VL
RING_POINTS = (0.25, 0.5, 0.75, 1.0, 1.2)
# An upper band of a pair is read at the centre only. Its first segment still runs, since the first
# segment carries the start-up and reads about 1 % high.
UPPER_POINTS = RING_POINTS[:2]


# deck text

def section(text, start, end, replacement):
    """Replace the lines from the marker line start to the marker line end, both kept."""
    match = re.search(rf"^{re.escape(start)}\n.*?^{re.escape(end)}$", text, re.S | re.M)
    if not match:
        raise spice.SimulationError(f"deck has no section {start!r} to {end!r}")
    return text[:match.start()] + f"{start}\n{replacement}{end}" + text[match.end():]


def cells(names):
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{ROOT}/analog/{name}.sp"\n' for name in names)


def at_corner(text, temp, names):
    """The deck with the corner's header and cells in place of its own, and without its osdi line,
    which the run's start-up file loads."""
    text = section(text, "* corner", "* end corner", spice.header(temp=temp))
    text = section(text, "* cells", "* end cells", cells(names))
    return re.sub(r"^pre_osdi .*\n", "", text, flags=re.M)


def seed_deck(text, alters):
    if "* seed alters\n" not in text:
        raise spice.SimulationError("deck has no seed alters line")
    return text.replace("* seed alters\n", "* seed alters\n" + alters)


def ladder(bias):
    """The bias block's window ladder (its resistors and tap capacitors) as a subcircuit of its own."""
    lines = [line for line in bias.splitlines() if re.match(r"^(Rladder\w*|Cvl|Cvh)\s", line, re.I)]
    nodes = {node for line in lines for node in line.split()[1:3]}
    if not lines or not {"vl", "vh", "vdd", "vss"} <= nodes:
        raise spice.SimulationError("no window ladder from vdd through vh and vl to vss in the bias block")
    return "\n".join([".subckt bias_ladder vl vh vdd vss", *lines, ".ends bias_ladder"]) + "\n"


def ladder_only(text, bias):
    """The deck with the bias block's ladder alone in place of the whole block."""
    match = re.search(r"^Xbias vctl \S+ \S+ \S+ \S+ vl vh \S+ (\S+) 0 bias$", text, re.M)
    if not match:
        raise spice.SimulationError("deck has no bias instance on vl and vh")
    return text[:match.start()] + f"Xladder vl vh {match[1]} 0 bias_ladder\n" + ladder(bias) + text[match.end() + 1:]


def alters(devices, seed):
    """delvtrand of every device for one seed; no alters for the nominal run (seed None)."""
    if seed is None:
        return ""
    shifts = np.random.default_rng(seed).standard_normal(len(devices))
    return "".join(f"alter @n.{INSTANCE}.{name}[delvtrand]={sigma * shift:.6e}\n"
                   for (name, sigma), shift in zip(devices, shifts))


# reading

def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames, by name; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise spice.SimulationError(f"{path}: no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise spice.SimulationError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as failure:
        raise spice.SimulationError(f"{path}: unreadable row ({failure})") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: garbled rows")
    return {name: data[:, header.index(name)] for name in header}


# arithmetic

def crossings(wave, level):
    above = np.asarray(wave) > level
    return np.flatnonzero(above[1:] != above[:-1]), above


def crossing(vctl, wave, level, rising):
    """vctl where the wave first crosses level in the given direction, linear between the two points."""
    index, above = crossings(wave, level)
    wanted = [i for i in index if above[i + 1] == rising]
    if not wanted:
        raise spice.SimulationError(f"the output never {'rises' if rising else 'falls'} through {level:.3f} V")
    i = wanted[0]
    share = (level - wave[i]) / (wave[i + 1] - wave[i])
    return float(vctl[i] + share * (vctl[i + 1] - vctl[i]))


def ramp_trips(table, level):
    """The four trips (V) and the most crossings of one output on one pass of its trip.

    The ramp rises from the window's centre to its top, falls to its bottom and rises back, so hi
    asserts before the top and is released after it, and lo asserts before the bottom and is
    released after it. Every output must cross on both of its passes."""
    vctl, hi, lo = table["v(vctl)"], table["v(hi)"], table["v(lo)"]
    top, bottom = int(np.argmax(vctl)), int(np.argmin(vctl))
    if not 0 < top < bottom < len(vctl) - 1:
        raise spice.SimulationError("the ramp does not rise, fall and rise again")
    before_top, after_top = slice(0, top + 1), slice(top, None)
    before_bottom, after_bottom = slice(0, bottom + 1), slice(bottom, None)
    found = {"hi_assert": crossing(vctl[before_top], hi[before_top], level, True),
             "hi_release": crossing(vctl[after_top], hi[after_top], level, False),
             "lo_assert": crossing(vctl[before_bottom], lo[before_bottom], level, True),
             "lo_release": crossing(vctl[after_bottom], lo[after_bottom], level, False)}
    found["toggles"] = max(len(crossings(wave[part], level)[0])
                           for wave, parts in ((hi, (before_top, after_top)), (lo, (before_bottom, after_bottom)))
                           for part in parts)
    return found


def summarize(results):
    """Figures over seeds from each seed's trips (V), hysteresis and toggles."""
    if len(results) < 2:
        raise ValueError("at least two seeds are needed for a sigma")
    seeds = sorted(results)
    window = {seed: results[seed]["hi_assert"] - results[seed]["lo_assert"] for seed in seeds}
    hysteresis = {seed: min(results[seed]["hi_assert"] - results[seed]["hi_release"],
                            results[seed]["lo_release"] - results[seed]["lo_assert"]) for seed in seeds}
    least_window = min(seeds, key=lambda seed: window[seed])
    least_hysteresis = min(seeds, key=lambda seed: hysteresis[seed])
    figures = {"window_min_mv": window[least_window] * 1e3, "window_min_seed": least_window,
               "hysteresis_min_mv": hysteresis[least_hysteresis] * 1e3, "hysteresis_min_seed": least_hysteresis}
    sigmas = {}
    for trip in ("hi_assert", "hi_release", "lo_assert", "lo_release"):
        sigmas[trip] = float(np.std([results[seed][trip] for seed in seeds], ddof=1))
        figures[f"{trip}_sigma_mv"] = sigmas[trip] * 1e3
    figures["offset_sigma_mv"] = max(sigmas.values()) * 1e3
    figures["toggles_max"] = max(results[seed]["toggles"] for seed in seeds)
    return figures


def stage_measure(head, tail):
    """A stage's period up to a constant, C V (1/Ihead + 1/Itail), from the two currents' magnitudes."""
    head, tail = np.abs(head), np.abs(tail)
    if np.any(head <= 0) or np.any(tail <= 0):
        raise ValueError("a stage current is zero")
    return 1 / head + 1 / tail


def band_steps(vctl, measures, centre):
    """Rise of vctl that band b needs to match band b + 1 at the window's centre, for every b.

    measures[b] is band b's period measure against vctl, which must fall as vctl rises."""
    vctl = np.asarray(vctl, float)
    steps = []
    for band in range(len(measures) - 1):
        lower, upper = np.asarray(measures[band]), np.asarray(measures[band + 1])
        if np.any(np.diff(lower) >= 0):
            raise ValueError(f"band {band}: the period does not fall as vctl rises")
        target = np.interp(centre, vctl, upper)
        if not lower[-1] <= target <= lower[0]:
            raise ValueError(f"band {band} does not reach band {band + 1} within the sweep")
        steps.append(float(np.interp(target, lower[::-1], vctl[::-1])) - centre)
    return steps


def band_step(vctl, measures, centre):
    """The largest of band_steps (V) and the lower band of its pair."""
    steps = band_steps(vctl, measures, centre)
    largest = int(np.argmax(steps))
    return steps[largest], largest


def oscillator_step(vctl, lower, upper, centre, upper_vctl=None):
    """Rise of vctl that the lower band needs to reach the upper band's frequency at the centre,
    from frequencies measured at the control points vctl (the upper band's at upper_vctl where
    given). Past the last point the end segment is carried on, since at ff -40 C band 14 stays below
    band 15's centre even at VH + 0.2 W."""
    vctl, lower, upper = (np.asarray(values, float) for values in (vctl, lower, upper))
    upper_vctl = vctl if upper_vctl is None else np.asarray(upper_vctl, float)
    if len(upper_vctl) != len(upper) or not upper_vctl[0] <= centre <= upper_vctl[-1]:
        raise ValueError("the upper band's points do not span the centre")
    if len(vctl) < 2 or np.any(np.diff(lower) <= 0) or np.any(np.diff(vctl) <= 0):
        raise ValueError("the lower band's frequency does not rise with vctl")
    target = np.interp(centre, upper_vctl, upper)
    segment = min(max(int(np.searchsorted(lower, target)) - 1, 0), len(vctl) - 2)
    slope = (lower[segment + 1] - lower[segment]) / (vctl[segment + 1] - vctl[segment])
    return float(vctl[segment] + (target - lower[segment]) / slope) - centre


# runs

def seed_run(text, folder, devices, seed, vdd):
    """Trips, toggles and standing power of one run; a stop at the 30 ps step runs again at 20 ps."""
    name = "nominal" if seed is None else f"seed{seed}"
    sub = folder / name
    deck = seed_deck(text, alters(devices, seed))
    try:
        spice.run(deck, sub, name)
    except spice.SimulationError as failure:
        if "Timestep too small" not in str(failure):
            raise
        if RAMP_LINE not in deck:
            raise
        sub = sub / "retry"
        spice.run(deck.replace(RAMP_LINE, RAMP_LINE.replace(" 30p", " 20p")), sub, name)
    table = read_table(sub / "ramp.txt", ["time", "v(vctl)", "v(hi)", "v(lo)", "i(Vdd)"])
    found = ramp_trips(table, vdd / 2)
    # standing current with both outputs released, within 10 mV of the window's centre
    middle = np.abs(table["v(vctl)"] - 0.525 * vdd) < 0.01
    if not middle.any():
        raise spice.SimulationError(f"{name}: the ramp never passes the window's centre")
    found["power"] = -float(np.mean(table["i(Vdd)"][middle])) * vdd
    return found


def step_run(temp, folder, vdd):
    """Band steps in vctl from the DC deck, largest first, as (step in V, lower band)."""
    text = at_corner(STEP_DECK.read_text(), temp, ("band_dac", "slew_rc", "bias", "ring_stage"))
    spice.run(text, folder / "step", "step")
    measures, vctl = [], None
    for code in range(16):
        table = read_table(folder / "step" / f"band_{code:04b}", ["v-sweep", "i(Vtail_outp)", "i(Vhead_outn)"])
        if vctl is not None and not np.array_equal(vctl, table["v-sweep"]):
            raise spice.SimulationError(f"band {code}: the sweep's points differ from band 0's")
        vctl = table["v-sweep"]
        measures.append(stage_measure(table["i(Vhead_outn)"], table["i(Vtail_outp)"]))
    steps = band_steps(vctl, measures, 0.525 * vdd)
    return sorted(((step, band) for band, step in enumerate(steps)), reverse=True)


def ring_run(band, temp, folder, vdd, shares=RING_POINTS):
    """Frequencies of one band on the oscillator bench's tuning deck with search low, at shares of the window."""
    try:
        return osc.simulate(band, vdd, temp, folder / f"band{band}", shares, search=False)[1][:, 0]
    except spice.SimulationError as failure:
        if "Timestep too small" not in str(failure):
            raise
    return osc.simulate(band, vdd, temp, folder / f"band{band}" / "retry", shares, search=False,
                        step=0.5 * osc.STEP)[1][:, 0]


def main():
    started = time.monotonic()
    entry, temp, label, folder = spice.bench_point("wcomp_mc")
    vdd = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
    sigvt = float(os.environ.get("SIGNOFF_SIGVT", entry["params"]["sigvt"]))
    devices = osc.mismatch_devices(spice.subcircuit("wcomp"), sigvt)
    text = at_corner(DECK.read_text(), temp, ("wcomp", "bias"))

    # The seeds run with the bias block's ladder alone: with the whole block each run took about
    # three times as long. The nominal devices run both ways, and the two must agree
    # (ladder_only_error_mv).
    alone = ladder_only(text, spice.subcircuit("bias"))

    # The DC deck ranks the band steps, and the oscillator bench's deck measures the two largest
    # pairs with the ring running; the DC figure came out 2 to 18 % above the ring's at tt 25 C.
    low, width = 0.40 * vdd, 0.25 * vdd
    centre = low + 0.5 * width
    points = [low + share * width for share in RING_POINTS]
    upper_points = [low + share * width for share in UPPER_POINTS]

    with ThreadPoolExecutor(WORKERS) as pool:
        step = pool.submit(step_run, temp, folder, vdd)
        nominal = pool.submit(seed_run, text, folder, devices, None, vdd)
        nominal_alone = pool.submit(seed_run, alone, folder / "ladder", devices, None, vdd)
        seeds = {seed: pool.submit(seed_run, alone, folder, devices, seed, vdd) for seed in SEEDS}
        ranked = step.result()
        pairs = [band for _, band in ranked[:2]]
        rings = {band: pool.submit(ring_run, band, temp, folder / "ring", vdd,
                                   RING_POINTS if band in pairs else UPPER_POINTS)
                 for band in sorted({band + offset for band in pairs for offset in (0, 1)})}
        results = {seed: future.result() for seed, future in seeds.items()}
        nominal, nominal_alone = nominal.result(), nominal_alone.result()
        frequencies = {band: future.result() for band, future in rings.items()}
    measured = {band: oscillator_step(points, frequencies[band], frequencies[band + 1], centre,
                                      points if band + 1 in pairs else upper_points) for band in pairs}
    step_band = max(measured, key=measured.get)
    step_v = measured[step_band]
    figures = summarize(results)
    figures["toggles_max"] = max(figures["toggles_max"], nominal["toggles"], nominal_alone["toggles"])
    ladder_error = max(abs(nominal[trip] - nominal_alone[trip]) for trip in TRIPS)

    vl, vh = 0.40 * vdd, 0.65 * vdd
    print(f"# run {label}: {len(results)} seeds, delvtrand on the {len(devices)} wcomp devices (schematic), "
          f"the seeds on the bias block's ladder alone, the nominal also on the whole block; "
          f"band steps of pairs {pairs} from ring runs with search low")
    report = {
        "window_min_mv": figures["window_min_mv"],
        "window_min_seed": figures["window_min_seed"],
        "window_nominal_mv": (nominal["hi_assert"] - nominal["lo_assert"]) * 1e3,
        "offset_sigma_mv": figures["offset_sigma_mv"],
        "hi_assert_sigma_mv": figures["hi_assert_sigma_mv"],
        "hi_release_sigma_mv": figures["hi_release_sigma_mv"],
        "lo_assert_sigma_mv": figures["lo_assert_sigma_mv"],
        "lo_release_sigma_mv": figures["lo_release_sigma_mv"],
        "hi_assert_mv": (nominal["hi_assert"] - vh) * 1e3,
        "hi_release_mv": (nominal["hi_release"] - vh) * 1e3,
        "lo_assert_mv": (nominal["lo_assert"] - vl) * 1e3,
        "lo_release_mv": (nominal["lo_release"] - vl) * 1e3,
        "hysteresis_min_mv": figures["hysteresis_min_mv"],
        "hysteresis_min_seed": figures["hysteresis_min_seed"],
        "toggles_max": figures["toggles_max"],
        "band_step_mv": step_v * 1e3,
        "band_step_band": step_band,
        "band_step_dc_mv": ranked[0][0] * 1e3,
        "band_step_dc_band": ranked[0][1],
        "window_step_ratio": figures["window_min_mv"] / (step_v * 1e3),
        "ladder_only_error_mv": ladder_error * 1e3,
        "power_uw": nominal["power"] * 1e6,
        "seeds": len(results),
        "bench_seconds": time.monotonic() - started,
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    if ladder_error > LADDER_TOLERANCE:
        print(f"# the seeds' ladder alone moved a nominal trip by {ladder_error * 1e3:.3f} mV against the whole "
              f"bias block, over {LADDER_TOLERANCE * 1e3:g} mV")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
