#!/usr/bin/env python3
"""Noise budget behind the jitter row, at one corner."""
import argparse
import importlib.util
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

# model/budget.py by path, since this script has the same name
_spec = importlib.util.spec_from_file_location("budget_model", ROOT / "model/budget.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

FREF = 250e6
TARGET = corner_fit.DIVIDE * FREF
WORKERS = 2

# kicks
KICKS = 32
# Kicks 1.5 periods apart, each read from the edges a period or more after it, so that neighbouring
# kicks land half a cycle apart. Kicks 3 periods apart walked straight along the cycle and their ISF
# at ff moved by 5 % when the whole train moved by a period (doc/notes/ci-time-budget.md).
SPACING = 1.5
SETTLE = 1.0
LEAD = 1.0e-9
CHARGE = 10e-18      # 20 aC left the linear range on the outp ISF flank at tt, band 6 (doc/notes/noise-budget.md)
LINEARITY = 0.1

SAMPLES = 32
SUPPLIES = ("vdd", "vss")
SHARED = ("nbb", "pbb", "nf", "pf")

OFFSET = 5e-3
VCTL_GAIN_TOLERANCE = 0.2
REFERENCE_DBC = -150.0
NOISE_POINTS = 10


# devices of a leaf cell

class Stage:
    """The first ring_stage instance of the ring: its devices, the deck's name for each of its nodes,
    and the nodes a noise current can enter (every drain and source but the supplies)."""

    def __init__(self, cell_text, ring_text):
        self.devices = devices(cell_text)
        ports = cell_text.split("\n", 1)[0].split()[2:]
        ring_ports = re.search(r"^\.subckt\s+ring\s+(.*)$", ring_text, re.M | re.I)
        instance = re.search(r"^(X\S+)\s+(.*?)\s+ring_stage\s*$", ring_text, re.M | re.I)
        if not instance or len(instance[2].split()) != len(ports) or not ring_ports:
            raise spice.SimulationError("no ring_stage instance in the ring")
        self.instance = instance[1].lower()
        nets = dict(zip(ports, instance[2].split()))
        every = re.findall(r"^X\S+\s+(.*?)\s+ring_stage\s*$", ring_text, re.M | re.I)
        shared = set.intersection(*(set(line.split()) for line in every)) - {nets[supply] for supply in SUPPLIES}
        if shared != {nets.get(node) for node in SHARED}:
            raise spice.SimulationError(f"the stages share {sorted(shared)}, and the budget has frequency "
                                        f"modulation paths for {', '.join(SHARED)} alone")
        self.nets = nets
        self.count = len(every)
        pins = [pin for device in self.devices for pin in device[1:5]]
        self.nodes = [pin for pin in dict.fromkeys(pins) if pin not in SUPPLIES]
        kicked = dict.fromkeys(pin for device in self.devices for pin in (device[1], device[3]) if pin not in SUPPLIES)
        self.kicked = sorted(kicked, key=lambda pin: pin not in nets)

    def deck_node(self, name):
        if name in self.nets:
            net = self.nets[name]
            return net if re.fullmatch(rf"p\d|{'|'.join(SHARED)}", net) else f"xring.{net}"
        return f"xring.{self.instance}.{name}"


def devices(text):
    """(name, drain, gate, source, bulk, model and sizes) of every transistor of a cell."""
    found = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if re.match(r"^N\w+\s", line):
            name, drain, gate, source, bulk, *rest = line.split()
            found.append((name, drain, gate, source, bulk, " ".join(rest)))
    if not found:
        raise spice.SimulationError("no transistors in the cell")
    return found


# decks

def shared_names(text):
    """The oscillator bench's deck with its band gate nodes under the ring's own port names."""
    for deck_name, ring_name in (("nb_band", "nbb"), ("pb_band", "pbb")):
        text = re.sub(rf"\b{deck_name}\b", ring_name, text)
    return text


def ring_deck(band, vdd, temp, vctl, step, stop, saved, extra=""):
    """The oscillator bench's tuning deck at a fixed vctl, with our own run length and saved nodes."""
    text = shared_names(osc.deck(band, vdd, temp, vctl))
    text = re.sub(r"^\.tran .*$", f".tran {step:.6g} {stop:.6g} 0 {step:.6g}", text, flags=re.M)
    text = re.sub(r"^wrdata .*$", f"wrdata {saved}", text, flags=re.M)
    return text.replace("* ring and lane loads", extra + "* ring and lane loads")


def frequency_run(band, vdd, temp, vlock, folder):
    """Frequency at vlock, and the gain (Hz/V) of each shared node from a series source in the ring's
    input for that node, raised and then lowered by OFFSET while the others stay at zero."""
    low, _, width = osc.window(vdd)
    share = (vlock - low) / width
    segments = [None, None] + [(node, sign * OFFSET) for node in SHARED for sign in (1, -1)]
    points = (share,) * len(segments)
    ports = " ".join(f"{node}ring" for node in SHARED)
    sources = []
    for node in SHARED:
        pwl, now = [], 0.0
        for segment in segments:
            offset = segment[1] if segment and segment[0] == node else 0.0
            pwl += [f"{now:.4g} {offset:.5f}", f"{now + osc.SEGMENT - 20e-12:.4g} {offset:.5f}"]
            now += osc.SEGMENT if now else osc.START
        sources.append(f"V{node}_offset {node}ring {node} pwl({' '.join(pwl)})")
    # the fit's retry at a shorter step, for the same stops on a source's corner
    for step in (osc.STEP, corner_fit.RETRY_STEP):
        text = shared_names(osc.deck(band, vdd, temp, points=points, step=step))
        ring = f" {' '.join(SHARED)} vring 0 ring\n"
        if text.count(ring) != 1:
            raise spice.SimulationError("the tuning deck's ring instance has other ports than the shared nodes")
        text = text.replace(ring, f" {ports} vring 0 ring\n" + "\n".join(sources) + "\n")
        text = text.replace("{kit}", spice.kit_cells(["INVx4_ASAP7_75t_L"], folder))
        name = "frequency" if step == osc.STEP else "frequency_retry"
        try:
            spice.run(text, folder, name)
            break
        except spice.SimulationError as failure:
            if "Timestep too small" not in str(failure) or step != osc.STEP:
                raise
    rows, *_ = osc.frequencies(folder / f"band{band}.txt", vdd, points)
    return rows[1, 0], node_gains(rows[:, 0]), step


def node_gains(frequencies):
    """Gain of each shared node from the segments' frequencies: start-up, nominal, then each node
    raised and lowered by OFFSET in SHARED's order."""
    if len(frequencies) != 2 + 2 * len(SHARED):
        raise spice.SimulationError(f"{len(frequencies)} frequency segments for {len(SHARED)} shared nodes")
    return {node: (frequencies[2 + 2 * index] - frequencies[3 + 2 * index]) / (2 * OFFSET)
            for index, node in enumerate(SHARED)}


def kick_times(period, count, pitch):
    return LEAD + np.arange(count) * pitch * period


def isf_run(stage, band, vdd, temp, vlock, period, folder, target=None, double=False):
    """One transient: unkicked (target None) or kicked at one node of stage 1, at twice the charge if
    double. Returns the saved data."""
    step = period / 200
    kicks = kick_times(period, KICKS, SPACING + 1 / KICKS)
    sizes = [2 * CHARGE if double else CHARGE] * KICKS
    stop = kicks[-1] + (SPACING + 1) * period
    # The unkicked run kicks a dummy resistor instead, so that both runs take the same breakpoints.
    # With no kick source at all the changed time steps moved the edges by a few fs at every node.
    pwl = " ".join(f"{time:.6g} 0 {time + step:.6g} {size / step:.6g} {time + 2 * step:.6g} 0"
                   for time, size in zip(kicks, sizes))
    if target is None:
        saved = "wave.txt v(p0) v(p4) " + " ".join(f"v({stage.deck_node(name)})" for name in stage.nodes)
        extra = f"Ikick 0 dummy pwl(0 0 {pwl})\nRdummy dummy 0 1k\n"
    else:
        saved = "wave.txt v(p0) v(p4)"
        extra = f"Ikick 0 {stage.deck_node(target)} pwl(0 0 {pwl})\n"
    text = ring_deck(band, vdd, temp, vlock, step, stop, saved, extra)
    text = text.replace("{kit}", spice.kit_cells(["INVx4_ASAP7_75t_L"], folder))
    spice.run(text, folder, "isf")
    data = np.loadtxt(folder / "wave.txt", ndmin=2)
    if data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{folder}: wave is garbled")
    return data, kicks + step, np.array(sizes), stop


def edges(data):
    rises, falls = osc.crossings(data[:, 0], data[:, 1] - data[:, 2], 0.0)
    return rises, np.sort(np.concatenate([rises, falls]))


def isf(reference, kicked, kicks, sizes, period, stop):
    """ISF samples (s/C) at the kicks' phases, and the kicks' phases."""
    rises, reference_edges = edges(reference)
    _, kicked_edges = edges(kicked)
    reference_edges = reference_edges[reference_edges < stop - period / 2]
    kicked_edges = kicked_edges[:len(reference_edges)]
    shifts = model.kick_shifts(kicked_edges, reference_edges, kicks, period, SETTLE)
    return shifts / sizes, model.kick_phases(kicks, rises, period)


def bias_points(stage, reference, kicks, period):
    """Voltages of the stage's nodes at SAMPLES equal steps of the cycle before the first kick, and
    their means over that cycle."""
    if reference.shape[1] != 3 + len(stage.nodes):
        raise spice.SimulationError("the unkicked run saved the wrong nodes")
    rises, _ = edges(reference)
    start = rises[rises < kicks[0] - period][-1]
    times = start + np.arange(SAMPLES) / SAMPLES * period
    span = (reference[:, 0] >= start) & (reference[:, 0] < start + period)
    found, means = {}, {}
    for index, name in enumerate(stage.nodes):
        found[name] = np.interp(times, reference[:, 0], reference[:, 3 + index])
        means[name] = float(reference[span, 3 + index].mean())
    return found, means


def noise_control(output, source, raw):
    return f""".options sparse
.control
set filetype=ascii
noise v({output}) {source} dec {NOISE_POINTS} {model.BAND[0]:g} {model.BAND[1]:g} 1
setplot noise1
write {raw}
.endc
"""


def ring_noise(cell, points, vdd, temp, folder):
    """Drain current noise of every device of one stage at each bias point. Every device copy sits
    between ideal sources at that point's voltages, and a current-controlled source copies its drain
    current into a 1 Ohm sum, so each device's own contribution is its drain current noise."""
    lines = [f"* ring stage devices at {SAMPLES} bias points over one cycle", spice.header(temp=temp)]
    lines += ["Vin in 0 dc 0 ac 1", "Rin in 0 1k", "Rsum sum 0 1"]
    for index in range(SAMPLES):
        level = {name: values[index] for name, values in points.items()}
        level["vdd"], level["vss"] = vdd, 0.0
        for name, value in level.items():
            if name != "vss":
                lines.append(f"V{name}_{index} {name}_{index} 0 {value:.6f}")
        where = {name: ("0" if name == "vss" else f"{name}_{index}") for name in level}
        for name, drain, gate, source, bulk, sizes in cell:
            lines.append(f"{name}_{index} sense{name}_{index} {where[gate]} {where[source]} {where[bulk]} {sizes}")
            lines.append(f"Vsense{name}_{index} sense{name}_{index} {where[drain]} 0")
            lines.append(f"F{name}_{index} 0 sum Vsense{name}_{index} 1")
    lines.append(noise_control("sum", "Vin", "ring.raw"))
    spice.run("\n".join(lines), folder, "ring")
    found = model.device_noise(model.read_raw(folder / "ring.raw"))
    freqs = model.read_raw(folder / "ring.raw")["frequency"]
    table = {}
    for name, *_ in cell:
        keys = [f"{name.lower()}_{index}" for index in range(SAMPLES)]
        missing = [key for key in keys if key not in found]
        if missing:
            raise model.NoiseError(f"no noise for {missing[0]} in {folder}/ring.raw")
        white = np.array([np.median(found[key][0]) for key in keys])
        flicker = np.array([found[key][1] for key in keys])
        table[name] = (white, flicker)
    return freqs, table


def shared_noise(band, vdd, temp, vlock, means, stage, gains, folder, output="fm"):
    """Noise at output from the band DAC, slew filters (search low) and bias with vctl held, and the
    ring's gates on the shared nodes as load, their other terminals at their cycle means. Output fm
    is the sum of the shared nodes weighted by their gains, in GHz, so that the correlated noise of
    nbb and pbb (one DAC) and of nf and pf (one V-to-I) adds as it does in the ring."""
    bits = "".join(f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}\n" for bit in range(4))
    levels = dict(means, vdd=vdd)
    load = []
    for copy in range(1, stage.count + 1):
        for name, drain, gate, source, bulk, sizes in stage.devices:
            if gate not in SHARED:
                continue
            terminal = {}
            for pin in (drain, source, bulk):
                terminal[pin] = "0" if pin == "vss" else f"{pin}_load"
            load.append(f"{name}_ring{copy} {terminal[drain]} {gate} {terminal[source]} {terminal[bulk]} {sizes}")
    held = {pin for line in load for pin in line.split()[1:5] if pin.endswith("_load")}
    sources = "".join(f"V{pin} {pin} 0 {levels[pin[:-5]]:.6f}\n" for pin in sorted(held))
    summing = summing_sources(gains)
    text = f"""* shared node noise from the band DAC, slew filters and bias, band {band}
{spice.header(temp=temp)}{corner_fit.cells(("band_dac", "slew_rc", "bias"))}
Vdd vdd 0 {vdd}
Vsearch search 0 0
Vctl vctl 0 dc {vlock:.6f} ac 1
{bits}
Xdac b0 b1 b2 b3 nb_raw vdd 0 band_dac
Xslew nb_raw nbb pbb search vdd 0 slew_rc
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd 0 bias

* ring gate load
{sources}{chr(10).join(load)}

* frequency sum, measurement only
{summing}
{noise_control(output, "Vctl", f"{output}.raw")}"""
    spice.run(text, folder, output)
    vectors = model.read_raw(folder / f"{output}.raw")
    return vectors["frequency"], model.device_noise(vectors), vectors


def summing_sources(gains):
    """Noiseless controlled sources in series from ground to fm, one for each shared node, so that
    v(fm) is the sum of the nodes' voltages times their gains in GHz/V."""
    chain = ["0"] + [f"fm_{node}" for node in SHARED[:-1]] + ["fm"]
    return "".join(f"Esum_{node} {chain[index + 1]} {chain[index]} {node} 0 {gains[node] * 1e-9:.6g}\n"
                   for index, node in enumerate(SHARED))


def pump_noise(band, vdd, temp, vlock, folder):
    """Output current noise of the pump with both sources steered into vctl, as during the reset pulse
    in lock, with the bias block's own references."""
    bits = "".join(f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}\n" for bit in range(4))
    text = f"""* pump output noise, both sources on
{spice.header(temp=temp)}{corner_fit.cells(("band_dac", "slew_rc", "bias", "cp"))}
Vdd vdd 0 {vdd}
Vsearch search 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vctl vctl 0 dc {vlock:.6f} ac 1
{bits}
Xdac b0 b1 b2 b3 nb_raw vdd 0 band_dac
Xslew nb_raw nbb pbb search vdd 0 slew_rc
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd 0 bias
Xcp up upb dn dnb out vpark search nbias_cp pbias_cp vdd 0 cp
Vsense out vctl 0
Hsense sense 0 Vsense 1
{noise_control("sense", "Vctl", "pump.raw")}"""
    spice.run(text, folder, "pump")
    vectors = model.read_raw(folder / "pump.raw")
    return vectors["frequency"], model.device_noise(vectors)


# grouping

def shared_group(device):
    """Block of a device in the shared-node noise deck, by its instance path."""
    if ".xdac." in device:
        return "band_dac"
    if re.search(r"\.xslew\.nr(ep|pd)$", device):
        return "head_replica"
    if re.search(r"\.xslew\.rslew[np]$", device):
        return "slew_resistors"
    if ".xslew." in device:
        return "followers"
    if re.search(r"\.xbias\.(nfine|rfine)$", device):
        return "fine_vtoi"
    if re.search(r"\.xbias\.n(pf|nf)$", device):
        return "fine_diodes"
    if device.endswith(".xbias.npcopy"):
        return "fine_copy"
    if ".xbias." in device:
        return "bias_other"
    if "_ring" in device:
        return "ring_gates"
    return "other"


def summed(table, group):
    """Squared densities, white and 1/f together, summed over the devices of each group."""
    found = {}
    for device, (white, flicker) in table.items():
        name = group(device)
        found[name] = found.get(name, 0) + white + flicker
    return found


# main

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    arguments = parser.parse_args()
    entry, temp, label, folder = spice.bench_point("budget", arguments.corner, arguments.temp)
    clock = Clock()

    # band and lock point for 4 GHz, as search and the loop leave them
    fit = corner_fit.Fit(folder / "fit", entry["name"], temp)
    try:
        pump = fit.pump_and_park()
        park = corner_fit.park_source(pump)
        filter_values = fit.filter()
        band = fit.search([TARGET], park["vpark"])[TARGET]
        measured = fit.tune([band])
        reset = fit.reset_delay()
    finally:
        fit.close()
    vdd = fit.vdd
    vlock, kvco = corner_fit.lock_point(measured[band], TARGET)
    currents = corner_fit.pump_at(pump, vlock)
    icp = 0.5 * (currents["icp_up"] + currents["icp_dn"])
    values = {"icp": icp, "kvco": kvco, "n": corner_fit.DIVIDE, "delay": 0.5 / FREF, **filter_values}
    clock.mark("fit")

    # ring frequency and shared-node gains at the lock point
    frequency, gains, frequency_step = frequency_run(band, vdd, temp, vlock, folder / "frequency")
    period = 1 / frequency
    clock.mark("frequency")

    # unkicked and kicked transients, two at a time, and the first kicked node again at twice the charge
    stage = Stage(spice.subcircuit("ring_stage"), (ROOT / "analog/ring.sp").read_text())
    cell = stage.devices
    first = stage.kicked[0]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {None: pool.submit(isf_run, stage, band, vdd, temp, vlock, period, folder / "isf_none", None, True)}
        for target in stage.kicked:
            jobs[target] = pool.submit(isf_run, stage, band, vdd, temp, vlock, period, folder / f"isf_{target}",
                                       target)
        jobs["double"] = pool.submit(isf_run, stage, band, vdd, temp, vlock, period, folder / f"isf_{first}_double",
                                     first, True)
        runs = {target: job.result() for target, job in jobs.items()}
    clock.mark("isf")
    reference, *_ = runs[None]
    grid = {}
    for target in stage.kicked:
        data, kicks, sizes, stop = runs[target]
        samples, phases = isf(reference, data, kicks, sizes, period, stop)
        grid[target] = model.periodic(phases[:KICKS], samples[:KICKS], SAMPLES)
        if target == first:
            double_data, double_kicks, double_sizes, _ = runs["double"]
            doubled, _ = isf(reference, double_data, double_kicks, double_sizes, period, stop)
            linearity = check_linearity(samples[:KICKS], doubled[:KICKS])
    for supply in SUPPLIES:
        grid[supply] = np.zeros(SAMPLES)

    # device noise of one stage over the cycle
    points, means = bias_points(stage, reference, runs[first][1], period)
    freqs, ring_table = ring_noise(cell, points, vdd, temp, folder / "ring_noise")
    clock.mark("ring noise")

    # shared nodes, summed by their gains, then each node alone for the record
    shared_folder = folder / "shared_noise"
    shared_freqs, shared_table, shared_vectors = shared_noise(band, vdd, temp, vlock, means, stage, gains,
                                                              shared_folder)
    node_noise = {}
    for node in SHARED:
        *_, vectors = shared_noise(band, vdd, temp, vlock, means, stage, gains, shared_folder, node)
        node_noise[node] = vectors["onoise_spectrum"]
    pump_freqs, pump_table = pump_noise(band, vdd, temp, vlock, folder / "pump_noise")
    clock.mark("bias and pump noise")
    for other in (shared_freqs, pump_freqs):
        if other.shape != freqs.shape or not np.allclose(other, freqs):
            raise model.NoiseError("noise runs differ in frequency")
    vctl_gain = float(shared_vectors["onoise_spectrum"][0] / shared_vectors["inoise_spectrum"][0]) * 1e9
    check_vctl_gain(vctl_gain, kvco)

    # excess time at the output by source
    low, high = model.transfers(values, freqs)
    sources = {}
    ring_open = 0
    device_rows = []
    # every stage a time-shifted copy of the first
    for name, drain, gate, source, bulk, sizes in cell:
        white, flicker = ring_table[name]
        parts = [stage.count * model.ring_device(grid[drain], grid[source], white, 0 * flicker, freqs),
                 stage.count * model.ring_device(grid[drain], grid[source], 0 * white, flicker, freqs)]
        ring_open = ring_open + parts[0] + parts[1]
        device_rows.append((name, parts[0] * high, parts[1] * high))
    sources["ring"] = ring_open * high
    for name, psd in summed(shared_table, shared_group).items():
        sources[name] = model.frequency_modulation(1e9, psd, frequency, freqs) * high
    duty = reset * FREF
    pump_white = sum(white for white, _ in pump_table.values())
    pump_flicker = sum(flicker for _, flicker in pump_table.values())
    sources["pump"] = model.pump(model.switched(pump_white, pump_flicker, duty), icp, FREF) * low
    sources["filter_resistor"] = model.filter_resistor(values, temp, frequency, freqs) * high
    sources["reference"] = model.reference(REFERENCE_DBC, FREF, freqs) * low
    variances = {name: model.variance(freqs, psd) for name, psd in sources.items()}
    total = model.jitter(variances)
    share = model.shares(variances)
    clock.mark("budget")

    write_table(folder / "budget.csv", freqs, sources, variances, share, device_rows, shared_table, high,
                frequency)
    plot(freqs, sources, frequency, label, folder)

    shared_total = sum(white + flicker for white, flicker in shared_table.values())
    bandwidth = model.equations.bandwidth(values)
    print(f"# estimate from the impulse sensitivity function and .noise (schematic devices, model loop), "
          f"not a noisy transient; run {folder}")
    print(f"jitter_ps = {total * 1e12:.3f}")
    for name in sources:
        print(f"share_{name}_pct = {share[name]:.2f}")
    for name in sources:
        print(f"jitter_{name}_ps = {np.sqrt(variances[name]) * 1e12:.3f}")
    for index, part in enumerate(("white", "flicker")):
        psd = sum(row[1 + index] for row in device_rows)
        print(f"jitter_ring_{part}_ps = {np.sqrt(model.variance(freqs, psd)) * 1e12:.3f}")
    retried = sorted(path.parent.relative_to(folder).as_posix() for path in (folder / "fit").rglob("*_retry.log"))
    print(f"# tuning runs again at {corner_fit.RETRY_STEP * 1e12:g} ps after a stop: "
          + (", ".join(retried) if retried else "none"))
    print(f"frequency_step_ps = {frequency_step * 1e12:g}")
    print(f"band = {band}")
    print(f"vctl_v = {vlock:.4f}")
    print(f"ring_freq_ghz = {frequency * 1e-9:.4f}")
    print(f"kvco_ghz_per_v = {kvco * 1e-9:.3f}")
    for node in SHARED:
        print(f"k_{node}_ghz_per_v = {gains[node] * 1e-9:.3f}")
    print(f"k_vctl_through_shared_ghz_per_v = {vctl_gain * 1e-9:.3f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"pump_duty_pct = {duty * 100:.3f}")
    print(f"bandwidth_mhz = {bandwidth * 1e-6:.3f}")
    for at in (1e5, 1e6, 1e7, 1e8):
        density = np.sqrt(np.interp(at, freqs, shared_total)) * 1e9
        print(f"shared_fm_{at:.0e}_hz = {density:.1f}".replace("+0", ""))
    for node in SHARED:
        for at in (1e5, 1e6, 1e7):
            density = np.interp(at, freqs, node_noise[node]) * 1e9
            print(f"{node}_noise_{at:.0e}_nv = {density:.3f}".replace("+0", ""))
    for target in stage.kicked:
        dc, rms = model.moments(grid[target])
        print(f"isf_{target}_rms_fs_per_ac = {rms * 1e-3:.4f}  # DC {dc * 1e-3:.4f}")
    print(f"linearity_err_pct = {max(abs(ratio - 1) for ratio in linearity) * 100:.2f}")
    print(f"cpu_seconds = {clock.cpu():.0f}")
    print(f"wall_seconds = {clock.wall():.0f}")
    print("# parts: " + ", ".join(f"{name} {wall:.0f} s wall, {cpu:.0f} s CPU" for name, wall, cpu in clock.parts))
    return 0


def check_vctl_gain(through_shared, kvco, tolerance=VCTL_GAIN_TOLERANCE):
    """vctl's gain to frequency through the fine V-to-I and the summed shared nodes, against the
    band's measured Kvco. A wrong sign or scale of a node's gain fails the bench here."""
    ratio = through_shared / kvco
    if not np.isfinite(ratio) or abs(ratio - 1) > tolerance:
        raise spice.SimulationError(f"vctl moves the summed shared nodes by {through_shared * 1e-9:.3f} GHz/V "
                                    f"against a Kvco of {kvco * 1e-9:.3f} GHz/V")
    return ratio


def check_linearity(single, doubled):
    """Ratio of the ISF from double kicks to the ISF from single kicks at the same kick times, where the
    ISF is at least a quarter of its peak. A ratio off by more than LINEARITY fails the bench.

    Both runs kick at the same times, so no interpolation between kicks enters the ratio. Double kicks
    placed between the single ones read 1.16 at ff -40 C, where the outp ISF is a tenth of a cycle wide."""
    single, doubled = np.asarray(single, float), np.asarray(doubled, float)
    if single.shape != doubled.shape or not single.size:
        raise spice.SimulationError("single and double kick runs have different kicks")
    peak = np.max(np.abs(single))
    ratios = [value / expected for expected, value in zip(single, doubled) if abs(expected) >= 0.25 * peak]
    if not ratios:
        raise spice.SimulationError("no linearity check fell where the ISF is large")
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))
    if abs(worst - 1) > LINEARITY:
        raise spice.SimulationError(f"double kicks give {worst:.3f} times the single ISF: kicks not linear")
    return ratios


