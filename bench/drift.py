#!/usr/bin/env python3
"""Temperature ramp of the model from -40 to 125 C in 200 us after a cold start at -40 C."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
import fit as model_fit  # noqa: E402
import model_deck  # noqa: E402
import run as model_run  # noqa: E402
import spice  # noqa: E402

FREF = 250e6         # where the band search for the reference starts
START_BANDS = (7, 8)  # 250 MHz bands at -40 C so far
REFERENCES = (187.5e6, 281.25e6)
LEAD = 0.3           # share of the ramp's vctl travel between the lock point and the window edge
MIN_INSET = 0.04     # of the window, between the lock point and the asserting trip
COLD, HOT = -40.0, 125.0
RAMP = 200e-6
START = 4e-6          # held at -40 C until then, so the loop locks before the ramp
HANDOVER = 3e-6       # manual band released to tracking
STOP = START + RAMP + 1e-6
SAVED = ["perr", "b0", "b1", "b2", "b3", "lock"]


def placement(params, band, slope):
    """Cold lock point and reference of the ramp run.

    The ring drifts a few per cent over the ramp at most, which moves vctl by less than a band's
    span over the window, and at ss by about a tenth of it. Tracking leaves a lock point anywhere in
    the window, so the run starts from one near the edge that the drift drives vctl toward: the
    loop locks at -40 C in manual mode on the band that search leaves for 250 MHz, at LEAD of the
    expected travel inside that edge's asserting trip, and is then handed to tracking. The edge is
    the trip (VL or VH moved outward by half the comparator's hysteresis), not the tap: a lock
    point inside the hysteresis holds the comparator released, as on the chip, and a ramp that only
    reaches the releasing trip would show no band move. The model's own formula is used, so the
    lock point is where the model locks."""
    half = 0.5 * params["wc_hysteresis"]
    low, high = params["vl"] - half, params["vh"] + half
    width = params["vh"] - params["vl"]
    gain = model_fit.kvco_at(params, band, COLD)
    centre = model_fit.frequency(params, band, 0.5 * (low + high), COLD)
    travel = abs(slope) * (HOT - COLD) * centre / gain
    inset = min(max(LEAD * travel, MIN_INSET * width), 0.5 * width)
    # a ring that slows with heat needs a higher vctl
    vlock = high - inset if slope < 0 else low + inset
    fref = model_fit.frequency(params, band, vlock, COLD) / corner_fit.DIVIDE
    if not REFERENCES[0] <= fref <= REFERENCES[1]:
        raise ValueError(f"reference {fref / 1e6:.2f} MHz outside {REFERENCES[0] / 1e6:g} to "
                         f"{REFERENCES[1] / 1e6:g} MHz")
    return vlock, fref, travel


def oscillator(fit, vpark):
    """Bands from the one that search leaves at -40 C up to the one the ramp should end in, at both
    temperature ends, the temperature coefficient between them, and the reference of the run."""
    target = corner_fit.DIVIDE * FREF
    first = fit.search([target], vpark, temp=COLD, start=START_BANDS, points=corner_fit.POINTS)[target]
    pair = [first, first + 1] if first < 15 else [14, 15]
    cold = fit.tune(pair, COLD)
    hot = fit.tune(pair, HOT)
    slope = temperature_slope(cold, hot)
    ratio = corner_fit.at_vctl(cold[pair[1]], vpark) / corner_fit.at_vctl(cold[pair[0]], vpark)
    # bands the ramp should pass through, up when the ring slows with heat and down when it speeds up
    change = 1 + slope * (HOT - COLD)
    if change <= 0 or ratio <= 1:
        raise ValueError(f"temperature change {change:.3f} or band ratio {ratio:.3f} out of range")
    extra = int(np.ceil(abs(np.log(change)) / np.log(ratio)))
    if change < 1:
        bands = list(range(pair[0], min(15, pair[1] + extra) + 1))
    else:
        bands = list(range(max(0, pair[0] - extra - 1), pair[1] + 1))
    cold, hot = fit.tune(bands, COLD), fit.tune(bands, HOT)
    both = [band for band in bands if cold.get(band) is not None and hot.get(band) is not None]
    if first not in both:
        raise spice.SimulationError(f"band {first} does not oscillate over the window at both temperatures")
    return first, {band: cold[band] for band in both}, {band: hot[band] for band in both}


def model_slope(params, band):
    """Relative frequency change a kelvin of the model's band at the window's centre, from -40 C to
    125 C."""
    centre = 0.5 * (params["vl"] + params["vh"])
    change = model_fit.frequency(params, band, centre, HOT) / model_fit.frequency(params, band, centre, COLD) - 1
    return float(change / (HOT - COLD))


def temperature_slope(cold, hot):
    """Relative frequency change a kelvin against -40 C, averaged over every band and point measured
    at both ends."""
    shares = [(hot[band][:, 1] / cold[band][:, 1] - 1) / (HOT - COLD) for band in cold
              if cold[band] is not None and hot.get(band) is not None]
    if not shares:
        raise ValueError("no band measured at both temperatures")
    return float(np.mean(np.concatenate(shares)))


def spread(cold, hot):
    values = np.concatenate([(hot[band][:, 1] / cold[band][:, 1] - 1) / (HOT - COLD) for band in cold
                             if cold[band] is not None and hot.get(band) is not None])
    return float(values.min()), float(values.max())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()

    entry = spice.corner(args.corner)
    name = f"{entry['name']}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/drift" / name)
    model_run.build_vco()
    model_run.build_logic()

    # blocks at the corner, oscillator at both temperature ends
    began = time.monotonic()
    fit = corner_fit.Fit(folder / "fit", entry["name"])
    try:
        params, pump, (first, cold, hot) = corner_fit.loop_blocks(fit, oscillator)
        pumps = {temp: pump if temp == fit.temp else fit.pump_and_park(temp=temp) for temp in (COLD, HOT)}
    finally:
        fit.close()

    # Oscillator and pump follow their own measurements at both ends, interpolated over the ramp.
    ladders = {}
    for temp, tables in ((COLD, cold), (HOT, hot)):
        ladders[temp] = model_fit.fit_oscillator([(band, vctl, freq) for band, table in tables.items()
                                                  for vctl, freq in table], params["vl"])
    params.update(ladders[COLD])
    params.update({f"{key}_hot": value for key, value in ladders[HOT].items()})
    params.update({"thot": HOT, "tc": 0.0, "tnom": COLD, "temp": COLD})
    params["pump_tables"] = corner_fit.pump_tables(pumps)
    slope = model_slope(params, first)
    vlock, fref, travel = placement(params, first, slope)
    params.update({"fref": fref, "n": corner_fit.DIVIDE, "oscillator": "event"})
    params.update(corner_fit.pump_at(pumps[COLD], min(max(vlock, pumps[COLD]["vctl"][0]), pumps[COLD]["vctl"][-1])))
    corner_fit.save(params, folder / "params.json")
    low, high = spread(cold, hot)
    print(f"# run fit_{name}: oscillator and pump at {COLD:g} and {HOT:g} C, every other block at {fit.temp:g} C "
          f"(schematic), {time.monotonic() - began:.0f} s ({fit.cost()}); bands {sorted(cold)}")
    print(f"tc_ppm_per_k = {temperature_slope(cold, hot) * 1e6:.1f}  # run fit_{name}, from {low * 1e6:.0f} to "
          f"{high * 1e6:.0f} over the bands and points")
    print(f"band_tc_ppm_per_k = {slope * 1e6:.1f}  # model, band {first} at the window's centre, which places "
          f"the lock point")
    for temp in (COLD, HOT):
        gain = model_fit.kvco_at(params, first, temp)
        currents = corner_fit.pump_at(pumps[temp], vlock)
        tag = f"{temp:g}".replace("-", "m")
        print(f"kvco_{tag}_ghz_per_v = {gain / 1e9:.3f}  # run fit_{name}, band {first} of the model at {temp:g} C")
        print(f"icp_{tag}_ua = {0.5 * (currents['icp_up'] + currents['icp_dn']) * 1e6:.3f}  # run fit_{name}, "
              f"at {temp:g} C and {vlock:.4f} V")
    print(f"cold_band = {first}  # run fit_{name}, band search leaves at {COLD:g} C on the oscillator bench")
    print(f"fref_mhz = {fref / 1e6:.3f}  # the reference of the ramp run, lock point {vlock:.4f} V "
          f"(window {params['vl']:.4f} to {params['vh']:.4f} V, expected travel {travel * 1e3:.1f} mV)")

    # the ramp
    tref = 1 / fref
    points = [(0.0, COLD), (START, COLD), (START + RAMP, HOT), (STOP, HOT)]
    text = model_deck.deck(params, STOP, mode="cold", vctl=vlock, tref0=4 * tref, tstep=tref, release_at=8 * tref,
                           temp_points=points, manual_band=first, manual_until=HANDOVER, columns=SAVED)
    began = time.monotonic()
    spice.run(text, folder / "ramp", "ramp")
    seconds = time.monotonic() - began
    waves = model_run.read_waves(folder / "ramp/waves.txt")
    size = (folder / "ramp/waves.txt").stat().st_size

    times = waves["time"]
    band = model_run.code(waves, "b", 4)
    locked = model_run.first_lock(times, waves["lock"])
    print(f"# run ramp_{name}: model, locked at {COLD:g} C on band {first} in manual mode and handed to tracking "
          f"at {HANDOVER * 1e6:g} us, ramp from {START * 1e6:g} to "
          f"{(START + RAMP) * 1e6:g} us, {STOP * 1e6:g} us in {seconds:.0f} s, {len(times)} rows ({size / 1e6:.1f} MB)")
    if locked is None:
        print("drift bench: the model never locked", file=sys.stderr)
        return 1
    reference_times, errors = model_run.phase_errors(waves, params, 4 * tref, tref)
    bands_used = sorted(set(band[times >= locked].tolist()))
    print(f"lock_time_us = {locked * 1e6:.3f}  # model, run ramp_{name}, at {COLD:g} C in manual mode")
    print(f"first_band = {int(band[np.searchsorted(times, locked)])}  # model, run ramp_{name}, at lock")
    print(f"last_band = {int(band[-1])}  # model, run ramp_{name}; bands used {bands_used}")
    print(f"band_changes = {model_run.band_moves(times, band, START, START + RAMP)}  # model, run ramp_{name}, "
          f"during the ramp")
    print(f"phase_err_ps = {model_run.largest_error(reference_times, errors, locked) * 1e12:.2f}  # model, run "
          f"ramp_{name}, largest after lock")
    print(f"lock_drops = {model_run.lock_drops(times, waves['lock'], locked)}  # model, run ramp_{name}")
    if locked > HANDOVER:
        print(f"# the lock flag rose at {locked * 1e6:.2f} us, after the handover to tracking")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as failure:
        print(f"drift bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
