#!/usr/bin/env python3
"""Loop bandwidth and phase margin at each reference, from blocks measured at the corner."""
import argparse
import importlib.util
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

# bench/ has its own loop.py, so the model's equations are loaded by path
_spec = importlib.util.spec_from_file_location("loop_equations", ROOT / "model/loop.py")
equations = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(equations)


def reference_label(fref):
    return f"{fref / 1e6:g}".replace(".", "p")


def loop_figures(pump, filter_values, measured, band, fref, vctl=None):
    """Gain, crossover, margin and bandwidth of one reference on its band, locked at vctl, or where
    the band meets the reference if vctl is not given. Kvco and the pump are taken at that point."""
    table = measured[band]
    if vctl is None:
        vctl = corner_fit.lock_point(table, corner_fit.DIVIDE * fref)[0]
    # a lock point past the measured points lies beyond the fine path, where the band can't hold it
    low, high = np.asarray(table, float)[[0, -1], 0]
    if not low <= vctl <= high:
        raise ValueError(f"{fref / 1e6:g} MHz needs band {band} at {vctl:.4f} V, outside its measured "
                         f"{low:.4f} to {high:.4f} V")
    kvco = corner_fit.slope_at(table, vctl)
    if kvco <= 0:
        raise ValueError(f"band {band} has no positive gain at {vctl:.4f} V")
    currents = corner_fit.pump_at(pump, vctl)
    values = {"icp": 0.5 * (currents["icp_up"] + currents["icp_dn"]), "kvco": kvco, "n": corner_fit.DIVIDE,
              "delay": 0.5 / fref, **filter_values}
    return {"band": band, "vlock": vctl, "kvco": kvco, "icp": values["icp"], "fc": equations.crossover(values),
            "pm": equations.phase_margin(values), "bw": equations.bandwidth(values)}


def worst(rows):
    """The rows that hold the least and the largest bandwidth and the least margin."""
    if not rows:
        raise ValueError("no reference measured")
    return {"bw_min": min(rows, key=lambda row: row["bw"]), "bw_max": max(rows, key=lambda row: row["bw"]),
            "pm_min": min(rows, key=lambda row: row["pm"])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()

    entry = spice.corner(args.corner)
    temp = float(entry["temp"] if args.temp is None else args.temp)
    label = f"{entry['name']}{temp:g}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/model" / label)

    began = time.monotonic()
    fit = corner_fit.Fit(folder / "fit", entry["name"], temp)
    try:
        pump = fit.pump_and_park()
        park = corner_fit.park_source(pump)
        filter_values = fit.filter()
        targets = [corner_fit.DIVIDE * fref for fref in corner_fit.REFERENCES]
        # search reads only vpark, and the bands in use run again on the edge points below
        low, _, width = osc.window(fit.vdd)
        bands = fit.search(targets, park["vpark"], start=corner_fit.START_BANDS,
                           points=corner_fit.search_points(low, width, park["vpark"]))
        measured = fit.tune(sorted(set(bands.values())), points=corner_fit.EDGE_POINTS)
    finally:
        fit.close()
    print(f"# run fit_{label}: band, pump, park and filter decks at {label} (schematic), "
          f"{time.monotonic() - began:.0f} s ({fit.cost()}); bands {sorted(measured)} measured")
    print(f"park_v = {park['vpark']:.4f}  # run fit_{label}, open-circuit park voltage")
    print(f"park_kohm = {park['park_ron'] / 1e3:.2f}  # run fit_{label}, park path resistance at vpark")
    print(f"filter_r_kohm = {filter_values['r'] / 1e3:.3f}  # run fit_{label}")
    print(f"filter_c1_pf = {filter_values['c1'] * 1e12:.3f}  # run fit_{label}")
    print(f"filter_c2_pf = {filter_values['c2'] * 1e12:.4f}  # run fit_{label}")

    # Tracking can hold a band anywhere in the window, so each band in use is also taken at VL and VH.
    # A reference that no band can hold is reported and fails the bench after the others are printed.
    low, high, _ = osc.window(fit.vdd)
    rows, missing = [], []
    for fref in corner_fit.REFERENCES:
        band = bands[corner_fit.DIVIDE * fref]
        tag = reference_label(fref)
        try:
            row = dict(loop_figures(pump, filter_values, measured, band, fref), where=f"{fref / 1e6:g} MHz lock point")
        except ValueError as failure:
            print(f"# {fref / 1e6:g} MHz reference: no lock point ({failure})")
            missing.append(fref)
            continue
        rows.append(row)
        print(f"band_{tag} = {row['band']}  # model, {fref / 1e6:g} MHz reference, band that search leaves")
        print(f"vlock_{tag}_v = {row['vlock']:.4f}")
        print(f"kvco_{tag}_ghz_per_v = {row['kvco'] / 1e9:.3f}")
        print(f"icp_{tag}_ua = {row['icp'] * 1e6:.3f}")
        print(f"fc_{tag}_mhz = {row['fc'] / 1e6:.3f}")
        print(f"bw_{tag}_mhz = {row['bw'] / 1e6:.3f}")
        print(f"pm_{tag}_deg = {row['pm']:.2f}")
        for edge, vctl in (("vl", low), ("vh", high)):
            row = dict(loop_figures(pump, filter_values, measured, band, fref, vctl),
                       where=f"{fref / 1e6:g} MHz at {edge.upper()}")
            rows.append(row)
            print(f"kvco_{tag}_{edge}_ghz_per_v = {row['kvco'] / 1e9:.3f}  # model, band {band} locked at "
                  f"{edge.upper()} ({vctl:.4f} V)")
            print(f"icp_{tag}_{edge}_ua = {row['icp'] * 1e6:.3f}")
            print(f"bw_{tag}_{edge}_mhz = {row['bw'] / 1e6:.3f}")
            print(f"pm_{tag}_{edge}_deg = {row['pm']:.2f}")
    if missing:
        raise ValueError(f"no lock point for {', '.join(f'{fref / 1e6:g}' for fref in missing)} MHz")

    found = worst(rows)
    where = {name: f"band {row['band']} at {row['vlock']:.4f} V, {row['where']}" for name, row in found.items()}
    print(f"bw_min_mhz = {found['bw_min']['bw'] / 1e6:.3f}  # model, loop equations with fitted blocks, least of "
          f"{len(rows)} lock points ({where['bw_min']})")
    print(f"bw_max_mhz = {found['bw_max']['bw'] / 1e6:.3f}  # model ({where['bw_max']})")
    print(f"pm_min_deg = {found['pm_min']['pm']:.2f}  # model ({where['pm_min']})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
