"""Known-answer tests of the duty-cycle monitor bench's measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import duty

VDD = 0.7
FREQUENCY = 4e9


def trapezoid(times, duty_pct, edge=12e-12, delay=0.0, fall_delay=None):
    """A rail-to-rail clock with linear edges, its mid-rail crossings duty_pct apart."""
    period = 1 / FREQUENCY
    fall_delay = delay if fall_delay is None else fall_delay
    phase = (times - delay) % period
    rise_at = edge / 2
    fall_at = duty_pct / 100 * period + edge / 2 + (fall_delay - delay)
    up = np.clip((phase - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((phase - fall_at) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def sweep_times():
    return np.linspace(0, duty.stop_time(), 200001)


# threshold and reading

def test_thresholds_span_the_ladder():
    assert duty.threshold(0) == pytest.approx(42.5)
    assert duty.threshold(duty.CODES - 1) == pytest.approx(57.5)


@pytest.mark.parametrize("true_duty, expected", [(46.2, 46.0), (50.9, 51.0), (55.1, 55.0)])
def test_reading_of_a_known_duty(true_duty, expected):
    bits = [duty.threshold(code) < true_duty for code in range(duty.CODES)]
    assert duty.reading(bits) == pytest.approx(expected)


def test_reading_at_the_ends_of_the_range():
    assert duty.reading([False] * duty.CODES) == pytest.approx(42.0)
    assert duty.reading([True] * duty.CODES) == pytest.approx(58.0)


def test_reading_counts_a_bubble_once():
    bits = [True] * 4 + [False, True] + [False] * (duty.CODES - 6)
    assert not duty.monotonic(bits)
    assert duty.reading(bits) == pytest.approx(47.0)


def test_reading_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        duty.reading([True] * (duty.CODES - 1))


# decisions

def test_decisions_follow_the_slot_ends():
    times = sweep_times()
    flip = duty.SWEEP_START + 5 * duty.SLOT + duty.SLOT / 2
    wave = np.where(times < flip, VDD, 0.0)
    bits = duty.decisions(times, wave, VDD)
    assert list(bits) == [True] * 5 + [False] * (duty.CODES - 5)


def test_decisions_refuse_a_wave_that_ends_early():
    times = np.linspace(0, duty.stop_time() / 2, 1000)
    with pytest.raises(ValueError):
        duty.decisions(times, np.zeros_like(times), VDD)


# averager

@pytest.mark.parametrize("true_duty", [40.0, 55.0])
def test_average_of_the_inverted_tap_gives_the_duty(true_duty):
    times = sweep_times()
    tap = VDD - trapezoid(times, true_duty)
    assert duty.average_duty(times, tap, VDD) == pytest.approx(true_duty, abs=0.05)


def test_settle_time_of_a_known_exponential():
    times = np.linspace(0, duty.stop_time(), 20001)
    tau, step, final = 5e-9, 0.35, 0.3
    average = final + step * np.exp(-times / tau)
    expected = tau * math.log(step / (duty.SETTLE_BAND / 100 * VDD))
    assert duty.settle_time(times, average, VDD, duty.SWEEP_START) == pytest.approx(expected, rel=0.01)


def test_settle_time_from_below():
    times = np.linspace(0, duty.stop_time(), 20001)
    tau, step, final = 8e-9, 0.3, 0.4
    average = final - step * np.exp(-times / tau)
    expected = tau * math.log(step / (duty.SETTLE_BAND / 100 * VDD))
    assert duty.settle_time(times, average, VDD, duty.SWEEP_START + 2 * duty.SLOT) == pytest.approx(expected, rel=0.02)


def test_settle_time_ignores_a_fixed_error():
    times = np.linspace(0, duty.stop_time(), 20001)
    tau = 5e-9
    average = 0.3 + 0.005 + 0.35 * np.exp(-times / tau)
    expected = tau * math.log(0.35 / (duty.SETTLE_BAND / 100 * VDD))
    assert duty.settle_time(times, average, VDD, duty.SWEEP_START) == pytest.approx(expected, rel=0.01)


def test_settle_time_refuses_an_averager_still_moving_at_the_read():
    times = np.linspace(0, duty.stop_time(), 20001)
    average = 0.3 + 0.35 * np.exp(-times / 20e-9)
    with pytest.raises(ValueError):
        duty.settle_time(times, average, VDD, duty.SWEEP_START)


def test_settle_time_refuses_a_late_step():
    times = np.linspace(0, duty.stop_time(), 20001)
    average = np.where(times < duty.SWEEP_START - duty.SLOT / 2, 0.33, 0.30)
    with pytest.raises(ValueError):
        duty.settle_time(times, average, VDD, duty.SWEEP_START)


def test_settle_time_refuses_a_wave_that_ends_early():
    times = np.linspace(0, duty.SWEEP_START / 2, 1000)
    with pytest.raises(ValueError):
        duty.settle_time(times, np.full_like(times, 0.3), VDD, duty.SWEEP_START)


# worst

@pytest.mark.parametrize("values", [[0.2, -0.7, 0.1], [-0.7, 0.2, 0.1], [0.1, 0.2, -0.7]])
def test_worst_picks_the_largest_magnitude_in_any_order(values):
    assert duty.worst(values) == pytest.approx(0.7)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_refuses_empty_or_garbled(values):
    with pytest.raises(ValueError):
        duty.worst(values)


# tap load

def test_added_delay_separates_rise_and_fall():
    times = np.arange(0, 8 / FREQUENCY, 0.1e-12)
    bare = trapezoid(times, 50)
    tapped = trapezoid(times, 50, delay=0.3e-12, fall_delay=0.1e-12)
    rise, fall = duty.added_delay(times, tapped, bare, VDD / 2, 2 / FREQUENCY)
    assert rise == pytest.approx(0.3e-12, abs=0.01e-12)
    assert fall == pytest.approx(0.1e-12, abs=0.01e-12)


def test_added_delay_keeps_its_sign():
    times = np.arange(0, 8 / FREQUENCY, 0.1e-12)
    bare = trapezoid(times, 50, delay=0.2e-12)
    tapped = trapezoid(times, 50)
    rise, fall = duty.added_delay(times, tapped, bare, VDD / 2, 2 / FREQUENCY)
    assert rise == pytest.approx(-0.2e-12, abs=0.01e-12)
    assert fall == pytest.approx(-0.2e-12, abs=0.01e-12)


def test_added_delay_refuses_a_flat_lane():
    times = np.arange(0, 8 / FREQUENCY, 0.1e-12)
    with pytest.raises(ValueError):
        duty.added_delay(times, np.zeros_like(times), trapezoid(times, 50), VDD / 2, 2 / FREQUENCY)


# wave files

def test_load_reads_the_columns(tmp_path):
    path = tmp_path / "edge.txt"
    times = np.linspace(0, 1e-9, 50)
    np.savetxt(path, np.column_stack([times, times * 2, times * 3]))
    read_times, (first, second) = duty.load(path, 2)
    assert np.allclose(first, times * 2) and np.allclose(second, times * 3)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        duty.load(tmp_path / "edge.txt", 2)


def test_load_refuses_wrong_columns(tmp_path):
    path = tmp_path / "edge.txt"
    np.savetxt(path, np.ones((50, 2)))
    with pytest.raises(ValueError):
        duty.load(path, 2)


def test_load_refuses_text(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("time v(tapped) v(bare)\nnot numbers at all\n")
    with pytest.raises(ValueError):
        duty.load(path, 2)


def test_load_refuses_nan(tmp_path):
    path = tmp_path / "edge.txt"
    data = np.ones((50, 3))
    data[10, 1] = np.nan
    np.savetxt(path, data)
    with pytest.raises(ValueError):
        duty.load(path, 2)
