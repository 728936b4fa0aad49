#!/usr/bin/env python3
"""Oscillator tuning bench: ring, divider taps, band DAC, slew filters, bias and output buffers on transistors."""
import argparse
import os
import re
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
# The bench's rows need the window's ends and centre. The fine path's bottom comes first, since the
# first segment also carries the start-up and reads about 1 % high.
WINDOW_POINTS = (-0.4, 0.0, 0.5, 1.0)
TABLE_POINTS = (0.0, 0.5, 1.0)
EDGE_BANDS = (0, 15)
START = 1.5e-9
SEGMENT = 1.1e-9
SETTLE = 0.25e-9
STARTUP = 0.7e-9
# The bench's own tuning decks start at the window's bottom and step sooner. On the CI records of
# every corner the ring settled within 0.3 ns of start-up or of a vctl step, and the windows still
# hold three crossings of band 1 at the window's bottom (2.2 GHz at ff -40 C). Band 0 keeps the
# shared deck, since fmin_pump_ghz reads its first segment.
TUNING_START = 1.15e-9
TUNING_STARTUP = 0.4e-9
TUNING_SEGMENT = 0.95e-9
TUNING_EDGE_POINTS = (0.0, 0.5, 1.0, 1.2)
# the lanes' duty cycle settles within 0.3 ns of start-up
DUTY_START = 0.5e-9
DUTY_WINDOW = 1.0e-9
# Tuning runs take 2 ps, about 60 steps a cycle at 8.2 GHz. At 2.5 ps every band at ff -40 C stopped
# with "Timestep too small" at start-up, and the fastest bands moved by over 0.1 % against 1 ps.
STEP = 2e-12
DUTY_STEP = 1e-12
MISMATCH_STEP = 0.5e-12
DUTY_SPAN = 1.5e-9
DUTY_TARGET = 4.5e9
OWN_CELLS = ("ring_stage", "div_tap", "band_dac", "slew_rc", "bias", "outbuf")
# divider clock input on the p0 tap, as in the previous bench on p0 itself
DIVIDER_LOAD = 1e-15
# Largest gap of nb_band and pb_band from their raw nodes while search is high. The followers'
# offset (8 mV on pb_band at band 15, tt 25 C) stays under it, while a slew capacitor that starts
# off the operating point, or a gap of about a band step (21 mV on pb_band at ss 125 C), fails.
HOLD_LIMIT = 0.015


def cells():
    """Signoff's netlist where signoff runs us, else only this bench's own leaf cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT}/analog/{cell}.sp"\n' for cell in OWN_CELLS)


def tuning_run(band):
    """Points and deck timing of a band in this bench's own tuning runs."""
    if band == EDGE_BANDS[0]:
        return {"points": WINDOW_POINTS}
    points = TUNING_EDGE_POINTS if band in EDGE_BANDS else TABLE_POINTS
    return {"points": points, "start": TUNING_START, "segment": TUNING_SEGMENT, "startup": TUNING_STARTUP}


def windows(count, start=None, segment=SEGMENT, startup=STARTUP):
    """Measuring window of each vctl segment, from settling to the next step. Without a start the
    first segment holds until START, as in the shared deck."""
    found = []
    for index in range(count):
        if start is None:
            begin = START + segment * (index - 1) if index else 0.0
            end = START + segment * index if index else START
            found.append((max(begin + SETTLE, startup), end))
        elif index:
            found.append((start + segment * (index - 1) + SETTLE, start + segment * index))
        else:
            found.append((startup, start))
    return found


def window(vdd):
    low, high = 0.40 * vdd, 0.65 * vdd
    return low, high, high - low


