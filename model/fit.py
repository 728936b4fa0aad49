"""Parameters of the behavioural loop, from the design point or from block-bench measurements."""
import math
import re
import sys
from pathlib import Path

import numpy as np

# appended, so that model/loop.py is not hidden behind the loop bench
BENCH = Path(__file__).resolve().parent.parent / "bench"
if str(BENCH) not in sys.path:
    sys.path.append(str(BENCH))

import spice  # noqa: E402


def window(vdd):
    vl = 0.40 * vdd
    vh = 0.65 * vdd
    return vl, vh, vl + 0.15 * (vh - vl)


def defaults(corner="tt", temp=None, vdd=None, rfac=None, cfac=None):
    """The architecture's design point, scaled to the corner's supply and passives as the benches'
    decks see them (spice.corner_values)."""
    base = spice.corner_values(corner, temp)
    vdd = base["vdd"] if vdd is None else vdd
    rfac = base["rfac"] if rfac is None else rfac
    cfac = base["cfac"] if cfac is None else cfac
    vl, vh, vpark = window(vdd)
    span = vh - vl
    return {
        "corner": base["corner"],
        "temp": base["temp"],
        "vdd": vdd,
        "rfac": rfac,
        "cfac": cfac,

        # oscillator, at the design point's own temperature
        "f0": 2.2e9,
        "ratio": 1.063,
        "kvco": 4.0e9,
        "kratio": 1.0,
        "tc": -1.0e-3,
        "tnom": base["temp"],
        "vfine_low": vl - 0.4 * span,
        "vfine_high": vh + 0.2 * span,

        # window and bias
        "vl": vl,
        "vh": vh,
        "vpark": vpark,
        "wc_hysteresis": 10e-3,

        # pump and filter; Icp is set by the same resistor type as the filter
        "icp_up": 15e-6 / rfac,
        "icp_dn": 15e-6 / rfac,
        "pump_headroom": 0.1,
        "park_ron": 2e3,
        "r": 8e3 * rfac,
        "c1": 18e-12 * cfac,
        "c2": 0.8e-12 * cfac,

        # slew filter on the band
        "slew_r": 160e3 * rfac,
        "slew_c": 50e-12 * cfac,

        # detector and monitor
        "reset_delay": 40e-12,
        "mon_step": 10e-12,
        "mon_offset": 0.0,

        # reference and divider
        "fref": 250e6,
        "n": 16,
    }


HOT_LADDER = ("f0_hot", "ratio_hot", "kvco_hot", "kratio_hot", "thot")


def ladder_share(params, temp):
    """Weight of the hot ladder at temp: 0 at tnom and 1 at thot, or 0 where there is none."""
    if not params.get("f0_hot"):
        return 0.0
    return (temp - params["tnom"]) / (params["thot"] - params["tnom"])


def frequency(params, band, vctl, temp=None):
    """The oscillator's formula, as model/vco.va computes it inside the linear range."""
    temp = params["tnom"] if temp is None else temp
    fine = np.clip(vctl, params["vfine_low"], params["vfine_high"])
    band = np.asarray(band, float)
    freq = params["f0"] * params["ratio"] ** band + params["kvco"] * params["kratio"] ** band * (fine - params["vl"])
    share = ladder_share(params, temp)
    if share:
        hot = (params["f0_hot"] * params["ratio_hot"] ** band
               + params["kvco_hot"] * params["kratio_hot"] ** band * (fine - params["vl"]))
        freq = freq + share * (hot - freq)
    return freq * (1 + params["tc"] * (temp - params["tnom"]))


def kvco_at(params, band, temp=None):
    temp = params["tnom"] if temp is None else temp
    gain = params["kvco"] * params["kratio"] ** band
    share = ladder_share(params, temp)
    if share:
        gain = gain + share * (params["kvco_hot"] * params["kratio_hot"] ** band - gain)
    return gain * (1 + params["tc"] * (temp - params["tnom"]))


def fit_oscillator(table, vl, linear_range=None):
    """Band ladder and gain from rows of (band, vctl, frequency).

    Each band gets its own straight line f = a + k (vctl - vl) over the points inside the linear
    range; log a and log k are then fitted against the band number."""
    rows = np.asarray(table, float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 4:
        raise ValueError("oscillator table needs rows of band, vctl, frequency")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 2] <= 0):
        raise ValueError("oscillator table holds a missing or non-positive frequency")
    if linear_range is not None:
        low, high = linear_range
        rows = rows[(rows[:, 1] >= low - 1e-9) & (rows[:, 1] <= high + 1e-9)]

    bands, offsets, gains = [], [], []
    for band in np.unique(rows[:, 0]):
        chosen = rows[rows[:, 0] == band]
        if len(np.unique(chosen[:, 1])) < 2:
            continue
        slope, intercept = np.polyfit(chosen[:, 1] - vl, chosen[:, 2], 1)
        if slope <= 0:
            raise ValueError(f"band {band:g} has a non-positive gain")
        bands.append(band)
        offsets.append(intercept)
        gains.append(slope)
    if len(bands) < 2:
        raise ValueError("oscillator table needs two bands with two control voltages each")

    bands = np.array(bands)
    log_ratio, log_f0 = np.polyfit(bands, np.log(offsets), 1)
    log_kratio, log_kvco = np.polyfit(bands, np.log(gains), 1)
    return {"f0": math.exp(log_f0), "ratio": math.exp(log_ratio),
            "kvco": math.exp(log_kvco), "kratio": math.exp(log_kratio)}


