"""Known answers for the model, start and drift benches' arithmetic."""
import concurrent.futures
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
import fit  # noqa: E402
import model_deck  # noqa: E402
import osc  # noqa: E402
import run as model_run  # noqa: E402
import spice  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


equations = load("loop_equations", "model/loop.py")
model_bench = load("model_bench", "bench/model.py")
start_bench = load("start_bench", "bench/start.py")
drift_bench = load("drift_bench", "bench/drift.py")


# loop equations

R, C1, C2, ICP, N = 8e3, 18e-12, 1.2e-12, 15e-6, 16
SPREAD = 1 + C1 / C2                       # pole over zero
ZERO = 1 / (R * C1)                        # rad/s
CROSS = ZERO * math.sqrt(SPREAD)           # margin peaks here
# Kvco (Hz/V) that puts the crossover exactly at the margin's peak
KVCO = N * CROSS ** 2 * (C1 + C2) / (ICP * math.sqrt(SPREAD))


def design_loop(**changes):
    values = {"icp": ICP, "r": R, "c1": C1, "c2": C2, "kvco": KVCO, "n": N, "delay": 0.0}
    values.update(changes)
    return values


def closed_loop_bandwidth():
    """-3 dB frequency of the closed loop from its own polynomial, by bisection on |H|^2 = 1/2."""
    gain = ICP * KVCO / N
    tau = R * C1 * C2 / (C1 + C2)

    def magnitude(freq):
        s = 2j * math.pi * freq
        numerator = gain * (1 + s * R * C1)
        return abs(numerator / (s * s * (C1 + C2) * (1 + s * tau) + numerator))

    peak = max(np.logspace(5, 8, 3001), key=magnitude)
    low, high = peak, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 / math.sqrt(2) else (low, middle)
    return low


def test_crossover_and_margin_known_answer():
    values = design_loop()
    assert equations.crossover(values) == pytest.approx(CROSS / (2 * math.pi), rel=0.01)
    expected = math.degrees(math.atan((SPREAD - 1) / (2 * math.sqrt(SPREAD))))
    assert expected == pytest.approx(61.93, abs=0.01)
    assert equations.phase_margin(values) == pytest.approx(expected, rel=0.01)


def test_bandwidth_known_answer():
    assert equations.bandwidth(design_loop()) == pytest.approx(closed_loop_bandwidth(), rel=0.01)


def test_loop_figures_catch_a_factor_of_two():
    base = design_loop()
    doubled = design_loop(icp=2 * ICP)
    assert equations.crossover(doubled) / equations.crossover(base) > 1.5
    assert equations.bandwidth(doubled) / equations.bandwidth(base) > 1.4
    assert equations.phase_margin(design_loop(c2=2 * C2)) < equations.phase_margin(base) - 5


def test_swapped_pole_and_zero_loses_the_margin():
    # C1 and C2 swapped puts the pole below the zero, so the margin collapses
    assert equations.phase_margin(design_loop(c1=C2, c2=C1)) < 10
    assert equations.phase_margin(design_loop()) > 55


def test_sampling_delay_costs_margin():
    fref = 250e6
    lost = equations.phase_margin(design_loop()) - equations.phase_margin(design_loop(delay=0.5 / fref))
    assert lost == pytest.approx(360 * CROSS / (2 * math.pi) * 0.5 / fref, rel=0.01)


def test_worst_over_references_in_both_orders():
    rows = [{"bw": 5e6, "pm": 60.0}, {"bw": 9e6, "pm": 56.0}, {"bw": 7e6, "pm": 58.0}]
    for ordered in (rows, rows[::-1]):
        assert model_bench.worst(ordered) == {"bw_min": rows[0], "bw_max": rows[1], "pm_min": rows[1]}
    with pytest.raises(ValueError):
        model_bench.worst([])


def test_worst_takes_a_window_end_over_the_lock_points():
    # the lock points that search leaves are all inside the limits, and the band at VL is not
    search = [{"bw": 7e6, "pm": 61.0, "where": "lock point"}, {"bw": 8e6, "pm": 60.0, "where": "lock point"}]
    low = {"bw": 3.7e6, "pm": 62.0, "where": "VL"}
    high = {"bw": 12.5e6, "pm": 54.0, "where": "VH"}
    for ordered in (search + [low, high], [high, low] + search):
        found = model_bench.worst(ordered)
        assert found["bw_min"] is low and found["bw_max"] is high and found["pm_min"] is high


