#!/usr/bin/env python3
"""Duty-cycle monitor on transistors: reading, averager error, settling, power and the tap's load."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spice  # noqa: E402

# Frequency and source duty of the phase on each monitor input. The outbuf adds about 1.2 % of duty
# at tt, so the lanes run at about 45 to 56 %, spread over the middle and both sides of the steps.
CHAINS = ((4.0e9, 44.0), (4.0e9, 49.5), (4.0e9, 54.8), (3.0e9, 44.6), (3.0e9, 55.3), (4.5e9, 44.3), (4.5e9, 50.0),
          (4.5e9, 54.0))
CODES = 16
LOWEST = 42.5
STEP_PCT = 1.0
SLOT = 3e-9
SAMPLE_LEAD = 0.1e-9
SWEEP_START = 60e-9
STEP = 2e-12
# ring nodes rise from 20 to 80 % in 0.14 to 0.17 of a period, so a source ramp of a quarter period
RAMP_SHARE = 0.25
SOURCE_OHMS = 100
SETTLE_BAND = 0.25
DRIFT_SPAN = 10e-9
EDGE_FREQUENCY = 4e9
EDGE_CYCLES = 8
EDGE_STEP = 0.25e-12
CELLS = ("outbuf", "duty_tap", "duty_comp", "duty_ref")


def cells():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT}/analog/{cell}.sp"\n' for cell in CELLS)


def threshold(code):
    """Duty in percent that code c stands for."""
    return LOWEST + STEP_PCT * code


def phase_source(name, node, frequency, duty):
    """A trapezoid of the given duty at its mid-rail crossings, through the source resistance."""
    period = 1 / frequency
    ramp = RAMP_SHARE * period
    width = duty / 100 * period - ramp
    return (f"V{name} {node}_src 0 pulse(0 {{vdd}} 0 {ramp:.4e} {ramp:.4e} {width:.4e} {period:.4e})\n"
            f"R{name} {node}_src {node} {SOURCE_OHMS}\n")


def lane(index, source, node):
    return (f"Xbuf{index} {source} {node} vbuf 0 outbuf\nCroute{index} {node} 0 20f\n"
            f"Xlane{index} {node} vlane 0 lane_out{index} INVx4_ASAP7_75t_L\nCw_lane{index} lane_out{index} 0 {{cwire}}\n")


def select_sources():
    """One-hot select lines as the logic drives them: code c during slot c of the sweep, code 0 before it."""
    text = ""
    edge = 20e-12
    for code in range(CODES):
        begin = SWEEP_START + code * SLOT
        end = begin + SLOT
        if code == 0:
            points = [(0, 1), (end, 1), (end + edge, 0)]
        elif code == CODES - 1:
            points = [(0, 0), (begin, 0), (begin + edge, 1)]
        else:
            points = [(0, 0), (begin, 0), (begin + edge, 1), (end, 1), (end + edge, 0)]
        high = " ".join(f"{at:.4e} {{{level}*vdd}}" for at, level in points)
        low = " ".join(f"{at:.4e} {{{1 - level}*vdd}}" for at, level in points)
        text += f"Vsel{code} sel{code} 0 pwl({high})\nVselb{code} selb{code} 0 pwl({low})\n"
    return text


def stop_time():
    return SWEEP_START + CODES * SLOT


def read_deck(folder):
    stop = stop_time()
    text = "* duty monitor reading\n" + spice.header() + cells() + spice.parents("duty_monitor")
    text += spice.kit_cells(["INVx4_ASAP7_75t_L"], folder)
    text += "Vbuf vbuf 0 {vdd}\nVlane vlane 0 {vdd}\nVmon vmon 0 {vdd}\n\n"
    for index, (frequency, duty) in enumerate(CHAINS):
        text += phase_source(f"ph{index}", f"in{index}", frequency, duty) + lane(index, f"in{index}", f"ph{index}")

    text += select_sources()
    sels = " ".join(f"sel{code}" for code in range(CODES))
    selbs = " ".join(f"selb{code}" for code in range(CODES))
    outputs = " ".join(f"q{index}" for index in range(8))
    text += (f"Xmon ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {outputs}\n+ {sels}\n+ {selbs} vmon 0 duty_monitor\n")
    text += "".join(f"Cq{index} q{index} 0 1f\n" for index in range(8))

    lanes = " ".join(f"v(ph{index})" for index in range(8))
    averages = " ".join(f"v(xmon.avg{index})" for index in range(8))
    bits = " ".join(f"v(q{index})" for index in range(8))
    text += f"""