def read_tuning(path):
    """Rows of (band, vctl, frequency in Hz) from the oscillator bench's tuning.csv."""
    lines = Path(path).read_text().split()
    if len(lines) < 2 or not lines[0].startswith("band,"):
        raise ValueError(f"{path}: not a tuning table")
    voltages = []
    for field in lines[0].split(",")[1:]:
        match = re.fullmatch(r"f_ghz_at_([-+0-9.eE]+)V", field)
        if not match:
            raise ValueError(f"{path}: column {field} names no control voltage")
        voltages.append(float(match[1]))
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(voltages) + 1:
            raise ValueError(f"{path}: short row {line}")
        rows += [(int(fields[0]), vctl, float(value) * 1e9) for vctl, value in zip(voltages, fields[1:])]
    return rows


def fit_temperature(f_cold, f_hot, temp_cold, temp_hot, tnom):
    """Linear temperature coefficient, relative to the frequency at tnom."""
    if temp_hot == temp_cold or min(f_cold, f_hot) <= 0:
        raise ValueError("temperature fit needs two temperatures and positive frequencies")
    slope = (f_hot - f_cold) / (temp_hot - temp_cold)
    at_nominal = f_cold + slope * (tnom - temp_cold)
    return {"tc": slope / at_nominal}


def fit_pump(i_up, i_dn):
    """Pump currents, both given as magnitudes in amperes."""
    if not (0 < i_up < 1e-3 and 0 < i_dn < 1e-3):
        raise ValueError(f"pump currents out of range: {i_up}, {i_dn}")
    return {"icp_up": float(i_up), "icp_dn": float(i_dn)}


def fit_detector(reset_delay):
    if not 1e-12 <= reset_delay <= 200e-12:
        raise ValueError(f"reset delay out of range: {reset_delay}")
    return {"reset_delay": float(reset_delay)}


def fit_comparator(hi_rise, hi_fall, lo_fall, lo_rise):
    """Window from the comparator's four trip points.

    hi_rise and hi_fall are the vctl levels where hi is asserted and released; lo_fall and lo_rise
    the levels where lo is asserted (vctl falling) and released."""
    if not (hi_rise >= hi_fall and lo_rise >= lo_fall and lo_rise < hi_fall):
        raise ValueError("comparator trip points are out of order")
    return {"vh": 0.5 * (hi_rise + hi_fall), "vl": 0.5 * (lo_fall + lo_rise),
            "wc_hysteresis": max(hi_rise - hi_fall, lo_rise - lo_fall)}


def fit_monitor(skews, codes):
    """Step and offset from signed codes read at known skews (seconds, positive when up leads).

    The ideal reading is sign(x) floor(|x| / step) with x = skew + offset. A code c other than 0
    or full scale sits on average at x / step = c + 0.5 sign(c), so a straight line through those
    points gives both."""
    skews = np.asarray(skews, float)
    codes = np.asarray(codes, float)
    if skews.shape != codes.shape or len(skews) < 3 or not np.all(np.isfinite(codes)):
        raise ValueError("monitor fit needs three or more skews with a code each")
    used = (codes != 0) & (np.abs(codes) < 8)
    if used.sum() < 3 or len(np.unique(codes[used])) < 2:
        raise ValueError("monitor fit needs three codes between zero and full scale")
    centres = codes[used] + 0.5 * np.sign(codes[used])
    slope, intercept = np.polyfit(skews[used], centres, 1)
    if slope <= 0:
        raise ValueError("monitor codes do not rise with skew")
    step = 1.0 / slope
    return {"mon_step": step, "mon_offset": intercept * step}


def parameters(corner="tt", measured=None, **overrides):
    """Defaults for the corner, replaced by every fit that a measurement is given for.

    measured may hold: oscillator (table), vl, linear_range, temperature (f_cold, f_hot,
    temp_cold, temp_hot), pump (i_up, i_dn), reset_delay, comparator (hi_rise, hi_fall, lo_fall,
    lo_rise), monitor (skews, codes)."""
    params = defaults(corner, **{key: overrides.pop(key) for key in ("temp", "vdd", "rfac", "cfac") if key in overrides})
    measured = measured or {}
    if "comparator" in measured:
        params.update(fit_comparator(*measured["comparator"]))
    if "oscillator" in measured:
        params.update(fit_oscillator(measured["oscillator"], measured.get("vl", params["vl"]),
                                     measured.get("linear_range")))
    if "temperature" in measured:
        params.update(fit_temperature(*measured["temperature"], tnom=params["tnom"]))
    if "pump" in measured:
        params.update(fit_pump(*measured["pump"]))
    if "reset_delay" in measured:
        params.update(fit_detector(measured["reset_delay"]))
    if "monitor" in measured:
        params.update(fit_monitor(*measured["monitor"]))
    params.update(overrides)
    return params
