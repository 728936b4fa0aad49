"""Block measurements at one corner for the model, start and drift benches."""
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for path in (HERE, ROOT / "bench", ROOT / "bench/blocks"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import fit  # noqa: E402
import osc  # noqa: E402
import pfd as detector_bench  # noqa: E402
import spice  # noqa: E402
import wcomp_mc  # noqa: E402

REFERENCES = (187.5e6, 250e6, 281.25e6)
DIVIDE = 16
# Search for the three references starts on bands they have locked in at every corner so far, so the
# first guess mostly brackets them. Other start bands cost only more runs, never another answer.
START_BANDS = (3, 8)

# Control points as shares of the window, on the oscillator bench's deck. The fine path's bottom
# comes first because the first segment also carries the start-up and reads about 1 % high; the
# pump's top is not fitted.
POINTS = (-0.4, 0.0, 0.25, 0.5, 0.75, 1.0)
# Bands in use take a point a tenth of the window either side of VL and VH as well, so that the
# gain at the window's ends is a tangent and not the secant of a quarter of the window.
EDGE_POINTS = (-0.4, -0.1, 0.0, 0.1, 0.25, 0.5, 0.75, 0.9, 1.0, 1.1)

LEAVES = ("band_dac", "slew_rc", "bias", "cp")
RETRY_STEP = 1e-12
WORKERS = int(os.environ.get("FIT_WORKERS", "2"))


class Fit:
    """Runs the corner's block decks, at most two ngspice runs at a time, and keeps each result for
    the rest of this bench run."""

    def __init__(self, folder, corner=None, temp=None):
        values = spice.corner_values(corner, temp)
        self.corner, self.temp, self.vdd = values["corner"], values["temp"], values["vdd"]
        self.rfac, self.cfac = values["rfac"], values["cfac"]
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.pool = ThreadPoolExecutor(WORKERS)
        self.bands = {}
        self.shares = {}
        self.lock = threading.Lock()
        self.seconds = {}

    def close(self):
        self.pool.shutdown()

    def timed(self, name, job, *args):
        began = time.monotonic()
        result = job(*args)
        with self.lock:
            self.seconds[name] = self.seconds.get(name, 0.0) + time.monotonic() - began
        return result

    def submit(self, name, job, *args):
        return self.pool.submit(self.timed, name, job, *args)

    # oscillator

    def tune(self, bands, temp=None, points=POINTS):
        """Measured (vctl, f) of each band at temp on points, running only bands not measured on them yet."""
        temp = self.temp if temp is None else float(temp)
        points = tuple(points)
        missing = [band for band in dict.fromkeys(bands) if 0 <= band <= 15 and not self.measured(temp, band, points)]
        # one folder a run, since every run rewrites the .spiceinit in its folder
        name = {POINTS: "band{}", EDGE_POINTS: "band{}_edges"}.get(points, "band{}_search")
        futures = [self.submit("osc", tuning, band, self.vdd, temp,
                               self.folder / f"osc{temp:g}" / name.format(band), points) for band in missing]
        low, _, width = osc.window(self.vdd)
        for band, future in zip(missing, futures):
            self.shares[(temp, band)] = points
            # A band that stops oscillating somewhere in the window is kept as None, which the band
            # search reads as too slow. It fails the bench only if it is a band in use.
            try:
                rows = future.result()
            except spice.SimulationError as failure:
                if "fewer than three edges" not in str(failure):
                    raise
                self.bands[(temp, band)] = None
                continue
            self.bands[(temp, band)] = np.column_stack([[low + share * width for share in points], rows[:, 0]])
        return {band: self.bands[(temp, band)] for band in bands if (temp, band) in self.bands}

    def measured(self, temp, band, points):
        """True where the band has been run on every one of points, or found dead on fewer (a band
        that stops on the first points stops on all of them)."""
        if (temp, band) not in self.bands:
            return False
        return self.bands[(temp, band)] is None or set(points) <= set(self.shares[(temp, band)])

    def search(self, targets, vpark, temp=None, start=(0, 15), points=None):
        """Band that search leaves for each target: the highest whose measured frequency at vpark is
        at or below it. Bands are measured around a ladder guess until the pair b, b + 1 brackets
        every target.

        Without points, the start bands run on the points up to vpark alone, as they serve only the
        guess unless a target falls next to them, and every later band on POINTS. With points, every
        band runs on them: POINTS where the caller uses both bands of each pair, or search_points
        where it runs the bands in use again on points of its own. Any later call for a band on
        more points runs it again."""
        low, _, width = osc.window(self.vdd)
        short = search_points(low, width, vpark)
        # other points would read vpark off another segment, and so could leave another band
        if points is not None and not (len(points) >= len(short) and tuple(points) == POINTS[:len(points)]):
            raise ValueError(f"search points {points} are not the first of POINTS up to vpark")
        measured = self.tune(start, temp, short if points is None else points)
        chosen = {}
        for _ in range(8):
            guesses = {}
            for target in targets:
                band = bracket(measured, target, vpark)
                if band is not None:
                    chosen[target] = band
                    continue
                guesses[target] = ladder_guess(measured, target, vpark)
            if not guesses:
                return chosen
            wanted = [band for guess in guesses.values() for band in (guess, guess + 1)]
            if all(band in measured or not 0 <= band <= 15 for band in wanted):
                wanted = neighbours(measured, guesses.values())
            measured.update(self.tune(wanted, temp, POINTS if points is None else points))
        raise spice.SimulationError(f"no band brackets {sorted(set(targets) - set(chosen))} at {vpark:.4f} V")

    # pump, park path and filter

    def pump_and_park(self, band=15, temp=None):
        """Pump currents and the park path's current against vctl at temp (the fit's own unless
        given), from one DC sweep of three pumps on the bias block's own references and vpark."""
        temp = self.temp if temp is None else float(temp)
        folder = self.folder / ("dc" if temp == self.temp else f"dc{temp:g}")
        bits = "".join(f"Vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}\n" for bit in range(4))
        deck = f"""* park path and pump currents
{spice.header(self.corner, temp)}{cells(LEAVES)}
Vdd vdd 0 {{vdd}}
Vsearch search 0 {{vdd}}
Vidle idle 0 0
{bits}
* band current and bias
Xdac b0 b1 b2 b3 nb_raw vdd 0 band_dac
Xslew nb_raw nb_band pb_band search vdd 0 slew_rc
Xbias sweep nf pf pbias_cp nbias_cp vl vh vpark vdd 0 bias

* park switch on, pump idle
Xpark 0 vdd 0 vdd park vpark search nbias_cp pbias_cp vdd 0 cp
Vpark_meter sweep park 0

* up and dn sources, search low
Xup vdd 0 0 vdd up vpark idle nbias_cp pbias_cp vdd 0 cp
Vup_meter sweep up 0
Xdn 0 vdd vdd 0 dn vpark idle nbias_cp pbias_cp vdd 0 cp
Vdn_meter sweep dn 0

Vsweep sweep 0 0
.control
set wr_singlescale
dc Vsweep 0 {self.vdd:.4f} 0.005
wrdata pump.txt i(Vpark_meter) i(Vup_meter) i(Vdn_meter)
.endc
.end
"""
        self.submit("dc", spice.run, deck, folder, "pump").result()
        vctl, park, up, down = read_columns(folder / "pump.txt", 4)
        return {"vctl": vctl, "park": park, "icp_up": -up, "icp_dn": down}

    def filter(self):
        return self.submit("filter", loop_filter, self.folder / "filter", self.corner, self.temp).result()

    # detector, comparator and monitor

    def reset_delay(self, lead=20):
        """Width of the lagging pulse with ref ahead by lead ps. We take it at a lead rather than at
        zero, where a detector with a dead zone gives no pulse at all."""
        folder = self.folder / "pfd"
        self.submit("pfd", spice.run, short_detector_deck(lead, self.temp), folder, "pfd").result()
        data = np.loadtxt(folder / "wave.txt")
        widths = [detector_bench.widths(data[:, 0], data[:, column], self.vdd / 2) for column in (3, 4)]
        if not np.all(np.isfinite(widths)) or min(widths) <= 0:
            raise spice.SimulationError(f"detector pulses at zero lead not measured: {widths}")
        return min(widths)

    def block_bench(self, script, *arguments):
        """One block bench in a folder of its own, at this corner; its figures as a dict."""
        folder = self.folder / Path(script).stem
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, SIGNOFF_CORNER=self.corner, SIGNOFF_TEMP=f"{self.temp:g}",
                           SIGNOFF_DIR=str(folder))

        def job():
            done = subprocess.run([sys.executable, str(ROOT / "bench" / script), *arguments], env=environment,
                                  capture_output=True, text=True)
            (folder / "bench.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                raise spice.SimulationError(f"{script} failed at {self.corner}; see {folder}/bench.log")
            return spice.values(done.stdout)

        return self.submit(Path(script).stem, job)

    def comparator_run(self):
        """Trips of the comparator on the whole bias block, from the mismatch bench's ramp deck with
        nominal devices as in the comparator block bench, but on the quick ramp."""
        text = wcomp_mc.DECK.read_text()
        text = wcomp_mc.section(text, "* corner", "* end corner", spice.header(self.corner, self.temp))
        text = wcomp_mc.section(text, "* cells", "* end cells", cells(("wcomp", "bias")))
        text = re.sub(r"^pre_osdi .*\n", "", text, flags=re.M)
        text = quick_ramp(text)

        def job():
            found = wcomp_mc.seed_run(text, self.folder / "wcomp", [], None, self.vdd)
            if found["toggles"] != 1:
                raise spice.SimulationError(f"comparator output toggled {found['toggles']} times on one pass")
            return found

        return self.submit("wcomp", job)

    def comparator(self, found):
        return fit.fit_comparator(found["hi_assert"], found["hi_release"], found["lo_assert"], found["lo_release"])

    def monitor(self, figures):
        try:
            step = figures["step_mean_ps"] * 1e-12
            return {"mon_step": step, "mon_offset": figures["read_offset_steps"] * step}
        except KeyError as missing:
            raise spice.SimulationError(f"monitor bench printed no {missing}") from None

    def base(self):
        params = fit.defaults(self.corner, temp=self.temp, vdd=self.vdd, rfac=self.rfac, cfac=self.cfac)
        params["tnom"] = self.temp
        return params

    def cost(self):
        return ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(self.seconds.items()))


