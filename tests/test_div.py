"""Known-answer tests of the divider bench's measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import div

FREQUENCY = 10e9
VDD = 0.7


def square(times, ratio, offset=0.0):
    phase = ((times - offset) * FREQUENCY / ratio) % 1.0
    return np.where(phase < 0.5, VDD, 0.0)


def waves(div4_ratio=4, div_ratio=16):
    times = np.arange(div.CYCLES * div.POINTS_PER_CYCLE + 1) / (FREQUENCY * div.POINTS_PER_CYCLE)
    clock = square(times, 1)
    return times, clock, square(times, div4_ratio, 0.3e-9), square(times, div_ratio, 0.7e-9)


def write(folder, times, clock, div4, divided):
    path = Path(folder) / "wave.txt"
    np.savetxt(path, np.column_stack([times, clock, div4, divided]))
    return path


def hold(times, wave, begin, end, level):
    wave = wave.copy()
    wave[(times >= begin) & (times < end)] = level
    return wave


# check

def test_clean_divide_by_16_passes(tmp_path):
    assert div.check(write(tmp_path, *waves()), FREQUENCY, VDD)


@pytest.mark.parametrize("div4_ratio, div_ratio", [(4, 8), (4, 32), (2, 16), (8, 16)])
def test_wrong_ratio_fails(tmp_path, div4_ratio, div_ratio):
    assert not div.check(write(tmp_path, *waves(div4_ratio, div_ratio)), FREQUENCY, VDD)


@pytest.mark.parametrize("begin", [2.0e-9, 5.0e-9])
def test_dropped_div4_edge_fails_early_or_late(tmp_path, begin):
    times, clock, div4, divided = waves()
    div4 = hold(times, div4, begin, begin + 0.4e-9, 0.0)
    assert not div.check(write(tmp_path, times, clock, div4, divided), FREQUENCY, VDD)


@pytest.mark.parametrize("begin", [2.5e-9, 4.5e-9])
def test_dropped_div_edge_fails_early_or_late(tmp_path, begin):
    times, clock, div4, divided = waves()
    divided = hold(times, divided, begin, begin + 1.6e-9, 0.0)
    assert not div.check(write(tmp_path, times, clock, div4, divided), FREQUENCY, VDD)


def test_stuck_output_fails(tmp_path):
    times, clock, div4, divided = waves()
    divided = hold(times, divided, 3.0e-9, times[-1] + 1, VDD)
    assert not div.check(write(tmp_path, times, clock, div4, divided), FREQUENCY, VDD)


def test_small_swing_fails(tmp_path):
    times, clock, div4, divided = waves()
    assert not div.check(write(tmp_path, times, clock, div4, 0.2 + 0.5 * divided), FREQUENCY, VDD)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        div.check(tmp_path / "wave.txt", FREQUENCY, VDD)


def test_garbled_file_raises(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(clk)\n0 0\n")
    with pytest.raises(ValueError):
        div.check(tmp_path / "wave.txt", FREQUENCY, VDD)


# search

def test_search_finds_the_limit():
    found = div.search(lambda frequency: frequency <= 13.3e9)
    assert 13.3e9 - div.RESOLUTION < found <= 13.3e9


def test_search_stops_at_the_first_failure():
    # a window that fails at the 12 GHz grid point hides the pass above it
    found = div.search(lambda frequency: not 11.5e9 < frequency < 12.5e9)
    assert 11.5e9 - div.RESOLUTION < found <= 11.5e9


@pytest.mark.parametrize("limit", [2.1e9, 4.0e9, 7.9e9, 13.3e9, 15.8e9, 19.3e9, 24.8e9, 31.9e9, 40e9])
def test_search_matches_the_fine_grid(limit):
    visited = []

    def passes(frequency):
        visited.append(frequency)
        return frequency <= limit

    found = div.search(passes)
    assert found == div.search(lambda frequency: frequency <= limit, first=4e9, grid=4e9)
    assert visited[0] == div.POWER_CLOCK and len(visited) <= 10


def test_search_below_the_first_grid_point():
    found = div.search(lambda frequency: frequency <= 2.1e9)
    assert 2.1e9 - div.RESOLUTION < found <= 2.1e9


# headroom and supply

def test_headroom_known_answer():
    assert div.headroom(9e9, 6e9) == pytest.approx(1.5)
    assert div.headroom(6e9, 9e9) == pytest.approx(2 / 3)


def test_headroom_rejects_zero_ring():
    with pytest.raises(ValueError):
        div.headroom(9e9, 0.0)


def test_supply_reads_the_measure_line():
    log = "supply              =  -1.250000e-04 from=  1.0e-09 to=  1.6e-08\n"
    assert div.supply(log) == pytest.approx(-1.25e-4)


def test_supply_missing_raises():
    with pytest.raises(ValueError):
        div.supply("no measure here\n")


def test_power_is_positive_and_in_microwatts():
    log = "supply              =  -1.250000e-04 from=  1.0e-09 to=  1.6e-08\n"
    assert div.power_uw(log, 0.7) == pytest.approx(87.5)


def test_supply_reads_a_named_measure():
    log = ("supply              =  -1.250000e-04 from=  1.0e-09 to=  1.6e-08\n"
           "tap_supply          =  -2.000000e-05 from=  1.0e-09 to=  1.6e-08\n")
    assert div.power_uw(log, 0.7, "tap_supply") == pytest.approx(14.0)
    assert div.power_uw(log, 0.7) == pytest.approx(87.5)


# rise time

def test_rise_share_of_a_sine():
    times = np.linspace(0, 20 / FREQUENCY, 20001)
    wave = VDD / 2 * (1 - np.cos(2 * np.pi * FREQUENCY * times))
    assert div.rise_share(times, wave, 0.2 * VDD, 0.8 * VDD) == pytest.approx(0.2048, abs=0.001)


def test_rise_share_of_a_trapezoid():
    times = np.linspace(0, 20 / FREQUENCY, 20001)
    phase = (times * FREQUENCY) % 1.0
    wave = VDD * np.clip(np.minimum(phase / 0.1, (0.6 - phase) / 0.1), 0, 1)
    assert div.rise_share(times, wave, 0.2 * VDD, 0.8 * VDD) == pytest.approx(0.06, abs=0.001)


def test_rise_share_flat_wave_fails():
    times = np.linspace(0, 20 / FREQUENCY, 2001)
    with pytest.raises(ValueError):
        div.rise_share(times, np.zeros_like(times), 0.2 * VDD, 0.8 * VDD)
