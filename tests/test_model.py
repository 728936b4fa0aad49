"""Checks of the behavioural loop: oscillator, monitor, fits and the loop equations."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import importlib.util  # noqa: E402

import fit  # noqa: E402
import model_deck  # noqa: E402
import run as model_run  # noqa: E402
import spice  # noqa: E402

FOLDER = ROOT / "build/model/tests"

# bench/ has its own loop.py, so the model's is loaded by path
_spec = importlib.util.spec_from_file_location("model_loop", ROOT / "model/loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)


@pytest.fixture(scope="module")
def params():
    model_run.build_vco()
    return fit.parameters("tt")


# oscillator

VCO_POINTS = [(0, 0.28, 25), (9, 0.3268, 25), (15, 0.455, 25), (5, 0.40, 85), (12, 0.10, 25), (3, 0.65, -40)]


def test_vco_frequency_matches_formula(params):
    vco_matches_formula(params, "vco")


def test_vco_with_a_hot_ladder_matches_formula(params):
    # gain and band step differ between the two ends, and tc is off as in the drift bench
    chosen = dict(params, tnom=-40.0, tc=0.0, f0=2.3e9, ratio=1.06, kvco=4.6e9, kratio=1.01,
                  f0_hot=2.0e9, ratio_hot=1.07, kvco_hot=3.9e9, kratio_hot=0.99, thot=125.0)
    assert fit.frequency(chosen, 9, 0.3268, 125.0) == pytest.approx(2.0e9 * 1.07 ** 9 + 3.9e9 * 0.99 ** 9 * 0.0468)
    assert fit.kvco_at(chosen, 9, -40.0) == pytest.approx(4.6e9 * 1.01 ** 9)
    middle = fit.kvco_at(chosen, 9, 42.5)
    assert middle == pytest.approx(0.5 * (4.6e9 * 1.01 ** 9 + 3.9e9 * 0.99 ** 9))
    assert "f0_hot=2e+09" in model_deck.vco_model(chosen, -0.25)
    vco_matches_formula(chosen, "vco_hot")


def vco_matches_formula(params, name):
    lines = ["vco frequency check", model_deck.vco_model(params, -0.25)]
    for index, (band, vctl, temp) in enumerate(VCO_POINTS):
        lines += [f"Vc{index} c{index} 0 {vctl}", f"Vb{index} b{index} 0 {band}", f"Vt{index} t{index} 0 {temp}",
                  f"Nvco{index} c{index} b{index} t{index} out{index} cycles{index} 0 oscillator"]
    lines += [".options method=trap", ".tran 2p 12n 0 2p", ".control", "run"]
    for index in range(len(VCO_POINTS)):
        lines += [f"meas tran first{index} when v(out{index})={params['vdd'] / 2} rise=5",
                  f"meas tran last{index} when v(out{index})={params['vdd'] / 2} rise=25",
                  f"meas tran phase{index} find v(cycles{index}) at=10n",
                  f"echo crossing{index} = \"$&first{index}\" \"$&last{index}\"",
                  f"print phase{index}"]
    lines += [".endc"]
    log = spice.run("\n".join(lines), FOLDER, name)
    found = spice.values(log)
    for index, (band, vctl, temp) in enumerate(VCO_POINTS):
        expected = fit.frequency(params, band, vctl, temp)
        from_phase = (found[f"phase{index}"] + 0.25) / 10e-9
        from_edges = 20 / (found[f"last{index}"] - found[f"first{index}"])
        assert from_phase == pytest.approx(expected, rel=1e-3), (band, vctl, temp)
        assert from_edges == pytest.approx(expected, rel=1e-3), (band, vctl, temp)


def test_frequency_formula_design_point(params):
    assert fit.frequency(params, 0, params["vl"]) == pytest.approx(2.2e9)
    assert fit.frequency(params, 15, params["vl"]) == pytest.approx(5.5e9, rel=0.01)
    span = fit.frequency(params, 15, params["vh"]) - fit.frequency(params, 15, params["vl"])
    assert span == pytest.approx(700e6, rel=0.01)
    assert fit.frequency(params, 9, 0.0) == fit.frequency(params, 9, params["vfine_low"])


# monitor

def monitor_codes(params, skews, name):
    """Codes read by the deck's monitor, one comparison a skew (positive when up leads)."""
    period = 2e-9
    lines = [f"monitor check {name}", f"Vsup vdd 0 {params['vdd']}"]
    up_points, dn_points = [(0, 0)], [(0, 0)]
    for index, skew in enumerate(skews):
        start = (index + 1) * period
        up_at, dn_at = (start, start + skew) if skew >= 0 else (start - skew, start)
        finish = start + abs(skew) + 300e-12
        for points, at in ((up_points, up_at), (dn_points, dn_at)):
            points += [(at, 0), (at + 1e-12, params["vdd"]), (finish, params["vdd"]), (finish + 1e-12, 0)]
    lines += [f"Vup up 0 {model_deck.pwl(up_points)}", f"Vdn dn 0 {model_deck.pwl(dn_points)}",
              "Ain [up dn] [d_up d_dn] to_digital"]
    lines += model_deck.monitor(params)
    lines += ["Aout [d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_lead] [q0 q1 q2 q3 q4 q5 q6 q7 lead] to_analog"]
    lines += model_deck.digital_models(params["vdd"])
    stop = (len(skews) + 1) * period
    lines += [f".tran 1p {stop} 0 1p", ".control", "run",
              "let ones = v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)"]
    for index in range(len(skews)):
        at = (index + 1.8) * period
        lines += [f"meas tran ones{index} find ones at={at}",
                  f"meas tran lead{index} find v(lead) at={at}"]
    lines += [".endc"]
    found = spice.values(spice.run("\n".join(lines), FOLDER, name))
    return [(round(found[f"ones{index}"]), round(found[f"lead{index}"])) for index in range(len(skews))]