def deck(band, vdd, temp, vctl=None, alters="", step=STEP, points=None, search=True, start=None,
         segment=SEGMENT, span=DUTY_SPAN):
    """The tuning deck, stepping vctl over points (POINTS unless given); with vctl given, a short run
    at that level. With search low the followers are off and the ring runs as after handover. A given
    start holds the first level until then, where the shared deck ramps to the second level from
    SEGMENT to START."""
    low, _, width = window(vdd)
    first = START if start is None else start
    if vctl is None:
        levels = [low + share * width for share in (points or POINTS)]
        pwl, now = [], 0.0
        for level in levels:
            hold = (segment if now else (SEGMENT if start is None else start)) - 20e-12
            pwl += [f"{now:.4g} {level:.5f}", f"{now + hold:.4g} {level:.5f}"]
            now += segment if now else first
        # Stop half a step past the last segment. An even stop left a last step of a rounding
        # residue at 2 ps, and ngspice gave up there with "Timestep too small".
        stop = first + segment * (len(levels) - 1) + step / 2
        source = f"pwl({' '.join(pwl)})"
        saved = (f"band{band}.txt v(p0) v(p4) i(vring) i(vbuf) i(vbias) v(vl) v(vh) i(vtap) "
                 "v(nb_raw) v(nb_band) v(xslew.pb_raw) v(pb_band)")
    else:
        stop = first + span
        source = f"{vctl:.5f}"
        saved = "duty.txt v(p0) v(p4) " + " ".join(f"v(lane{k})" for k in range(8)) + " v(p3) v(p7)"
    bits = "".join(f"vb{k} b{k} 0 {vdd if band >> k & 1 else 0}\n" for k in range(4))
    loads = "".join(f"Xbuf{k} p{k} lane{k} vbuf 0 outbuf\nCroute{k} lane{k} 0 20f\n"
                    f"Xlane{k} lane{k} vlane 0 lane_out{k} INVx4_ASAP7_75t_L\nCw_lane{k} lane_out{k} 0 {{cwire}}\n"
                    for k in range(8))
    taps = "".join(f"Xtap{k} p{k} tap{k} vtap 0 div_tap\nCw_tap{k} tap{k} 0 {{cwire}}\n" for k in range(8))
    return f"""* oscillator tuning, band {band}
{spice.header(temp=temp)}{cells()}{spice.parents("ring")}{{kit}}
vring vring 0 {vdd}
vbuf vbuf 0 {vdd}
vlane vlane 0 {vdd}
vbias vbias 0 {vdd}
vtap vtap 0 {vdd}
vsearch search 0 {vdd if search else 0}
vctl vctl 0 {source}
{bits}
* band current and bias
Xdac b0 b1 b2 b3 nb_raw vbias 0 band_dac
Xslew nb_raw nb_band pb_band search vbias 0 slew_rc
Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vbias 0 bias

* ring and lane loads
Xring p0 p1 p2 p3 p4 p5 p6 p7 nb_band pb_band nf pf vring 0 ring
{loads}
* divider taps
{taps}Cdivider tap0 0 {DIVIDER_LOAD:g}

.ic v(p0)=0 v(p4)={vdd} v(p1)=0 v(p5)={vdd}
.options method=trap
.tran {step} {stop} 0 {step}
.control
{alters}run
set wr_singlescale
wrdata {saved}
.endc
"""