def test_bench_figures_use_the_gain_and_pump_at_the_lock_point():
    # the band meets 4 GHz at 0.33 V with a slope of KVCO there, and a steeper one elsewhere
    vctl = np.array([0.28, 0.32, 0.34, 0.40])
    freq = 4.0e9 + KVCO * (vctl - 0.33)
    freq[3] = freq[2] + 2 * KVCO * (vctl[3] - vctl[2])
    pump = {"vctl": np.array([0.2, 0.5]), "icp_up": np.array([ICP, ICP]), "icp_dn": np.array([ICP, ICP])}
    row = model_bench.loop_figures(pump, {"r": R, "c1": C1, "c2": C2}, {7: np.column_stack([vctl, freq])},
                                   7, 250e6)
    assert row["vlock"] == pytest.approx(0.33, abs=1e-9)
    assert row["kvco"] == pytest.approx(KVCO, rel=1e-9)
    assert row["fc"] == pytest.approx(CROSS / (2 * math.pi), rel=0.01)
    peak = math.degrees(math.atan((SPREAD - 1) / (2 * math.sqrt(SPREAD))))
    assert row["pm"] == pytest.approx(peak - 360 * row["fc"] * 2e-9, rel=0.01)


def curved_band(vl=0.28, width=0.175, points=corner_fit.EDGE_POINTS):
    """A band whose gain rises along the window: f = 3.6 GHz + 3 GHz/V x + 8 GHz/V^2 x^2, x = vctl - vl."""
    vctl = np.array([vl + share * width for share in points])
    return np.column_stack([vctl, 3.6e9 + 3e9 * (vctl - vl) + 8e9 * (vctl - vl) ** 2])


def test_window_ends_take_the_tangent_gain_and_pump_there():
    band = curved_band()
    # the pump's mean current falls along vctl, so a pump read anywhere else shows
    pump = {"vctl": np.array([0.2, 0.5]), "icp_up": np.array([16e-6, 10e-6]), "icp_dn": np.array([12e-6, 15e-6])}
    filters = {"r": R, "c1": C1, "c2": C2}
    low = model_bench.loop_figures(pump, filters, {3: band}, 3, 250e6, 0.28)
    high = model_bench.loop_figures(pump, filters, {3: band}, 3, 250e6, 0.455)
    assert low["kvco"] == pytest.approx(3e9, rel=1e-6)
    assert high["kvco"] == pytest.approx(3e9 + 16e9 * 0.175, rel=1e-6)
    assert low["icp"] == pytest.approx(0.5 * (14.4e-6 + 12.8e-6), rel=1e-6)
    assert high["icp"] == pytest.approx(0.5 * (10.9e-6 + 14.55e-6), rel=1e-6)
    values = {"icp": low["icp"], "kvco": 3e9, "n": N, "delay": 2e-9, **filters}
    assert low["bw"] == pytest.approx(equations.bandwidth(values), rel=1e-9)
    assert high["bw"] / low["bw"] > 1.5
    # where search leaves it, the lock point is where the band meets the reference
    centre = model_bench.loop_figures(pump, filters, {3: band}, 3, 3.9e9 / 16)
    assert 3.6e9 + 3e9 * (centre["vlock"] - 0.28) + 8e9 * (centre["vlock"] - 0.28) ** 2 == pytest.approx(3.9e9, rel=2e-3)


def test_a_lock_point_outside_the_measured_band_is_refused():
    band = curved_band()
    pump = {"vctl": np.array([0.0, 0.7]), "icp_up": np.array([ICP, ICP]), "icp_dn": np.array([ICP, ICP])}
    filters = {"r": R, "c1": C1, "c2": C2}
    # 3.0 GHz lies far below the band's lowest measured point, as band 0 at a passive crossing
    with pytest.raises(ValueError, match="outside its measured"):
        model_bench.loop_figures(pump, filters, {0: band}, 0, 187.5e6)
    with pytest.raises(ValueError, match="outside its measured"):
        model_bench.loop_figures(pump, filters, {0: band}, 0, 250e6, 0.28 + 1.2 * 0.175)
    assert model_bench.loop_figures(pump, filters, {0: band}, 0, 250e6, 0.28 + 1.1 * 0.175)["kvco"] > 0