def tuning(band, vdd, temp, folder, points):
    """One band on the oscillator bench's deck: frequency and supply powers on points.

    A run that stops with "Timestep too small" runs once more at RETRY_STEP in a folder of its own,
    and the stop is kept in retries.txt. Tuning decks of the rebuilt ring have stopped at 2 ps on the
    corner of a vctl step below 0 C, and 1 ps for every band would double the fit's time."""
    try:
        return osc.simulate(band, vdd, temp, folder, points)[1]
    except spice.SimulationError as failure:
        if "Timestep too small" not in str(failure):
            raise
        with open(Path(folder) / "retries.txt", "a") as record:
            record.write(f"band {band}: {failure}; run again at {RETRY_STEP * 1e12:g} ps\n")
    return osc.simulate(band, vdd, temp, Path(folder) / "retry", points, step=RETRY_STEP)[1]


def loop_filter(folder, corner=None, temp=None):
    """R, C1 and C2 of the netlist's loop filter at the corner, from its admittance."""
    folder = Path(folder)
    deck = f"""* loop filter admittance
{spice.header(corner, temp)}{cells(("loop_filter",))}
Vtest vctl 0 dc 0 ac 1
Xfilter vctl 0 loop_filter
.control
ac dec 10 1k 100g
let yr = real(-i(Vtest))
let yi = imag(-i(Vtest))
set wr_singlescale
wrdata filter.txt yr yi
.endc
.end
"""
    spice.run(deck, folder, "filter")
    freq, real, imag = read_columns(folder / "filter.txt", 3)
    return fit_filter(freq, real + 1j * imag)


