"""Known-answer tests of the reference spur bench's measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench/blocks"))
import pfd  # noqa: E402
import pfdcp  # noqa: E402
import spice  # noqa: E402

REFERENCE = 250e6
PERIOD = 1 / REFERENCE


def uneven_times(start, periods, count=4001):
    # uneven steps, as ngspice gives them around edges
    grid = np.linspace(0, 1, count)
    grid = grid + 0.3 / count * np.sin(7 * np.pi * grid)
    return start + periods * PERIOD * grid


def triangle(times, peak):
    share = (times / PERIOD) % 1
    return peak * (4 * np.abs(share - 0.5) - 1)


# spur formula

def test_spur_of_a_known_ripple():
    # 4 GHz/V and 10 mV at 250 MHz: modulation index 0.16, sideband 0.08
    assert pfdcp.spur_dbc(4e9, 10e-3, REFERENCE) == pytest.approx(20 * np.log10(0.08), abs=1e-9)
    # 1 uV: index 1.6e-5, sideband 8e-6
    assert pfdcp.spur_dbc(4e9, 1e-6, REFERENCE) == pytest.approx(-101.938, abs=1e-3)


def test_spur_scales_with_gain_and_reference():
    base = pfdcp.spur_dbc(4e9, 10e-6, REFERENCE)
    assert pfdcp.spur_dbc(8e9, 10e-6, REFERENCE) - base == pytest.approx(6.0206, abs=1e-3)
    assert pfdcp.spur_dbc(4e9, 10e-6, REFERENCE / 2) - base == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("arguments", [(0, 10e-6, REFERENCE), (4e9, 0, REFERENCE), (-4e9, 10e-6, REFERENCE)])
def test_spur_of_a_missing_figure_fails(arguments):
    with pytest.raises(ValueError):
        pfdcp.spur_dbc(*arguments)


# Fourier amplitude

def test_fundamental_of_a_sine_with_offset_and_phase():
    times = uneven_times(3e-9, 1)
    wave = 0.38 + 2e-3 * np.sin(2 * np.pi * REFERENCE * times + 0.7)
    assert pfdcp.fundamental(times, wave, REFERENCE) == pytest.approx(2e-3, rel=1e-4)


def test_fundamental_of_a_triangle():
    times = uneven_times(0.0, 2)
    assert pfdcp.fundamental(times, triangle(times, 1e-3), REFERENCE) == pytest.approx(8e-3 / np.pi ** 2, rel=1e-4)


def test_fundamental_ignores_the_second_harmonic():
    times = uneven_times(0.0, 1)
    wave = 1e-3 * np.cos(2 * np.pi * REFERENCE * times) + 5e-3 * np.cos(4 * np.pi * REFERENCE * times)
    assert pfdcp.fundamental(times, wave, REFERENCE) == pytest.approx(1e-3, rel=1e-4)


def test_fundamental_needs_whole_periods():
    times = uneven_times(0.0, 1.25)
    with pytest.raises(ValueError):
        pfdcp.fundamental(times, np.sin(2 * np.pi * REFERENCE * times), REFERENCE)


def test_fundamental_of_a_garbled_record_fails():
    times = uneven_times(0.0, 1)
    wave = np.sin(2 * np.pi * REFERENCE * times)
    wave[40] = np.nan
    with pytest.raises(ValueError):
        pfdcp.fundamental(times, wave, REFERENCE)
    with pytest.raises(ValueError):
        pfdcp.fundamental(times[:-1], wave[1:-1], REFERENCE)


def test_drift_is_removed_before_the_amplitude():
    # 1 mV of sine on a ramp of 5 mV a period: the ramp alone would add 5/pi mV
    times = uneven_times(0.0, 3)
    wave = 1e-3 * np.sin(2 * np.pi * REFERENCE * times) + 5e-3 * times / PERIOD
    cycle_times, cycle = pfdcp.last_cycle(times, wave, PERIOD)
    assert cycle_times[0] == pytest.approx(2 * PERIOD) and cycle_times[-1] == pytest.approx(3 * PERIOD)
    flat = pfdcp.detrend(cycle_times, cycle)
    assert pfdcp.fundamental(cycle_times, flat, REFERENCE) == pytest.approx(1e-3, rel=1e-4)
    assert flat.max() - flat.min() == pytest.approx(2e-3, rel=1e-3)


def test_last_cycle_of_a_short_record_fails():
    times = uneven_times(0.0, 0.5)
    with pytest.raises(ValueError):
        pfdcp.last_cycle(times, times, PERIOD)


# worst of the references

def test_worst_spur_in_both_orders():
    assert pfdcp.worst_spur({187.5e6: -52.0, 250e6: -60.0, 281.25e6: -63.0}) == (187.5e6, -52.0)
    assert pfdcp.worst_spur({187.5e6: -63.0, 250e6: -60.0, 281.25e6: -52.0}) == (281.25e6, -52.0)
    assert pfdcp.worst_spur({281.25e6: -52.0, 187.5e6: -63.0}) == (281.25e6, -52.0)


def test_worst_spur_with_a_missing_figure_fails():
    with pytest.raises(ValueError):
        pfdcp.worst_spur({187.5e6: float("nan"), 250e6: -60.0})
    with pytest.raises(ValueError):
        pfdcp.worst_spur({})


# zero-charge lead

def test_zero_charge_lead_of_a_line():
    # 15 uA of pump: 15 aC a ps, zero charge with fb 2.5 ps ahead of ref
    slope = 15e-6 * 1e-12
    leads = [-6.0, 6.0]
    charges = [slope * (lead + 2.5) for lead in leads]
    lead, found = pfdcp.zero_charge_lead(leads, charges)
    assert lead == pytest.approx(-2.5, abs=1e-9)
    assert found == pytest.approx(slope, rel=1e-9)
    assert pfdcp.zero_charge_lead(leads[::-1], charges[::-1])[0] == pytest.approx(-2.5, abs=1e-9)


def test_zero_charge_lead_on_the_other_side():
    slope = 12e-6 * 1e-12
    leads = [-6.0, 6.0]
    lead, _ = pfdcp.zero_charge_lead(leads, [slope * (value - 4.0) for value in leads])
    assert lead == pytest.approx(4.0, abs=1e-9)


def test_swapped_pump_fails():
    slope = -15e-6 * 1e-12
    with pytest.raises(ValueError, match="swapped"):
        pfdcp.zero_charge_lead([-6.0, 6.0], [slope * (lead + 2.5) for lead in (-6.0, 6.0)])


def test_unbracketed_zero_fails():
    slope = 15e-6 * 1e-12
    with pytest.raises(ValueError, match="sign"):
        pfdcp.zero_charge_lead([-6.0, 6.0], [slope * (lead + 9.0) for lead in (-6.0, 6.0)])


def test_garbled_charges_fail():
    with pytest.raises(ValueError):
        pfdcp.zero_charge_lead([-6.0, 6.0], [1e-18, float("nan")])
    with pytest.raises(ValueError):
        pfdcp.zero_charge_lead([-6.0], [1e-18])


# lock point and gain

def test_lock_point_and_gain_of_a_quadratic():
    # f = 4 GHz + 4.5 GHz/V (v - 0.35) - 3 GHz/V^2 (v - 0.35)^2
    vctl = np.array([0.30, 0.35, 0.40])
    curve = lambda v: 4e9 + 4.5e9 * (v - 0.35) - 3e9 * (v - 0.35) ** 2  # noqa: E731
    vctl_lock, gain = pfdcp.lock_point(vctl, curve(vctl), curve(0.37))
    assert vctl_lock == pytest.approx(0.37, abs=1e-9)
    assert gain == pytest.approx(4.5e9 - 6e9 * 0.02, rel=1e-6)


def test_lock_point_outside_the_points_fails():
    vctl = np.array([0.30, 0.35, 0.40])
    with pytest.raises(ValueError):
        pfdcp.lock_point(vctl, 4e9 + 4.5e9 * (vctl - 0.35), 4.5e9)
    with pytest.raises(ValueError):
        pfdcp.lock_point(vctl, 4e9 - 4.5e9 * (vctl - 0.35), 4e9)


# band choice

def ladder(bands):
    return {band: 2.5e9 * 1.07 ** band for band in bands}


def test_band_search_asks_between_the_ends():
    band, wanted = pfdcp.nearest_band(ladder([0, 15]), 2.5e9 * 1.07 ** 6.3)
    assert band is None and wanted == [6, 7]


def test_nearest_band_in_both_directions():
    assert pfdcp.nearest_band(ladder([0, 6, 7, 15]), 2.5e9 * 1.07 ** 6.3) == (6, [])
    assert pfdcp.nearest_band(ladder([0, 6, 7, 15]), 2.5e9 * 1.07 ** 6.7) == (7, [])


def test_band_below_the_lowest_and_above_the_highest():
    assert pfdcp.nearest_band(ladder([0, 15]), 2.0e9) == (0, [])
    assert pfdcp.nearest_band(ladder([0, 15]), 9.0e9) == (15, [])
    assert pfdcp.nearest_band(ladder([3, 9]), 2.0e9) == (None, [0])


def test_falling_centres_fail():
    centres = ladder([0, 15])
    centres[0], centres[15] = centres[15], centres[0]
    with pytest.raises(ValueError):
        pfdcp.nearest_band(centres, 4e9)


# wave files

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(OSError):
        pfdcp.read_wave(tmp_path / "ripple.txt")


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text("".join(f"{k * 1e-12:.6e} 0.38\n" for k in range(20)) + "1.0e-11 garbled\n")
    with pytest.raises(spice.SimulationError):
        pfdcp.read_wave(path)
    path.write_text("".join(f"{k * 1e-12:.6e} 0.38\n" for k in range(5)))
    with pytest.raises(spice.SimulationError):
        pfdcp.read_wave(path)
    path.write_text("".join(f"{(k % 10) * 1e-12:.6e} 0.38\n" for k in range(20)))
    with pytest.raises(spice.SimulationError):
        pfdcp.read_wave(path)


def fake_run(tmp_path, monkeypatch, wave, stop_short=False):
    """spice.run replaced by one that writes a ripple record of the given wave and a charge line."""
    def run(deck, folder, name="run", timeout=None):
        stop = pfdcp.START + (pfdcp.CYCLES - 0.5) * PERIOD
        times = np.linspace(0, stop * (0.9 if stop_short else 1), 20001)
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "ripple.txt", np.column_stack([times, wave(times)]))
        return "charge              =  -1.5e-20 from=  1e-08 to=  1.4e-08\n"
    monkeypatch.setattr(pfdcp.spice, "run", run)


def test_ripple_run_reads_drift_and_amplitude(tmp_path, monkeypatch):
    # a 0.2 mV triangle on a drift of -0.05 uV a ns
    fake_run(tmp_path, monkeypatch, lambda t: 0.38 + triangle(t, 0.1e-3) - 0.05e-6 * t / 1e-9)
    charge, drift, ripple_pp, amplitude = pfdcp.ripple(0.38, -2.5, PERIOD, 25, tmp_path / "ripple")
    assert charge == pytest.approx(-1.5e-20)
    assert drift == pytest.approx(-0.05e-6 * 4, rel=1e-6)
    assert ripple_pp == pytest.approx(0.2e-3, rel=1e-3)
    assert amplitude == pytest.approx(0.8e-3 / np.pi ** 2, rel=1e-3)


def test_ripple_run_that_stops_early_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, lambda t: 0.38 + triangle(t, 0.1e-3), stop_short=True)
    with pytest.raises(spice.SimulationError):
        pfdcp.ripple(0.38, -2.5, PERIOD, 25, tmp_path / "ripple")


def test_ripple_run_without_its_charge_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, lambda t: 0.38 + triangle(t, 0.1e-3))
    monkeypatch.setattr(pfdcp.spice, "run", lambda *arguments, **options: "no measure here\n")
    with pytest.raises(spice.SimulationError):
        pfdcp.ripple(0.38, -2.5, PERIOD, 25, tmp_path / "ripple")


# detector dead zone

def test_deadzone_is_the_largest_missed_lead():
    found = {-20: (38.0, 58.0), -5: (38.0, 43.0), -2: (38.0, 38.5), 0: (38.0, 38.0), 2: (40.0, 38.0),
             5: (43.0, 38.0), 20: (58.0, 38.0)}
    assert pfd.deadzone(found) == 2
    found[5] = (39.0, 38.0)
    assert pfd.deadzone(found) == 5
    assert pfd.deadzone({0: (38.0, 38.0), 2: (40.0, 38.0), -2: (38.0, 40.0)}) == 0


# drift against the ripple

def test_small_drift_of_either_sign_passes():
    pfdcp.check_drift(0.1e-6, 0.4e-6)
    pfdcp.check_drift(-0.1e-6, 0.4e-6)


def test_large_drift_of_either_sign_fails():
    with pytest.raises(spice.SimulationError):
        pfdcp.check_drift(0.3e-6, 0.4e-6)
    with pytest.raises(spice.SimulationError):
        pfdcp.check_drift(-0.3e-6, 0.4e-6)
    with pytest.raises(spice.SimulationError):
        pfdcp.check_drift(float("nan"), 0.4e-6)


# short detector run

def pulse_train(times, starts, widths_ps, level=0.7):
    wave = np.zeros_like(times)
    for start, width in zip(starts, widths_ps):
        wave[(times >= start) & (times < start + width * 1e-12)] = level
    return wave


def test_short_run_reads_the_second_pulse():
    times = np.arange(0, pfd.SHORT_STOP, 0.5e-12)
    # a first pulse unlike the steady ones, as after the enable
    wave = pulse_train(times, (1.0e-9, 1.0e-9 + pfd.PERIOD), (60.0, 38.0))
    assert pfd.widths(times, wave, 0.35) * 1e12 == pytest.approx(38.0, abs=1)


def test_short_run_with_a_second_pulse_cut_off_fails():
    times = np.arange(0, pfd.SHORT_STOP, 0.5e-12)
    wave = pulse_train(times, (1.0e-9, 1.0e-9 + pfd.PERIOD), (38.0, 3000.0))
    assert np.isnan(pfd.widths(times, wave, 0.35))


def test_short_deck_stops_after_the_second_cycle():
    text = pfd.transient(5, 25, True, pfd.SHORT_STOP)
    stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(7e-9)
    assert "1.8000000000000002e-08" in pfd.deck(5, 25)


# band search with the gain runs on the way

def test_band_search_runs_the_chosen_bands_at_the_gain_points(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    calls = []

    def oscillator(band, vdd, temp, folder, points):
        calls.append((band, points))
        # a band's frequency rises by 5 % over its window around its centre
        return np.array([ladder([band])[band] * (1 + 0.1 * (share - 0.5)) for share in points]), None

    monkeypatch.setattr(pfdcp, "oscillator", oscillator)
    targets = [2.5e9 * 1.07 ** 2.3, 2.5e9 * 1.07 ** 6.7]
    with ThreadPoolExecutor(2) as pool:
        chosen, centres, gains, retries = pfdcp.choose_bands(pool, targets, 0.7, 25, tmp_path)
    assert chosen == {targets[0]: 2, targets[1]: 7}
    assert centres == pytest.approx(ladder(centres))
    assert sorted(band for band, points in calls if points == pfdcp.CENTRE_POINTS) == [0, 15]
    assert sorted(band for band, points in calls if points == pfdcp.GAIN_POINTS) == [2, 3, 6, 7]
    assert set(gains) == {2, 3, 6, 7} and not retries
    frequencies, retry, run = gains[7]
    assert run == "centre7" and frequencies[2] == pytest.approx(centres[7])


# charge against lead from one run

def test_charges_skip_the_first_cycle_and_keep_the_order(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name="run", timeout=None):
        decks.append(deck)
        return ("charge1             =  -9.0e-17 from=  6e-10 to=  4.5e-09\n"
                "charge2             =  -5.2e-17 from=  4.5e-09 to=  8.5e-09\n"
                "charge3             =  1.37e-16 from=  8.5e-09 to=  1.25e-08\n")

    monkeypatch.setattr(pfdcp.spice, "run", run)
    assert pfdcp.charges(0.38, PERIOD, 25, tmp_path) == pytest.approx([-5.2e-17, 1.37e-16])
    assert "ref leading fb by -6, -6, 6 ps in turn" in decks[0]


def test_charges_without_a_cycle_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(pfdcp.spice, "run", lambda *arguments, **options:
                        "charge1 = -9.0e-17\ncharge2 = -5.2e-17\n")
    with pytest.raises(spice.SimulationError):
        pfdcp.charges(0.38, PERIOD, 25, tmp_path)
