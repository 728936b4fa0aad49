"""Noise budget arithmetic: impulse sensitivity, device noise, loop transfers and integrated jitter."""
import importlib.util
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (1e5, 1e8)

# model/loop.py by path, since bench/ has a loop.py of its own
_spec = importlib.util.spec_from_file_location("loop_equations", Path(__file__).resolve().parent / "loop.py")
equations = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(equations)


class NoiseError(ValueError):
    pass


# impulse sensitivity

def periodic(phases, values, points):
    """Samples at phases (fractions of a cycle, any order) resampled onto points equal steps of one cycle,
    linear between neighbours and across the wrap."""
    phases = np.mod(np.asarray(phases, float), 1.0)
    values = np.asarray(values, float)
    if phases.shape != values.shape or phases.ndim != 1 or len(phases) < 4:
        raise ValueError("an ISF needs four or more samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("ISF samples are not finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two ISF samples share a phase")
    grid = np.arange(points) / points
    return np.interp(grid, np.concatenate([phases - 1, phases, phases + 1]), np.tile(values, 3))


def moments(samples):
    """DC value and rms of a function sampled at equal steps over one period."""
    samples = np.asarray(samples, float)
    return float(samples.mean()), float(np.sqrt(np.mean(samples ** 2)))


def kick_shifts(kicked, reference, kicks, period, settle=1.5):
    """Delay that each kick adds (s), from the edge times of a kicked run and of the same run unkicked.

    The shift of kick k is the mean edge displacement between settle periods after it and the next
    kick, less the displacement before it."""
    kicked, reference = np.asarray(kicked, float), np.asarray(reference, float)
    if len(kicked) != len(reference) or len(kicked) < 4:
        raise ValueError(f"kicked run has {len(kicked)} edges against {len(reference)}")
    moved = kicked - reference
    if np.max(np.abs(moved)) > 0.25 * period:
        raise ValueError("an edge moved by more than a quarter period: the kicks are too large")
    kicks = np.asarray(kicks, float)
    bounds = np.concatenate([kicks, [reference[-1] + period]])
    before = moved[reference < kicks[0]]
    if len(before) < 2:
        raise ValueError("fewer than two edges before the first kick")
    levels = [before[-2:].mean()]
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = moved[(reference > start + settle * period) & (reference < end)]
        if len(inside) < 1:
            raise ValueError(f"no edge settled after the kick at {start:.4g} s")
        levels.append(inside.mean())
    return np.diff(levels)


def kick_phases(kicks, rises, period):
    """Where each kick falls in the cycle, as a fraction after the last rising edge before it."""
    rises = np.asarray(rises, float)
    found = []
    for kick in kicks:
        earlier = rises[rises <= kick]
        if not len(earlier):
            raise ValueError(f"no rising edge before the kick at {kick:.4g} s")
        found.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(found)


# noise to excess time, in s^2/Hz

def ring_device(h_drain, h_source, thermal, flicker, freqs):
    """Excess-time PSD of one device's drain current noise, open loop.

    h_drain and h_source are the ISFs (s/C) of the device's drain and source nodes on a grid of
    equal steps over one cycle, thermal (A^2/Hz) the white part on that grid and flicker (A^2/Hz)
    the 1/f part on that grid by frequency. The white part folds from every harmonic, so it goes with
    the mean of h^2 S; the flicker part lies far below the carrier, so only the DC term of h sqrt(S)
    takes it up."""
    h = np.asarray(h_drain, float) - np.asarray(h_source, float)
    thermal = np.asarray(thermal, float)
    flicker = np.asarray(flicker, float).reshape(len(h), -1)
    white = np.mean(h ** 2 * thermal)
    dc = np.mean(h[:, None] * np.sqrt(flicker), axis=0)
    omega = 2 * np.pi * np.asarray(freqs, float)
    return (white + dc ** 2) / omega ** 2


def frequency_modulation(gain, voltage_psd, f0, freqs):
    """Excess-time PSD from a node whose voltage moves the frequency by gain (Hz/V)."""
    omega = 2 * np.pi * np.asarray(freqs, float)
    return gain ** 2 * np.asarray(voltage_psd, float) / (f0 ** 2 * omega ** 2)


def switched(thermal, flicker, duty):
    """Time-averaged PSD of a source that reaches the output for a share duty of each cycle."""
    return duty * np.asarray(thermal, float) + duty ** 2 * np.asarray(flicker, float)


def pump(current_psd, icp, fref):
    """Pump current noise as reference-referred excess time."""
    return np.asarray(current_psd, float) / (icp * fref) ** 2


def filter_resistor(values, temp, f0, freqs):
    """Excess time at the oscillator from the filter resistor's thermal noise, open loop."""
    r, c1, c2, kvco = (values[key] for key in ("r", "c1", "c2", "kvco"))
    s = 2j * np.pi * np.asarray(freqs, float)
    divider = c1 / (s * r * c1 * c2 + c1 + c2)
    voltage = 4 * BOLTZMANN * (temp + 273.15) * r * np.abs(divider) ** 2
    return frequency_modulation(kvco, voltage, f0, freqs)


def reference(dbc, fref, freqs):
    """Excess time of a reference with a flat phase noise floor (dBc/Hz)."""
    return np.full(len(freqs), 2 * 10 ** (dbc / 10) / (2 * np.pi * fref) ** 2)


def transfers(values, freqs):
    """Closed-loop transfers of excess time: (low-pass from the reference, high-pass from the oscillator)."""
    gain = equations.open_loop(freqs, **values)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


# integration

def variance(freqs, psd, band=BAND, points=4001):
    """Integral of a PSD over band, log-log between the given frequencies."""
    freqs, psd = np.asarray(freqs, float), np.asarray(psd, float)
    if freqs.shape != psd.shape or len(freqs) < 2 or np.any(np.diff(freqs) <= 0):
        raise ValueError("PSD needs two or more points of rising frequency")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("PSD is negative or not finite")
    if freqs[0] > band[0] * (1 + 1e-9) or freqs[-1] < band[1] * (1 - 1e-9):
        raise ValueError("PSD does not cover the band")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    floor = np.finfo(float).tiny
    dense = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(psd, floor))))
    return float(np.trapezoid(dense, grid))