def quick_ramp(text):
    """The comparator deck with its legs away from the taps at 5 mV/ns instead of 1, turning 35 mV past
    a tap instead of 60, which cuts the run by a quarter. Every trip lies within 14 mV of its tap, on
    the 0.2 mV/ns legs within 25 mV of it, which are kept. The bias block's taps still lag the
    quicker legs a little: against the block bench's ramp the trips moved by up to 0.15 mV at tt
    25 C and 0.31 mV at ff -40 C (lo, both trips alike), and the hysteresis by under 0.06 mV."""
    for old, new in ((" far=0.06 ", " far=0.035 "), (" fast=1e6 ", " fast=5e6 ")):
        if text.count(old) != 1:
            raise spice.SimulationError(f"comparator deck has no single{old}parameter")
        text = text.replace(old, new)
    return text


def short_detector_deck(lead, temp, cycles=2):
    """The detector bench's deck cut to cycles reference cycles. From the second cycle on, the pulse
    widths of the four-cycle runs agreed within 0.01 ps at tt, ss and ff."""
    text = detector_bench.deck(lead, temp)
    stop = f".tran 0.5p {detector_bench.CYCLES * detector_bench.PERIOD + 2e-9} "
    if text.count(stop) != 1:
        raise spice.SimulationError("detector deck has no single .tran line to cut")
    return text.replace(stop, f".tran 0.5p {cycles * detector_bench.PERIOD + 2e-9} ")


