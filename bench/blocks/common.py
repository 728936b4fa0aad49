"""Shared pieces of the loop-part benches."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

ROOT = spice.ROOT


def folder(name):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/runs/blocks" / name


def cells(*names):
    """The leaf cells a bench needs: signoff's netlist when it runs us, else the files under analog/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return "".join(f'.include "{ROOT}/analog/{name}.sp"\n' for name in names)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
