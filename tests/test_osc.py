"""Known-answer tests of the oscillator bench's duty-cycle measurement."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import osc  # noqa: E402
import spice  # noqa: E402

PERIOD = 250e-12


def square(duty, start_high, cycles=8, step=0.5e-12, edge=10e-12):
    """A 0 to 0.7 V trapezoid clock crossing 0.35 V with the given high share, starting high or low."""
    offset = -duty / 200 if start_high else 0.25
    corners, levels = [], []
    for cycle in range(-1, cycles + 2):
        rise = (cycle + offset) * PERIOD
        fall = rise + duty / 100 * PERIOD
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, 0.7, 0.7, 0.0]
    times = np.arange(0.0, cycles * PERIOD, step)
    return times, np.interp(times, corners, levels)


@pytest.mark.parametrize("start_high", [True, False])
@pytest.mark.parametrize("duty", [30.0, 50.0, 70.0])
def test_duty_known_answer(duty, start_high):
    times, values = square(duty, start_high)
    measured, frequency = osc.duty_cycle(times, values, 0.35)
    assert measured == pytest.approx(duty, abs=0.3)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-3)


def test_duty_complement():
    times, values = square(30.0, True)
    measured, _ = osc.duty_cycle(times, 0.7 - values, 0.35)
    assert measured == pytest.approx(70.0, abs=0.3)


@pytest.mark.parametrize("order", [(30.0, 60.0), (60.0, 30.0)])
def test_duty_figures_pick_extremes(order):
    times, first = square(order[0], True)
    _, second = square(order[1], False)
    low, high, frequency = osc.duty_figures(times, [first, second], 0.35)
    assert low == pytest.approx(30.0, abs=0.3)
    assert high == pytest.approx(60.0, abs=0.3)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-3)


def test_duty_flat_wave_fails():
    times = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(spice.SimulationError):
        osc.duty_cycle(times, np.full_like(times, 0.7), 0.35)


def test_duty_glitch_fails():
    times, values = square(50.0, True)
    glitch = (times > 3.1 * PERIOD) & (times < 3.1 * PERIOD + 5e-12)
    values = np.where(glitch, 0.0, values)
    with pytest.raises(spice.SimulationError):
        osc.duty_cycle(times, values, 0.35)


def test_duty_garbled_fails():
    times, values = square(50.0, True)
    values[100] = np.nan
    with pytest.raises(spice.SimulationError):
        osc.duty_cycle(times, values, 0.35)
    with pytest.raises(spice.SimulationError):
        osc.duty_cycle(times[:-1], values, 0.35)


@pytest.mark.parametrize("flip", [False, True])
def test_duty_point_prefers_window_centre(flip):
    # two bands reach 4.5 GHz inside the window; the one nearer the centre is taken
    columns = len(osc.TABLE_POINTS)
    slow = np.linspace(4.0e9, 4.6e9, columns)
    fast = np.linspace(4.3e9, 4.9e9, columns)
    table = np.array([fast, slow] if flip else [slow, fast])
    band, vctl = osc.duty_point(table, 0.7)
    low, _, width = osc.window(0.7)
    assert band == (0 if flip else 1)
    assert low <= vctl <= low + width


@pytest.mark.parametrize("lag", [12e-12, 40e-12])
def test_delays_known_answer(lag):
    times, first = square(50.0, True)
    second = np.interp(times - lag, times, first)
    rise, fall = osc.delays(times, first, second, 0.35)
    assert rise == pytest.approx(lag, abs=0.05e-12)
    assert fall == pytest.approx(lag, abs=0.05e-12)


def test_delays_flat_wave_fails():
    times, first = square(50.0, True)
    with pytest.raises(spice.SimulationError):
        osc.delays(times, first, np.zeros_like(first), 0.35)


@pytest.mark.parametrize("order", [(0.3e-12, -0.4e-12), (-0.4e-12, 0.3e-12)])
def test_rms_shift_sums_devices(order):
    nominal = [30e-12, 20e-12]
    shifted = [[30e-12 + order[0], 20e-12], [30e-12 + order[1], 20e-12 + 0.1e-12]]
    per_delay, worst = osc.rms_shift(nominal, shifted)
    assert per_delay[0] == pytest.approx(0.5e-12, rel=1e-6)
    assert per_delay[1] == pytest.approx(0.1e-12, rel=1e-6)
    assert worst == pytest.approx(0.5e-12, rel=1e-6)


def test_rms_shift_garbled_fails():
    with pytest.raises(spice.SimulationError):
        osc.rms_shift([1.0, 2.0], [[1.0, float("nan")]])
    with pytest.raises(spice.SimulationError):
        osc.rms_shift([1.0, 2.0], [1.0, 2.0])


def test_mismatch_devices_known_answer():
    text = "* cell\nNp1 mid in vdd vdd pmos_lvt l=20n nfin=32 $ note\nNst tail nb vss vss nmos_lvt l=40n nfin=8\n"
    found = dict(osc.mismatch_devices(text, 0.030))
    assert found["np1"] == pytest.approx(0.030 / np.sqrt(32), rel=1e-6)
    assert found["nst"] == pytest.approx(0.030 / 4, rel=1e-6)


def test_mismatch_devices_empty_fails():
    with pytest.raises(spice.SimulationError):
        osc.mismatch_devices("* nothing here\nR1 a b 1k\n", 0.030)


def test_mismatch_devices_of_the_ring_stage():
    text = (spice.ROOT / "analog/ring_stage.sp").read_text()
    found = dict(osc.mismatch_devices(text, 0.030))
    assert len(found) == 16
    assert {"ntbp", "ntbn", "nhbp", "nhbn", "ntfp", "ntfn", "nhfp", "nhfn"} <= set(found)
    assert found["ntbp"] == pytest.approx(0.030 / np.sqrt(96 * 100 / 20), rel=1e-6)
    assert found["nhfn"] == pytest.approx(0.030 / np.sqrt(48 * 80 / 20), rel=1e-6)


# band bias hold

def held(nb_raw, nb_band, pb_raw, pb_band):
    return osc.held(*(np.asarray(wave, float) for wave in (nb_raw, nb_band, pb_raw, pb_band)))


def test_held_known_answer():
    ramp = np.linspace(0.38, 0.39, 50)
    nb, pb = held(ramp, ramp - 0.002, ramp - 0.1, ramp - 0.1 + np.linspace(0.003, 0.001, 50))
    assert nb == pytest.approx(0.002, rel=1e-6)
    assert pb == pytest.approx(0.003, rel=1e-6)


def test_held_capacitor_from_zero_fails():
    raw = np.full(50, 0.38)
    band = np.concatenate([np.zeros(5), raw[5:]])
    with pytest.raises(spice.SimulationError, match="off its raw node"):
        held(raw, band, raw - 0.1, raw - 0.1)
    with pytest.raises(spice.SimulationError, match="off its raw node"):
        held(raw - 0.1, raw - 0.1, raw, band)


def test_held_garbled_fails():
    raw = np.full(50, 0.38)
    band = raw.copy()
    band[7] = np.nan
    with pytest.raises(spice.SimulationError):
        held(raw, band, raw, raw)


def test_deck_follows_the_new_ports():
    text = osc.deck(7, 0.7, 25)
    assert "Xring p0 p1 p2 p3 p4 p5 p6 p7 nb_band pb_band nf pf vring 0 ring" in text
    assert "Xslew nb_raw nb_band pb_band search vbias 0 slew_rc" in text
    assert "Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vbias 0 bias" in text
    taps = [line for line in text.splitlines() if line.endswith(" div_tap")]
    assert taps == [f"Xtap{k} p{k} tap{k} vtap 0 div_tap" for k in range(8)]
    assert "Cdivider tap0 0 1e-15" in text and "Cdivider p0" not in text


# band frequencies and powers

VDD = 0.7
# supply currents drawn by ring, buffers, bias and taps (A), unequal so a swapped column shows
CURRENTS = (1.0e-3, 2.0e-3, 0.5e-3, 0.25e-3)


def band_record(path, frequencies, points=osc.WINDOW_POINTS, step=2e-12, columns=13, start=osc.START,
                length=osc.SEGMENT):
    """A tuning run's file: p0 and p4 in antiphase at frequencies[i] in vctl segment i, phase
    continuous, constant supply currents that grow by a tenth a segment, and the ladder and band
    bias nodes flat."""
    stop = start + length * (len(points) - 1)
    times = np.arange(0.0, stop + step / 2, step)
    segment = np.clip(np.floor((times - start) / length).astype(int) + 1, 0, len(points) - 1)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.asarray(frequencies)[segment[:-1]] * np.diff(times))))
    p0 = 0.5 * VDD * (1 + np.sin(phase))
    currents = [-current * (1 + 0.1 * segment) for current in CURRENTS]
    low, high, _ = osc.window(VDD)
    flat = np.full_like(times, 0.38)
    data = np.column_stack([times, p0, VDD - p0, *currents[:3], np.full_like(times, low), np.full_like(times, high),
                            currents[3], flat, flat, flat - 0.1, flat - 0.1])
    np.savetxt(path, data[:, :columns], fmt="%.10e")
    return path


@pytest.mark.parametrize("frequencies", [(3.1e9, 3.6e9, 4.3e9, 5.0e9), (8.2e9, 6.0e9, 4.1e9, 2.05e9)])
def test_frequencies_known_answer(tmp_path, frequencies):
    path = band_record(tmp_path / "band.txt", frequencies)
    rows, low, high, hold = osc.frequencies(path, VDD, osc.WINDOW_POINTS)
    assert rows[:, 0] == pytest.approx(frequencies, rel=2e-4)
    for index in range(len(frequencies)):
        grown = 1 + 0.1 * index
        assert rows[index, 1:] == pytest.approx([current * grown * VDD for current in CURRENTS], rel=1e-6)
    assert (low, high) == pytest.approx(osc.window(VDD)[:2])
    assert hold == pytest.approx((0.0, 0.0))


def test_frequencies_every_point_of_an_edge_band(tmp_path):
    frequencies = np.linspace(6.0e9, 8.2e9, len(osc.POINTS))
    path = band_record(tmp_path / "band15.txt", frequencies, osc.POINTS)
    rows, *_ = osc.frequencies(path, VDD, osc.POINTS)
    assert rows[:, 0] == pytest.approx(frequencies, rel=2e-4)


SHORT = {"start": osc.TUNING_START, "segment": osc.TUNING_SEGMENT, "startup": osc.TUNING_STARTUP}


@pytest.mark.parametrize("frequencies", [(2.2e9, 2.4e9, 2.7e9, 3.0e9), (8.4e9, 6.0e9, 4.1e9, 2.2e9)])
def test_frequencies_of_the_short_segments(tmp_path, frequencies):
    path = band_record(tmp_path / "band15.txt", frequencies, osc.TUNING_EDGE_POINTS, start=osc.TUNING_START,
                       length=osc.TUNING_SEGMENT)
    rows, *_ = osc.frequencies(path, VDD, osc.TUNING_EDGE_POINTS, **SHORT)
    assert rows[:, 0] == pytest.approx(frequencies, rel=2e-4)
    assert rows[:, 1] == pytest.approx([CURRENTS[0] * (1 + 0.1 * index) * VDD for index in range(4)], rel=1e-6)


def test_short_segments_too_slow_a_ring_fails(tmp_path):
    # a ring under 2 GHz leaves fewer than three crossings in a short window
    path = band_record(tmp_path / "band3.txt", (3.0e9, 1.5e9, 3.5e9), osc.TABLE_POINTS, start=osc.TUNING_START,
                       length=osc.TUNING_SEGMENT)
    with pytest.raises(spice.SimulationError, match="fewer than three edges in vctl segment 1"):
        osc.frequencies(path, VDD, osc.TABLE_POINTS, **SHORT)


def test_windows_of_the_shared_deck():
    shared = np.array([(0.7, 1.5), (1.75, 2.6), (2.85, 3.7)]) * 1e-9
    short = np.array([(0.4, 1.15), (1.4, 2.1), (2.35, 3.05)]) * 1e-9
    assert np.array(osc.windows(3)) == pytest.approx(shared, rel=1e-9)
    assert np.array(osc.windows(3, **SHORT)) == pytest.approx(short, rel=1e-9)


def test_tuning_runs_cover_the_table():
    for band in osc.BANDS:
        points = osc.tuning_run(band)["points"]
        assert all(share in points for share in osc.TABLE_POINTS)
    assert osc.tuning_run(0)["points"][0] == -0.4 and "start" not in osc.tuning_run(0)
    assert osc.tuning_run(15)["points"][-1] == 1.2


def test_frequencies_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        osc.frequencies(tmp_path / "band3.txt", VDD, osc.WINDOW_POINTS)


def test_frequencies_garbled_file_fails(tmp_path):
    path = band_record(tmp_path / "band.txt", (3.1e9, 3.6e9, 4.3e9, 5.0e9))
    lines = path.read_text().splitlines()

    # a value ngspice could not compute, at a crossing of p0 and p4
    data = np.loadtxt(path)
    crossing = int(np.argmin(np.abs(data[:, 1] - data[:, 2]) + (data[:, 0] < 2e-9)))
    garbled = lines.copy()
    fields = garbled[crossing].split()
    fields[1] = "nan"
    garbled[crossing] = " ".join(fields)
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(spice.SimulationError):
        osc.frequencies(path, VDD, osc.WINDOW_POINTS)

    # a cut last line, and text in the table
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(ValueError):
        osc.frequencies(path, VDD, osc.WINDOW_POINTS)
    path.write_text("\n".join(lines[:50] + ["Error: simulation aborted"] + lines[50:]) + "\n")
    with pytest.raises(ValueError):
        osc.frequencies(path, VDD, osc.WINDOW_POINTS)


def test_frequencies_missing_column_fails(tmp_path):
    path = band_record(tmp_path / "band.txt", (3.1e9, 3.6e9, 4.3e9, 5.0e9), columns=12)
    with pytest.raises(spice.SimulationError, match="12 columns"):
        osc.frequencies(path, VDD, osc.WINDOW_POINTS)


def test_frequencies_short_run_fails(tmp_path):
    # the run ended inside the third segment
    path = band_record(tmp_path / "band.txt", (3.1e9, 3.6e9, 4.3e9, 5.0e9))
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] < osc.START + 1.2 * osc.SEGMENT], fmt="%.10e")
    with pytest.raises(spice.SimulationError, match="fewer than three edges"):
        osc.frequencies(path, VDD, osc.WINDOW_POINTS)


# band table

def table(centre=None):
    """An even ladder of 16 bands, 8 % apart at the window's centre, each spanning 30 % of its
    centre frequency (GHz)."""
    centre = np.asarray(centre if centre is not None else 2.5 * 1.08 ** np.arange(16), float)
    return np.column_stack([0.85 * centre, centre, 1.15 * centre])


def test_band_figures_known_answer():
    _, _, width = osc.window(VDD)
    found = osc.band_figures(table(), width)
    centre = 2.5 * 1.08 ** np.arange(16)
    assert found["fmin_ghz"] == pytest.approx(0.85 * 2.5, rel=1e-9)
    assert found["fmax_ghz"] == pytest.approx(1.15 * centre[-1], rel=1e-9)
    assert found["step_max_pct"] == pytest.approx(8.0, rel=1e-9)
    assert found["step_min_pct"] == pytest.approx(8.0, rel=1e-9)
    # overlap of band k with k + 1: (1.15 c - 0.85 x 1.08 c) / (0.30 c)
    assert found["overlap_min_pct"] == pytest.approx((1.15 - 0.85 * 1.08) / 0.30 * 100, rel=1e-9)
    nearest = int(np.argmin(np.abs(centre - 4.0)))
    assert found["kvco_band"] == nearest == 6
    assert found["kvco_ghz_per_v"] == pytest.approx(0.30 * centre[nearest] / width, rel=1e-9)


@pytest.mark.parametrize("where", [(2, 11), (11, 2)])
def test_band_figures_pick_the_worst_step_and_overlap_anywhere(where):
    # one step of 9.5 % and one of 5 %; the table is rebuilt from the steps
    steps = np.full(15, 1.08)
    steps[where[0]], steps[where[1]] = 1.095, 1.05
    centre = 2.5 * np.concatenate(([1.0], np.cumprod(steps)))
    found = osc.band_figures(table(centre), 0.175)
    assert found["step_max_pct"] == pytest.approx(9.5, rel=1e-9)
    assert found["step_min_pct"] == pytest.approx(5.0, rel=1e-9)
    assert found["overlap_min_pct"] == pytest.approx((1.15 - 0.85 * 1.095) / 0.30 * 100, rel=1e-9)


@pytest.mark.parametrize("narrow", [3, 12])
def test_band_figures_least_overlap_of_a_narrow_band(narrow):
    rows = table()
    rows[narrow, 2] = rows[narrow, 1] * 0.90
    found = osc.band_figures(rows, 0.175)
    expected = (rows[narrow, 2] - rows[narrow + 1, 0]) / (rows[narrow, 2] - rows[narrow, 0]) * 100
    assert found["overlap_min_pct"] == pytest.approx(expected, rel=1e-9)
    assert expected < 0


def test_band_figures_reversed_table_narrows_the_range():
    found = osc.band_figures(table()[::-1], 0.175)
    centre = 2.5 * 1.08 ** np.arange(16)
    assert found["fmin_ghz"] == pytest.approx(0.85 * centre[-1], rel=1e-9)
    assert found["fmax_ghz"] == pytest.approx(1.15 * 2.5, rel=1e-9)
    assert found["step_max_pct"] < 0


def test_band_figures_garbled_table_fails():
    rows = table()
    with pytest.raises(spice.SimulationError):
        osc.band_figures(rows[:15], 0.175)
    with pytest.raises(spice.SimulationError):
        osc.band_figures(rows[:, :2], 0.175)
    rows[4, 1] = np.nan
    with pytest.raises(spice.SimulationError):
        osc.band_figures(rows, 0.175)
    flat = table()
    flat[7, 2] = flat[7, 0]
    with pytest.raises(spice.SimulationError, match="do not rise"):
        osc.band_figures(flat, 0.175)
