"""Known-answer tests of bench/measure.py."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure

PERIOD = 250e-12


def near(expected, rel=1e-9, absolute=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any picosecond figure
    return pytest.approx(expected, rel=rel, abs=absolute)


def triangle(frequency, cycles, points_per_cycle=40, low=0.0, high=0.7):
    # Piecewise linear, so interpolated crossings are exact
    t = np.arange(int(cycles * points_per_cycle) + 1) / (frequency * points_per_cycle)
    phase = (t * frequency) % 1.0
    v = low + (high - low) * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
    return t, v


def write(folder, text, name="wave.dat"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# read_wrdata

GOOD = """ time            v(PH0)          i(vdd)          
 0.00000000e+00  0.00000000e+00 -1.00000000e-03 
 1.00000000e-12  3.50000000e-01 -2.00000000e-03 
 3.00000000e-12  7.00000000e-01 -3.00000000e-03 
"""


def test_read_wrdata_columns(tmp_path):
    vectors = measure.read_wrdata(write(tmp_path, GOOD))
    assert list(vectors) == ["time", "v(ph0)", "i(vdd)"]
    assert vectors["time"] == near([0, 1e-12, 3e-12])
    assert vectors["v(ph0)"] == near([0, 0.35, 0.7])
    assert vectors["i(vdd)"] == near([-1e-3, -2e-3, -3e-3])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "",
    "\n",
    " time v(ph0) \n",
    " time v(ph0) \n 0 1 \n",
    GOOD + " 4.0e-12 0.7 \n",
    GOOD + " 4.0e-12 0.7 -1e-3 5 \n",
    GOOD.replace("3.50000000e-01", "3.5O000000e-01"),
    GOOD + " 4.0e-12 nan -1e-3 \n",
    GOOD + " 3.0e-12 0.7 -1e-3 \n",
    GOOD + " 2.0e-12 0.7 -1e-3 \n",
    GOOD.replace(" time ", " v(x) "),
    " 0 0 \n 1e-12 1 \n 2e-12 2 \n",
    " time v(ph0) time i(vdd) \n 0 0 0 0 \n 1e-12 1 1e-12 1 \n",
    " time v(ph0) i(vdd) \n 0 0 \n 1e-12 1 \n",
], ids=["empty", "blank", "header only", "one row", "short row", "long row", "non-numeric", "nan",
        "repeated time", "time backwards", "no time column", "no header", "no singlescale", "column missing"])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text))


def test_read_wrdata_from_ngspice(tmp_path):
    # 1 GHz sine and a 1 kOhm load on a 0.7 V supply: 1 GHz and 0.49 mW
    deck = """wrdata format and supply sign
