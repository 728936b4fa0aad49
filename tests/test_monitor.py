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
