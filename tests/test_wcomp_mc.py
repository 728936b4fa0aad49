"""Known answers for the window comparator mismatch bench's arithmetic."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402
import wcomp_mc  # noqa: E402

BIAS = """.subckt bias vctl nf pf pbias_cp nbias_cp vl vh vpark vdd vss
Nra ra ra vss vss nmos_lvt l=40n nfin=2
Rladder1 vdd vh {350k*rfac}
Rladder2 vh park_ref {212.5k*rfac}
Rladder3 park_ref vl {37.5k*rfac}
Rladder4 vl vss {400k*rfac}
Cvl vl vss {1p*cfac}
Cvh vh vss {1p*cfac}
.ends bias
"""


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def ramp(trips, glitch=False, points=1001):
    """vctl from 0.35 V up to 0.5 V, down to 0.2 V and back to 0.35 V, with hi and lo switching at the
    given trips (V)."""
    rise = np.linspace(0.35, 0.5, points)
    fall = np.linspace(0.5, 0.2, 2 * points)[1:]
    back = np.linspace(0.2, 0.35, points)[1:]
    vctl = np.concatenate([rise, fall, back])
    time = np.arange(len(vctl)) * 1e-10
    top, bottom = points - 1, 3 * points - 2
    index = np.arange(len(vctl))
    hi = np.where(index <= top, vctl > trips["hi_assert"], vctl > trips["hi_release"]) * 0.7
    lo = np.where(index <= bottom, vctl < trips["lo_assert"], vctl < trips["lo_release"]) * 0.7
    if glitch:
        # hi drops back for one point just after it rises
        first = np.argmax(hi > 0)
        hi[first + 1] = 0.0
    return {"time": time, "v(vctl)": vctl, "v(hi)": hi, "v(lo)": lo}


TRIPS = {"hi_assert": 0.451, "hi_release": 0.443, "lo_release": 0.291, "lo_assert": 0.2825}


def test_crossing_interpolates():
    vctl = np.linspace(0.0, 1.0, 11)
    # a wave of twice vctl crosses 0.5 at 0.25, between points
    assert wcomp_mc.crossing(vctl, 2 * vctl, 0.5, True) == pytest.approx(0.25)
    assert wcomp_mc.crossing(vctl, 1 - 2 * vctl, 0.5, False) == pytest.approx(0.25)


def test_crossing_in_the_wrong_direction_fails():
    vctl = np.linspace(0.0, 1.0, 11)
    with pytest.raises(spice.SimulationError):
        wcomp_mc.crossing(vctl, 2 * vctl, 0.5, False)


def test_ramp_trips_known_answer():
    found = wcomp_mc.ramp_trips(ramp(TRIPS), 0.35)
    for name, value in TRIPS.items():
        assert found[name] == pytest.approx(value, abs=1e-4)
    assert found["toggles"] == 1


def test_ramp_glitch_counts_three_toggles():
    assert wcomp_mc.ramp_trips(ramp(TRIPS, glitch=True), 0.35)["toggles"] == 3


def test_ramp_that_never_turns_fails():
    table = ramp(TRIPS)
    rising = {name: values[:1001] for name, values in table.items()}
    with pytest.raises(spice.SimulationError):
        wcomp_mc.ramp_trips(rising, 0.35)


def test_output_that_never_switches_fails():
    table = ramp(TRIPS)
    table["v(lo)"] = np.zeros_like(table["v(lo)"])
    with pytest.raises(spice.SimulationError):
        wcomp_mc.ramp_trips(table, 0.35)


def seed(shift_hi, shift_lo, hysteresis=0.008, toggles=1):
    return {"hi_assert": 0.451 + shift_hi, "hi_release": 0.451 + shift_hi - hysteresis,
            "lo_assert": 0.2825 + shift_lo, "lo_release": 0.2825 + shift_lo + hysteresis, "toggles": toggles}


def test_summary_picks_the_least_window_and_hysteresis_in_both_orders():
    narrow = seed(-0.010, 0.005, hysteresis=0.004)
    wide = seed(0.002, -0.001)
    for order in ((1, 2), (2, 1)):
        results = {order[0]: narrow, order[1]: wide, 3: seed(0.0, 0.0, toggles=2)}
        figures = wcomp_mc.summarize(results)
        assert figures["window_min_seed"] == order[0]
        assert figures["window_min_mv"] == pytest.approx((0.451 - 0.010 - 0.2825 - 0.005) * 1e3)
        assert figures["hysteresis_min_seed"] == order[0]
        assert figures["hysteresis_min_mv"] == pytest.approx(4.0)
        assert figures["toggles_max"] == 2


def test_summary_sigma_known_answer():
    # hi_assert shifted by -2, 0 and +2 mV: sample sigma 2 mV; lo_assert by 0, 0, 6 mV: sqrt(12) mV
    results = {0: seed(-0.002, 0.0), 1: seed(0.0, 0.0), 2: seed(0.002, 0.006)}
    figures = wcomp_mc.summarize(results)
    assert figures["hi_assert_sigma_mv"] == pytest.approx(2.0)
    assert figures["lo_assert_sigma_mv"] == pytest.approx(np.sqrt(12))
    assert figures["offset_sigma_mv"] == pytest.approx(np.sqrt(12))


def test_summary_needs_two_seeds():
    with pytest.raises(ValueError):
        wcomp_mc.summarize({0: seed(0.0, 0.0)})


def ladder_measures(currents, gain, vctl):
    """Period measures of bands whose head and tail both carry current + gain * vctl."""
    return [wcomp_mc.stage_measure(current + gain * vctl, current + gain * vctl) for current in currents]


def test_band_step_known_answer():
    vctl = np.linspace(0.2, 0.5, 301)
    currents = [100e-6 * 1.08 ** band for band in range(4)]
    gain = 1e-3  # A/V
    step, band = wcomp_mc.band_step(vctl, ladder_measures(currents, gain, vctl), 0.35)
    # band 2 needs its current raised by currents[3] - currents[2], which takes that over gain volts
    assert band == 2
    assert step == pytest.approx((currents[3] - currents[2]) / gain, rel=1e-3)


def test_band_step_picks_the_largest_in_either_order():
    vctl = np.linspace(0.2, 0.5, 301)
    steps = [20e-6, 50e-6, 30e-6]
    currents = list(np.cumsum([100e-6] + steps))
    assert wcomp_mc.band_step(vctl, ladder_measures(currents, 1e-3, vctl), 0.35)[1] == 1
    steps = [50e-6, 20e-6, 30e-6]
    currents = list(np.cumsum([100e-6] + steps))
    step, band = wcomp_mc.band_step(vctl, ladder_measures(currents, 1e-3, vctl), 0.35)
    assert band == 0 and step == pytest.approx(0.05, rel=1e-3)


def test_band_step_out_of_the_sweep_fails():
    vctl = np.linspace(0.30, 0.40, 101)
    currents = [100e-6, 200e-6]
    with pytest.raises(ValueError):
        wcomp_mc.band_step(vctl, ladder_measures(currents, 1e-3, vctl), 0.35)


def test_zero_stage_current_fails():
    with pytest.raises(ValueError):
        wcomp_mc.stage_measure(np.array([1e-6, 0.0]), np.array([1e-6, 1e-6]))


def test_ladder_from_the_bias_block():
    text = wcomp_mc.ladder(BIAS)
    assert text.startswith(".subckt bias_ladder vl vh vdd vss")
    assert "Rladder3 park_ref vl" in text and "Cvh vh vss" in text and "Nra" not in text


def test_missing_ladder_fails():
    with pytest.raises(spice.SimulationError):
        wcomp_mc.ladder(BIAS.replace("Rladder", "Rtap").replace("Cv", "Ctap"))


def test_ladder_replaces_the_bias_instance():
    deck = "Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vbias 0 bias\nXwcomp vctl vl vh hi lo vdd 0 wcomp\n"
    text = wcomp_mc.ladder_only(deck, BIAS)
    assert "Xbias" not in text and text.startswith("Xladder vl vh vbias 0 bias_ladder\n")
    assert "Xwcomp vctl vl vh hi lo vdd 0 wcomp" in text


def test_alters_scale_each_device_by_its_sigma():
    devices = [("nh1", 1e-3), ("nh2", 2e-3)]
    shifts = np.random.default_rng(7).standard_normal(2)
    lines = wcomp_mc.alters(devices, 7).splitlines()
    assert lines[0] == f"alter @n.xwcomp.nh1[delvtrand]={1e-3 * shifts[0]:.6e}"
    assert lines[1] == f"alter @n.xwcomp.nh2[delvtrand]={2e-3 * shifts[1]:.6e}"
    assert wcomp_mc.alters(devices, None) == ""


def test_table_read_by_name(tmp_path):
    path = write(tmp_path / "ramp.txt", ["time", "v(vctl)", "v(hi)"], [(0, 0.2, 0), (1e-9, 0.3, 0.7), (2e-9, 0.4, 0.7)])
    table = wcomp_mc.read_table(path, ["time", "v(hi)"])
    assert table["v(vctl)"][1] == pytest.approx(0.3) and table["v(hi)"][2] == pytest.approx(0.7)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        wcomp_mc.read_table(tmp_path / "ramp.txt", ["time"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(hi)\n0 0\n1e-9 nan\n2e-9 0.7\n")
    with pytest.raises(spice.SimulationError):
        wcomp_mc.read_table(path, ["time", "v(hi)"])
    path.write_text("time v(hi)\n0 0\n1e-9 0.7 9\n2e-9 0.7\n")
    with pytest.raises(spice.SimulationError):
        wcomp_mc.read_table(path, ["time", "v(hi)"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "ramp.txt", ["time", "v(hi)"], [(0, 0), (1e-9, 0.7), (2e-9, 0.7)])
    with pytest.raises(spice.SimulationError):
        wcomp_mc.read_table(path, ["time", "v(lo)"])


def test_oscillator_step_known_answer():
    # bands 100 MHz apart with 4 GHz/V: 25 mV
    vctl = np.array([0.30, 0.35, 0.40, 0.45])
    lower = 4.0e9 + 4e9 * (vctl - 0.30)
    upper = lower + 1e8
    assert wcomp_mc.oscillator_step(vctl, lower, upper, 0.35) == pytest.approx(0.025)


def test_oscillator_step_past_the_points_carries_the_end_segment_on():
    vctl = np.array([0.30, 0.35, 0.40, 0.45])
    lower = 4.0e9 + 4e9 * (vctl - 0.30)
    # 1 GHz above at 4 GHz/V: 250 mV, beyond the last point
    assert wcomp_mc.oscillator_step(vctl, lower, lower + 1e9, 0.35) == pytest.approx(0.25)


def test_oscillator_step_of_a_falling_band_fails():
    vctl = np.array([0.30, 0.35, 0.40, 0.45])
    lower = 4.0e9 + 4e9 * (vctl - 0.30)
    with pytest.raises(ValueError):
        wcomp_mc.oscillator_step(vctl, lower[::-1], lower + 1e8, 0.35)


def test_oscillator_step_with_the_upper_band_on_its_own_points():
    vctl = np.array([0.30, 0.35, 0.40, 0.45])
    lower = 4.0e9 + 4e9 * (vctl - 0.30)
    # upper band read at 0.30 and 0.35 only, 100 MHz above the lower band at the centre
    upper = np.array([4.0e9, 4.3e9])
    assert wcomp_mc.oscillator_step(vctl, lower, upper, 0.35, vctl[:2]) == pytest.approx(0.025)
    with pytest.raises(ValueError):
        wcomp_mc.oscillator_step(vctl, lower, upper, 0.40, vctl[:2])