def frequencies(path, vdd, points=None, start=None, segment=SEGMENT, startup=STARTUP):
    """Frequency and supply powers in each vctl segment, from the differential crossings of p0 and p4."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 13 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: garbled, {data.shape[1]} columns of 13 or a value not finite")
    times, p0, p4, ring, buffers, bias, low, high, taps, nb_raw, nb_band, pb_raw, pb_band = data.T
    hold = held(nb_raw, nb_band, pb_raw, pb_band)
    # A sample exactly at zero counts as above, since np.sign gave it a side of its own and the
    # crossing was then counted twice.
    difference = p0 - p4
    above = difference >= 0
    crossing = np.flatnonzero(above[:-1] != above[1:])
    edges = times[crossing] - difference[crossing] * (times[crossing + 1] - times[crossing]) \
        / (difference[crossing + 1] - difference[crossing])
    rows = []
    for index, (begin, end) in enumerate(windows(len(points or POINTS), start, segment, startup)):
        inside = edges[(edges > begin) & (edges < end)]
        if len(inside) < 3:
            raise spice.SimulationError(f"{path}: fewer than three edges in vctl segment {index}")
        frequency = 0.5 * (len(inside) - 1) / (inside[-1] - inside[0])
        span = (times >= inside[0]) & (times <= inside[-1])
        power = [-np.trapezoid(current[span], times[span]) / (times[span][-1] - times[span][0]) * vdd
                 for current in (ring, buffers, bias, taps)]
        rows.append((frequency, *power))
    return np.array(rows), low[-1], high[-1], hold


def band_figures(table, width):
    """Range, least overlap, steps and Kvco at the band nearest 4 GHz from the band table (GHz, a
    row a band from 0 up, columns at TABLE_POINTS of a window width volts wide). The range is band 0
    at VL and band 15 at VH, not the lowest and highest entries, so a reversed table reads as a
    narrow range instead of a wide one."""
    table = np.asarray(table, float)
    if table.shape != (len(BANDS), len(TABLE_POINTS)) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise spice.SimulationError(f"band table of shape {table.shape} is garbled")
    at_low, at_centre, at_high = table.T
    span = at_high - at_low
    if np.any(span <= 0):
        raise spice.SimulationError(f"bands {np.flatnonzero(span <= 0).tolist()} do not rise with vctl")
    overlap = (at_high[:-1] - at_low[1:]) / span[:-1] * 100
    step = (at_centre[1:] / at_centre[:-1] - 1) * 100
    nearest = int(np.argmin(np.abs(at_centre - 4.0)))
    return {"fmin_ghz": at_low[0], "fmax_ghz": at_high[-1], "overlap_min_pct": overlap.min(),
            "step_max_pct": step.max(), "step_min_pct": step.min(),
            "kvco_ghz_per_v": (at_high[nearest] - at_low[nearest]) / width, "kvco_band": nearest}


def held(nb_raw, nb_band, pb_raw, pb_band):
    """Largest distance of nb_band and pb_band from their raw nodes over the run, from the operating
    point on. With search high the followers hold them there; a larger gap means the slew capacitors
    started off their bias."""
    gaps = np.array([np.abs(nb_band - nb_raw), np.abs(pb_band - pb_raw)])
    if gaps.ndim != 2 or gaps.shape[1] == 0 or not np.all(np.isfinite(gaps)):
        raise spice.SimulationError("band bias waveforms are garbled")
    worst = gaps.max(axis=1)
    if worst.max() > HOLD_LIMIT:
        start = f"nb {gaps[0, 0] * 1e3:.1f} mV, pb {gaps[1, 0] * 1e3:.1f} mV at the operating point"
        raise spice.SimulationError(f"band bias off its raw node by {worst.max() * 1e3:.1f} mV ({start})")
    return float(worst[0]), float(worst[1])


def crossings(times, values, level):
    """Rising and falling crossing times of a level, interpolated between samples."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.ndim != 1 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("waveform is garbled")
    above = values >= level
    index = np.where(above[:-1] != above[1:])[0]
    edges = times[index] + (level - values[index]) * (times[index + 1] - times[index]) \
        / (values[index + 1] - values[index])
    return edges[~above[index]], edges[above[index]]


def duty_cycle(times, values, level):
    """Share of each period spent above level, in percent, and the frequency, over whole cycles."""
    rises, falls = crossings(times, values, level)
    if len(rises) < 3:
        raise spice.SimulationError(f"fewer than three rising edges at {level:.3f} V")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise spice.SimulationError("periods differ by more than 20 %: runt or missing edges")
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise spice.SimulationError(f"{len(inside)} falling edges in the cycle at {begin:.4g} s")
        high += inside[0] - begin
    span = rises[-1] - rises[0]
    return 100 * high / span, (len(rises) - 1) / span


def duty_figures(times, lanes, level):
    """Least and greatest duty cycle over the lanes, and the mean frequency."""
    measured = [duty_cycle(times, lane, level) for lane in lanes]
    duties = [duty for duty, _ in measured]
    return min(duties), max(duties), float(np.mean([frequency for _, frequency in measured]))


