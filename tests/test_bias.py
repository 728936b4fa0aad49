"""Known-answer tests of the bias bench's measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bias
import spice


def exponential(start, initial, final, tau, stop, points=200001):
    t = np.linspace(0.0, stop, points)
    y = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return t, y


# settling_time

@pytest.mark.parametrize("initial, final", [(1.0, 0.2), (0.2, 1.0)])
def test_settling_of_an_exponential(initial, final):
    tau, tolerance = 10e-9, 0.01
    t, y = exponential(20e-9, initial, final, tau, 300e-9)
    expected = tau * np.log(abs(initial - final) / tolerance)
    assert bias.settling_time(t, y, 20e-9, final, tolerance) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_the_start():
    t, y = exponential(50e-9, 1.0, 0.0, 5e-9, 300e-9)
    early = bias.settling_time(t, y, 50e-9, 0.0, 0.05)
    assert early == pytest.approx(5e-9 * np.log(20), rel=1e-3)


def test_a_step_that_never_leaves_the_band_is_not_seen():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError, match="step not seen"):
        bias.settling_time(t, np.full_like(t, 0.5), 0.0, 0.5, 0.01)


def test_a_level_already_inside_without_a_step_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert bias.settling_time(t, np.full_like(t, 0.5), 0.0, 0.5, 0.01, jump=0) == 0.0


@pytest.mark.parametrize("initial, final", [(1.0, 0.2), (0.2, 1.0)])
def test_a_step_under_four_tolerances_is_not_seen(initial, final):
    tolerance = abs(final - initial) / 3.5
    t, y = exponential(20e-9, initial, final, 10e-9, 300e-9)
    with pytest.raises(ValueError, match="step not seen"):
        bias.settling_time(t, y, 20e-9, final, tolerance)
    expected = 10e-9 * np.log(3.5)
    assert bias.settling_time(t, y, 20e-9, final, tolerance, jump=3) == pytest.approx(expected, rel=1e-3)


def test_a_step_over_four_tolerances_is_seen():
    t, y = exponential(20e-9, 1.0, 0.0, 10e-9, 300e-9)
    assert bias.settling_time(t, y, 20e-9, 0.0, 1 / 4.5) == pytest.approx(10e-9 * np.log(4.5), rel=1e-3)


def test_ringing_that_never_settles_raises():
    t = np.linspace(0, 1e-6, 10001)
    y = 0.5 + 0.1 * np.sin(2 * np.pi * 20e6 * t)
    with pytest.raises(ValueError, match="not settled"):
        bias.settling_time(t, y, 0.0, 0.5, 0.01)


def test_settling_to_the_wrong_final_value_raises():
    t, y = exponential(0.0, 1.0, 0.2, 10e-9, 300e-9)
    with pytest.raises(ValueError):
        bias.settling_time(t, y, 0.0, 0.3, 0.01)


def test_settling_needs_a_positive_tolerance():
    t, y = exponential(0.0, 1.0, 0.2, 10e-9, 300e-9)
    with pytest.raises(ValueError):
        bias.settling_time(t, y, 0.0, 0.2, 0.0)


# code_step and overshoot

def test_code_step_sign_and_size():
    assert bias.code_step(3.0e-3, 2.8e-3) == pytest.approx(0.2 / 2.8)
    assert bias.code_step(2.8e-3, 3.0e-3) == pytest.approx(-0.2 / 3.0)


@pytest.mark.parametrize("before, after", [(3.0e-3, 2.99e-3), (2.99e-3, 3.0e-3), (1e-3, 1e-3)])
def test_a_code_step_under_the_floor_is_not_seen(before, after):
    with pytest.raises(ValueError, match="not seen"):
        bias.code_step(before, after)


@pytest.mark.parametrize("before, after", [(0.0, 1e-3), (1e-3, float("nan"))])
def test_a_code_step_without_current_fails(before, after):
    with pytest.raises(ValueError):
        bias.code_step(before, after)


@pytest.mark.parametrize("initial, final", [(1.0, 0.2), (0.2, 1.0)])
def test_an_exponential_has_no_overshoot(initial, final):
    t, y = exponential(20e-9, initial, final, 10e-9, 300e-9)
    assert bias.overshoot(t, y, 20e-9, initial, final) == 0.0


@pytest.mark.parametrize("initial, final", [(1.0, 0.2), (0.2, 1.0)])
def test_a_damped_ring_gives_its_first_peak(initial, final):
    t = np.linspace(0, 400e-9, 400001)
    zeta, natural = 0.3, 2 * np.pi * 20e6
    root = np.sqrt(1 - zeta**2)
    damped = natural * root
    response = 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / root * np.sin(damped * t))
    y = initial + (final - initial) * response
    peak = np.exp(-np.pi * zeta / root) * abs(final - initial)
    assert bias.overshoot(t, y, 0.0, initial, final) == pytest.approx(peak, rel=1e-4)


# ring load

def test_band_loads_are_the_rings_band_devices():
    root = Path(__file__).resolve().parent.parent / "analog"
    stage = (root / "ring_stage.sp").read_text().lower()
    ring = (root / "ring.sp").read_text().lower()
    stages = sum(1 for line in ring.splitlines() if line.startswith("x") and line.split()[-1] == "ring_stage")
    assert stages == bias.RING_STAGES
    devices = [line.split("$")[0].split() for line in stage.splitlines() if line.startswith("n")]
    tails = [" ".join(words[5:]) for words in devices if words[2] == "nbb"]
    heads = [" ".join(words[5:]) for words in devices if words[2] == "pbb"]
    assert tails == [bias.BAND_TAIL] * 2
    assert heads == [bias.BAND_HEAD] * 2
    loads = bias.band_loads().splitlines()
    assert sum(" nb_band " in line and line.endswith(bias.BAND_TAIL) for line in loads) == 2 * stages
    assert sum(" pb_band " in line and line.endswith(bias.BAND_HEAD) for line in loads) == 2 * stages


# rise_10_90

@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0)])
def test_ramp_gives_its_10_90_time(initial, final):
    t = np.linspace(0, 10e-6, 10001)
    y = np.clip((t - 1e-6) / 4e-6, 0, 1) * (final - initial) + initial
    assert bias.rise_10_90(t, y, initial, final) == pytest.approx(0.8 * 4e-6, rel=1e-6)


def test_exponential_gives_tau_ln9():
    t, y = exponential(1e-6, 0.40, 0.38, 8e-6, 80e-6)
    assert bias.rise_10_90(t, y, 0.40, 0.38) == pytest.approx(8e-6 * np.log(9), rel=1e-3)


def test_step_that_stops_short_raises():
    t = np.linspace(0, 10e-6, 1001)
    y = np.clip(t / 5e-6, 0, 0.5)
    with pytest.raises(ValueError, match="never reaches"):
        bias.rise_10_90(t, y, 0.0, 1.0)


def test_no_step_raises():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        bias.rise_10_90(t, np.zeros_like(t), 0.3, 0.3)


# worst, value_at, supply_change

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert bias.worst([-3.0, 2.0]) == 3.0
    assert bias.worst([2.0, -3.0]) == 3.0
    assert bias.worst([1.0, 4.0]) == 4.0
    assert bias.worst([4.0, 1.0]) == 4.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [None, 1.0]])
def test_worst_of_a_missing_figure_raises(values):
    with pytest.raises((ValueError, TypeError)):
        bias.worst(values)


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    assert bias.value_at(t, [0.0, 2.0, 4.0], 1.5) == 3.0
    with pytest.raises(ValueError):
        bias.value_at(t, [0.0, 2.0, 4.0], 2.5)


def test_supply_change_sign_and_size():
    assert bias.supply_change(4.9e-6, 5e-6, 5.1e-6) == pytest.approx(4.0)
    assert bias.supply_change(5.1e-6, 5e-6, 4.9e-6) == pytest.approx(-4.0)
    with pytest.raises(ValueError):
        bias.supply_change(1e-6, 0.0, 1e-6)


# park_resistances

def test_park_resistances_split_source_and_switch():
    current, source, switch, level = 30e-6, 20.0, 3000.0, 0.3
    sink_vpark = level - source * current
    source_vpark = level + source * current
    found = bias.park_resistances(sink_vpark, sink_vpark - switch * current,
                                  source_vpark, source_vpark + switch * current, current)
    assert found == pytest.approx((source, switch), rel=1e-9)


def test_park_resistances_with_a_missing_level_raise():
    with pytest.raises(ValueError):
        bias.park_resistances(0.3, None, 0.3, 0.3, 30e-6)


# inputs from ngspice

def test_missing_wave_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    with pytest.raises(OSError):
        bias.settle(0.7, 25, tmp_path)


def test_garbled_wave_file_fails(tmp_path, monkeypatch):
    def garbled(deck, folder, name):
        (Path(folder) / f"{name}.txt").write_text(" time i(vsense)\n 0 1e-6\n 1e-9 garbled\n")
        return ""
    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(ValueError):
        bias.settle(0.7, 25, tmp_path)


def flat_band_wave(folder, name):
    """A settle or slew record in which the band code never moves the currents."""
    names = ["time"]
    for slewed, raw, current, _ in bias.NODES.values():
        names += [current, f"v({slewed})", f"v({raw})"]
    rows = [[when, -3e-3, 0.44, 0.44, 2.4e-3, 0.2, 0.2] for when in np.linspace(0, 60e-6, 601)]
    text = " " + " ".join(names) + "\n"
    text += "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)
    (Path(folder) / f"{name}.txt").write_text(text)
    return ""


def test_settling_without_a_code_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: flat_band_wave(folder, name))
    with pytest.raises(ValueError, match="not seen"):
        bias.settle(0.7, 25, tmp_path)


def settle_wave(folder, name, span_to_0):
    """A settle record of exponential steps: one code is a 10 % step of each band current, and code 0
    lies span_to_0 quarter-steps below code 15."""
    t = np.linspace(0, bias.SETTLE_STOP, 40001)
    tau = 2e-9
    names, columns = ["time"], [t]
    for slewed, raw, current, sign in bias.NODES.values():
        top = 3e-3 if sign < 0 else 2.4e-3
        levels = {15: top, 14: 0.9 * top, 0: top - span_to_0 * 0.1 * top / 4}
        value = np.full_like(t, top)
        for start, (old, new) in ((bias.STEP_TO_0, (15, 0)), (bias.STEP_TO_15, (0, 15)),
                                  (bias.STEP_TO_14, (15, 14))):
            after = t >= start
            value[after] = levels[new] + (levels[old] - levels[new]) * np.exp(-(t[after] - start) / tau)
        names += [current, f"v({slewed})", f"v({raw})"]
        columns += [sign * value, np.full_like(t, 0.4), np.full_like(t, 0.4)]
    text = " " + " ".join(names) + "\n"
    text += "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns))
    (Path(folder) / f"{name}.txt").write_text(text)
    return ""


def test_settle_times_of_exponential_steps(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: settle_wave(folder, name, 20))
    figures = bias.settle(0.7, 25, tmp_path)
    assert figures["settle_0_ns"] == pytest.approx(2 * np.log(20), rel=2e-2)
    assert figures["settle_14_ns"] == pytest.approx(2 * np.log(4), rel=2e-2)
    assert figures["step_14_tail_pct"] == pytest.approx(100 / 9, rel=1e-3)


def test_settle_with_a_short_step_to_code_0_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: settle_wave(folder, name, 3))
    with pytest.raises(ValueError, match="step not seen: the wave moves at most 3 tolerances"):
        bias.settle(0.7, 25, tmp_path)


def test_slew_without_a_code_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: flat_band_wave(folder, name))
    with pytest.raises(ValueError, match="not seen"):
        bias.slew(0.7, 25, 1.0, 1.0, tmp_path)


def test_levels_log_without_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "band0_tail_v = 0.35\n")
    with pytest.raises(ValueError, match="lacks"):
        bias.levels(0.7, 25, tmp_path)


def test_levels_arithmetic(tmp_path, monkeypatch):
    log = []
    for code in (0, 15):
        for state, supply, raw, tail, head in (("held", 2500.0, -4.0, 1100.0, 1000.0),
                                               ("free", 300.0, -8.0, 1111.0, 990.0)):
            log += [f"band{code}_{state}_supply_ua = {supply}", f"band{code}_{state}_raw_na = {raw}",
                    f"band{code}_{state}_tail_ua = {tail}", f"band{code}_{state}_head_ua = {head}"]
        log += [f"band{code}_tail_v = 0.35", f"band{code}_tail_offset_mv = 1.5",
                f"band{code}_head_v = 0.3", f"band{code}_head_offset_mv = -2.5"]
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "\n".join(log) + "\n")
    figures = bias.levels(0.7, 25, tmp_path)
    assert figures["band0_follower_ua"] == pytest.approx(2200.0)
    assert figures["band15_tail_release_pct"] == pytest.approx(1.0)
    assert figures["band15_head_release_pct"] == pytest.approx(-1.0)
    assert figures["band0_raw_free_na"] == -8.0
    assert figures["search_offset_mv"] == 2.5
    assert figures["release_pct"] == pytest.approx(1.0)


def test_reference_log_without_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "nominal_n = 5e-06\n")
    with pytest.raises(ValueError, match="lacks"):
        bias.reference(0.7, 25, tmp_path)
