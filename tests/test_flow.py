"""Known-answer tests of the flow bench's report parsers, its SDC and its layout fault."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "bench"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# timing sessions

def test_met_session():
    figures = flow.corner_figures(case("timing_met.log"))
    assert figures["setup"] == pytest.approx(0.1255)
    assert figures["hold"] == pytest.approx(0.04825)
    assert figures["pulse_width"] == pytest.approx(0.1366253)
    assert (figures["slew"], figures["cap"], figures["fanout"], figures["antenna"]) == (0, 0, 0, 0)
    assert figures["cells"] == 2914
    assert figures["cell_area_um2"] == pytest.approx(379.022)
    assert figures["core_area_um2"] == pytest.approx(872.482)


def test_violated_session():
    figures = flow.corner_figures(case("timing_violated.log"))
    assert figures["setup"] == pytest.approx(-0.0125)
    assert figures["hold"] == pytest.approx(0.003)
    assert figures["pulse_width"] == pytest.approx(-0.010)
    assert figures["fanout"] == 2
    assert (figures["slew"], figures["cap"]) == (0, 0)
    assert figures["antenna"] == 3


@pytest.mark.parametrize("name", ["timing_garbled.log", "timing_truncated.log", "timing_no_antenna.log"])
def test_broken_session_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(case(name))


def test_infinite_slack_fails():
    text = case("timing_met.log").replace("worst slack min 48.2500", "worst slack min INF")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_empty_pulse_width_table_fails():
    text = re.sub(r"core\.counter\.binary\[4\].*\n", "", case("timing_met.log"))
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_pulse_width_row_that_does_not_add_up_fails():
    text = case("timing_met.log").replace("136.6253 (MET)", "68.3127 (MET)")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_pulse_width_status_against_sign_fails():
    text = case("timing_violated.log").replace("-10.0000 (VIOLATED)", "-10.0000 (MET)")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_violators_without_a_violated_worst_pin_fail():
    text = case("timing_violated.log").replace("16     25     -9 (VIOLATED)\n\n== slew violators",
                                               "16     15      1 (MET)\n\n== slew violators")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


def test_missing_fanout_limit_fails():
    text = case("timing_met.log").replace("max fanout\n", "")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


# routing

def test_drc_counts():
    assert flow.drc_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0
    assert flow.drc_violations(case("drc_two.rpt"), case("route_two.log")) == 2


def test_drc_report_against_log_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("drc_clean.rpt"), case("route_two.log"))
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("drc_two.rpt"), "")


# summary over corners

def sessions(slow_setup, fast_setup, slow_hold, fast_hold, slow_fanout=0, fast_fanout=0):
    def one(setup, hold, fanout, pulse=0.136):
        return {"setup": setup, "hold": hold, "pulse_width": pulse, "slew": 0, "cap": 0, "fanout": fanout,
                "antenna": 0, "cells": 2914, "cell_area_um2": 379.0, "core_area_um2": 872.0}
    return {("slow", "0.4"): one(slow_setup, slow_hold, slow_fanout),
            ("slow", "0.6"): one(slow_setup, slow_hold, slow_fanout, pulse=0.2),
            ("fast", "0.4"): one(fast_setup, fast_hold, fast_fanout),
            ("fast", "0.6"): one(fast_setup, fast_hold, fast_fanout, pulse=0.2)}


@pytest.mark.parametrize("slow, fast", [(0.031, 0.090), (0.090, 0.031)])
def test_worst_setup_in_both_orders(slow, fast):
    figures = flow.summary(sessions(slow, fast, 0.05, 0.02), drc=0)
    assert figures["setup_slack_ns"] == pytest.approx(0.031)
    assert figures["setup_slack_slow_ns"] == pytest.approx(slow)
    assert figures["setup_slack_fast_ns"] == pytest.approx(fast)


@pytest.mark.parametrize("slow, fast", [(0.026, 0.011), (0.011, 0.026)])
def test_worst_hold_in_both_orders(slow, fast):
    figures = flow.summary(sessions(0.1, 0.1, slow, fast), drc=0)
    assert figures["hold_slack_ns"] == pytest.approx(0.011)


def test_pulse_width_counts_in_setup():
    found = sessions(0.3, 0.3, 0.05, 0.05)
    found[("fast", "0.6")]["pulse_width"] = -0.004
    assert flow.summary(found, drc=0)["setup_slack_ns"] == pytest.approx(-0.004)


def test_violations_add_up():
    figures = flow.summary(sessions(0.1, 0.1, 0.05, 0.05, slow_fanout=3, fast_fanout=1), drc=2)
    assert figures["fanout_violations"] == 4
    assert figures["drc_violations"] == 2
    assert figures["violations"] == 6


def test_a_missing_corner_fails():
    found = sessions(0.1, 0.1, 0.05, 0.05)
    del found[("fast", "0.4")], found[("fast", "0.6")]
    with pytest.raises(flow.FlowError):
        flow.summary(found, drc=0)


# constraints

def sdc_value(name):
    match = re.search(rf"^set {name} ([\d.]+)\s*$", flow.SDC.read_text(), re.M)
    assert match, f"no {name} in the SDC"
    return float(match[1])


def test_reference_clock_at_the_fastest_reference():
    text = flow.SDC.read_text()
    assert re.search(r"create_clock -name clk_ref -period \$ref_period \[get_ports clk_ref\]", text)
    period_ps = sdc_value("ref_period")
    assert period_ps * 1e-12 * 281.25e6 <= 1.0
    assert period_ps * 1e-12 * 281.25e6 > 0.99


def test_div4_at_a_quarter_of_the_fastest_ring():
    text = flow.SDC.read_text()
    assert re.search(r"create_clock -name div4 -period \$div4_period", text)
    period_ps = sdc_value("div4_period")
    assert period_ps * 1e-12 * 9.38e9 / 4 <= 1.0
    assert period_ps * 1e-12 * 9.38e9 / 4 > 0.9
    assert sdc_value("div4_high_share") == pytest.approx(0.4)


def test_clocks_declared_asynchronous():
    assert re.search(r"^set_clock_groups -asynchronous -group clk_ref -group div4\s*$", flow.SDC.read_text(), re.M)


# layout fault

def test_fault_patch_applies_and_drops_the_grouping(tmp_path):
    patch = ROOT / "tests/faults/flow_async_clocks.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "flow").mkdir()
    shutil.copy(flow.SDC, tmp_path / "flow")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    assert "set_clock_groups -asynchronous" not in (tmp_path / "flow/gurnard_ctrl.sdc").read_text()
