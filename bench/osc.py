#!/usr/bin/env python3
"""Oscillator tuning bench: ring, band DAC, slew filter, bias and output buffers on transistors."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

BANDS = range(16)
# vctl points as fractions of the window, from the fine path's bottom to its top
POINTS = (-0.4, 0.0, 0.25, 0.5, 0.75, 1.0, 1.2)
START = 1.5e-9
SEGMENT = 1.1e-9
SETTLE = 0.25e-9
STEP = 1e-12
OWN_CELLS = ("ring_stage", "band_dac", "slew_rc", "bias", "outbuf")


def cells():
    """Signoff's netlist where signoff runs us, else only this bench's own leaf cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT}/analog/{cell}.sp"\n' for cell in OWN_CELLS)


def window(vdd):
    low, high = 0.40 * vdd, 0.65 * vdd
    return low, high, high - low


def deck(band, vdd, temp):
    low, _, width = window(vdd)
    levels = [low + share * width for share in POINTS]
    pwl, now = [], 0.0
    for level in levels:
        pwl += [f"{now:.4g} {level:.5f}", f"{now + SEGMENT - 20e-12:.4g} {level:.5f}"]
        now += SEGMENT if now else START
    stop = START + SEGMENT * (len(levels) - 1)
    bits = "".join(f"vb{k} b{k} 0 {vdd if band >> k & 1 else 0}\n" for k in range(4))
    loads = "".join(f"Xbuf{k} p{k} lane{k} vbuf 0 outbuf\nCroute{k} lane{k} 0 20f\n"
                    f"Xlane{k} lane{k} vlane 0 lane_out{k} INVx4_ASAP7_75t_L\n" for k in range(8))
    return f"""* oscillator tuning, band {band}
{spice.header(temp=temp)}{cells()}{spice.parents("ring")}{{kit}}
vring vring 0 {vdd}
vbuf vbuf 0 {vdd}
vlane vlane 0 {vdd}
vbias vbias 0 {vdd}
vsearch search 0 {vdd}
vctl vctl 0 pwl({" ".join(pwl)})
{bits}
* band current and bias
Xdac b0 b1 b2 b3 nb_raw vbias 0 band_dac
Xslew nb_raw nb_slew search vbias 0 slew_rc
Xbias vctl nb_slew nb pbias_cp nbias_cp vl vh vpark vbias 0 bias

* ring and lane loads
Xring p0 p1 p2 p3 p4 p5 p6 p7 nb vring 0 ring
Cdivider p0 0 1f
{loads}
.ic v(p0)=0 v(p4)={vdd} v(p1)=0 v(p5)={vdd}
.options method=trap
.tran {STEP} {stop} 0 {STEP}
.control
run
set wr_singlescale
wrdata band{band}.txt v(p0) v(p4) i(vring) i(vbuf) i(vbias) v(vl) v(vh)
.endc
"""