vsup vdd 0 0.7
rload vdd 0 1k
vclk clk 0 sin(0.35 0.35 1g)
rclk clk 0 1k
.tran 5p 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.dat v(clk) i(vsup)
.endc
.end
"""
    write(tmp_path, deck, "wave.sp")
    done = subprocess.run(["ngspice", "-b", "wave.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    vectors = measure.read_wrdata(tmp_path / "wave.dat")
    assert set(vectors) == {"time", "v(clk)", "i(vsup)"}
    assert measure.frequency(vectors["time"], vectors["v(clk)"], 0.35) == near(1e9, rel=1e-4)
    assert vectors["i(vsup)"].mean() == near(-0.7e-3, rel=1e-6)

    current = measure.supply_current(vectors, "vsup")
    assert measure.average_power(vectors["time"], current, 0.7, 1e-9, 4e-9) == near(0.49e-3, rel=1e-6)
    with pytest.raises(ValueError):
        measure.average_power(vectors["time"], vectors["i(vsup)"], 0.7, 1e-9, 4e-9)


# crossings and frequency

def test_crossings_rise_and_fall():
    t, v = triangle(4e9, 3)
    rises = measure.crossings(t, v, 0.2, "rise")
    falls = measure.crossings(t, v, 0.2, "fall")
    assert rises == near(np.array([1, 8, 15]) * PERIOD / 7, absolute=1e-16)
    assert falls == near(np.array([6, 13, 20]) * PERIOD / 7, absolute=1e-16)


def test_crossings_touching_level_alternate():
    t = np.arange(5) * 1e-12
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    assert measure.crossings(t, v, 0.5, "rise") == near([1e-12, 3e-12])
    assert measure.crossings(t, v, 0.5, "fall") == near([1e-12])


def test_crossings_bad_input():
    t, v = triangle(4e9, 2)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.35, "rising")
    with pytest.raises(ValueError):
        measure.crossings(t, v[:-1], 0.35)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v, 0.35)


def test_frequency_whole_cycles():
    # 3.6 cycles: a count over the whole record would read 10 % off
    t, v = triangle(4e9, 3.6)
    assert measure.frequency(t, v, 0.35) == near(4e9, rel=1e-9)


def test_frequency_window():
    slow_t, slow_v = triangle(2e9, 4)
    fast_t, fast_v = triangle(4e9, 8)
    t = np.concatenate((slow_t, slow_t[-1] + fast_t[1:]))
    v = np.concatenate((slow_v, fast_v[1:]))
    assert measure.frequency(t, v, 0.35, stop=2e-9) == near(2e9, rel=1e-9)
    assert measure.frequency(t, v, 0.35, start=2e-9) == near(4e9, rel=1e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.35, start=3.9e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 1.0)


# phase_error

def test_phase_error_sign():
    reference = np.arange(10) * 4e-9
    assert measure.phase_error(reference, reference + 100e-12) == near(np.full(10, 100e-12))
    assert measure.phase_error(reference, reference - 30e-12) == near(np.full(10, -30e-12))


def test_phase_error_nearest_edge():
    reference = np.arange(4) * 4e-9
    feedback = np.array([1e-9, 2.5e-9, 9e-9, 12.5e-9])
    assert measure.phase_error(reference, feedback) == near([1e-9, -1.5e-9, 1e-9, 0.5e-9])


def test_phase_error_tie_takes_earlier():
    assert measure.phase_error([2.0], [1.0, 3.0]) == near([-1.0])


def test_phase_error_bad_input():
    with pytest.raises(ValueError):
        measure.phase_error([0, 4e-9], [])
    with pytest.raises(ValueError):
        measure.phase_error([4e-9, 0], [1e-9])
    with pytest.raises(ValueError):
        measure.phase_error([0, 4e-9], [1e-9, np.nan])


# settle_time

def settle_record():
    t = np.arange(0, 5e-6, 4e-9)
    err = np.full_like(t, 1.0)
    err[t >= 1e-6] = 0.05
    err[(t >= 2.1e-6) & (t < 2.2e-6)] = -0.5
    err[t >= 2.2e-6] = -0.02
    return t, err


def test_settle_time_first_long_stretch():
    t, err = settle_record()
    assert measure.settle_time(t, err, 0.1, 0.5e-6) == t[t >= 1e-6][0]
    assert measure.settle_time(t, err, 0.1, 2e-6) == t[t >= 2.2e-6][0]


def test_settle_time_uses_magnitude():
    t = np.arange(0, 5e-6, 4e-9)
    err = np.where(t < 3e-6, -0.5, 0.0)
    assert measure.settle_time(t, err, 0.1, 1e-6) == t[t >= 3e-6][0]


def test_settle_time_not_settled():
    t, err = settle_record()
    assert measure.settle_time(t, err, 0.01, 0.1e-6) is None
    assert measure.settle_time(t, err, 0.1, 3e-6) is None
    with pytest.raises(ValueError):
        measure.settle_time(t, err, -0.1, 1e-6)


# step_error_pct

def step_responses(bump_time):
    model_t = np.linspace(0, 400e-9, 2001)
    model_err = 100e-12 * np.exp(-model_t / 50e-9)
    tr_t = np.linspace(0, 400e-9, 1601)
    tr_err = 100e-12 * np.exp(-tr_t / 50e-9) + 3e-12 * np.exp(-((tr_t - bump_time) / 10e-9) ** 2)
    return model_t, model_err, tr_t, tr_err


@pytest.mark.parametrize("bump_time", [20e-9, 380e-9])
def test_step_error_pct(bump_time):
    model_t, model_err, tr_t, tr_err = step_responses(bump_time)
    samples = np.arange(20e-9, 381e-9, 4e-9)
    forward = measure.step_error_pct(model_t, model_err, tr_t, tr_err, 100e-12, samples)
    backward = measure.step_error_pct(tr_t, tr_err, model_t, model_err, -100e-12, samples)
    assert forward == near(3.0, rel=1e-3)
    assert backward == near(3.0, rel=1e-3)


def test_step_error_pct_bad_input():
    model_t, model_err, tr_t, tr_err = step_responses(200e-9)
    with pytest.raises(ValueError):
        measure.step_error_pct(model_t, model_err, tr_t[:1000], tr_err[:1000], 100e-12, [20e-9, 380e-9])
    with pytest.raises(ValueError):
        measure.step_error_pct(model_t, model_err, tr_t, tr_err, 0.0, [20e-9, 380e-9])
    with pytest.raises(ValueError):
        measure.step_error_pct(model_t, model_err, tr_t, tr_err, 100e-12, [])


# average_power

def test_average_power_window():
    # 1 mA with a 10 mA plateau from 2 to 3 ns and 0.1 ns ramps, read from 1.5 to 5.5 ns
    t = np.array([0, 1.9, 2.0, 3.0, 3.1, 10]) * 1e-9
    current = np.array([1, 1, 10, 10, 1, 1]) * 1e-3
    charge = (4e-9 * 1e-3) + (1.1e-9 * 9e-3)
    expected = 0.7 * charge / 4e-9
    assert measure.average_power(t, current, 0.7, 1.5e-9, 5.5e-9) == near(expected, rel=1e-12)


def test_average_power_supply_waveform():
    t = np.linspace(0, 1e-9, 11)
    assert measure.average_power(t, np.full(11, 2e-3), np.full(11, 0.665), 0, 1e-9) == near(1.33e-3)


def test_average_power_sign_and_window():
    vectors = {"time": np.linspace(0, 1e-9, 11), "i(vdd)": np.full(11, -2e-3)}
    current = measure.supply_current(vectors, "VDD")
    assert measure.average_power(vectors["time"], current, 0.7, 0, 1e-9) == near(1.4e-3)
    with pytest.raises(ValueError):
        measure.average_power(vectors["time"], vectors["i(vdd)"], 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power(vectors["time"], current, 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.average_power(vectors["time"], current, 0.7, 0.6e-9, 0.5e-9)


# worst

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0], [1.0, 2.0, -3.0]])
def test_worst_magnitude_any_order(values):
    assert measure.worst(values) == -3.0


@pytest.mark.parametrize("values", [[3.1, 2.9, 3.3], [3.3, 2.9, 3.1], [2.9, 3.1, 3.3]])
def test_worst_low_is_bad(values):
    assert measure.worst(values, key=lambda value: -value) == 2.9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_named(order):
    results = list({"tt": 4.1, "ss": 3.2, "ff": 5.0}.items())[::order]
    assert measure.worst(results, key=lambda item: item[1]) == ("ff", 5.0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan, 2.0], [np.nan, 1.0], [1.0, np.nan]])
def test_worst_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# correction after a phase step

REFERENCE = 4e-9


def step_record(cycles=12, step=-100e-12, decay=0.8, vctl_slope=-1e-4, extra_edge=None):
    """A loop after a step: feedback edges `step` from each reference edge, shrinking by `decay` a
    cycle, and vctl moving by vctl_slope a cycle from 0.375 V."""
    ref = np.arange(cycles + 1) * REFERENCE + 1e-9
    err = step * decay ** np.arange(cycles + 1)
    fb = list(ref + err)
    if extra_edge is not None:
        fb.append(ref[extra_edge] + 0.5 * REFERENCE)
    vctl = 0.375 + vctl_slope * np.arange(1, cycles + 2)
    return ref, np.array(sorted(fb)), err, vctl


def test_correction_known_answer():
    ref, fb, err, vctl = step_record()
    count_ok, sign_ok, moved = measure.correction(ref, fb, err, vctl, 0.375, 10)
    assert (count_ok, sign_ok) == (True, True)
    assert moved == near(-5.5e-4, rel=1e-6)


def test_correction_both_signs():
    ref, fb, err, vctl = step_record(step=+100e-12, vctl_slope=+1e-4)
    assert measure.correction(ref, fb, err, vctl, 0.375, 10)[:2] == (True, True)
    ref, fb, err, vctl = step_record(step=+100e-12, vctl_slope=-1e-4)
    assert measure.correction(ref, fb, err, vctl, 0.375, 10)[:2] == (True, False)


def test_correction_catches_wrong_sign_and_growth():
    ref, fb, err, vctl = step_record(vctl_slope=+1e-4)
    assert measure.correction(ref, fb, err, vctl, 0.375, 10)[1] is False
    ref, fb, err, vctl = step_record(decay=1.1)
    assert measure.correction(ref, fb, err, vctl, 0.375, 10)[1] is False


def test_correction_catches_extra_or_missing_edge():
    ref, fb, err, vctl = step_record(extra_edge=4)
    assert measure.correction(ref, fb, err, vctl, 0.375, 10)[0] is False
    ref, fb, err, vctl = step_record()
    assert measure.correction(ref, np.delete(fb, 6), err, vctl, 0.375, 10)[0] is False


def test_correction_counts_through_a_zero_crossing():
    """An error that overshoots through zero inside the first cycles (a fast corner) still has one
    feedback edge at each reference edge; it had moved an edge across a period boundary."""
    ref = np.arange(13) * REFERENCE + 1e-9
    err = np.array([-90, -80, -70, -58, -47, -36, -27, -18, -10, -3, 3, 9, 12]) * 1e-12
    vctl = 0.375 - 1e-4 * np.arange(1, 14)
    count_ok, sign_ok, _ = measure.correction(ref, ref + err, err, vctl, 0.375, 10)
    assert (count_ok, sign_ok) == (True, True)


def test_correction_refuses_short_or_garbled_record():
    ref, fb, err, vctl = step_record(cycles=5)
    with pytest.raises(ValueError):
        measure.correction(ref, fb, err, vctl, 0.375, 10)
    ref, fb, err, vctl = step_record()
    err[3] = np.nan
    with pytest.raises(ValueError):
        measure.correction(ref, fb, err, vctl, 0.375, 10)
    with pytest.raises(ValueError):
        measure.correction(ref, fb, np.zeros_like(err), vctl, 0.375, 10)


def test_held_counts_trailing_flags():
    assert measure.held([0, 1, 1, 0, 1, 1, 1]) == 3
    assert measure.held([1, 1, 1, 1]) == 4
    assert measure.held([1, 1, 1, 0]) == 0
    with pytest.raises(ValueError):
        measure.held([])


def test_simulator_errors_catch_a_logic_library_that_does_not_load():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import spice
    log = "Circuit: loop\nd_cosim failed to load simulation binary /nowhere/logic.so\nDone\n"
    assert spice.errors(log) == ["d_cosim failed to load simulation binary /nowhere/logic.so"]
    assert spice.errors("Circuit: loop\nNo errors\n") == []


def test_simulator_errors_catch_a_logic_library_of_another_width():
    # d_cosim only warns, and then hands the bits over shifted
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import spice
    line = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 22/37."
    assert spice.errors(f"Circuit: loop\n{line}\nDone\n") == [line]
