#!/usr/bin/env python3
"""Every transistor bench again with every wire load doubled, and how each row's margin moves."""
import argparse
import csv
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

SCALES = (1, 2)
FOLDER = spice.ROOT / "build/runs/wires2x"
REPORT = spice.ROOT / "build/signoff/gurnard/report.json"

# top band at the slow corner's own temperature, for the datasheet
SLOW_CORNER = "ss"
TOP_FIGURE = "osc.fmax_ghz"

# figure lines as signoff reads them, anything after the number ignored
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
VALUES_HEADER = ["row", "where", "value"]


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()
    temps: tuple = ()

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}"
        if self.min is not None:
            return f"at least {self.min:g}"
        return f"at most {self.max:g}"


@dataclass
class Reading:
    value: float = None
    problem: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    temp: float
    scale: int
    figures: dict = field(default_factory=dict)
    problem: str = ""
    seconds: float = None

    @property
    def label(self):
        return f"{self.corner}{self.temp:g}"

    @property
    def folder(self):
        return FOLDER / self.bench / self.label / f"{self.scale}x"


# rows and runs

def rows_of(entries):
    """Rows of the [[spec]] tables. Conditions other than temperature, and samples, are refused, since
    the runs here would not match them."""
    rows = []
    for entry in entries:
        at = dict(entry.get("at", {}))
        temps = at.pop("temp", [])
        if at or entry.get("samples"):
            raise ValueError(f"row {entry['name']}: wires2x handles neither samples nor conditions other than temp")
        temps = temps if isinstance(temps, list) else [temps]
        if entry.get("min") is None and entry.get("max") is None:
            raise ValueError(f"row {entry['name']} has no limit")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        bool(entry.get("stretch", False)), tuple(entry.get("corners", ())),
                        tuple(float(temp) for temp in temps)))
    return rows


def transistor_benches(config):
    """Bench name to command in the configuration's order (longest first), without those no corner bears on."""
    return {entry["name"]: entry["command"] for entry in config.get("bench", []) if "no_corners" not in entry}


def left_out(config, name):
    for entry in config.get("bench", []):
        if entry["name"] == name:
            return f"bench {name} is not run at corners: {entry['no_corners']}"
    return f"no [[bench]] {name} in signoff/gurnard.toml"


def plan(rows, corners, benches, reasons, chosen_benches=None, chosen_corners=None):
    """Points (row, corner, temp) to judge, the (bench, corner, temp) runs they need in the order to start
    them, and the rows not run with the reason."""
    points, needed, skipped = [], set(), []
    for row in rows:
        if row.bench not in benches:
            skipped.append((row, reasons(row.bench)))
            continue
        if chosen_benches and row.bench not in chosen_benches:
            skipped.append((row, "bench not chosen"))
            continue
        names = [name for name in (row.corners or corners) if not chosen_corners or name in chosen_corners]
        if not names:
            skipped.append((row, "corners not chosen"))
        for name in names:
            for temp in row.temps or (float(corners[name]["temp"]),):
                points.append((row, name, temp))
                needed.add((row.bench, name, temp))
    order = {name: index for index, name in enumerate(benches)}
    corner_order = {name: index for index, name in enumerate(corners)}
    runs = sorted(needed, key=lambda run: (order[run[0]], corner_order[run[1]], run[2]))
    return points, runs, skipped


def command(text):
    """The bench's command with python3 taken as this interpreter, whose venv the benches need."""
    return [sys.executable if word == "python3" else word for word in shlex.split(text)]


# figures

def read_figures(text):
    """{name in lower case: value} of a bench's output, the last value of each name. A name printed
    even once with something other than a number keeps that text, so that a row reading it fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        name = match[1].lower()
        if isinstance(found.get(name), str):
            continue
        found[name] = float(match[2]) if NUMBER.fullmatch(match[2]) else match[2]
    return found


def reading(run, quantity):
    if run is None:
        return Reading(problem="not run")
    if run.problem:
        return Reading(problem=f"run failed ({run.problem})")
    if quantity not in run.figures:
        return Reading(problem=f"no {quantity} in the bench's output")
    value = run.figures[quantity]
    if isinstance(value, str) or not math.isfinite(value):
        return Reading(problem=f"{quantity} = {value!r} is not a number")
    return Reading(value)


def margin(value, low=None, high=None):
    """Distance inside the limit in the row's unit, positive when met. A row with two bounds takes the nearer."""
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    if not sides:
        raise ValueError("a row with no limit has no margin")
    return min(sides)