def frequencies(path, vdd):
    """Frequency and supply powers in each vctl segment, from the differential crossings of p0 and p4."""
    data = np.loadtxt(path)
    times, p0, p4, ring, buffers, bias, low, high = data.T
    difference = p0 - p4
    crossing = np.where(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    crossing = crossing[difference[crossing] != difference[crossing + 1]]
    edges = times[crossing] - difference[crossing] * (times[crossing + 1] - times[crossing]) \
        / (difference[crossing + 1] - difference[crossing])
    rows = []
    for index in range(len(POINTS)):
        begin = START + SEGMENT * (index - 1) if index else 0.0
        end = START + SEGMENT * index if index else START
        begin = max(begin + SETTLE, 0.7e-9)
        inside = edges[(edges > begin) & (edges < end)]
        if len(inside) < 3:
            raise spice.SimulationError(f"{path}: fewer than three edges in vctl segment {index}")
        frequency = 0.5 * (len(inside) - 1) / (inside[-1] - inside[0])
        span = (times >= inside[0]) & (times <= inside[-1])
        power = [-np.trapezoid(current[span], times[span]) / (times[span][-1] - times[span][0]) * vdd
                 for current in (ring, buffers, bias)]
        rows.append((frequency, *power))
    return np.array(rows), low[-1], high[-1]


def simulate(band, vdd, temp, folder):
    text = deck(band, vdd, temp).replace("{kit}", spice.kit_cells(["INVx4_ASAP7_75t_L"], folder))
    began = time.time()
    spice.run(text, folder, f"band{band}")
    seconds = time.time() - began
    points = sum(1 for _ in open(folder / f"band{band}.txt"))
    rows, low, high = frequencies(folder / f"band{band}.txt", vdd)
    return band, rows, low, high, seconds, points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    entry = spice.corner(arguments.corner)
    temp = arguments.temp if arguments.temp is not None else entry["temp"]
    vdd = entry["vdd"]
    label = f"{entry['name']}{temp:g}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/runs/osc" / label)
    folder.mkdir(parents=True, exist_ok=True)

    # one transient a band, two at a time
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda band: simulate(band, vdd, temp, folder), BANDS))
    table = np.array([rows[:, 0] for _, rows, *_ in results]) * 1e-9
    low, high, width = window(vdd)

    # ladder check
    ladder_low, ladder_high = results[0][2], results[0][3]
    if abs(ladder_low - low) > 0.01 * vdd or abs(ladder_high - high) > 0.01 * vdd:
        raise spice.SimulationError(f"ladder gives vl {ladder_low:.4f} V, vh {ladder_high:.4f} V")

    # figures
    at_low, at_centre, at_high = (table[:, POINTS.index(share)] for share in (0.0, 0.5, 1.0))
    span = at_high - at_low
    overlap = (at_high[:-1] - at_low[1:]) / span[:-1] * 100
    step = (at_centre[1:] / at_centre[:-1] - 1) * 100
    nearest = int(np.argmin(np.abs(at_centre - 4.0)))
    quarter, three_quarters = POINTS.index(0.25), POINTS.index(0.75)
    kvco = (table[nearest, three_quarters] - table[nearest, quarter]) / (0.5 * width)
    power = results[nearest][1][POINTS.index(0.5), 1:] * 1e3

    with open(folder / "tuning.csv", "w") as handle:
        handle.write("band," + ",".join(f"f_ghz_at_{low + share * width:.4f}V" for share in POINTS) + "\n")
        for band in BANDS:
            handle.write(f"{band}," + ",".join(f"{value:.4f}" for value in table[band]) + "\n")
    plot(table, [low + share * width for share in POINTS], low, high, label)

    print(f"fmin_ghz = {at_low[0]:.4f}")
    print(f"fmax_ghz = {at_high[-1]:.4f}")
    print(f"overlap_min_pct = {overlap.min():.2f}")
    print(f"step_max_pct = {step.max():.2f}")
    print(f"step_min_pct = {step.min():.2f}")
    print(f"kvco_ghz_per_v = {kvco:.3f}")
    print(f"kvco_band = {nearest}")
    print(f"fmax_pump_ghz = {table[-1, -1]:.4f}")
    print(f"fmin_pump_ghz = {table[0, 0]:.4f}")
    print(f"ring_power_mw = {power[0]:.3f}")
    print(f"outbuf_power_mw = {power[1]:.3f}")
    print(f"bias_power_mw = {power[2]:.3f}")
    print(f"power_freq_ghz = {at_centre[nearest]:.4f}")
    seconds = sum(result[4] for result in results)
    points = sum(result[5] for result in results)
    print(f"sim_seconds = {seconds:.1f}")
    print(f"seconds_per_point = {seconds / points:.2e}")


def plot(table, levels, low, high, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in BANDS:
        axes.plot(levels, table[band], marker=".", linewidth=1, color=plt.cm.viridis(band / 15))
    axes.axvspan(low, high, color="0.9", zorder=0)
    axes.axhspan(3.0, 4.5, color="0.8", alpha=0.4, zorder=0)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands, schematic, {label}")
    figure.tight_layout()
    path = spice.ROOT / "doc/plots" / f"tuning_{label}.png"
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        print(f"osc bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
