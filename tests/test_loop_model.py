"""The loop bench's model takes the netlist's filter and the corner's own values, as the model bench does."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
import fit  # noqa: E402
import model_deck  # noqa: E402
import spice  # noqa: E402



def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# bench/ and model/ each have a loop.py, so both are loaded by path
loop = load("bench_loop", "bench/loop.py")
equations = load("loop_equations", "model/loop.py")

SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_RFAC", "SIGNOFF_CFAC", "SIGNOFF_HEADER",
           "SIGNOFF_NETLIST")


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)


def block_figures():
    """What the loop bench's block benches print, for a plain ladder."""
    rows = [(band, vctl, 2.2e9 * 1.063 ** band + 4e9 * (vctl - 0.266)) for band in loop.FIT_BANDS
            for vctl in (0.2, 0.266, 0.35, 0.43)]
    return {"tuning": rows, "cp": {"icp_up_ua": 12.5, "icp_dn_ua": 13.1}, "pfd": 45e-12,
            "wcomp": {"hi_rise_mv": 4.0, "hi_fall_mv": -4.0, "lo_rise_mv": -4.0, "lo_fall_mv": 4.0},
            "monitor": {"step_mean_ps": 12.0, "read_offset_steps": 0.25}}


def signoff_run(monkeypatch, tmp_path, netlist, rfac):
    """Environment of a signoff run at ss 125 C with rfac moved, on the given filter netlist."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    header = tmp_path / "header.sp"
    text = spice.header("ss", 125)
    assert "rfac=1.2" in text
    header.write_text(text.replace("rfac=1.2", f"rfac={rfac}"))
    path = tmp_path / "netlist.sp"
    path.write_text(netlist)
    for name, value in (("CORNER", "ss"), ("TEMP", "125"), ("VDD", "0.665"), ("RFAC", str(rfac)), ("CFAC", "1.2"),
                        ("HEADER", str(header)), ("NETLIST", str(path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_loop_bench_model_follows_the_filter_netlist(tmp_path, monkeypatch):
    netlist = (ROOT / "analog/loop_filter.sp").read_text()
    assert "{8k*rfac}" in netlist
    models = {}
    for name, text in (("drawn", netlist), ("edited", netlist.replace("{8k*rfac}", "{16k*rfac}"))):
        signoff_run(monkeypatch, tmp_path / name, text, 0.8)
        found = dict(block_figures(), filter=corner_fit.loop_filter(tmp_path / name / "filter", "ss", 125))
        models[name] = loop.model_parameters("ss", 125, found)

    drawn, edited = models["drawn"], models["edited"]
    assert drawn["r"] == pytest.approx(8e3 * 0.8, rel=1e-3)
    assert edited["r"] == pytest.approx(16e3 * 0.8, rel=1e-3)
    for params in (drawn, edited):
        assert params["c1"] == pytest.approx(18e-12 * 1.2, rel=1e-3)
        assert params["c2"] == pytest.approx(0.8e-12 * 1.2, rel=1e-3)
        assert params["rfac"] == 0.8 and params["cfac"] == 1.2 and params["vdd"] == 0.665
        assert params["slew_r"] == pytest.approx(160e3 * 0.8)
        assert params["icp_up"] == pytest.approx(12.5e-6) and params["icp_dn"] == pytest.approx(13.1e-6)

    # the deck that the model step runs carries the filter it was given
    for params in (drawn, edited):
        text = model_deck.deck(params, 1e-6, logic=False, mode="preset", vctl=0.3)
        assert f"Rzero vctl vzero {model_deck.fmt(params['r'])}\n" in text

    # and its step response moves with it
    times = np.linspace(0, 2e-6, 401)
    responses = {}
    for name, params in models.items():
        values = {"icp": params["icp_up"], "r": params["r"], "c1": params["c1"], "c2": params["c2"],
                  "kvco": 4e9, "n": 16}
        responses[name] = equations.step_error(values, times)
    assert np.max(np.abs(responses["edited"] - responses["drawn"])) > 0.05


def test_model_defaults_take_the_corner_from_the_limits_and_signoff(monkeypatch):
    limits = {entry["name"]: entry for entry in spice.limits()["corner"]}
    for name in ("tt", "ss", "ff"):
        params = fit.defaults(name)
        assert params["vdd"] == limits[name]["vdd"] and params["temp"] == limits[name]["temp"]
        assert params["r"] == pytest.approx(8e3 * limits[name]["params"]["rfac"])
        assert params["c1"] == pytest.approx(18e-12 * limits[name]["params"]["cfac"])
    assert not hasattr(fit, "CORNERS")

    # signoff's own values count for the corner it runs, and for no other
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setenv("SIGNOFF_RFAC", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert fit.defaults("ff")["r"] == pytest.approx(8e3 * 1.2)
    assert fit.defaults("ff")["temp"] == 0.0
    assert fit.defaults("ss")["r"] == pytest.approx(8e3 * 1.2) and fit.defaults("ss")["temp"] == 125.0
    assert fit.defaults("tt")["r"] == pytest.approx(8e3) and fit.defaults("tt")["temp"] == 25.0
    assert spice.corner_values("ff")["cfac"] == 0.8


def test_a_garbled_corner_value_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_RFAC", "0,8")
    with pytest.raises(spice.SimulationError):
        spice.corner_values("ss")
    with pytest.raises(KeyError):
        spice.corner_values("xx")