def judge(row, corner, temp, first, second):
    """One line of the table with both readings, both margins, the change and a status."""
    line = {"row": row.name, "figure": row.figure, "corner": corner, "temp": temp, "unit": row.unit,
            "limit": row.limit, "min": row.min, "max": row.max, "stretch": row.stretch,
            "x1": first.value, "x2": second.value, "margin_x1": None, "margin_x2": None, "change": None}
    problems = [f"{scale}: {item.problem}" for scale, item in (("1x", first), ("2x", second)) if item.problem]
    if problems:
        line.update(status="failed", problem="; ".join(problems))
        return line
    line["margin_x1"] = margin(first.value, row.min, row.max)
    line["margin_x2"] = margin(second.value, row.min, row.max)
    line["change"] = line["margin_x2"] - line["margin_x1"]
    met = (line["margin_x1"] >= 0, line["margin_x2"] >= 0)
    line["status"] = {(True, True): "met", (False, False): "missed", (True, False): "missed at 2x",
                      (False, True): "missed at 1x"}[met]
    line["problem"] = ""
    return line


def extraction(target, first, second):
    """Top-band frequency at 1x and 2x and the least extraction factor at which each still reaches target."""
    found = {"target": target}
    for scale, item in (("x1", first), ("x2", second)):
        if item.problem:
            found[scale] = {"problem": item.problem}
        elif item.value <= 0:
            found[scale] = {"problem": f"frequency {item.value:g} is not positive"}
        else:
            found[scale] = {"frequency": item.value, "factor": target / item.value}
    return found


# a signoff report in place of the 1x runs

def parse_where(where, corners):
    """(corner, temp) of a point as signoff writes it ("tt", "ss temp=-40"), or None where it says more."""
    words = where.split()
    if not words or words[0] not in corners:
        return None
    temp = float(corners[words[0]]["temp"])
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if name != "temp" or not equals or not NUMBER.fullmatch(value):
            return None
        temp = float(value)
    return words[0], temp