def cells(names):
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{ROOT}/analog/{name}.sp"\n' for name in names)


def search_points(low, width, vpark):
    """The first of POINTS up to the one at or above vpark: a band read only at vpark interpolates
    between the same two points as on the whole set."""
    for count in range(2, len(POINTS) + 1):
        if low + POINTS[count - 1] * width >= vpark:
            return POINTS[:count]
    return POINTS


def read_columns(path, count):
    """Columns of a wrdata file written with wr_singlescale, checked for shape and NaN."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise spice.SimulationError(f"{path}: {failure}") from None
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: expected {count} finite columns")
    return data.T


# arithmetic on the measurements

def at_vctl(table, vctl):
    """Frequency of one band's measured (vctl, f) rows at vctl, linear between points and along the
    end segments outside them; zero for a band that does not oscillate (None)."""
    if table is None:
        return 0.0
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError("band table needs two or more rows of rising vctl")
    segment = min(max(int(np.searchsorted(table[:, 0], vctl)) - 1, 0), len(table) - 2)
    (v0, f0), (v1, f1) = table[segment], table[segment + 1]
    return float(f0 + (f1 - f0) * (vctl - v0) / (v1 - v0))


def bracket(measured, target, vpark):
    """Band b such that b is measured at or below target and b + 1 above it, else None."""
    for band in sorted(measured):
        if at_vctl(measured[band], vpark) > target:
            continue
        above = band + 1
        if above > 15:
            return band
        if above in measured and at_vctl(measured[above], vpark) > target:
            return band
    if 0 in measured and at_vctl(measured[0], vpark) > target:
        return 0
    return None


def ladder_guess(measured, target, vpark):
    """Band just below target at vpark, on a geometric ladder between the two measured bands that
    bracket it most closely, or extrapolated from the nearest two. Bands that do not oscillate
    (None) bound the guess from below."""
    bands = [band for band in sorted(measured) if measured[band] is not None]
    if not bands:
        raise ValueError("no measured band oscillates")
    logs = [np.log(at_vctl(measured[band], vpark)) for band in bands]
    goal = np.log(target)
    dead = [band for band in measured if measured[band] is None and band < bands[0]]
    floor = max(dead) + 1 if dead else 0

    if goal < logs[0]:
        if len(bands) < 2 or logs[1] <= logs[0]:
            return (floor + bands[0] - 1) // 2 if bands[0] > floor else floor
        slope = (logs[1] - logs[0]) / (bands[1] - bands[0])
        return int(np.clip(np.floor(bands[0] - (logs[0] - goal) / slope), floor, max(bands[0] - 1, floor)))
    if goal >= logs[-1]:
        if len(bands) < 2 or logs[-1] <= logs[-2]:
            return (bands[-1] + 15) // 2 if bands[-1] < 14 else 14
        slope = (logs[-1] - logs[-2]) / (bands[-1] - bands[-2])
        return int(np.clip(np.floor(bands[-1] + (goal - logs[-1]) / slope), bands[-1], 14))

    index = max(i for i in range(len(bands)) if logs[i] <= goal)
    low, high = bands[index], bands[index + 1]
    if logs[index + 1] <= logs[index]:
        return low
    share = (goal - logs[index]) / (logs[index + 1] - logs[index])
    return int(np.clip(low + np.floor(share * (high - low)), low, max(high - 1, low)))


def neighbours(measured, guesses):
    """Unmeasured bands next to the guesses, when the ladder guess repeats itself."""
    found = []
    for guess in guesses:
        for offset in (1, -1, 2, -2, 3, -3):
            band = guess + offset
            if 0 <= band <= 15 and band not in measured:
                found.append(band)
                break
    if not found:
        raise spice.SimulationError("every band is measured and none brackets the target")
    return found


def lock_point(table, target):
    """vctl where a band meets target, and the band's gain there (slope of the measured segment)."""
    if table is None:
        raise ValueError("the band in use does not oscillate over the whole window")
    table = np.asarray(table, float)
    vctl, freq = table[:, 0], table[:, 1]
    if np.any(np.diff(freq) <= 0):
        raise ValueError("band frequency does not rise with vctl")
    # Outside the measured points the end segment is carried on, as the fine path stays linear
    # a little beyond the window.
    segment = min(max(int(np.searchsorted(freq, target)) - 1, 0), len(vctl) - 2)
    gain = (freq[segment + 1] - freq[segment]) / (vctl[segment + 1] - vctl[segment])
    point = vctl[segment] + (target - freq[segment]) / gain
    return float(point), float(gain)