def jitter(variances):
    return float(np.sqrt(sum(variances.values())))


def shares(variances):
    total = sum(variances.values())
    if total <= 0:
        raise ValueError("no noise at all")
    return {name: 100 * value / total for name, value in variances.items()}


# ngspice output

def read_raw(path):
    """Vectors of an ASCII raw file (real), by name; a repeated name keeps its first vector."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise NoiseError(f"{path}: {failure}") from None
    head = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$.*?^Variables:\s*$(.*?)^Values:\s*$(.*)",
                     text, re.M | re.S)
    if not head:
        raise NoiseError(f"{path}: not an ASCII raw file")
    count, points = int(head[1]), int(head[2])
    names = [line.split()[1] for line in head[3].strip().splitlines()]
    if len(names) != count or points < 1:
        raise NoiseError(f"{path}: {len(names)} variables listed against {count}")
    try:
        numbers = np.array(head[4].split(), float)
    except ValueError:
        raise NoiseError(f"{path}: garbled values") from None
    if numbers.size != points * (count + 1):
        raise NoiseError(f"{path}: {numbers.size} numbers for {points} points of {count} variables")
    table = numbers.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: garbled values")
    found = {}
    for index, name in enumerate(names):
        found.setdefault(name.lower(), table[:, index + 1])
    return found


def device_noise(vectors, prefix="onoise_"):
    """White and 1/f parts (squared densities) of every device's output noise, by device name.

    ngspice gives each device's total beside its 1/f part, both as densities; the white part is what
    is left."""
    found = {}
    for name, total in vectors.items():
        flicker = vectors.get(f"{name}_1overf")
        if not name.startswith(prefix) or flicker is None:
            continue
        found[name[len(prefix):]] = (np.maximum(total ** 2 - flicker ** 2, 0.0), flicker ** 2)
    if not found:
        raise NoiseError("no device noise in the output")
    return found
