#!/usr/bin/env python3
"""Logic flow bench: gurnard_ctrl through the stock OpenROAD flow, then the routed block timed at slow and fast."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

# its clock prints the bench time at exit
import spice  # noqa: F401

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/gurnard_ctrl.sdc"
TIMING_TCL = ROOT / "flow/timing.tcl"
DESIGN = "gurnard_ctrl"
THREADS = 2

# library corner of the flow and its make variable
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# div4's high share: the SDC's 40 % and the mirror case with a short low phase
DIV4_HIGH_SHARES = ("0.4", "0.6")
ELECTRICAL = {"slew": "max slew", "cap": "max capacitance", "fanout": "max fanout"}
SECTIONS = ["setup", "hold", "pulse width", "slew", "cap", "fanout", "slew violators", "cap violators",
            "fanout violators", "antenna", "cells"]


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or could not be read."""


# report parsers

def split_sections(text):
    """The '== name' sections of a timing session's output; the session must reach '== end'."""
    sections = {}
    name = None
    ended = False
    for line in text.splitlines():
        match = re.match(r"^== (.+?)\s*$", line)
        if match:
            name = match[1]
            if name == "end":
                ended = True
                break
            if name in sections:
                raise FlowError(f"section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    if not ended:
        raise FlowError("the timing session stopped before its end")
    missing = [section for section in SECTIONS if section not in sections]
    if missing:
        raise FlowError(f"no section {', '.join(missing)} in the timing session")
    return {key: "\n".join(lines) for key, lines in sections.items()}


def worst_slack(text, kind):
    """Worst slack in ps from report_worst_slack -max or -min."""
    matches = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(matches) != 1:
        raise FlowError(f"no single worst {kind} slack in the report")
    try:
        value = float(matches[0])
    except ValueError as failure:
        raise FlowError(f"worst {kind} slack reads {matches[0]}") from failure
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"worst {kind} slack is {matches[0]}, so nothing was timed")
    return value


def table_rows(text, title):
    """Rows (pin, numbers, status) of one report_check_types table; the title must be there."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == title)
    except StopIteration:
        raise FlowError(f"no {title} table") from None
    rows = []
    rule_seen = False
    for line in lines[start + 1:]:
        if line.startswith("----"):
            rule_seen = True
        elif rule_seen:
            if not line.strip():
                break
            match = re.match(r"^(\S+)\s+(.*?)\s*\((MET|VIOLATED)\)\s*$", line)
            if not match:
                raise FlowError(f"unread row in the {title} table: {line.strip()}")
            rows.append((match[1], match[2].split(), match[3]))
    if not rule_seen:
        raise FlowError(f"the {title} table has no header")
    return rows


def pulse_width_slack(text):
    """Worst minimum pulse width slack in ps; an empty table means no clock pin was checked."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not any(line.startswith("----") for line in lines):
        raise FlowError("no pulse width table")
    body = lines[[index for index, line in enumerate(lines) if line.startswith("----")][0] + 1:]
    if not body:
        raise FlowError("the pulse width table is empty, so no clock pin was checked")
    slacks = []
    for line in body:
        match = re.match(r"^\S+ \((?:high|low)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*$", line)
        if not match:
            raise FlowError(f"unread pulse width row: {line.strip()}")
        required, actual, slack = (float(value) for value in match.groups()[:3])
        if abs(actual - required - slack) > 0.01 * max(1.0, abs(slack)) + 0.01:
            raise FlowError(f"pulse width row does not add up: {line.strip()}")
        if (slack < 0) != (match[4] == "VIOLATED"):
            raise FlowError(f"pulse width row's status disagrees with its slack: {line.strip()}")
        slacks.append(slack)
    return min(slacks)


def electrical_violations(worst_text, violators_text, kind):
    """Violating pins of one electrical check; the worst-pin table proves that the check ran."""
    title = ELECTRICAL[kind]
    worst = table_rows(worst_text, title)
    if not worst:
        raise FlowError(f"the {title} table is empty, so the check did not run")
    violators = table_rows(violators_text, title) if violators_text.strip() else []
    if any(status != "VIOLATED" for _, _, status in violators):
        raise FlowError(f"the {title} violators list holds a pin that meets its limit")
    if (worst[0][2] == "VIOLATED") != bool(violators):
        raise FlowError(f"the worst {title} pin and the violators list disagree")
    return len(violators)


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas printed no single net and pin count")
    return int(nets[0]) + int(pins[0])


def cell_counts(text):
    """Standard cells (no fill or tap cells), their area in um2 and the core area in um2."""
    found = {}
    for key in ("cells", "cell_area_um2", "core_area_um2"):
        match = re.findall(rf"^{key} (\S+)\s*$", text, re.M)
        if len(match) != 1:
            raise FlowError(f"no single {key} line")
        try:
            found[key] = int(match[0]) if key == "cells" else float(match[0])
        except ValueError as failure:
            raise FlowError(f"{key} reads {match[0]}") from failure
    if found["cells"] <= 0 or found["core_area_um2"] <= 0:
        raise FlowError("the routed block has no cells or no core")
    return found