def read_report(path, corners):
    """Values of the spec table beside a signoff report, keyed by (row, corner, temp), the lines that
    could not be read, and notes on the report."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as failure:
        raise ReportError(f"{path}: {failure}") from None
    if not isinstance(report, dict) or "spec" not in report.get("checks", {}):
        raise ReportError(f"{path} holds no spec check")
    table = path.parent / "spec/values.csv"
    try:
        lines = list(csv.reader(table.read_text().splitlines()))
    except OSError as failure:
        raise ReportError(f"{table}: {failure}") from None
    if not lines or lines[0][:3] != VALUES_HEADER:
        raise ReportError(f"{table} does not begin with the columns {', '.join(VALUES_HEADER)}")

    values, problems = {}, []
    for number, line in enumerate(lines[1:], start=2):
        point = parse_where(line[1], corners) if len(line) >= 3 else None
        if point is None:
            problems.append(f"{table}:{number}: unread line {','.join(line)!r}")
            continue
        key = (line[0], *point)
        if key in values:
            values[key] = Reading(problem="more than one value in the report")
        elif NUMBER.fullmatch(line[2].strip()) and math.isfinite(float(line[2])):
            values[key] = Reading(float(line[2]))
        else:
            values[key] = Reading(problem=f"{line[2]!r} in the report is not a number")

    notes = [f"signoff verdict {report.get('verdict', 'missing')}, spec check {report['checks']['spec'].get('status')}"]
    changed = [name for name, digest in report.get("inputs", {}).items()
               if not (spice.ROOT / name).is_file()
               or hashlib.sha256((spice.ROOT / name).read_bytes()).hexdigest() != digest]
    if changed:
        notes.append(f"{len(changed)} of the report's input files differ from this tree: {', '.join(changed[:8])}"
                     + (" and more" if len(changed) > 8 else ""))
    return values, problems, notes


# running

def execute(run, words, announce):
    folder = run.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER=run.corner, SIGNOFF_TEMP=f"{run.temp:g}", SIGNOFF_DIR=str(folder),
                       WIRE_SCALE=str(run.scale), PLOT_DIR=str(folder), OMP_NUM_THREADS="1",
                       OPENBLAS_NUM_THREADS="1")
    began = time.monotonic()
    try:
        done = subprocess.run(words, cwd=spice.ROOT, env=environment, capture_output=True, text=True)
    except OSError as failure:
        run.problem = f"could not start: {failure}"
    else:
        (folder / "output.log").write_text(done.stdout)
        (folder / "errors.log").write_text(done.stderr)
        run.figures = read_figures(done.stdout)
        if done.returncode != 0:
            last = [line for line in done.stderr.splitlines() if line.strip()][-1:] or ["no message"]
            run.problem = f"exit {done.returncode}: {last[0].strip()}"
    run.seconds = time.monotonic() - began
    announce(run)
    return run


def run_all(runs, commands, jobs):
    lock = threading.Lock()
    finished = []

    def announce(run):
        with lock:
            finished.append(run)
            result = f"failed, {run.problem}" if run.problem else "done"
            print(f"[{len(finished)}/{len(runs)}] {run.bench} {run.label} {run.scale}x: {result} in "
                  f"{run.seconds:.0f} s ({shown(run.folder)})", flush=True)

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda run: execute(run, commands[run.bench], announce), runs))


# output

def shown(path):
    path = Path(path)
    return str(path.relative_to(spice.ROOT)) if path.is_relative_to(spice.ROOT) else str(path)


def number(value, signed=False):
    if value is None:
        return ""
    return f"{value:+.4g}" if signed else f"{value:.5g}"


def table(lines):
    text = ["| row | corner | temp (C) | limit | unit | 1x | 2x | margin 1x | margin 2x | change | status |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        status = line["status"] + (f" ({line['problem']})" if line["problem"] else "")
        text.append(f"| {line['row']}{' (stretch)' if line['stretch'] else ''} | {line['corner']} | {line['temp']:g} | "
                    f"{line['limit']} | {line['unit']} | {number(line['x1'])} | {number(line['x2'])} | "
                    f"{number(line['margin_x1'])} | {number(line['margin_x2'])} | {number(line['change'], True)} | "
                    f"{status} |")
    return text


def extraction_text(found, where):
    if found is None:
        return [f"The top band at {where} was not run, so the extraction figure is not given."]
    parts = []
    for scale in ("x1", "x2"):
        item = found[scale]
        name = scale[1:] + "x"
        parts.append(f"failed at {name} ({item['problem']})" if "problem" in item else
                     f"{item['frequency']:.4g} GHz at {name}, so it reaches {found['target']:g} GHz down to an "
                     f"extraction factor of {item['factor']:.3f}")
    return [f"Top band at {where}, window's top vctl: " + "; ".join(parts) + "."]


def summary(heading, lines, found, where, runs, skipped, notes):
    text = ["# Doubled wire loads", "", *heading, "", *table(lines), "", *extraction_text(found, where), ""]
    if notes:
        text += ["## Notes", "", *[f"- {note}" for note in notes], ""]
    text += ["## Runs", "", "| bench | corner | temp (C) | wires | wall time (s) | result |",
             "|---|---|---|---|---|---|"]
    text += [f"| {run.bench} | {run.corner} | {run.temp:g} | {run.scale}x | {run.seconds:.0f} | "
             f"{'failed, ' + run.problem if run.problem else 'done'} |" for run in runs]
    if skipped:
        reasons = {}
        for row, reason in skipped:
            reasons.setdefault(reason, []).append(row.name)
        text += ["", "## Rows not run", ""]
        text += [f"- {reason[0].upper() + reason[1:]}: {', '.join(names)}." for reason, names in reasons.items()]
    return "\n".join(text) + "\n"


def split(text):
    return [word.strip() for word in text.split(",") if word.strip()] if text else []


def main(argv=None):
    parser = argparse.ArgumentParser(description="The transistor benches with cwire at 1x and 2x, and their margins.")
    parser.add_argument("--jobs", type=int, default=4, help="bench runs at a time (default 4)")
    parser.add_argument("--benches", default="", help="comma-separated benches, default every transistor bench")
    parser.add_argument("--corners", default="", help="comma-separated corners, default all")
    parser.add_argument("--report", nargs="?", const=str(REPORT), default=None,
                        help=f"take the 1x figures from this signoff report (default {shown(REPORT)})")
    parser.add_argument("--plan", action="store_true", help="list the runs and stop")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    config, limits = spice.config(), spice.limits()
    corners = {entry["name"]: entry for entry in limits["corner"]}
    benches = transistor_benches(config)
    chosen_benches, chosen_corners = split(arguments.benches), split(arguments.corners)
    for name in chosen_benches:
        if name not in benches:
            parser.error(f"no transistor bench {name}; choose from {', '.join(benches)}")
    for name in chosen_corners:
        if name not in corners:
            parser.error(f"no corner {name}; choose from {', '.join(corners)}")
    try:
        rows = rows_of(limits.get("spec", []) + config.get("spec", []))
    except ValueError as failure:
        print(f"wires2x: {failure}", file=sys.stderr)
        return 1
    points, needed, skipped = plan(rows, corners, benches, lambda name: left_out(config, name),
                                   chosen_benches, chosen_corners)

    scales = SCALES[1:] if arguments.report else SCALES
    runs = [Run(bench, corner, temp, scale) for bench, corner, temp in needed for scale in scales]
    if arguments.plan:
        for run in runs:
            print(f"{run.bench} {run.label} {run.scale}x")
        print(f"{len(runs)} runs, {len(points)} row points")
        return 0

    cwire = sorted({corners[name]["params"]["cwire"] for name in corners})
    notes, problems = [], []
    heading = [f"Every wire load (cwire, {', '.join(f'{value * 1e15:g}' for value in cwire)} fF on every local net) "
               f"is doubled at 2x. The figures are from the schematic.",
               f"Benches run: {', '.join(dict.fromkeys(run[0] for run in needed)) or 'none'}; corners: "
               f"{', '.join(chosen_corners or corners)}; {len(runs)} runs, {arguments.jobs} at a time."]
    # 1x source
    if arguments.report:
        try:
            reported, problems, notes = read_report(arguments.report, corners)
        except ReportError as failure:
            print(f"wires2x: {failure}", file=sys.stderr)
            return 1
        heading.append(f"The 1x figures are read from the signoff report {arguments.report} (spec/values.csv beside "
                       f"it), made under signoff's own header; only the 2x runs were made here.")
    else:
        heading.append(f"The 1x and 2x figures are both from runs made here, under {shown(FOLDER)}.")
    print("\n".join(heading), flush=True)

    # runs, then the table
    commands = {name: command(text) for name, text in benches.items()}
    began = time.monotonic()
    done = run_all(runs, commands, arguments.jobs)
    wall = time.monotonic() - began
    found = {(run.bench, run.corner, run.temp, run.scale): run for run in done}

    slow_temp = float(corners[SLOW_CORNER]["temp"])
    where = f"{SLOW_CORNER} {slow_temp:g} C"
    lines, extracted = [], None
    for row, corner, temp in points:
        if arguments.report:
            first = reported.get((row.name, corner, temp), Reading(problem="not in the report's spec table"))
        else:
            first = reading(found.get((row.bench, corner, temp, 1)), row.quantity)
        second = reading(found.get((row.bench, corner, temp, 2)), row.quantity)
        lines.append(judge(row, corner, temp, first, second))
        if row.figure == TOP_FIGURE and row.min is not None and (corner, temp) == (SLOW_CORNER, slow_temp):
            extracted = extraction(row.min, first, second)

    notes = notes + problems
    heading.append(f"Wall time {wall:.0f} s.")
    text = summary(heading, lines, extracted, where, done, skipped, notes)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "summary.md").write_text(text)
    (FOLDER / "summary.json").write_text(json.dumps({
        "source_1x": arguments.report or "runs", "cwire_f": cwire, "scales": list(SCALES), "wall_seconds": wall,
        "rows": lines, "extraction": dict(extracted or {}, where=where),
        "runs": [{"bench": run.bench, "corner": run.corner, "temp": run.temp, "scale": run.scale,
                  "folder": shown(run.folder), "seconds": run.seconds,
                  "problem": run.problem} for run in done],
        "not_run": [{"row": row.name, "figure": row.figure, "reason": reason} for row, reason in skipped],
        "notes": notes}, indent=1) + "\n")
    print()
    print(text, end="")
    print(f"\nwritten to {shown(FOLDER / 'summary.md')} and summary.json")

    failed = [run for run in done if run.problem]
    broken = [line for line in lines if line["status"] == "failed"]
    if failed or broken or problems:
        print(f"wires2x: {len(failed)} runs failed, {len(broken)} row points without a figure, "
              f"{len(problems)} report lines unread", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