def test_slope_at_known_answer_and_bad_tables():
    band = curved_band()
    for share in (0.0, 0.1, 0.37, 1.0):
        vctl = 0.28 + share * 0.175
        assert corner_fit.slope_at(band, vctl) == pytest.approx(3e9 + 16e9 * (vctl - 0.28), rel=1e-6)
    # a straight band gives its own slope, and a band that falls gives a negative one
    assert corner_fit.slope_at(band_table(3.8e9, 4e9), 0.3) == pytest.approx(4e9, rel=1e-9)
    assert corner_fit.slope_at(band_table(3.8e9, -4e9), 0.3) == pytest.approx(-4e9, rel=1e-9)
    with pytest.raises(ValueError):
        corner_fit.slope_at(None, 0.3)
    with pytest.raises(ValueError):
        corner_fit.slope_at(band[::-1], 0.3)
    with pytest.raises(ValueError):
        corner_fit.slope_at(band[:2], 0.3)
    garbled = band.copy()
    garbled[3, 1] = np.nan
    with pytest.raises(ValueError):
        corner_fit.slope_at(garbled, 0.3)
    falling = band_table(3.8e9, -4e9)
    with pytest.raises(ValueError):
        model_bench.loop_figures({"vctl": np.array([0.2, 0.5]), "icp_up": np.array([ICP, ICP]),
                                  "icp_dn": np.array([ICP, ICP])}, {"r": R, "c1": C1, "c2": C2}, {0: falling}, 0,
                                 250e6, 0.3)


# filter, band and pump measurements

def filter_admittance(freq, r, c1, c2):
    s = 2j * np.pi * freq
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_known_answer():
    freq = np.logspace(3, 11, 81)
    found = corner_fit.fit_filter(freq, filter_admittance(freq, R, C1, C2))
    assert found["r"] == pytest.approx(R, rel=1e-4)
    assert found["c1"] == pytest.approx(C1, rel=1e-4)
    assert found["c2"] == pytest.approx(C2, rel=1e-4)
    swapped = corner_fit.fit_filter(freq, filter_admittance(freq, R, C2, C1))
    assert swapped["c1"] == pytest.approx(C2, rel=1e-4)


def test_filter_fit_rejects_bad_input():
    freq = np.logspace(3, 11, 81)
    garbled = filter_admittance(freq, R, C1, C2)
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        corner_fit.fit_filter(freq, garbled)
    with pytest.raises(ValueError):
        corner_fit.fit_filter(freq[:2], filter_admittance(freq[:2], R, C1, C2))


def band_table(start, gain, vl=0.28, width=0.175):
    vctl = np.array([vl + share * width for share in corner_fit.POINTS])
    return np.column_stack([vctl, start + gain * (vctl - vl)])


def test_lock_point_known_answer():
    table = band_table(3.8e9, 4e9)
    vctl, gain = corner_fit.lock_point(table, 4.0e9)
    assert vctl == pytest.approx(0.33, abs=1e-6)
    assert gain == pytest.approx(4e9, rel=1e-6)
    # a target past the last point is carried on along the end segment
    assert corner_fit.lock_point(table, 4.6e9)[0] == pytest.approx(0.48, abs=1e-6)
    with pytest.raises(ValueError):
        corner_fit.lock_point(table[::-1], 4.0e9)


def ladder(count=16, first=2.2e9, step=1.063, gain=4e9):
    return {band: band_table(first * step ** band, gain) for band in range(count)}


def test_bracket_picks_the_highest_band_below_the_target():
    bands = ladder()
    vpark = 0.28 + 0.15 * 0.175
    for target in (3.0e9, 4.0e9, 4.5e9):
        found = corner_fit.bracket(bands, target, vpark)
        assert corner_fit.at_vctl(bands[found], vpark) <= target < corner_fit.at_vctl(bands[found + 1], vpark)
    assert corner_fit.bracket(bands, 1.0e9, vpark) == 0
    assert corner_fit.bracket(bands, 20e9, vpark) == 15
    # without band 10 measured, band 9 cannot be confirmed for a target between them
    partial = {band: table for band, table in bands.items() if band != 10}
    target = 0.5 * (corner_fit.at_vctl(bands[9], vpark) + corner_fit.at_vctl(bands[10], vpark))
    assert corner_fit.bracket(partial, target, vpark) is None


def test_ladder_guess_lands_on_the_band():
    bands = ladder()
    vpark = 0.30625
    ends = {band: bands[band] for band in (0, 15)}
    for target in (3.0e9, 4.0e9, 4.5e9):
        expected = corner_fit.bracket(bands, target, vpark)
        assert abs(corner_fit.ladder_guess(ends, target, vpark) - expected) <= 1


