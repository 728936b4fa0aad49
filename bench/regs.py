#!/usr/bin/env python3
"""Registers of a loop bench run as a user reads them."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["CTRL", "BAND", "STATUS", "FREQ low", "FREQ high", "WINDOW", "PHASE", "PHASE_MAX", "MOVES"]
CTRL_FIELDS = {0: "enable", 1: "restart", 2: "auto_restart", 3: "track_en", 4: "manual_band_en"}
RECORD = "registers.json"


class RegisterError(Exception):
    pass


def state_names(path=ROOT / "rtl/sequencer.sv"):
    """State codes and names as the sequencer declares them."""
    text = Path(path).read_text()
    found = re.findall(r"localparam\s+logic\s*\[2:0\]\s+(\w+)\s*=\s*3'd(\d+)\s*;", text)
    if not found:
        raise RegisterError(f"no state codes in {path}")
    return {int(code): name.lower() for name, code in found}


def signed(byte):
    return byte - 256 if byte >= 128 else byte


def meanings(registers, fref, mon_step_ps, states):
    """(address, name, raw, meaning) for addresses 0 to 8."""
    ctrl, band, status, freq_low, freq_high, window, phase, phase_max, moves = registers
    count = freq_high << 8 | freq_low
    cycles = 1 << (window & 0xf)
    # div4 runs at a quarter of the ring
    ring_ghz = 4 * count * fref / cycles / 1e9
    code = signed(phase)
    state = status & 0x7
    lead = " (reference leads)" if code > 0 else " (reference lags)" if code < 0 else ""

    text = [
        ", ".join(CTRL_FIELDS.get(bit, f"bit {bit}") for bit in range(8) if ctrl >> bit & 1) or "all clear",
        f"band {band & 0xf} in use",
        f"{states.get(state, 'unknown')} (state {state}), lock {status >> 3 & 1}, lol {status >> 4 & 1}, "
        f"oor {status >> 5 & 1}",
        f"low byte of FREQ 0x{count:04x}",
        f"{count} div4 edges in {cycles} cycles, ring at {ring_ghz:.4f} GHz",
        f"2^{window & 0xf}, {cycles} reference cycles",
        f"{code:+d} steps, {code * mon_step_ps:+.1f} ps{lead}",
        f"{phase_max} steps, {phase_max * mon_step_ps:.1f} ps",
        f"{moves} band moves" + (" or more" if moves == 255 else ""),
    ]
    return [(address, NAMES[address], registers[address], text[address]) for address in range(len(NAMES))]


def number(record, key):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RegisterError(f"{key} is {value!r}, not a positive number")
    return float(value)


def load(path):
    """The record that the loop bench writes, checked."""
    path = Path(path)
    if not path.is_file():
        raise RegisterError(f"no {path}; run the loop bench into that folder first")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as failure:
        raise RegisterError(f"{path} is not readable JSON ({failure})") from None
    if not isinstance(record, dict):
        raise RegisterError(f"{path} holds no record")
    registers = record.get("registers")
    if (not isinstance(registers, list) or len(registers) != len(NAMES)
            or not all(isinstance(value, int) and not isinstance(value, bool) and 0 <= value <= 255
                       for value in registers)):
        raise RegisterError(f"{path}: registers must be {len(NAMES)} bytes, not {registers!r}")
    if not isinstance(record.get("run"), str):
        raise RegisterError(f"{path}: no run name")
    try:
        return {"run": record["run"], "registers": registers, "fref_hz": number(record, "fref_hz"),
                "mon_step_ps": number(record, "mon_step_ps"), "read_us": number(record, "read_us")}
    except RegisterError as failure:
        raise RegisterError(f"{path}: {failure}") from None


def folder_of(run):
    """A run folder by its name under build/runs, or by its path."""
    path = Path(run)
    if (path / RECORD).is_file() or path.is_dir():
        return path
    named = ROOT / "build/runs" / run
    if named.is_dir():
        return named
    raise RegisterError(f"no run folder {run} (nor {named})")


def table(record, states):
    rows = meanings(record["registers"], record["fref_hz"], record["mon_step_ps"], states)
    return [f"{address:>4}  {name:<9}  0x{raw:02x}  {text}" for address, name, raw, text in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run name under build/runs (ss125) or a run folder")
    args = parser.parse_args(argv)
    try:
        path = folder_of(args.run) / RECORD
        record = load(path)
        lines = table(record, state_names())
    except (RegisterError, OSError) as failure:
        print(f"regs: {failure}", file=sys.stderr)
        return 1
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    print(f"{record['run']}: read through the bus at {record['read_us']:.3f} us ({shown})")
    print(f"{'addr':>4}  {'name':<9}  raw   meaning")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