def duty_point(table, vdd):
    """Band and vctl nearest DUTY_TARGET, inside the window where any band reaches it."""
    low, _, width = window(vdd)
    best = None
    for band, row in enumerate(table):
        shares, values = TABLE_POINTS, row
        if values[0] <= DUTY_TARGET <= values[-1]:
            share = float(np.interp(DUTY_TARGET, values, shares))
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (band, share)
    if best is None:
        values = [(abs(value - DUTY_TARGET), band, TABLE_POINTS[index])
                  for band, row in enumerate(table) for index, value in enumerate(row)]
        _, band, share = min(values)
        best = (band, share)
    return best[0], low + best[1] * width


def duty_run(band, vctl, vdd, temp, folder, search=True, start=START, span=DUTY_SPAN):
    text = deck(band, vdd, temp, vctl, step=DUTY_STEP, search=search, start=start, span=span)
    text = text.replace("{kit}", spice.kit_cells(["INVx4_ASAP7_75t_L"], folder))
    spice.run(text, folder, "duty")
    data = np.loadtxt(folder / "duty.txt")
    inside = data[:, 0] >= start
    return duty_figures(data[inside, 0], data[inside, 3:11].T, vdd / 2)


def delays(times, first, second, level):
    """Mean delay from each rising (falling) crossing of first to the next rising (falling) one of second."""
    found = []
    for edges_first, edges_second in zip(crossings(times, first, level), crossings(times, second, level)):
        pairs = [edges_second[edges_second > edge][0] - edge for edge in edges_first[:-1]
                 if np.any(edges_second > edge)]
        if len(pairs) < 2:
            raise spice.SimulationError(f"fewer than two edge pairs at {level:.3f} V")
        found.append(float(np.mean(pairs)))
    return tuple(found)


def rms_shift(nominal, shifted):
    """Root sum square over devices of the change of each delay, and the worst of them."""
    change = np.asarray(shifted, float) - np.asarray(nominal, float)
    if change.ndim != 2 or not np.all(np.isfinite(change)):
        raise spice.SimulationError("delay table is garbled")
    per_delay = np.sqrt((change ** 2).sum(axis=0))
    return per_delay, float(per_delay.max())