def test_local_ladder_matches_both_bands():
    bands = {9: band_table(3.60e9, 3.9e9), 10: band_table(3.85e9, 3.7e9)}
    params = fit.defaults("tt")
    params.update(corner_fit.local_ladder(bands, (9, 10), 0.28))
    params["vl"] = 0.28
    for band in (9, 10):
        for vctl, freq in bands[band]:
            assert fit.frequency(params, band, vctl) == pytest.approx(freq, rel=1e-6)


def test_park_source_known_answer():
    vctl = np.arange(0, 0.7001, 0.005)
    found = corner_fit.park_source({"vctl": vctl, "park": (vctl - 0.30625) / 246e3})
    assert found["vpark"] == pytest.approx(0.30625, abs=1e-6)
    assert found["park_ron"] == pytest.approx(246e3, rel=1e-3)
    table = np.array(found["park_table"])
    assert table[0, 0] == 0 and table[-1, 0] == pytest.approx(0.7)
    with pytest.raises(ValueError):
        corner_fit.park_source({"vctl": vctl, "park": -(vctl - 0.3) / 246e3})
    with pytest.raises(ValueError):
        corner_fit.park_source({"vctl": vctl, "park": (vctl + 0.1) / 246e3})


def test_pump_at_interpolates():
    pump = {"vctl": np.array([0.2, 0.4]), "icp_up": np.array([16e-6, 14e-6]), "icp_dn": np.array([13e-6, 15e-6])}
    assert corner_fit.pump_at(pump, 0.3) == pytest.approx({"icp_up": 15e-6, "icp_dn": 14e-6})


