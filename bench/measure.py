"""Waveform measurements for the benches."""
import warnings
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Vectors of an ngspice `wrdata` file, keyed by lower-case name ("time", "v(ph0)").

    The file must be written with `set wr_singlescale` and `set wr_vecnames`, so that its first line
    names the columns (time first) and every row holds one number a column.
    """
    path = Path(path)
    with path.open() as file:
        names = file.readline().lower().split()
        if not names:
            raise ValueError(f"{path}: empty file")
        if names[0] != "time":
            raise ValueError(f"{path}: first column is {names[0]!r}, not time (wr_vecnames unset?)")
        if len(set(names)) != len(names):
            raise ValueError(f"{path}: repeated column names (wr_singlescale unset?)")

        # loadtxt only warns on an empty table, which is refused below
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            try:
                table = np.loadtxt(file, ndmin=2, comments=None)
            except ValueError as error:
                raise ValueError(f"{path}: {error}") from None

    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows of data")
    if table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns of data under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    vectors = dict(zip(names, table.T))
    _check_time(vectors["time"], path)
    return vectors


def supply_current(vectors, source):
    """Current drawn from a voltage source, positive when the source delivers power.

    ngspice gives i(source) as the current flowing into the source's positive terminal, which is
    negative for a supply that feeds the circuit, so we flip it here once.
    """
    return -np.asarray(vectors[f"i({source.lower()})"], dtype=float)


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising or falling, by linear interpolation between samples.

    A sample exactly at level counts as above it, so rises and falls always alternate.
    """
    t, v = _waveform(t, v)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings between start and stop, over whole cycles only."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising crossing(s) of {level} in the window, need two")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_error(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus the reference edge's time.

    Positive means the feedback lags the reference (its edge comes later), negative that it leads.
    A reference edge exactly halfway between two feedback edges takes the earlier one. Note that a
    reference edge past the last feedback edge still gets the last one, so trim the records to a
    common span first.
    """
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    later = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    earlier = np.clip(later - 1, 0, len(fb_edges) - 1)
    after = fb_edges[later] - ref_edges
    before = fb_edges[earlier] - ref_edges
    return np.where(np.abs(before) <= np.abs(after), before, after)


def settle_time(t, err, band, hold):
    """Start of the first stretch in which |err| stays within band for at least hold seconds.

    The stretch starts at its first sample inside the band and must be confirmed by samples at least
    hold later. Returns None when no such stretch is found, since a record that ends too early has
    not shown settling.
    """
    t, err = _waveform(t, err)
    if band <= 0 or hold < 0:
        raise ValueError("band must be positive and hold not negative")
    inside = np.abs(err) <= band
    boundaries = np.diff(np.concatenate(([0], inside.astype(np.int8), [0])))
    for first, last in zip(np.flatnonzero(boundaries == 1), np.flatnonzero(boundaries == -1) - 1):
        if t[last] - t[first] >= hold:
            return float(t[first])
    return None


def step_error_pct(model_t, model_err, tr_t, tr_err, step, sample_times):
    """Largest difference of two step responses at sample_times, in percent of the step."""
    model_t, model_err = _waveform(model_t, model_err)
    tr_t, tr_err = _waveform(tr_t, tr_err)
    sample_times = _edges(sample_times, "sample")
    if step == 0 or not np.isfinite(step):
        raise ValueError(f"step must be finite and non-zero, not {step}")

    # np.interp holds the end values outside a record, which would hide a short run
    for name, t in (("model", model_t), ("transistor", tr_t)):
        if sample_times[0] < t[0] or sample_times[-1] > t[-1]:
            raise ValueError(f"sample times {sample_times[0]:g} to {sample_times[-1]:g} s "
                             f"leave the {name} record ({t[0]:g} to {t[-1]:g} s)")

    difference = np.interp(sample_times, model_t, model_err) - np.interp(sample_times, tr_t, tr_err)
    return float(np.max(np.abs(difference)) / abs(step) * 100)


def correction(ref_edges, fb_edges, err, vctl, vctl_start, cycles):
    """Count and sign of the loop's first correction after a phase step.

    Returns (count_ok, sign_ok, moved): count_ok when exactly one feedback edge falls within half
    a reference period of each of the first `cycles` reference edges (windows centred on the
    reference edges, so an error that passes through zero moves no edge between windows), sign_ok
    when the error has shrunk after them and vctl, averaged over them, has moved from vctl_start the same way as the error's sign (a leading
    feedback edge, negative error, must lower vctl), and moved, that mean shift in volts.
    """
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    err = np.asarray(err, dtype=float)
    vctl = np.asarray(vctl, dtype=float)
    if cycles < 1 or len(ref_edges) <= cycles or len(err) <= cycles or len(vctl) < cycles:
        raise ValueError(f"{cycles} cycles after the step asked for, {len(ref_edges) - 1} recorded")
    if not (np.all(np.isfinite(err[:cycles + 1])) and np.all(np.isfinite(vctl[:cycles]))
            and np.isfinite(vctl_start)):
        raise ValueError("non-finite error or vctl")
    if err[0] == 0:
        raise ValueError("no step to correct")
    half = 0.5 * float(np.median(np.diff(ref_edges[:cycles + 1])))
    per_cycle = (np.searchsorted(fb_edges, ref_edges[:cycles] + half)
                 - np.searchsorted(fb_edges, ref_edges[:cycles] - half))
    moved = float(np.mean(vctl[:cycles]) - vctl_start)
    count_ok = bool(np.all(per_cycle == 1))
    sign_ok = bool(abs(err[cycles]) < abs(err[0]) and np.sign(moved) == np.sign(err[0]))
    return count_ok, sign_ok, moved


def held(flags):
    """Number of trailing true values: how long a flag has held at the end of a record."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or len(flags) == 0:
        raise ValueError("no flag samples")
    falls = np.flatnonzero(~flags.astype(bool))
    return int(len(flags) - 1 - falls[-1]) if len(falls) else int(len(flags))


def average_power(t, i_supply, vdd, start, stop):
    """Mean supply power between start and stop, by the trapezoid rule.

    i_supply is the current drawn from the supply, positive when it feeds the circuit. ngspice's own
    i(vdd) has the opposite sign, so pass supply_current(vectors, "vdd") or -i(vdd). A negative mean
    power means the sign was not flipped and raises ValueError. vdd is a number or a waveform on t.
    """
    t, current = _waveform(t, i_supply)
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or leaves the record ({t[0]:g} to {t[-1]:g} s)")

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    power = np.interp(times, t, voltage * current)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2
    mean = float(energy / (stop - start))
    if mean < 0:
        raise ValueError(f"mean supply power {mean:g} W is negative: pass the current drawn, -i(vdd)")
    return mean


def worst(values, key=abs):
    """The value with the largest key, by default the largest magnitude; the first wins a tie.

    For a figure where low is bad, pass key=lambda value: -value. NaN raises ValueError, because
    max() with a NaN returns a result that depends on the order of the values.
    """
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst from")
    keys = [float(key(value)) for value in values]
    if any(np.isnan(keys)):
        raise ValueError("NaN among the values")
    return values[int(np.argmax(keys))]


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"time and value must be equal 1-D arrays of two or more points, not {t.shape} and {v.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("non-finite value in waveform")
    _check_time(t, "waveform")
    return t, v


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0:
        raise ValueError(f"no {name} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must be finite and increasing")
    return edges


def _check_time(t, where):
    stalled = ~(np.diff(t) > 0)
    if stalled.any() or not np.all(np.isfinite(t)):
        raise ValueError(f"{where}: time is not finite and increasing near point {int(np.argmax(stalled)) + 1}")