def slope_at(table, vctl):
    """Gain of one band at vctl: the slope there of the parabola through the three measured points
    nearest to it."""
    if table is None:
        raise ValueError("the band in use does not oscillate over the whole window")
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 3 or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError("band table needs three or more rows of rising vctl")
    if not np.all(np.isfinite(table)):
        raise ValueError("band table holds a missing value")
    nearest = np.sort(np.argsort(np.abs(table[:, 0] - vctl), kind="stable")[:3])
    offsets, freq = table[nearest, 0] - vctl, table[nearest, 1]
    return float(np.polyfit(offsets, freq, 2)[1])


def local_ladder(measured, bands, vl):
    """f0, ratio, kvco and kratio through the given bands' straight lines, so that the model's
    oscillator matches those bands exactly and extrapolates geometrically beyond them."""
    if any(measured[band] is None for band in bands):
        raise ValueError(f"bands {bands} do not all oscillate over the whole window")
    rows = [(band, vctl, freq) for band in bands for vctl, freq in measured[band]]
    return fit.fit_oscillator(rows, vl)


def fit_filter(freq, admittance):
    """R, C1 and C2 of R in series with C1, C2 across both, from the admittance at freq (Hz).

    With Z = (1 + a s) / (b s + c s^2), a = R C1, b = C1 + C2 and c = R C1 C2, Z (b s + c s^2) - a s = 1
    is linear in a, b and c and is solved by least squares over every point."""
    freq = np.asarray(freq, float)
    admittance = np.asarray(admittance, complex)
    if freq.shape != admittance.shape or len(freq) < 3 or not np.all(np.isfinite(admittance)):
        raise ValueError("filter fit needs three or more finite admittance points")
    if np.any(admittance == 0):
        raise ValueError("filter admittance holds a zero")
    s = 2j * np.pi * freq
    impedance = 1 / admittance
    columns = np.column_stack([-s, impedance * s, impedance * s ** 2])
    scale = np.linalg.norm(columns, axis=0)
    system = np.vstack([columns.real, columns.imag]) / scale
    answer = np.linalg.lstsq(system, np.concatenate([np.ones(len(s)), np.zeros(len(s))]), rcond=None)[0] / scale
    a, b, c = answer
    if min(a, b, c) <= 0:
        raise ValueError(f"filter fit gives non-positive terms {a:.3g}, {b:.3g}, {c:.3g}")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise ValueError("filter fit gives a non-positive C1")
    return {"r": a / c1, "c1": c1, "c2": c2}