def test_read_columns_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        corner_fit.read_columns(tmp_path / "none.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 nan 6\n")
    with pytest.raises(spice.SimulationError):
        corner_fit.read_columns(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(spice.SimulationError):
        corner_fit.read_columns(short, 3)


# park path in the deck

def test_deck_takes_the_measured_park_path():
    params = fit.parameters("tt")
    assert "Vpark vpark 0" in model_deck.deck(params, 1e-6, logic=False, mode="preset", vctl=0.3)
    params["park_table"] = [(0.0, -1.2e-6), (0.7, 1.6e-6)]
    text = model_deck.deck(params, 1e-6, logic=False, mode="preset", vctl=0.3)
    assert "Bpark vctl 0 I=v(search)*pwl(v(vctl), 0, -1.2e-06, 0.7, 1.6e-06)" in text
    assert "Vpark" not in text


def test_deck_bounds_the_step_at_the_oscillator_when_asked():
    params = fit.parameters("tt")
    plain = model_deck.deck(params, 1e-6, logic=False, mode="preset", vctl=0.3)
    assert " steps=" not in plain
    params["bound_step"] = True
    bounded = model_deck.deck(params, 1e-6, logic=False, mode="preset", vctl=0.3)
    assert " steps=50 " in bounded
    assert ".tran 1.25e-10 1e-06 0 8e-11" in bounded


# waveform figures

def test_lock_time_and_moves_from_a_known_waveform():
    times = np.arange(0, 30e-6, 4e-9)
    lock = (times >= 2.5e-6).astype(float)
    band = np.full(len(times), 9)
    band[times < 1.0e-6] = 15
    band[times >= 12e-6] = 10
    band[times >= 28e-6] = 11
    locked = model_run.first_lock(times, lock)
    assert locked == pytest.approx(2.5e-6, abs=4e-9)
    assert model_run.band_moves(times, band, locked, locked + 20e-6) == 1
    assert model_run.band_moves(times, band, 0, times[-1]) == 3
    assert model_run.first_lock(times, np.zeros(len(times))) is None
    with pytest.raises(ValueError):
        model_run.band_moves(times, band[:-1], 0, 1)


def test_lock_drops_and_largest_error():
    times = np.arange(0, 10e-6, 4e-9)
    lock = ((times >= 2e-6) & ~((times >= 5e-6) & (times < 5.2e-6))).astype(float)
    assert model_run.lock_drops(times, lock, 2e-6) == 1
    errors = np.zeros(len(times))
    errors[100], errors[1000], errors[2000] = 80e-12, -40e-12, 30e-12
    assert model_run.largest_error(times, errors, 1e-6) == pytest.approx(40e-12)
    errors[2000] = -60e-12
    assert model_run.largest_error(times, errors, 1e-6) == pytest.approx(60e-12)
    with pytest.raises(ValueError):
        model_run.largest_error(times, errors, 20e-6)


def test_start_totals_in_both_orders():
    found = [{"lock_time": 1.9e-6, "moves": 0}, {"lock_time": 3.1e-6, "moves": 2}, {"lock_time": 2.4e-6, "moves": 1}]
    for ordered in (found, found[::-1]):
        assert start_bench.totals(ordered) == (3.1e-6, 3)
    assert start_bench.totals(found + [{"lock_time": None}]) == (None, None)
    with pytest.raises(ValueError):
        start_bench.totals([])


def test_temperature_slope_known_answer():
    cold = {8: band_table(3.8e9, 4e9), 9: band_table(4.0e9, 4e9)}
    hot = {band: np.column_stack([table[:, 0], table[:, 1] * (1 - 0.165)]) for band, table in cold.items()}
    assert drift_bench.temperature_slope(cold, hot) == pytest.approx(-1e-3, rel=1e-6)
    assert drift_bench.temperature_slope(hot, cold) > 0
    with pytest.raises(ValueError):
        drift_bench.temperature_slope(cold, {})


class LadderFit(corner_fit.Fit):
    """Fit whose oscillator runs are replaced by a known ladder."""

    def __init__(self, ladder_bands):
        self.vdd = 0.7
        self.bands = {}
        self.ladder = ladder_bands
        self.runs = []

    def tune(self, bands, temp=None, points=None):
        for band in bands:
            if 0 <= band <= 15 and band not in self.runs:
                self.runs.append(band)
        return {band: self.ladder[band] for band in self.runs}


@pytest.mark.parametrize("step", [1.063, 1.04, 1.09])
def test_search_finds_every_band_in_few_runs(step):
    bands = ladder(step=step, first=2.4e9)
    vpark = 0.30625
    targets = [3.0e9, 4.0e9, 4.5e9]
    fitting = LadderFit(bands)
    found = fitting.search(targets, vpark)
    for target in targets:
        assert found[target] == corner_fit.bracket(bands, target, vpark)
    assert len(fitting.runs) <= 10


class CurvedFit(corner_fit.Fit):
    """Fit whose oscillator decks are answered from curved bands, keeping the points of every run."""

    def __init__(self, vdd=0.7):
        self.temp, self.vdd, self.folder = 25.0, vdd, Path("unused")
        self.bands, self.shares, self.runs = {}, {}, []

    @staticmethod
    def frequency(band, vctl):
        return 2.2e9 * 1.063 ** band + 4e9 * (vctl - 0.28) + 3e10 * (vctl - 0.28) ** 2

    def submit(self, name, job, band, vdd, temp, folder, points):
        low, _, width = osc.window(vdd)
        self.runs.append((band, tuple(points)))
        rows = np.array([[self.frequency(band, low + share * width)] for share in points])
        done = concurrent.futures.Future()
        done.set_result(rows)
        return done


def test_a_stopped_band_runs_again_at_the_retry_step(tmp_path, monkeypatch):
    steps = []

    def simulate(band, vdd, temp, folder, points, step=osc.STEP):
        steps.append((step, Path(folder).name, band))
        if step != corner_fit.RETRY_STEP:
            raise spice.SimulationError(f"{folder}/band{band}.sp: Timestep too small; time = 5.88e-09")
        return band, np.ones((2, 4)), 0.28, 0.455, 1.0, 100, 0.0

    monkeypatch.setattr(corner_fit.osc, "simulate", simulate)
    rows = corner_fit.tuning(8, 0.7, -40.0, tmp_path, (0.0, 1.0))
    assert rows.shape == (2, 4)
    assert steps == [(osc.STEP, tmp_path.name, 8), (corner_fit.RETRY_STEP, "retry", 8)]
    assert "band 8: " in (tmp_path / "retries.txt").read_text()


def test_a_band_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    def failed(band, vdd, temp, folder, points):
        raise spice.SimulationError("fewer than three edges in vctl segment 0")

    monkeypatch.setattr(corner_fit.osc, "simulate", failed)
    monkeypatch.setattr(corner_fit.osc, "deck", lambda *args, **kwargs: pytest.fail("run again"))
    with pytest.raises(spice.SimulationError, match="fewer than three edges"):
        corner_fit.tuning(0, 0.7, 25.0, tmp_path, (0.0, 1.0))
    assert not (tmp_path / "retries.txt").exists()


def test_search_points_reach_vpark():
    low, width = 0.28, 0.175
    assert corner_fit.search_points(low, width, low + 0.15 * width) == (-0.4, 0.0, 0.25)
    assert corner_fit.search_points(low, width, low + 0.3 * width) == (-0.4, 0.0, 0.25, 0.5)
    assert corner_fit.search_points(low, width, low) == (-0.4, 0.0)
    assert corner_fit.search_points(low, width, low - width) == (-0.4, 0.0)
    assert corner_fit.search_points(low, width, low + 1.1 * width) == corner_fit.POINTS


def test_search_runs_the_start_bands_up_to_vpark_only():
    fitting = CurvedFit()
    vpark = 0.28 + 0.15 * 0.175
    targets = [3.0e9, 4.0e9, 4.5e9]
    found = fitting.search(targets, vpark)
    whole = {band: np.column_stack([[0.28 + share * 0.175 for share in corner_fit.POINTS],
                                    [CurvedFit.frequency(band, 0.28 + share * 0.175) for share in corner_fit.POINTS]])
             for band in range(16)}
    for target in targets:
        assert found[target] == corner_fit.bracket(whole, target, vpark)
    short = (-0.4, 0.0, 0.25)
    assert (0, short) in fitting.runs and (15, short) in fitting.runs
    assert all(points == corner_fit.POINTS for band, points in fitting.runs if band not in (0, 15))
    # read at vpark, the short table gives exactly what the whole one does
    assert corner_fit.at_vctl(fitting.bands[(25.0, 15)], vpark) == pytest.approx(
        corner_fit.at_vctl(whole[15], vpark), rel=1e-12)
    assert corner_fit.at_vctl(fitting.bands[(25.0, 15)][:2], vpark) != pytest.approx(
        corner_fit.at_vctl(whole[15], vpark), rel=1e-6)

    # a band in use gets every point, once
    table = fitting.tune([15])[15]
    assert len(table) == len(corner_fit.POINTS) and fitting.runs[-1] == (15, corner_fit.POINTS)
    count = len(fitting.runs)
    fitting.tune([15])
    fitting.tune([15], points=short)
    assert len(fitting.runs) == count


@pytest.mark.parametrize("points", [corner_fit.POINTS, (-0.4, 0.0, 0.25)])
def test_search_on_given_points_runs_every_band_on_them(points):
    fitting = CurvedFit()
    vpark = 0.28 + 0.15 * 0.175
    targets = [3.0e9, 4.0e9, 4.5e9]
    found = fitting.search(targets, vpark, start=corner_fit.START_BANDS, points=points)
    whole = {band: np.column_stack([[0.28 + share * 0.175 for share in corner_fit.POINTS],
                                    [CurvedFit.frequency(band, 0.28 + share * 0.175) for share in corner_fit.POINTS]])
             for band in range(16)}
    for target in targets:
        assert found[target] == corner_fit.bracket(whole, target, vpark)
    assert all(used == tuple(points) for _, used in fitting.runs)
    assert fitting.runs[:2] == [(band, tuple(points)) for band in corner_fit.START_BANDS]
    assert len(fitting.runs) == len({band for band, _ in fitting.runs})


def test_search_refuses_points_that_miss_vpark():
    vpark = 0.28 + 0.15 * 0.175
    with pytest.raises(ValueError):
        CurvedFit().search([4.0e9], vpark, points=corner_fit.EDGE_POINTS)
    with pytest.raises(ValueError):
        CurvedFit().search([4.0e9], vpark, points=(-0.4, 0.0))


def test_quick_ramp_keeps_the_legs_near_the_taps():
    deck = corner_fit.wcomp_mc.DECK.read_text()
    quick = corner_fit.quick_ramp(deck)
    assert " far=0.035 near=0.025 fast=5e6 slow=2e5" in quick
    assert quick.replace(" far=0.035 ", " far=0.06 ").replace(" fast=5e6 ", " fast=1e6 ") == deck
    with pytest.raises(spice.SimulationError):
        corner_fit.quick_ramp(deck.replace(" fast=1e6 ", " fast=2e6 "))
    with pytest.raises(spice.SimulationError):
        corner_fit.quick_ramp(deck + deck)


def test_short_detector_deck_stops_after_two_cycles():
    deck = corner_fit.short_detector_deck(20, 25.0)
    assert ".tran 0.5p 1e-08 0 0.5p" in deck
    assert deck.replace(".tran 0.5p 1e-08 ", ".tran 0.5p 1.8000000000000002e-08 ") == \
        corner_fit.detector_bench.deck(20, 25.0)


def test_short_detector_deck_refuses_a_deck_it_cannot_cut(monkeypatch):
    monkeypatch.setattr(corner_fit.detector_bench, "deck", lambda lead, temp: "* pfd\n.tran 1p 18n\n.end\n")
    with pytest.raises(spice.SimulationError):
        corner_fit.short_detector_deck(20, 25.0)


def test_search_at_the_ends_of_the_range():
    slow = {band: band_table(2.0e9, 4e9) for band in range(16)}
    assert LadderFit(slow).search([4.0e9], 0.30625) == {4.0e9: 15}
    fast = {band: band_table(5.0e9, 4e9) for band in range(16)}
    assert LadderFit(fast).search([4.0e9], 0.30625) == {4.0e9: 0}


def test_search_reads_a_dead_band_as_too_slow():
    bands = ladder(first=2.4e9)
    bands[0] = None
    found = LadderFit(bands).search([3.0e9, 4.0e9], 0.30625)
    assert found[4.0e9] == corner_fit.bracket(ladder(first=2.4e9), 4.0e9, 0.30625)
    with pytest.raises(ValueError):
        corner_fit.lock_point(None, 4.0e9)


def test_start_figures_from_a_known_waveform():
    tref = 4e-9
    times = np.arange(0, start_bench.STOP + tref / 2, tref)
    band = np.where(times < 1.2e-6, 15, 9)
    band[times >= 15e-6] = 10
    waves = {"time": times, "search": (times < 1.2e-6).astype(float), "lock": (times >= 2.2e-6).astype(float),
             "perr": np.where(times >= 3e-6, 0.0, 0.01)}
    for bit in range(4):
        waves[f"b{bit}"] = ((band >> bit) & 1).astype(float)
    found = start_bench.figures(waves, {"fref": 1 / tref})
    assert found["lock_time"] == pytest.approx(2.2e-6, abs=tref)
    assert found["search_band"] == 9 and found["final_band"] == 10
    assert found["moves"] == 1
    assert found["error_after_lock"] == pytest.approx(0.01 * tref, rel=1e-6)
    waves["lock"] = (times >= 6e-6).astype(float)
    assert "moves" not in start_bench.figures(waves, {"fref": 1 / tref})


def pump_sweep(up, dn):
    vctl = np.arange(0, 0.7001, 0.005)
    return {"vctl": vctl, "icp_up": up(vctl), "icp_dn": dn(vctl)}


def test_pump_tables_in_the_deck_follow_vctl_and_temperature():
    # up falls with vctl and rises with heat, dn the other way round
    cold = pump_sweep(lambda v: 16e-6 - 10e-6 * v, lambda v: 12e-6 + 10e-6 * v)
    hot = pump_sweep(lambda v: 18e-6 - 10e-6 * v, lambda v: 11e-6 + 10e-6 * v)
    tables = corner_fit.pump_tables({125.0: hot, -40.0: cold})
    assert tables["temps"] == [-40.0, 125.0]
    params = dict(fit.parameters("tt"), pump_tables=tables)
    points = [(0.30, -40.0), (0.30, 125.0), (0.40, 42.5), (0.25, 0.0)]
    lines = ["pump tables"]
    for index, (vctl, temp) in enumerate(points):
        lines += [f"Vc{index} c{index} 0 {vctl}", f"Vt{index} t{index} 0 {temp}"]
        for side in ("up", "dn"):
            expression = model_deck.pump_current(params, side).replace("v(vctl)", f"v(c{index})")
            lines += [f"B{side}{index} 0 {side}{index} I={expression.replace('v(temp)', f'v(t{index})')}",
                      f"R{side}{index} {side}{index} 0 1e6"]
    lines += [".control", "op"] + [f"let current_{side}{index} = v({side}{index})\nprint current_{side}{index}"
                                   for index in range(len(points)) for side in ("up", "dn")]
    lines += [".endc", ".end"]
    found = spice.values(spice.run("\n".join(lines), ROOT / "build/model/tests", "pump_tables"))
    for index, (vctl, temp) in enumerate(points):
        share = (temp + 40) / 165
        up = (1 - share) * (16e-6 - 10e-6 * vctl) + share * (18e-6 - 10e-6 * vctl)
        dn = (1 - share) * (12e-6 + 10e-6 * vctl) + share * (11e-6 + 10e-6 * vctl)
        assert found[f"current_up{index}"] == pytest.approx(up * 1e6, rel=1e-6)
        assert found[f"current_dn{index}"] == pytest.approx(dn * 1e6, rel=1e-6)


def test_pump_tables_refuse_a_missing_or_garbled_sweep():
    cold = pump_sweep(lambda v: 16e-6 + 0 * v, lambda v: 12e-6 + 0 * v)
    with pytest.raises(ValueError):
        corner_fit.pump_tables({-40.0: cold})
    garbled = pump_sweep(lambda v: 16e-6 + 0 * v, lambda v: 12e-6 + 0 * v)
    garbled["icp_dn"][5] = np.nan
    with pytest.raises(ValueError):
        corner_fit.pump_tables({-40.0: cold, 125.0: garbled})
    params = dict(fit.parameters("tt"), pump_tables=dict(corner_fit.pump_tables({-40.0: cold, 125.0: cold}),
                                                         temps=[125.0, -40.0]))
    with pytest.raises(ValueError):
        model_deck.pump_current(params, "up")


def test_pump_without_tables_keeps_the_fixed_currents():
    params = dict(fit.parameters("tt"), icp_up=14e-6, icp_dn=15e-6)
    text = model_deck.deck(params, 1e-6, logic=False, mode="preset", vctl=0.3)
    assert "Bpump 0 vctl I=(1 - v(search))*(1.4e-05*min(1, max(0, (0.7 - v(vctl))/0.1))*v(up) - " \
           "1.5e-05*min(1, max(0, v(vctl)/0.1))*v(dn))" in text


def drift_params(kvco=4e9):
    params = fit.parameters("tt")
    params.update({"f0": 3.6e9, "ratio": 1.07, "kvco": kvco, "kratio": 1.0, "tc": 0.0, "tnom": -40.0})
    return params


@pytest.mark.parametrize("slope", [-85e-6, 250e-6])
def test_drift_placement_sits_inside_the_edge_the_drift_drives_toward(slope):
    params = drift_params()
    vlock, fref, travel = drift_bench.placement(params, 0, slope)
    width = params["vh"] - params["vl"]
    centre = fit.frequency(params, 0, 0.5 * (params["vl"] + params["vh"]), -40.0)
    assert travel == pytest.approx(abs(slope) * 165 * centre / 4e9, rel=1e-9)
    inset = max(drift_bench.LEAD * travel, drift_bench.MIN_INSET * width)
    # the edge is the asserting trip, half the hysteresis outside the tap
    half = 0.5 * params["wc_hysteresis"]
    if slope < 0:
        assert vlock == pytest.approx(params["vh"] + half - inset, abs=1e-9)
    else:
        assert vlock == pytest.approx(params["vl"] - half + inset, abs=1e-9)
    assert fref * 16 == pytest.approx(fit.frequency(params, 0, vlock, -40.0), rel=1e-12)


def test_drift_slope_comes_from_the_model_ladders():
    params = drift_params()
    assert drift_bench.model_slope(params, 0) == 0.0
    # the hot ladder runs 2 % slower at the window's centre
    centre = fit.frequency(params, 0, 0.5 * (params["vl"] + params["vh"]), -40.0)
    params.update({"f0_hot": 0.98 * 3.6e9, "ratio_hot": 1.07, "kvco_hot": 0.98 * 4e9, "kratio_hot": 1.0,
                   "thot": 125.0})
    assert fit.frequency(params, 0, 0.5 * (params["vl"] + params["vh"]), 125.0) == pytest.approx(0.98 * centre)
    assert drift_bench.model_slope(params, 0) == pytest.approx(-0.02 / 165, rel=1e-9)
    vlock, _, _ = drift_bench.placement(params, 0, drift_bench.model_slope(params, 0))
    assert vlock > 0.5 * (params["vl"] + params["vh"])


def test_drift_placement_keeps_its_least_inset_from_the_trip_and_the_range():
    params = drift_params()
    vlock, _, _ = drift_bench.placement(params, 0, -1e-7)
    trip = params["vh"] + 0.5 * params["wc_hysteresis"]
    assert trip - vlock == pytest.approx(drift_bench.MIN_INSET * (params["vh"] - params["vl"]), abs=1e-9)
    # a hysteresis wider than the ramp's travel: the ramp still reaches the asserting trip
    params["wc_hysteresis"] = 0.013
    vlock, _, travel = drift_bench.placement(params, 0, -85e-6)
    assert vlock + travel > params["vh"] + 0.0065
    params["f0"] = 5e9
    with pytest.raises(ValueError):
        drift_bench.placement(params, 0, -85e-6)
