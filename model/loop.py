#!/usr/bin/env python3
"""Linear equations of the charge-pump loop: gain, crossover, margin and bandwidth."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402

REFERENCES = (187.5e6, 250e6, 281.25e6)


def filter_impedance(s, r, c1, c2):
    """R in series with C1, with C2 across both."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(freq, icp, r, c1, c2, kvco, n, delay=0.0):
    """Loop gain at freq (Hz). Icp in A, Kvco in Hz/V; the detector's sampling shows as a delay."""
    s = 2j * np.pi * np.asarray(freq, float)
    return icp * kvco * filter_impedance(s, r, c1, c2) / (n * s) * np.exp(-s * delay)


def loop_values(params, band=None, temp=None, fref=None):
    fref = params["fref"] if fref is None else fref
    band = search_band(params, params["n"] * fref, temp) if band is None else band
    return {"icp": 0.5 * (params["icp_up"] + params["icp_dn"]), "r": params["r"], "c1": params["c1"],
            "c2": params["c2"], "kvco": float(fit.kvco_at(params, band, temp)), "n": params["n"],
            "delay": 0.5 / fref}


def crossover(values):
    """Frequency where the loop gain falls through one; |G| falls monotonically here."""
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, **values)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(values):
    gain = open_loop(crossover(values), **values)
    return 180 + math.degrees(np.angle(gain))


def bandwidth(values):
    """Closed-loop -3 dB frequency of output over reference phase, from the top of any peaking down."""
    freqs = np.logspace(4, 9, 20001)
    gain = open_loop(freqs, **values)
    closed = np.abs(gain / (1 + gain))
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    if not len(below):
        raise ValueError("closed loop never falls 3 dB")
    index = below[0]
    # interpolate on a log axis between the two points around the crossing
    f_low, f_high = freqs[index - 1], freqs[index]
    m_low, m_high = closed[index - 1], closed[index]
    share = (m_low - 1 / math.sqrt(2)) / (m_low - m_high)
    return f_low * (f_high / f_low) ** share


def search_band(params, target, temp=None):
    """Band that search leaves: the highest whose frequency at the park voltage is at or below target."""
    for band in range(15, -1, -1):
        if fit.frequency(params, band, params["vpark"], temp) <= target:
            return band
    return 0


def step_error(values, times):
    """Phase error after a unit step of reference phase, from the continuous loop without delay."""
    from scipy import signal
    icp, r, c1, c2, kvco, n = (values[key] for key in ("icp", "r", "c1", "c2", "kvco", "n"))
    gain = icp * kvco / n
    # G(s) = gain (1 + s R C1) / (s^2 (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    tau = r * c1 * c2 / (c1 + c2)
    numerator = np.array([gain * r * c1, gain])
    denominator = np.array([(c1 + c2) * tau, c1 + c2, 0, 0])
    error = signal.lti(denominator, np.polyadd(denominator, numerator))
    return signal.step(error, T=times)[1]


def figures(params, references=REFERENCES, temp=None):
    rows = []
    for fref in references:
        values = loop_values(params, temp=temp, fref=fref)
        rows.append({"fref": fref, "band": search_band(params, params["n"] * fref, temp),
                     "kvco": values["kvco"], "fc": crossover(values), "pm": phase_margin(values),
                     "bw": bandwidth(values)})
    return rows


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    params = fit.parameters(corner)
    print(f"design point at {corner}, model parameters from the architecture (not fitted)")
    print("| reference (MHz) | band | Kvco (GHz/V) | crossover (MHz) | margin (deg) | -3 dB (MHz) |")
    print("|---|---|---|---|---|---|")
    for row in figures(params):
        print(f"| {row['fref'] / 1e6:g} | {row['band']} | {row['kvco'] / 1e9:.2f} | {row['fc'] / 1e6:.2f} | "
              f"{row['pm']:.1f} | {row['bw'] / 1e6:.2f} |")
    values = loop_values(params)
    print(f"crossover_mhz = {crossover(values) / 1e6:.3f}")
    print(f"phase_margin_deg = {phase_margin(values):.2f}")
    print(f"bandwidth_mhz = {bandwidth(values) / 1e6:.3f}")


if __name__ == "__main__":
    main()