def park_source(pump):
    """Open-circuit voltage and small-signal resistance of the park path, and its table for the model."""
    vctl, current = pump["vctl"], pump["park"]
    if not np.all(np.diff(current) > 0):
        raise ValueError("park current does not rise with vctl")
    if not current[0] < 0 < current[-1]:
        raise ValueError("park current does not change sign over the sweep")
    vpark = float(np.interp(0.0, current, vctl))
    near = np.abs(vctl - vpark) <= 0.02
    if near.sum() < 2:
        near = np.argsort(np.abs(vctl - vpark))[:3]
    resistance = 1 / np.polyfit(vctl[near], current[near], 1)[0]
    return {"vpark": vpark, "park_ron": float(resistance), "park_table": thin(vctl, current)}


def thin(vctl, current, step=0.025):
    """Every point of the table at least step apart in vctl, ends kept."""
    kept = [0]
    for index in range(1, len(vctl) - 1):
        if vctl[index] - vctl[kept[-1]] >= step - 1e-9:
            kept.append(index)
    kept.append(len(vctl) - 1)
    return [(float(vctl[index]), float(current[index])) for index in kept]


def pump_at(pump, vctl):
    return {"icp_up": float(np.interp(vctl, pump["vctl"], pump["icp_up"])),
            "icp_dn": float(np.interp(vctl, pump["vctl"], pump["icp_dn"]))}


def pump_tables(pumps):
    """Up and dn currents against vctl at two temperatures, for the model's pump_tables.

    pumps maps each temperature to a sweep of pump_and_park."""
    temps = sorted(pumps)
    if len(temps) != 2:
        raise ValueError(f"pump tables need two temperatures, not {len(temps)}")
    tables = {"temps": temps}
    for side in ("up", "dn"):
        tables[side] = []
        for temp in temps:
            vctl, current = np.asarray(pumps[temp]["vctl"], float), np.asarray(pumps[temp][f"icp_{side}"], float)
            if vctl.shape != current.shape or len(vctl) < 2 or not np.all(np.isfinite(current)):
                raise ValueError(f"pump sweep of {side} at {temp:g} C is missing or garbled")
            tables[side].append(thin(vctl, current))
    return tables


def save(params, path):
    Path(path).write_text(json.dumps(params, indent=1, default=float))


def loop_blocks(fit, oscillator=None):
    """Every block but the oscillator at the corner, in one set of model parameters.

    The monitor and comparator benches start first, and oscillator(fit, vpark) runs meanwhile on
    the other worker; its result is returned beside the parameters. The monitor runs its short
    sweep, since the model takes only the mean step and the mean reading offset, and the comparator
    its quick ramp."""
    monitor = fit.block_bench("monitor.py", "--fit")
    comparator = fit.comparator_run()
    pump = fit.pump_and_park()
    park = park_source(pump)
    params = fit.base()
    params.update(fit.filter())
    params.update(park)
    params["reset_delay"] = fit.reset_delay()
    found = oscillator(fit, park["vpark"]) if oscillator else None
    params.update(fit.comparator(comparator.result()))
    params.update(fit.monitor(monitor.result()))
    return params, pump, found


def reference_params(params, pump, measured, band, fref):
    """The loop's parameters at one reference: the ladder through the band in use and the next one,
    the pump at the band's lock point, and the reference itself."""
    chosen = dict(params)
    pair = (band, band + 1) if band < 15 else (band - 1, band)
    chosen.update(local_ladder(measured, pair, params["vl"]))
    vlock, kvco = lock_point(measured[band], DIVIDE * fref)
    chosen.update(pump_at(pump, min(max(vlock, pump["vctl"][0]), pump["vctl"][-1])))
    chosen.update({"fref": fref, "n": DIVIDE})
    return chosen, vlock, kvco