class Clock:
    """Wall and CPU time (this process and its ngspice children) of each part of the bench."""

    def __init__(self):
        self.start_wall = self.last_wall = time.monotonic()
        self.start_cpu = self.last_cpu = self.now_cpu()
        self.parts = []

    @staticmethod
    def now_cpu():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def mark(self, name):
        wall, cpu = time.monotonic(), self.now_cpu()
        self.parts.append((name, wall - self.last_wall, cpu - self.last_cpu))
        self.last_wall, self.last_cpu = wall, cpu

    def cpu(self):
        return self.now_cpu() - self.start_cpu

    def wall(self):
        return time.monotonic() - self.start_wall


def write_table(path, freqs, sources, variances, share, device_rows, shared_table, high, frequency):
    with open(path, "w") as handle:
        handle.write("source,jitter_ps,share_pct\n")
        for name in sources:
            handle.write(f"{name},{np.sqrt(variances[name]) * 1e12:.4f},{share[name]:.3f}\n")
        handle.write("\nring device (every stage),white_ps,flicker_ps\n")
        for name, white, flicker in device_rows:
            handle.write(f"{name},{np.sqrt(model.variance(freqs, white)) * 1e12:.4f},"
                         f"{np.sqrt(model.variance(freqs, flicker)) * 1e12:.4f}\n")
        handle.write("\nshared-node device,group,jitter_ps\n")
        for device, (white, flicker) in sorted(shared_table.items()):
            psd = model.frequency_modulation(1e9, white + flicker, frequency, freqs) * high
            handle.write(f"{device},{shared_group(device)},{np.sqrt(model.variance(freqs, psd)) * 1e12:.4f}\n")
        handle.write("\nfrequency_hz," + ",".join(f"{name}_s2_per_hz" for name in sources) + "\n")
        for index, at in enumerate(freqs):
            handle.write(f"{at:.6g}," + ",".join(f"{psd[index]:.4e}" for psd in sources.values()) + "\n")