def drc_violations(report_text, log_text):
    """Violations left by the detailed router: its report and its log's last count must agree."""
    in_report = len(re.findall(r"^\s*violation type:", report_text, re.M))
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if int(counts[-1]) != in_report:
        raise FlowError(f"the router's log ends at {counts[-1]} violations and its report lists {in_report}")
    return in_report


def corner_figures(text):
    """Figures of one timing session, in ns and counts."""
    sections = split_sections(text)
    figures = {"setup": worst_slack(sections["setup"], "max") / 1000,
               "hold": worst_slack(sections["hold"], "min") / 1000,
               "pulse_width": pulse_width_slack(sections["pulse width"]) / 1000,
               "antenna": antenna_violations(sections["antenna"])}
    for kind in ELECTRICAL:
        figures[kind] = electrical_violations(sections[kind], sections[f"{kind} violators"], kind)
    figures.update(cell_counts(sections["cells"]))
    return figures


def summary(sessions, drc):
    """Bench figures from the sessions {(corner, share): figures} and the router's DRC count."""
    corners = sorted({corner for corner, _ in sessions})
    if set(corners) != set(CORNERS):
        raise FlowError(f"timed corners {corners}, expected {sorted(CORNERS)}")
    figures = {}
    for corner in CORNERS:
        mine = [values for (name, _), values in sessions.items() if name == corner]
        for key in ("setup", "hold", "pulse_width"):
            figures[f"{key}_slack_{corner}_ns"] = min(values[key] for values in mine)
        for kind in ELECTRICAL:
            figures[f"{kind}_violations_{corner}"] = max(values[kind] for values in mine)
    first = next(iter(sessions.values()))
    figures["setup_slack_ns"] = min(figures[f"{key}_slack_{corner}_ns"] for key in ("setup", "pulse_width")
                                    for corner in CORNERS)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    figures["drc_violations"] = drc
    figures["antenna_violations"] = max(values["antenna"] for values in sessions.values())
    for kind in ELECTRICAL:
        figures[f"{kind}_violations"] = sum(figures[f"{kind}_violations_{corner}"] for corner in CORNERS)
    figures["violations"] = (drc + figures["antenna_violations"]
                             + sum(figures[f"{kind}_violations"] for kind in ELECTRICAL))
    figures["cells"] = first["cells"]
    figures["cell_area_um2"] = first["cell_area_um2"]
    figures["core_area_um2"] = first["core_area_um2"]
    figures["utilisation_pct"] = 100 * first["cell_area_um2"] / first["core_area_um2"]
    return figures


# the flow

def flow_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def library_files(work):
    done = subprocess.run([*flow_command(work, *(f"print-{name}" for name in CORNERS.values())), "-s"],
                          capture_output=True, text=True, cwd=work)
    files = {}
    for corner, name in CORNERS.items():
        match = re.search(rf"^{name}: (.+)$", done.stdout, re.M)
        if done.returncode != 0 or not match:
            raise FlowError(f"the flow gives no {name}")
        files[corner] = match[1].split()
        missing = [path for path in files[corner] if not Path(path).is_file()]
        if missing:
            raise FlowError(f"missing Liberty files: {missing}")
    return files


def run_flow(work, log):
    """The stock flow to the final database, into `work`; returns its wall time in seconds."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    started = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(flow_command(work, "finish"), stdout=handle, stderr=subprocess.STDOUT, cwd=work)
    seconds = time.monotonic() - started
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode} (see {log})")
    return seconds


def time_corner(folder, results, libraries, corner, share):
    """One openroad session at one library corner and one div4 waveform; returns its output."""
    environment = dict(os.environ, TIMING_LIBS=" ".join(libraries), TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC), DIV4_HIGH_SHARE=share)
    log = folder / f"timing_{corner}_{share}.log"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_TCL)],
                          capture_output=True, text=True, env=environment, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad stopped with exit code {done.returncode} at {corner} (see {log.name})")
    return done.stdout


def run_folder(given):
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/runs/flow/bench"


def measure(folder):
    work = folder / "orfs"
    results = work / "results/asap7" / DESIGN / "base"
    reports = work / "reports/asap7" / DESIGN / "base"
    logs = work / "logs/asap7" / DESIGN / "base"

    seconds = run_flow(work, folder / "flow.log")
    for path in (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt",
                 logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.relative_to(work)}")
    drc = drc_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())

    libraries = library_files(work)
    sessions = {}
    for corner in CORNERS:
        for share in DIV4_HIGH_SHARES:
            sessions[(corner, share)] = corner_figures(time_corner(folder, results, libraries[corner], corner, share))
    figures = summary(sessions, drc)
    figures["flow_seconds"] = round(seconds, 1)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="run folder (default: $SIGNOFF_DIR, else build/runs/flow/bench)")
    args = parser.parse_args()
    folder = run_folder(args.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print("# setup_slack_ns: worst setup, recovery and minimum pulse width slack (div4 at 40 and 60 % high)")
    print("# hold_slack_ns: worst hold and removal slack; both at the slow and fast corners, 5 % derate")
    print("# violations: routing DRC, antenna, and max slew, capacitance and fanout pins at either corner")
    try:
        figures = measure(folder)
    except (FlowError, OSError, subprocess.SubprocessError) as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
