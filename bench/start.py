#!/usr/bin/env python3
"""Cold start of the model at the three references, with the logic through d_cosim."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
import model_deck  # noqa: E402
import run as model_run  # noqa: E402
import spice  # noqa: E402

LIMIT = 5e-6          # lock time limit
WATCH = 20e-6         # band moves are counted this long after the lock flag rises
STOP = LIMIT + WATCH + 0.5e-6
SAVED = ["perr", "b0", "b1", "b2", "b3", "search", "lock"]


def label(fref):
    return f"{fref / 1e6:g}".replace(".", "p")


def oscillator(fit, vpark):
    """The band search leaves for each reference, and the pair of bands the model's ladder goes through."""
    bands = fit.search([corner_fit.DIVIDE * fref for fref in corner_fit.REFERENCES], vpark,
                       start=corner_fit.START_BANDS, points=corner_fit.POINTS)
    pairs = {other for band in bands.values() for other in ((band, band + 1) if band < 15 else (14, 15))}
    return bands, fit.tune(sorted(pairs))


def cold_start(params, folder):
    """One cold start from reset at band 0 with the filter discharged (vctl at 0 V); waveforms on a
    grid of one point a reference cycle, on the reference edges."""
    tref = 1 / params["fref"]
    text = model_deck.deck(params, STOP, mode="cold", vctl=0.0, tref0=4 * tref, tstep=tref,
                           release_at=8 * tref, columns=SAVED)
    began = time.monotonic()
    spice.run(text, folder, "cold")
    seconds = time.monotonic() - began
    return model_run.read_waves(folder / "waves.txt"), seconds


def figures(waves, params):
    """Lock time, band moves in the watch window, and the bands around the handover."""
    tref = 1 / params["fref"]
    times = waves["time"]
    band = model_run.code(waves, "b", 4)
    locked = model_run.first_lock(times, waves["lock"])
    handover = model_run.edges(waves["search"], times, rising=False)
    found = {"search_band": int(band[np.searchsorted(times, handover[0])]) if len(handover) else -1,
             "lock_time": locked, "final_band": int(band[-1])}
    if locked is not None and locked + WATCH <= times[-1]:
        found["moves"] = model_run.band_moves(times, band, locked, locked + WATCH)
        reference_times, errors = model_run.phase_errors(waves, params, 4 * tref, tref)
        found["error_after_lock"] = model_run.largest_error(reference_times, errors, locked)
        found["final_error"] = float(np.mean(errors[-64:]))
    return found


def totals(found):
    """Worst lock time and the summed moves over the references; None where any reference lacks one."""
    if not found:
        raise ValueError("no reference run")
    locks = [item.get("lock_time") for item in found]
    moves = [item.get("moves") for item in found]
    return (None if None in locks else max(locks)), (None if None in moves else sum(moves))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()

    entry = spice.corner(args.corner)
    temp = float(entry["temp"] if args.temp is None else args.temp)
    name = f"{entry['name']}{temp:g}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/start" / name)
    model_run.build_vco()
    model_run.build_logic()

    # blocks at the corner
    began = time.monotonic()
    fit = corner_fit.Fit(folder / "fit", entry["name"], temp)
    try:
        params, pump, (bands, measured) = corner_fit.loop_blocks(fit, oscillator)
    finally:
        fit.close()
    print(f"# run fit_{name}: band, pump, park, filter, detector, comparator and monitor at {name} "
          f"(schematic), {time.monotonic() - began:.0f} s ({fit.cost()})")
    print(f"park_kohm = {params['park_ron'] / 1e3:.2f}  # run fit_{name}")
    print(f"mon_step_ps = {params['mon_step'] * 1e12:.2f}  # run fit_{name}")

    # one cold start a reference, as many at a time as the fit's workers
    runs = {}
    for fref in corner_fit.REFERENCES:
        chosen, _, _ = corner_fit.reference_params(params, pump, measured, bands[corner_fit.DIVIDE * fref], fref)
        chosen["oscillator"] = "event"
        corner_fit.save(chosen, folder / f"params_{label(fref)}.json")
        runs[fref] = chosen
    with ThreadPoolExecutor(corner_fit.WORKERS) as pool:
        results = dict(zip(runs, pool.map(lambda fref: cold_start(runs[fref], folder / f"cold_{label(fref)}"),
                                          runs)))

    missing, found_all = [], []
    for fref, (waves, seconds) in results.items():
        tag = label(fref)
        found = figures(waves, runs[fref])
        found_all.append(found)
        print(f"# run cold_{tag}: model cold start at {fref / 1e6:g} MHz, {STOP * 1e6:g} us, {seconds:.0f} s; "
              f"search left band {found['search_band']} (band {bands[corner_fit.DIVIDE * fref]} expected "
              f"from the oscillator bench at the park voltage), final band {found['final_band']}")
        if found["lock_time"] is None:
            missing.append(f"{fref / 1e6:g} MHz never locked")
            continue
        print(f"lock_us_{tag} = {found['lock_time'] * 1e6:.3f}  # model, run cold_{tag}")
        if "moves" not in found:
            missing.append(f"{fref / 1e6:g} MHz locked too late to watch {WATCH * 1e6:g} us")
            continue
        print(f"moves_{tag} = {found['moves']}  # model, run cold_{tag}")
        print(f"err_after_lock_{tag}_ps = {found['error_after_lock'] * 1e12:.2f}  # model, run cold_{tag}")
        print(f"final_err_{tag}_ps = {found['final_error'] * 1e12:.2f}  # model, run cold_{tag}, last 64 cycles")

    lock_time, moves = totals(found_all)
    if lock_time is not None:
        print(f"lock_time_us = {lock_time * 1e6:.3f}  # model, worst of the three references")
    if moves is not None:
        print(f"moves_after_lock = {moves}  # model, band moves in the {WATCH * 1e6:g} us after lock, summed")
    if missing:
        print("start bench: " + "; ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as failure:
        print(f"start bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