def mismatch_devices(text, sigvt):
    """Device names and 1-sigma threshold shifts of a leaf cell's netlist, from fin count and length."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^(N\w+)\s.*\bl=(\d+)n\s+nfin=(\d+)", line)
        if match:
            found.append((match[1].lower(), sigvt / np.sqrt(int(match[3]) * int(match[2]) / 20)))
    if not found:
        raise spice.SimulationError("no devices found in the cell")
    return found


def mismatch_alters(table, seed):
    """alter lines giving each (instance, device, sigma) of the table a delvtrand drawn from the seed."""
    if seed is None:
        return ""
    shifts = np.random.default_rng(seed).standard_normal(len(table))
    return "".join(f"alter @n.{instance}.{device}[delvtrand]={sigma * shift:.6e}\n"
                   for (instance, device, sigma), shift in zip(table, shifts))

def mismatch_run(band, vctl, vdd, temp, folder, instance=None, device=None, shift=0.0, search=True):
    """Stage 1 delays (p7 to p0, p3 to p4) and buffer 0 delays (p0 to lane0), rising and falling."""
    name = f"mismatch_{instance or 'nominal'}_{device or ''}".replace(".", "_")
    alters = f"alter @n.{instance}.{device}[delvtrand]={shift}\n" if instance else ""
    sub = folder / name
    text = deck(band, vdd, temp, vctl, alters, MISMATCH_STEP, search=search)
    text = text.replace("{kit}", spice.kit_cells(["INVx4_ASAP7_75t_L"], sub)).replace("duty.txt", f"{name}.txt")
    spice.run(text, sub, name)
    data = np.loadtxt(sub / f"{name}.txt")
    data = data[data[:, 0] >= START]
    times, p0, p4, lane0, p3, p7 = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 11], data[:, 12]
    level = vdd / 2
    return (*delays(times, p7, p0, level), *delays(times, p3, p4, level), *delays(times, p0, lane0, level))


def mismatch(band, vctl, vdd, temp, folder, jobs, sigvt, search=True):
    """Delay sigma of one ring stage, the divider tap on its output and one output buffer, each device
    shifted by its own sigma in turn."""
    cases = [(None, None, 0.0)]
    for instance, cell in (("xring.xstage1", "ring_stage"), ("xtap0", "div_tap"), ("xbuf0", "outbuf")):
        text = (spice.ROOT / "analog" / f"{cell}.sp").read_text()
        cases += [(instance, device, sigma) for device, sigma in mismatch_devices(text, sigvt)]
    with ThreadPoolExecutor(jobs) as pool:
        table = list(pool.map(lambda case: mismatch_run(band, vctl, vdd, temp, folder, *case, search=search), cases))
    with open(folder / "mismatch.csv", "w") as handle:
        handle.write("instance,device,sigma_mv,p0_rise_ps,p0_fall_ps,p4_rise_ps,p4_fall_ps,lane_rise_ps,lane_fall_ps\n")
        for (instance, device, sigma), row in zip(cases, table):
            handle.write(f"{instance or 'nominal'},{device or ''},{sigma * 1e3:.2f},"
                         + ",".join(f"{value * 1e12:.4f}" for value in row) + "\n")
    ring = [row for (instance, *_), row in zip(cases, table) if instance == "xring.xstage1"]
    tap = [row for (instance, *_), row in zip(cases, table) if instance == "xtap0"]
    buffer = [row for (instance, *_), row in zip(cases, table) if instance == "xbuf0"]
    _, stage_sigma = rms_shift([value for value in table[0][:4]], [row[:4] for row in ring])
    _, tap_sigma = rms_shift([value for value in table[0][:4]], [row[:4] for row in tap])
    _, buffer_sigma = rms_shift([value for value in table[0][4:]], [row[4:] for row in buffer])
    return stage_sigma, tap_sigma, buffer_sigma, table[0]


def simulate(band, vdd, temp, folder, points=None, search=True, step=STEP, start=None, segment=SEGMENT,
             startup=STARTUP):
    text = deck(band, vdd, temp, points=points, search=search, step=step, start=start, segment=segment)
    text = text.replace("{kit}", spice.kit_cells(["INVx4_ASAP7_75t_L"], folder))
    began = time.time()
    spice.run(text, folder, f"band{band}")
    seconds = time.time() - began
    samples = sum(1 for _ in open(folder / f"band{band}.txt"))
    rows, low, high, hold = frequencies(folder / f"band{band}.txt", vdd, points, start, segment, startup)
    return band, rows, low, high, seconds, samples, hold


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--vdd", type=float, default=None, help="supply for a crossing, else the corner's")
    parser.add_argument("--label", default=None, help="run name for the plot, else corner and temperature")
    parser.add_argument("--search-low", action="store_true",
                        help="run with search low, followers off, as the ring runs after handover")
    parser.add_argument("--mismatch", action="store_true",
                        help="also estimate stage and buffer delay sigma at the duty-cycle point")
    arguments = parser.parse_args()
    if arguments.corner:
        # the band decks read the corner from the environment, as under signoff
        os.environ["SIGNOFF_CORNER"] = arguments.corner

    entry = spice.corner(arguments.corner)
    search = not arguments.search_low
    temp = arguments.temp if arguments.temp is not None else entry["temp"]
    vdd = arguments.vdd or entry["vdd"]
    label = arguments.label or f"{entry['name']}{temp:g}" + ("" if search else "_search_low")
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/runs/osc" / label)
    folder.mkdir(parents=True, exist_ok=True)

    # one transient a band, two at a time
    with ThreadPoolExecutor(arguments.jobs) as pool:
        # a folder a band, since every run writes its folder's .spiceinit
        order = list(EDGE_BANDS) + [band for band in BANDS if band not in EDGE_BANDS]
        found = pool.map(lambda band: simulate(band, vdd, temp, folder / f"band{band}", search=search,
                                               **tuning_run(band)), order)
        results = sorted(found, key=lambda result: result[0])
    table = np.array([[rows[tuning_run(band)["points"].index(share), 0] for share in TABLE_POINTS]
                      for band, rows, *_ in results]) * 1e-9
    low, high, width = window(vdd)

    # ladder check
    ladder_low, ladder_high = results[0][2], results[0][3]
    if abs(ladder_low - low) > 0.01 * vdd or abs(ladder_high - high) > 0.01 * vdd:
        raise spice.SimulationError(f"ladder gives vl {ladder_low:.4f} V, vh {ladder_high:.4f} V")

    # figures
    figures = band_figures(table, width)
    at_centre = table[:, TABLE_POINTS.index(0.5)]
    nearest = figures["kvco_band"]
    centre = tuning_run(nearest)["points"].index(0.5)
    power = results[nearest][1][centre, 1:] * 1e3

    with open(folder / "tuning.csv", "w") as handle:
        handle.write("band," + ",".join(f"f_ghz_at_{low + share * width:.4f}V" for share in TABLE_POINTS) + "\n")
        for band in BANDS:
            handle.write(f"{band}," + ",".join(f"{value:.4f}" for value in table[band]) + "\n")
    plot(table, [low + share * width for share in TABLE_POINTS], low, high, label)

    # duty cycle at the lanes near 4.5 GHz
    duty_band, duty_vctl = duty_point(table * 1e9, vdd)
    began = time.time()
    duty_min, duty_max, duty_frequency = duty_run(duty_band, duty_vctl, vdd, temp, folder, search, DUTY_START,
                                                  DUTY_WINDOW)
    duty_seconds = time.time() - began

    print(f"fmin_ghz = {figures['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {figures['fmax_ghz']:.4f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"step_max_pct = {figures['step_max_pct']:.2f}")
    print(f"step_min_pct = {figures['step_min_pct']:.2f}")
    print(f"kvco_ghz_per_v = {figures['kvco_ghz_per_v']:.3f}")
    print(f"kvco_band = {nearest}")
    print(f"fmax_pump_ghz = {results[15][1][-1, 0] * 1e-9:.4f}")
    print(f"fmin_pump_ghz = {results[0][1][0, 0] * 1e-9:.4f}")
    print(f"ring_power_mw = {power[0]:.3f}")
    print(f"outbuf_power_mw = {power[1]:.3f}")
    print(f"bias_power_mw = {power[2]:.3f}")
    print(f"tap_power_mw = {power[3]:.3f}")
    print(f"power_freq_ghz = {at_centre[nearest]:.4f}")
    print(f"duty_min_pct = {duty_min:.2f}")
    print(f"duty_max_pct = {duty_max:.2f}")
    print(f"duty_freq_ghz = {duty_frequency * 1e-9:.4f}")
    print(f"duty_band = {duty_band}")
    print(f"duty_vctl_v = {duty_vctl:.4f}")
    print(f"nb_hold_mv = {max(result[6][0] for result in results) * 1e3:.2f}")
    print(f"pb_hold_mv = {max(result[6][1] for result in results) * 1e3:.2f}")
    seconds = sum(result[4] for result in results) + duty_seconds
    points = sum(result[5] for result in results)
    if arguments.mismatch:
        sigvt = entry["params"]["sigvt"]
        stage_sigma, tap_sigma, buffer_sigma, nominal = mismatch(duty_band, duty_vctl, vdd, temp, folder,
                                                                 arguments.jobs, sigvt, search)
        print(f"stage_sigma_ps = {stage_sigma * 1e12:.3f}")
        print(f"tap_sigma_ps = {tap_sigma * 1e12:.3f}")
        print(f"outbuf_sigma_ps = {buffer_sigma * 1e12:.3f}")
        print(f"outbuf_delay_ps = {np.mean(nominal[4:]) * 1e12:.2f}")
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
    path = spice.plot_path(f"tuning_{label}.png")
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        print(f"osc bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