.options method=trap
.tran {STEP:.4e} {stop + STEP / 2:.4e} 0 {STEP:.4e}
.control
run
set wr_singlescale
wrdata read.txt {lanes} {averages} {bits} v(xmon.vth) v(xmon.pbias) i(vmon)
.endc
"""
    return text


def edge_deck(folder):
    """Two equal lanes from one source, one with a tap and one without."""
    period = 1 / EDGE_FREQUENCY
    text = "* duty tap load on a lane edge\n" + spice.header() + cells()
    text += spice.kit_cells(["INVx4_ASAP7_75t_L"], folder)
    text += "Vbuf vbuf 0 {vdd}\nVlane vlane 0 {vdd}\nVmon vmon 0 {vdd}\n\n"
    text += phase_source("phase", "in", EDGE_FREQUENCY, 50)
    text += lane(0, "in", "tapped") + lane(1, "in", "bare")
    text += "Xtap tapped avg vmon 0 duty_tap\nCavg avg 0 {cwire}\n"
    text += f"""
.options method=trap
.tran {EDGE_STEP:.4e} {EDGE_CYCLES * period:.4e} 0 {EDGE_STEP:.4e}
.control
run
set wr_singlescale
wrdata edge.txt v(tapped) v(bare)
.endc
"""
    return text


def load(path, columns):
    """Time and the named number of value columns of a wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != columns + 1 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns + 1} finite columns")
    return data[:, 0], data[:, 1:].T


def reading(bits):
    """Duty in percent that one comparator's decisions over the sweep give: the number of
    thresholds that it reads the duty above, taken to the middle of the step it falls in."""
    bits = np.asarray(bits, dtype=bool)
    if bits.shape != (CODES,):
        raise ValueError(f"expected {CODES} decisions, got {bits.shape}")
    return LOWEST - STEP_PCT / 2 + STEP_PCT * int(bits.sum())


def decisions(times, bit, vdd):
    """The comparator's output at the end of every slot."""
    at = SWEEP_START + (np.arange(CODES) + 1) * SLOT - SAMPLE_LEAD
    if at[-1] > times[-1]:
        raise ValueError("the wave ends before the sweep does")
    return np.interp(at, times, bit) > vdd / 2


def monotonic(bits):
    """True where every threshold the comparator passes lies below every one it does not."""
    bits = np.asarray(bits, dtype=bool)
    return bool(np.all(bits[:-1] >= bits[1:]))


def average_duty(times, average, vdd):
    """Duty in percent that the averager's output stands for, over the sweep. The tap inverts."""
    window = times >= SWEEP_START
    span = times[window][-1] - times[window][0]
    return 100 * (1 - np.trapezoid(average[window], times[window]) / span / vdd)