def test_monitor_quantises_skew(params):
    skews = [25e-12, -37e-12, 4e-12, 85e-12, -120e-12, 61e-12]
    codes = monitor_codes(params, skews, "monitor")
    assert codes == [(2, 1), (3, 0), (0, 1), (8, 1), (8, 0), (6, 1)]


def test_monitor_step_and_offset(params):
    changed = dict(params, mon_step=12e-12, mon_offset=5e-12)
    codes = monitor_codes(changed, [25e-12, -37e-12, -20e-12], "monitor_offset")
    assert codes == [(2, 1), (2, 0), (1, 0)]


# fits

def synthetic_table(truth, bands=range(16), voltages=np.linspace(0.22, 0.48, 6)):
    return [(band, vctl, float(fit.frequency(truth, band, vctl))) for band in bands for vctl in voltages]


def test_fit_oscillator_known_answer():
    truth = dict(fit.defaults("tt"), f0=2.05e9, ratio=1.071, kvco=3.3e9, kratio=1.02)
    found = fit.fit_oscillator(synthetic_table(truth), truth["vl"])
    for name in ("f0", "ratio", "kvco", "kratio"):
        assert found[name] == pytest.approx(truth[name], rel=1e-6), name


def test_fit_oscillator_uses_only_the_linear_range():
    truth = fit.defaults("tt")
    table = synthetic_table(truth, voltages=np.linspace(0.0, 0.7, 15))
    found = fit.fit_oscillator(table, truth["vl"], (truth["vfine_low"], truth["vfine_high"]))
    assert found["kvco"] == pytest.approx(truth["kvco"], rel=1e-6)


def test_fit_oscillator_rejects_bad_tables():
    truth = fit.defaults("tt")
    table = synthetic_table(truth)
    with pytest.raises(ValueError):
        fit.fit_oscillator(table[:3], truth["vl"])
    broken = list(table)
    broken[7] = (broken[7][0], broken[7][1], float("nan"))
    with pytest.raises(ValueError):
        fit.fit_oscillator(broken, truth["vl"])
    falling = [(band, vctl, 5e9 - 1e9 * vctl + 1e8 * band) for band, vctl, _ in table]
    with pytest.raises(ValueError):
        fit.fit_oscillator(falling, truth["vl"])


