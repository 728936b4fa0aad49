"""Known answers for the monitor bench's reading and its short sweep."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import monitor  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
STEP = 10e-12


def ramp(time, rises, falls, edge=10e-12):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    return VDD * wave


def record(skews_ps, codes):
    """Detector pulses at the given skews, and samplers that hold each comparison's code until the
    next one starts."""
    skews, cycles = monitor.schedule(skews_ps)
    stop = monitor.START + len(cycles) * monitor.PERIOD
    time = np.arange(0, stop, 0.25e-12)
    up = ramp(time, [cycle[0] for cycle in cycles], [cycle[2] for cycle in cycles])
    dn = ramp(time, [cycle[1] for cycle in cycles], [cycle[2] for cycle in cycles])
    samples = np.zeros((9, len(time)))
    for index, code in enumerate(codes, start=1):
        begin = monitor.START + index * monitor.PERIOD
        held = (time >= begin + 150e-12) & (time < begin + monitor.PERIOD)
        samples[:abs(code), held] = VDD
        samples[8, held] = VDD if code > 0 else 0.0
    return time, up, dn, samples, skews, cycles, stop


def test_readings_known_answer():
    codes, errors = monitor.readings(*record([-30, 0, 25], [-3, 0, 2]), STEP, VDD / 2)
    assert codes.tolist() == [-3, 0, 2]
    assert errors == pytest.approx([0.0, 0.0, -0.5], abs=1e-3)


def test_readings_catch_a_wrong_sign():
    _, errors = monitor.readings(*record([-30, 25], [3, -2]), STEP, VDD / 2)
    assert errors == pytest.approx([6.0, -4.5], abs=1e-3)


def test_readings_scale_with_the_step():
    _, errors = monitor.readings(*record([20], [1]), 2 * STEP, VDD / 2)
    assert errors == pytest.approx([0.0], abs=1e-3)


def test_readings_missing_edge_fails():
    time, up, dn, samples, skews, cycles, stop = record([-30, 25], [-3, 2])
    dn[time > monitor.START + 1.5 * monitor.PERIOD] = 0.0
    with pytest.raises(spice.SimulationError):
        monitor.readings(time, up, dn, samples, skews, cycles, stop, STEP, VDD / 2)


def test_arguments(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert monitor.arguments([]) == ("tt", None, False)
    assert monitor.arguments(["ss", "125", "--fit"]) == ("ss", 125.0, True)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert monitor.arguments(["--fit"]) == ("ff", None, True)
    assert monitor.arguments([]) == ("ff", None, False)


def test_pulses_end_before_the_next_comparison():
    # the long first comparison and the widest skews leave at least 100 ps before the next one
    _, cycles = monitor.schedule(monitor.SKEWS_PS)
    for (_, _, end), (up, dn, _) in zip(cycles[:-1], cycles[1:]):
        assert min(up, dn) - (end + monitor.EDGE) >= 100e-12


def test_short_sweep_is_every_third_skew():
    assert set(monitor.FIT_SKEWS_PS) <= set(monitor.SKEWS_PS)
    assert monitor.FIT_SKEWS_PS.tolist() == list(range(-40, 39, 6))


def ideal_errors(skews_ps, step_ps, offset_ps):
    return np.floor((skews_ps - offset_ps) / step_ps) - skews_ps / step_ps


@pytest.mark.parametrize("step_ps", [7.98, 10.14, 13.57])
def test_short_sweep_keeps_the_mean_offset(step_ps):
    # an ideal line at the three corners' measured steps, over every offset
    for offset in np.linspace(0, step_ps, 51):
        full = ideal_errors(monitor.SKEWS_PS, step_ps, offset).mean()
        short = ideal_errors(monitor.FIT_SKEWS_PS, step_ps, offset).mean()
        assert abs(short - full) < 0.1


def test_every_fifth_skew_would_alias():
    worst = max(abs(ideal_errors(monitor.SKEWS_PS[::5], 10.14, offset).mean()
                    - ideal_errors(monitor.SKEWS_PS, 10.14, offset).mean()) for offset in np.linspace(0, 10.14, 51))
    assert worst > 0.3


# the deck's record, by name

def write_record(path, names, rows=4):
    table = np.column_stack([np.arange(rows) * 1e-12] + [np.full(rows, 0.1 * (index + 1)) for index in range(len(names))])
    header = " ".join(["time"] + names)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in table) + "\n")
    return path


def test_record_read_by_name(tmp_path):
    waves = monitor.read_record(write_record(tmp_path / "monitor.txt", monitor.COLUMNS))
    assert list(waves)[1:] == monitor.COLUMNS
    assert waves["v(vdd)"][0] == pytest.approx(0.1)
    assert waves["i(vmonitor)"][0] == pytest.approx(0.2)
    assert waves["v(xmon.tap8)"][0] == pytest.approx(0.1 * len(monitor.COLUMNS))


def test_deck_writes_the_columns_the_reader_expects():
    _, cycles = monitor.schedule(monitor.FIT_SKEWS_PS)
    text = monitor.deck(cycles, 6e-9, "tt", 25)
    line = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert line.split()[1:] == ["monitor.txt"] + monitor.COLUMNS
    assert "set wr_vecnames" in text


@pytest.mark.parametrize("change", ["missing", "reordered", "extra"])
def test_record_with_other_columns_fails(tmp_path, change):
    names = list(monitor.COLUMNS)
    if change == "missing":
        names.remove("v(lead)")
    elif change == "reordered":
        names[2], names[3] = names[3], names[2]
    else:
        names.append("v(xmon.clk)")
    with pytest.raises(spice.SimulationError, match="not the deck's"):
        monitor.read_record(write_record(tmp_path / "monitor.txt", names))


def test_record_without_header_or_garbled_fails(tmp_path):
    path = write_record(tmp_path / "monitor.txt", monitor.COLUMNS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError):
        monitor.read_record(path)
    path.write_text("\n".join(lines[:2] + [lines[2][:30]] + lines[3:]) + "\n")
    with pytest.raises(ValueError):
        monitor.read_record(path)
    with pytest.raises(OSError):
        monitor.read_record(tmp_path / "none.txt")


# tap step

def taps(delays_ps, start=400e-12, falling_first=False):
    time = np.arange(0, 1000e-12, 0.5e-12)
    edges = start + np.concatenate(([0.0], np.cumsum(delays_ps))) * 1e-12
    waves = [ramp(time, [edge], [2e-9]) for edge in edges]
    if falling_first:
        # a tap still high from the comparison before falls first
        waves = [np.where(time < edge - 60e-12, VDD, wave) for edge, wave in zip(edges, waves)]
    return time, waves, edges


@pytest.mark.parametrize("falling_first", [False, True])
def test_tap_steps_known_answer(falling_first):
    delays_ps = [9.0, 10.0, 12.0, 10.0, 11.0, 10.0, 8.0, 10.0]
    time, waves, _ = taps(delays_ps, falling_first=falling_first)
    delays, step = monitor.tap_steps(time, waves, VDD / 2, 300e-12, 700e-12)
    assert delays * 1e12 == pytest.approx(delays_ps, abs=1e-3)
    assert step == pytest.approx(10e-12, abs=1e-15)


@pytest.mark.parametrize("order", [(14.0, 7.0), (7.0, 14.0)])
def test_tap_steps_largest_and_least_in_either_order(order):
    delays_ps = [10.0] * 8
    delays_ps[1], delays_ps[6] = order
    time, waves, _ = taps(delays_ps)
    delays, step = monitor.tap_steps(time, waves, VDD / 2, 300e-12, 700e-12)
    assert delays.max() == pytest.approx(14e-12, abs=1e-15)
    assert delays.min() == pytest.approx(7e-12, abs=1e-15)
    assert step == pytest.approx(10.125e-12, abs=1e-15)


def test_tap_steps_twice_as_long():
    time, waves, _ = taps([20.0] * 8, start=350e-12)
    _, step = monitor.tap_steps(time, waves, VDD / 2, 300e-12, 700e-12)
    assert step == pytest.approx(20e-12, abs=1e-15)


def test_tap_steps_swapped_or_missing_tap_fails():
    time, waves, _ = taps([10.0] * 8)
    waves[3], waves[4] = waves[4], waves[3]
    with pytest.raises(spice.SimulationError, match="out of order"):
        monitor.tap_steps(time, waves, VDD / 2, 300e-12, 700e-12)
    time, waves, _ = taps([10.0] * 8)
    waves[5] = np.zeros_like(time)
    with pytest.raises(spice.SimulationError, match="no rising edge"):
        monitor.tap_steps(time, waves, VDD / 2, 300e-12, 700e-12)


# figures of the sweep

@pytest.mark.parametrize("order", [(1.2, -1.8), (-1.8, 1.2)])
def test_reading_figures_worst_of_either_sign(order):
    skews = np.array([150.0, -20.0, 0.0, 20.0]) * 1e-12
    codes = [-2, 0, 2]
    errors = [order[0], 0.3, order[1]]
    worst, offset, zero = monitor.reading_figures(skews, codes, errors)
    assert worst == pytest.approx(1.8)
    assert offset == pytest.approx(-0.1)
    assert zero == 0


def test_reading_figures_zero_skew_code():
    skews = np.array([150.0, -10.0, 0.0, 10.0]) * 1e-12
    assert monitor.reading_figures(skews, [-1, 1, 2], [0.0, 1.0, 1.0])[2] == 1
    assert monitor.reading_figures(skews[[0, 1, 3]], [-1, 2], [0.0, 1.0])[2] is None


def test_reading_figures_from_the_readings():
    # codes one step high at every skew: the offset is +1 and the worst 1, whatever the sign of the skew
    codes, errors = monitor.readings(*record([-30, 0, 20], [-2, 1, 3]), STEP, VDD / 2)
    worst, offset, zero = monitor.reading_figures(np.array([150, -30, 0, 20]) * 1e-12, codes, errors)
    assert worst == pytest.approx(1.0, abs=1e-3)
    assert offset == pytest.approx(1.0, abs=1e-3)
    assert zero == 1


def test_reading_figures_garbled_fails():
    skews = np.array([150.0, -10.0, 10.0]) * 1e-12
    with pytest.raises(spice.SimulationError):
        monitor.reading_figures(skews, [-1, 1], [0.0, float("nan")])
    with pytest.raises(spice.SimulationError):
        monitor.reading_figures(skews, [-1, 1], [0.0])
    with pytest.raises(spice.SimulationError):
        monitor.reading_figures(skews[:1], [], [])