def window_mean(times, wave, begin, end):
    inside = (times >= begin) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(np.trapezoid(wave[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def settle_time(times, average, vdd, until=SWEEP_START, band_pct=SETTLE_BAND):
    """Time after which the averager stays within band_pct of VDD of its own level over the last slot
    before until. The read itself pulls the averager by a few millivolts as the threshold nears it, so
    until is the start of the read. An averager whose level still moves by half the band over
    DRIFT_SPAN has not settled, and fails."""
    if until < SWEEP_START or times[-1] < until:
        raise ValueError("the wave ends before the read starts")
    final = window_mean(times, average, until - SLOT, until)
    earlier = window_mean(times, average, until - SLOT - DRIFT_SPAN, until - DRIFT_SPAN)
    band = band_pct / 100 * vdd
    if abs(earlier - final) > band / 2:
        raise ValueError(f"the averager still moves {abs(earlier - final) * 1e3:.2f} mV in "
                         f"{DRIFT_SPAN * 1e9:g} ns before the read")
    before = times <= until
    outside = np.nonzero(np.abs(average[before] - final) > band)[0]
    if not len(outside):
        return 0.0
    if times[outside[-1]] > until - SLOT:
        raise ValueError("the averager has not settled when the read starts")
    return float(times[outside[-1] + 1])


def worst(values):
    """Largest magnitude of a list of errors."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.max(np.abs(values)))


def edge_times(times, wave, level, after):
    rises, falls = osc.crossings(times, wave, level)
    return rises[rises > after], falls[falls > after]


def added_delay(times, tapped, bare, level, after):
    """Mean shift of the tapped lane's rising and falling edges behind the bare lane's, in seconds."""
    shifts = []
    for tapped_edges, bare_edges in zip(edge_times(times, tapped, level, after), edge_times(times, bare, level, after)):
        count = min(len(tapped_edges), len(bare_edges))
        if count < 2:
            raise ValueError("fewer than two edges of a lane")
        shifts.append(float(np.mean(tapped_edges[:count] - bare_edges[:count])))
    return shifts


def main():
    entry = spice.corner()
    temp, vdd = float(entry["temp"]), entry["vdd"]
    label = f"{entry['name']}{temp:g}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/runs/duty" / label)
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    read_folder, edge_folder = folder / "read", folder / "edge"
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, read_deck(read_folder), read_folder, "read"),
                pool.submit(spice.run, edge_deck(edge_folder), edge_folder, "edge")]
        for job in jobs:
            job.result()

    # readings
    times, columns = load(read_folder / "read.txt", 27)
    lanes, averages, bits = columns[0:8], columns[8:16], columns[16:24]
    current = -columns[26]
    reading_errors, average_errors, settles = [], [], []
    for index, (frequency, nominal) in enumerate(CHAINS):
        window = times >= SWEEP_START
        duty, measured_frequency = osc.duty_cycle(times[window], lanes[index][window], vdd / 2)
        decided = decisions(times, bits[index], vdd)
        read = reading(decided)
        from_average = average_duty(times, averages[index], vdd)
        settles.append(settle_time(times, averages[index], vdd))
        reading_errors.append(read - duty)
        average_errors.append(from_average - duty)
        print(f"# {frequency / 1e9:.1f} GHz, source {nominal} %: lane {duty:.3f} % at {measured_frequency / 1e9:.3f} GHz, "
              f"reads {read:.1f} %{'' if monotonic(decided) else ' (not monotonic)'}, average {from_average:.3f} %, "
              f"settles in {settles[-1] * 1e9:.2f} ns", file=sys.stderr)
    sweep = times >= SWEEP_START
    power = vdd * np.trapezoid(current[sweep], times[sweep]) / (times[sweep][-1] - times[sweep][0])

    # tap load on a lane edge
    moments, (tapped, bare) = load(edge_folder / "edge.txt", 2)
    rise, fall = added_delay(moments, tapped, bare, vdd / 2, 2 / EDGE_FREQUENCY)

    print(f"read_error_pct = {worst(reading_errors):.3f}")
    print(f"average_error_pct = {worst(average_errors):.3f}")
    print(f"edge_delay_ps = {worst([rise, fall]) * 1e12:.4f}")
    print(f"edge_delay_rise_ps = {rise * 1e12:.4f}")
    print(f"edge_delay_fall_ps = {fall * 1e12:.4f}")
    print(f"settle_ns = {max(settles) * 1e9:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"bench_seconds = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as problem:
        print(f"duty bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