def plot(freqs, sources, frequency, label, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 4.6), dpi=100)
    total = sum(sources.values())
    scale = (2 * np.pi * frequency) ** 2 / 2
    top = 10 * np.log10(total.max() * scale)
    floor = top - 70
    hidden = []
    # tab20's dark shades first, then its light ones
    colours = [plt.cm.tab20(index) for index in [*range(0, 20, 2), *range(1, 20, 2)]]
    for index, (name, psd) in enumerate(sources.items()):
        level = 10 * np.log10(np.maximum(psd * scale, 1e-30))
        if level.max() < floor:
            hidden.append(name)
            continue
        axes.semilogx(freqs, level, linewidth=1, color=colours[index % 20], label=name)
    axes.semilogx(freqs, 10 * np.log10(total * scale), color="k", linewidth=2, label="total")
    axes.set_ylim(floor, top + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    run = Path(folder).resolve()
    run = run.relative_to(spice.ROOT) if run.is_relative_to(spice.ROOT) else run
    axes.set_title(f"Phase noise by source, closed loop, {frequency * 1e-9:.2f} GHz, {label}\n"
                   f"(estimate from ISF and .noise, schematic devices, model loop, run {run})", fontsize=9)
    title = f"under {floor:.0f} dBc/Hz: {', '.join(hidden)}" if hidden else None
    legend = axes.legend(fontsize=7, ncol=2, title=title, title_fontsize=7)
    legend.get_frame().set_alpha(0.9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(spice.plot_path(f"budget_{label}.png"))
    plt.close(figure)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as failure:
        print(f"budget bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
