"""Known-answer tests of the phase-spacing bench's grid fit."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import phases  # noqa: E402
import spice  # noqa: E402

PERIOD = 250e-12


def grid(period=PERIOD, offset=37e-12, errors=None, cycles=5):
    """Rising edges of eight lanes period / 8 apart from offset, each lane moved by its own error."""
    errors = np.zeros(8) if errors is None else np.asarray(errors, float)
    return [offset + lane * period / 8 + errors[lane] + period * np.arange(cycles) for lane in range(8)]


def clock(edges, step=0.25e-12, edge=10e-12):
    """0 to 0.7 V trapezoids rising at the given times, half a period high."""
    corners, levels = [], []
    for rise in edges:
        corners += [rise - edge / 2, rise + edge / 2, rise + PERIOD / 2 - edge / 2, rise + PERIOD / 2 + edge / 2]
        levels += [0.0, 0.7, 0.7, 0.0]
    times = np.arange(0.0, edges[-1] + PERIOD, step)
    return times, np.interp(times, corners, levels, left=0.0, right=0.0)


def test_ideal_grid_with_offset():
    edges = grid(offset=91e-12)
    assert phases.period_of(edges) == pytest.approx(PERIOD, rel=1e-9)
    assert np.abs(phases.grid_error(edges, PERIOD)).max() < 1e-16


@pytest.mark.parametrize("lane", [0, 3, 7])
@pytest.mark.parametrize("sign", [1, -1])
def test_single_lane_error(lane, sign):
    errors = np.zeros(8)
    errors[lane] = sign * 4e-12
    residual = phases.grid_error(grid(errors=errors), PERIOD)
    # the fit takes the mean, so the moved lane keeps 7/8 of its error and the rest move by 1/8
    expected = errors - errors.mean()
    assert residual == pytest.approx(expected, abs=1e-16)
    assert residual[lane] == pytest.approx(sign * 3.5e-12, abs=1e-16)
    value, row, found = phases.worst([residual])
    assert (value, row, found) == (pytest.approx(3.5e-12, abs=1e-16), 0, lane)


def test_period_from_the_run():
    edges = grid(period=260e-12)
    assert phases.period_of(edges) == pytest.approx(260e-12, rel=1e-9)
    assert np.abs(phases.grid_error(edges, phases.period_of(edges))).max() < 1e-16
    # against a 250 ps grid the eighths come 1.25 ps a lane late
    residual = phases.grid_error(edges, PERIOD)
    ramp = np.arange(8) * 1.25e-12
    assert residual == pytest.approx(ramp - ramp.mean(), abs=1e-15)


def test_edges_from_waveforms():
    errors = np.array([0.0, 1e-12, -2e-12, 0.0, 3e-12, 0.0, -1e-12, 0.5e-12])
    edges = grid(errors=errors, offset=300e-12, cycles=8)
    waves = [clock(lane) for lane in edges]
    length = min(len(times) for times, _ in waves)
    times = waves[0][0][:length]
    lanes = [values[:length] for _, values in waves]
    found = phases.lane_edges(times, lanes, 0.35, 250e-12)
    assert len(found) == 8 and all(len(lane) == phases.CYCLES for lane in found)
    residual = phases.grid_error(found, phases.period_of(found))
    assert residual == pytest.approx(errors - errors.mean(), abs=0.02e-12)


def test_stuck_lane_fails():
    edges = grid(offset=300e-12, cycles=8)
    waves = [clock(lane) for lane in edges]
    length = min(len(times) for times, _ in waves)
    times = waves[0][0][:length]
    lanes = [values[:length] for _, values in waves]
    lanes[5] = np.zeros(length)
    with pytest.raises(spice.SimulationError, match="lane 5"):
        phases.lane_edges(times, lanes, 0.35, 250e-12)
    with pytest.raises(spice.SimulationError, match="did not start"):
        phases.lane_edges(times, [np.zeros(length)] * 8, 0.35, 250e-12)


def test_swapped_lanes_fail():
    edges = grid()
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(spice.SimulationError, match="out of order"):
        phases.grid_error(edges, PERIOD)


def test_unsorted_or_missing_edges_fail():
    edges = grid()
    edges[2] = edges[2][[0, 2, 1, 3, 4]]
    with pytest.raises(spice.SimulationError, match="lane 2"):
        phases.grid_error(edges, PERIOD)
    edges = grid()
    edges[6] = np.delete(edges[6], 2)
    with pytest.raises(spice.SimulationError, match="lane 6"):
        phases.grid_error(edges, PERIOD)
    edges = grid()
    edges[1] = edges[1][:1]
    with pytest.raises(spice.SimulationError):
        phases.grid_error(edges, PERIOD)
    with pytest.raises(spice.SimulationError):
        phases.grid_error(grid(), 0.0)
    with pytest.raises(spice.SimulationError):
        phases.grid_error(grid(), float("nan"))


def test_worst_over_seeds_both_orders():
    small = np.array([0.5, -1.0, 0.2, 0, 0, 0, 0, 0]) * 1e-12
    large = np.array([0.1, 0.3, 0, 0, 0, -3.2, 0, 0]) * 1e-12
    assert phases.worst([small, large]) == (pytest.approx(3.2e-12), 1, 5)
    assert phases.worst([large, small]) == (pytest.approx(3.2e-12), 0, 5)


def test_worst_garbled_fails():
    with pytest.raises(spice.SimulationError):
        phases.worst([])
    with pytest.raises(spice.SimulationError):
        phases.worst([[0.0, float("nan")]])


def test_mismatch_draws_fixed_and_sized():
    table = [("xring.xstage1", "nrep", 0.01), ("xbuf0", "np1", 0.002)] * 500
    first, again = phases.osc.mismatch_alters(table, 3), phases.osc.mismatch_alters(table, 3)
    assert first == again and first != phases.osc.mismatch_alters(table, 4)
    assert phases.osc.mismatch_alters(table, None) == ""
    shifts = np.array([float(line.split("=")[1]) for line in first.splitlines()])
    assert np.std(shifts[0::2]) == pytest.approx(0.01, rel=0.1)
    assert np.std(shifts[1::2]) == pytest.approx(0.002, rel=0.1)
    assert first.splitlines()[0].startswith("alter @n.xring.xstage1.nrep[delvtrand]=")


def test_every_ring_tap_and_buffer_device_drawn():
    table = phases.devices(0.03)
    stages = {instance for instance, _, _ in table if instance.startswith("xring.")}
    taps = {instance for instance, _, _ in table if instance.startswith("xtap")}
    buffers = {instance for instance, _, _ in table if instance.startswith("xbuf")}
    assert stages == {f"xring.xstage{index}" for index in range(1, 5)}
    assert taps == {f"xtap{lane}" for lane in range(8)}
    assert buffers == {f"xbuf{lane}" for lane in range(8)}
    assert len(table) == 4 * 16 + 8 * 2 + 8 * 4
    sigma = {(instance, device): value for instance, device, value in table}
    # band tail 96 fins at 100 nm, fine head 48 fins at 80 nm, tap 2 fins and buffer 32 fins at 20 nm
    assert sigma[("xring.xstage2", "ntbp")] == pytest.approx(0.03 / np.sqrt(480), rel=1e-9)
    assert sigma[("xring.xstage4", "nhfn")] == pytest.approx(0.03 / np.sqrt(192), rel=1e-9)
    assert sigma[("xtap0", "nn")] == pytest.approx(0.03 / np.sqrt(2), rel=1e-9)
    assert sigma[("xbuf7", "np1")] == pytest.approx(0.03 / np.sqrt(32), rel=1e-9)


def results_with(failure=None):
    found = {None: (np.zeros(8), PERIOD)}
    for seed in range(30):
        residual = np.zeros(8)
        residual[seed % 8] = (seed + 1) * 0.1e-12
        found[seed] = (residual, PERIOD)
    if failure is not None:
        found[failure] = spice.SimulationError("lane 0 never rises after the start-up: the ring did not start")
    return found


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def test_summary_of_thirty_seeds():
    lines, problems = phases.summary(results_with())
    found = figures(lines)
    assert problems == []
    assert found["seeds"] == "30"
    assert found["spacing_err_ps"] == "3.000" and found["worst_seed"] == "29" and found["worst_lane"] == "5"
    assert found["nominal_err_ps"] == "0.000"


def test_dead_seed_fails_both_figures():
    lines, problems = phases.summary(results_with(failure=12))
    found = figures(lines)
    assert found["seeds"] == "29"
    assert "spacing_err_ps" not in found
    assert problems and "seed 12" in problems[0]


def test_missing_nominal_fails():
    results = results_with()
    del results[None]
    lines, problems = phases.summary(results)
    assert problems and "spacing_err_ps" not in figures(lines)


def test_devices_from_signoff_netlist(tmp_path, monkeypatch):
    root = Path(__file__).resolve().parent.parent
    stage = (root / "analog/ring_stage.sp").read_text().replace("nfin=64", "nfin=4")
    tap = (root / "analog/div_tap.sp").read_text().replace("nfin=2", "nfin=9")
    outbuf = f'.include "{root}/analog/outbuf.sp"\n'
    (tmp_path / "netlist.sp").write_text(stage + tap + outbuf)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    sigma = {(instance, device): value for instance, device, value in phases.devices(0.03)}
    assert sigma[("xring.xstage3", "npup")] == pytest.approx(0.03 / 2, rel=1e-9)
    assert sigma[("xtap5", "np")] == pytest.approx(0.03 / 3, rel=1e-9)
    assert sigma[("xbuf2", "nn2")] == pytest.approx(0.03 / np.sqrt(40), rel=1e-9)
    (tmp_path / "netlist.sp").write_text(stage + tap)
    with pytest.raises(spice.SimulationError, match="outbuf"):
        phases.devices(0.03)
    (tmp_path / "netlist.sp").write_text(stage + outbuf)
    with pytest.raises(spice.SimulationError, match="div_tap"):
        phases.devices(0.03)


def test_seed_deck_stops_at_stop():
    text = "* deck\n.tran 1.25e-12 3e-09 0 1.25e-12\n.control\nrun\n.endc\n"
    assert ".tran 1.25e-12 1.75e-09 0 1.25e-12\n" in phases.shortened(text)
    assert phases.STOP == pytest.approx(1.75e-9)
    with pytest.raises(spice.SimulationError):
        phases.shortened("* deck\n.control\nrun\n.endc\n")