def test_read_tuning(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,f_ghz_at_0.2100V,f_ghz_at_0.2800V\n0,1.9200,2.2000\n1,2.0400,2.3200\n")
    rows = fit.read_tuning(path)
    assert rows[1] == (0, 0.28, pytest.approx(2.2e9)) and rows[2] == (1, 0.21, pytest.approx(2.04e9))
    path.write_text("band,f_ghz_at_0.2100V,f_ghz_at_0.2800V\n0,1.9200\n")
    with pytest.raises(ValueError):
        fit.read_tuning(path)
    path.write_text("band,frequency\n0,1.92\n")
    with pytest.raises(ValueError):
        fit.read_tuning(path)


def test_fit_temperature():
    found = fit.fit_temperature(4.4e9, 3.74e9, -40, 125, 25)
    at_nominal = 4.4e9 + (3.74e9 - 4.4e9) / 165 * 65
    assert found["tc"] == pytest.approx(-0.66e9 / 165 / at_nominal)
    assert fit.fit_temperature(3.74e9, 4.4e9, 125, -40, 25)["tc"] == pytest.approx(found["tc"])


def test_fit_monitor_known_answer():
    step, offset = 11e-12, 3e-12
    skews = np.linspace(-70e-12, 70e-12, 57)
    shifted = skews + offset
    codes = np.sign(shifted) * np.minimum(8, np.floor(np.abs(shifted) / step))
    found = fit.fit_monitor(skews, codes)
    assert found["mon_step"] == pytest.approx(step, rel=0.05)
    assert found["mon_offset"] == pytest.approx(offset, abs=1e-12)
    with pytest.raises(ValueError):
        fit.fit_monitor(skews, -codes)
    with pytest.raises(ValueError):
        fit.fit_monitor(skews[:2], codes[:2])


def test_fit_pump_comparator_detector():
    assert fit.fit_pump(14e-6, 16e-6) == {"icp_up": 14e-6, "icp_dn": 16e-6}
    with pytest.raises(ValueError):
        fit.fit_pump(-15e-6, 15e-6)
    window = fit.fit_comparator(0.460, 0.450, 0.275, 0.285)
    assert window["vh"] == pytest.approx(0.455) and window["vl"] == pytest.approx(0.28)
    assert window["wc_hysteresis"] == pytest.approx(0.010)
    with pytest.raises(ValueError):
        fit.fit_comparator(0.275, 0.285, 0.460, 0.450)
    with pytest.raises(ValueError):
        fit.fit_detector(0.0)


def test_parameters_take_the_fits():
    truth = dict(fit.defaults("ss"), f0=1.9e9)
    table = synthetic_table(truth, voltages=np.linspace(truth["vl"], truth["vh"], 5))
    params = fit.parameters("ss", {"oscillator": table, "pump": (12e-6, 13e-6)})
    assert params["f0"] == pytest.approx(1.9e9, rel=1e-6)
    assert params["icp_dn"] == 13e-6 and params["vdd"] == 0.665 and params["rfac"] == 1.2


# loop equations

def test_loop_design_point():
    params = fit.parameters("tt")
    values = loop.loop_values(params, band=9)
    simple = values["icp"] * values["r"] * values["kvco"] / (2 * math.pi * values["n"])
    assert loop.crossover(values) == pytest.approx(simple, rel=0.1)
    assert 59 < loop.phase_margin(values) < 66
    assert 6 < loop.bandwidth(values) / 1e6 < 9
    doubled = dict(values, icp=2 * values["icp"])
    assert loop.crossover(doubled) == pytest.approx(2 * loop.crossover(values), rel=0.15)
    assert loop.phase_margin(dict(values, delay=0)) > loop.phase_margin(values)


def test_search_band():
    params = fit.parameters("tt")
    band = loop.search_band(params, 4e9)
    assert fit.frequency(params, band, params["vpark"]) <= 4e9 < fit.frequency(params, band + 1, params["vpark"])


# whole model

def test_phase_step_matches_loop_equations(params, tmp_path):
    vctl = params["vl"] + (4e9 - params["f0"] * params["ratio"] ** 9) / params["kvco"]
    out = tmp_path / "step.txt"
    sys.argv = ["run.py", "--preset-band", "9", "--vctl", f"{vctl:.9f}", "--offset-ps", "100", "--cycles", "100",
                "--folder", str(FOLDER / "step"), "--out", str(out)]
    assert model_run.main() == 0
    rows = np.loadtxt(out)
    settled = np.mean(rows[-16:, 2])
    linear = loop.step_error(loop.loop_values(params, band=9), rows[:, 1] * 1e-9) * rows[0, 2]
    assert rows[0, 2] == pytest.approx(-100, abs=0.05)
    assert abs(settled) < 8
    assert np.max(np.abs(rows[:80, 2] - settled - linear[:80])) < 6


def test_read_waves_rejects_empty_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time vctl\n")
    with pytest.raises(Exception):
        model_run.read_waves(path)


# detector and pump mismatch

def detector_widths(params, skew, name, cycles=4):
    """Mean up and dn widths with the divided edge `skew` after the reference edge."""
    vdd, period, start = params["vdd"], 4e-9, 1e-9
    lines = [f"detector widths {name}", f"Vsup vdd 0 {vdd}",
             f"Vref ref 0 pulse(0 {vdd} {start} 1p 1p 2n {period})",
             f"Vdiv div 0 pulse(0 {vdd} {start + skew} 1p 1p 2n {period})",
             "Ain [ref div] [d_ref d_div] to_digital",
             "Aen d_one d_en buffer"]
    lines += model_deck.detector(params)
    lines += ["Aout [d_up d_dn] [up dn] to_analog"]
    lines += model_deck.digital_models(vdd)
    stop = start + cycles * period
    lines += [f".tran 0.1p {stop} 0 0.1p", ".control", "run",
              f"meas tran up_time integ v(up) from=0.5n to={stop}",
              f"meas tran dn_time integ v(dn) from=0.5n to={stop}",
              'echo "up_width = $&up_time"', 'echo "dn_width = $&dn_time"', ".endc"]
    found = spice.values(spice.run("\n".join(lines), FOLDER, name))
    return found["up_width"] / cycles, found["dn_width"] / cycles


def test_detector_pulses_last_the_reset_delay(params):
    up, dn = detector_widths(params, 0.0, "detector_aligned")
    assert up == pytest.approx(params["reset_delay"], abs=0.3e-12)
    assert dn == pytest.approx(params["reset_delay"], abs=0.3e-12)
    up, dn = detector_widths(params, 20e-12, "detector_skewed")
    assert up - dn == pytest.approx(20e-12, abs=0.3e-12)
    assert dn == pytest.approx(params["reset_delay"], abs=0.3e-12)


MISMATCH_RESET = 100e-12
MISMATCH_CYCLES = 100


def settled_from_lock(params, folder, **changes):
    """Mean phase error over the last 16 of MISMATCH_CYCLES, from band 9 in lock at 4 GHz."""
    # The bridge on the oscillator moves the divided edge by up to one time step (3.4 ps at the
    # default 50 points a period). We run at 200 points and a 100 ps reset time, so the 7 ps under
    # test stands well clear of that.
    changed = dict(changes, reset_delay=MISMATCH_RESET, steps_per_period=200)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.json").write_text(json.dumps(changed))
    vctl = params["vl"] + (4e9 - params["f0"] * params["ratio"] ** 9) / params["kvco"]
    sys.argv = ["run.py", "--params", str(folder / "params.json"), "--preset-band", "9", "--vctl", f"{vctl:.9f}",
                "--offset-ps", "0", "--cycles", str(MISMATCH_CYCLES), "--folder", str(folder)]
    assert model_run.main() == 0
    return np.mean(np.loadtxt(folder / "step_error.txt")[-16:, 2]) * 1e-12


@pytest.fixture(scope="module")
def matched_error(params):
    return settled_from_lock(params, FOLDER / "pump_matched", icp_up=14e-6, icp_dn=14e-6)


@pytest.mark.parametrize("larger", ["up", "dn"])
def test_pump_mismatch_static_error(params, matched_error, larger):
    """Both pulses last at least the reset time, so in lock the weaker side's pulse grows until
    the charges balance, Iup t_up = Idn t_dn. With the error taken as divided edge minus reference
    edge, a stronger dn needs the reference to lead and gives a positive error, and a stronger up
    a negative one, both of reset time times the mismatch."""
    currents = {"icp_up": 14e-6, "icp_dn": 14e-6}
    currents[f"icp_{larger}"] *= 1.07
    expected = MISMATCH_RESET * 0.07 * (1 if larger == "dn" else -1)

    # With matched currents the model settles a few ps negative, from the divider's digital delays.
    error = settled_from_lock(params, FOLDER / f"pump_{larger}_larger", **currents) - matched_error
    assert np.sign(error) == np.sign(expected)
    assert error == pytest.approx(expected, rel=0.2)
