"""Known-answer tests of the pump bench's measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench/blocks"))
import cp  # noqa: E402
import spice  # noqa: E402


def near(expected, rel=1e-9, absolute=0.0):
    return pytest.approx(expected, rel=rel, abs=absolute)


def write_sweep(folder, rows):
    path = Path(folder) / "static.txt"
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_window_at_nominal_supply():
    low, centre, high = cp.window(0.70)
    assert (low, centre, high) == (near(0.21), near(0.3675), near(0.49))
    assert cp.park_voltage(0.70) == near(0.30625)


def test_window_follows_supply():
    low, centre, high = cp.window(0.665)
    assert (low, centre, high) == (near(0.1995), near(0.349125), near(0.4655))


def test_mismatch_sign_and_size_in_both_orders():
    # 15 and 14 uA: 1 uA over a mean of 14.5 uA
    assert cp.mismatch_pct(15.0, 14.0) == near(100 / 14.5)
    assert cp.mismatch_pct(14.0, 15.0) == near(-100 / 14.5)


def test_sweep_reads_currents_in_microamps(tmp_path):
    # ngspice gives the dn instance's current with the opposite sign
    rows = [(0.21 + 0.01 * k, 15e-6 + 1e-7 * k, -(14e-6 - 1e-7 * k), -80e-6) for k in range(5)]
    vctl, up, dn = cp.sweep(write_sweep(tmp_path, rows))
    assert vctl[0] == near(0.21) and vctl[-1] == near(0.25)
    assert up[0] == near(15.0) and dn[0] == near(14.0)
    assert cp.value_at(vctl, up, 0.225) == near(15.15)
    assert cp.value_at(vctl, dn, 0.225) == near(13.85)


def test_value_outside_the_sweep_fails():
    x = np.array([0.2, 0.3, 0.4])
    with pytest.raises(ValueError):
        cp.value_at(x, x, 0.45)
    with pytest.raises(ValueError):
        cp.value_at(x, x, 0.15)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        cp.sweep(tmp_path / "static.txt")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("0.21 1.5e-05 -1.4e-05 -8e-05\n0.22 garbage\n")
    with pytest.raises(ValueError):
        cp.sweep(path)


def test_short_or_nan_sweep_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        cp.sweep(write_sweep(tmp_path, [(0.21, 15e-6, -14e-6, -8e-5)]))
    rows = [(0.21, 15e-6, -14e-6, -8e-5), (0.22, np.nan, -14e-6, -8e-5), (0.23, 15e-6, -14e-6, -8e-5)]
    with pytest.raises(spice.SimulationError):
        cp.sweep(write_sweep(tmp_path, rows))


def test_narrow_table_fails(tmp_path):
    path = tmp_path / "park.txt"
    path.write_text("0 0.1 0.2\n1e-9 0.1 0.2\n2e-9 0.1 0.2\n")
    with pytest.raises(spice.SimulationError):
        cp.table(path, 5)


def test_measured_reads_and_refuses():
    log = "charge              =  6.23873e-17 from=  8.5e-09 to=  1.25e-08\n"
    assert cp.measured(log, "charge") == near(6.23873e-17)
    with pytest.raises(spice.SimulationError):
        cp.measured(" meas tran charge integ i(vsense) failed!\n", "charge")
    with pytest.raises(ValueError):
        cp.measured("charge = nonsense\n", "charge")


def test_park_error_picks_the_worse_start_in_both_orders():
    time = np.linspace(0, 40e-9, 401)
    from_below = 0.30 - 0.004 * np.exp(-time / 10e-9)
    from_above = 0.30 + 0.009 * np.exp(-time / 10e-9)
    moment = 20e-9
    worst = 0.009 * np.exp(-2)
    assert cp.park_error(time, (from_below, from_above), 0.30, moment) == near(worst, rel=1e-3)
    assert cp.park_error(time, (from_above, from_below), 0.30, moment) == near(worst, rel=1e-3)


def test_park_error_fails_on_a_short_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        cp.park_error(time, (np.zeros(11),), 0.3, 20e-9)


def test_injected_step_sign_and_size():
    time = np.linspace(0, 40e-9, 4001)
    wave = 0.30 - 0.002 * (time > 30.5e-9)
    assert cp.injected_step(time, wave, 30e-9) == near(-0.002)
    assert cp.injected_step(time, 0.6 - wave, 30e-9) == near(0.002)
    with pytest.raises(ValueError):
        cp.injected_step(time[time < 30.5e-9], wave[time < 30.5e-9], 30e-9)



def test_lead_steps_place_each_edge():
    period = 16 / 3 * 1e-9
    source = cp.lead_steps((-6.0, -6.0, 6.0), period)
    values = source.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in values[0::2]]
    rises = times[1::4]
    expected = [1e-9 + cycle * period + lead * 1e-12 for cycle, lead in enumerate((-6.0, -6.0, 6.0))]
    assert rises == pytest.approx(expected, rel=0, abs=1e-18)
    assert np.all(np.diff(times) > 0)


def test_steps_deck_reads_each_cycle():
    period = 4e-9
    lines = cp.steps_deck(25, 0.35, (-6.0, -6.0, 6.0), period).splitlines()
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
    windows = {line.split()[2]: (float(line.split("from=")[1].split()[0]), float(line.split("to=")[1].split()[0]))
               for line in lines if line.startswith("meas tran charge")}
    assert sorted(windows) == ["charge1", "charge2", "charge3"]
    # each window holds one ref edge, half a nanosecond after its start
    assert windows["charge2"] == pytest.approx((4.5e-9, 8.5e-9))
    assert windows["charge3"] == pytest.approx((8.5e-9, 12.5e-9))
    assert stop == windows["charge3"][1]
