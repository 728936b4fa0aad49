#!/usr/bin/env python3
"""Lock transient of one loop bench run: the settling run and the transistor step against the model."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import loop  # noqa: E402
import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="loop bench run folder, e.g. build/runs/tt25")
    parser.add_argument("--label", required=True, help="corner and temperature for the title, e.g. tt25")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    folder = Path(args.run)
    loop.VDD = spice.corner(args.label.rstrip("-0123456789"))["vdd"]

    waves = loop.read_waves(folder / "settle/loop.dat")
    ref, error = loop.errors(waves)
    lock = np.interp(ref, waves["time"], waves["v(lock)"]) > 0.5 * loop.VDD
    vctl = np.interp(ref, waves["time"], waves["v(vctl)"])
    compared = np.loadtxt(folder / "step_compare.txt")
    if compared.ndim != 2 or compared.shape[1] != 3:
        raise SystemExit(f"{folder / 'step_compare.txt'}: expected three columns")

    figure, (settle, step) = plt.subplots(1, 2, figsize=(9, 3.4))
    time_us = (ref - ref[0]) * 1e6
    settle.plot(time_us, error * 1e12, ".-", markersize=2, linewidth=0.8, label="divided minus reference")
    settle.fill_between(time_us, -110, 110, where=lock, color="tab:green", alpha=0.15, label="lock flag")
    settle.set_ylim(-110, 110)
    settle.set_xlabel("time after the step (us)")
    settle.set_ylabel("phase error (ps)")
    settle.set_title("settling run (behavioural ring and divider)", fontsize=9)
    twin = settle.twinx()
    twin.plot(time_us, vctl * 1e3, color="tab:red", linewidth=0.8)
    twin.set_ylabel("vctl (mV)", color="tab:red")
    settle.legend(fontsize=7, loc="lower right")

    step.plot(compared[:, 0], compared[:, 1], ".-", markersize=3, linewidth=0.8, label="transistors")
    step.plot(compared[:, 0], compared[:, 2], linewidth=1.0, label="model")
    step.set_xlabel("reference cycle after the step")
    step.set_ylabel("phase error (ps)")
    step.set_title("whole loop on transistors against the model", fontsize=9)
    step.legend(fontsize=7)
    figure.suptitle(f"loop bench at {args.label}, {folder}", fontsize=9)
    figure.tight_layout()
    out = Path(args.out) if args.out else spice.plot_path(f"lock_loop_{args.label}.png")
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
