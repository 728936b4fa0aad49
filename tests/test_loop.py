"""Known answers for the settling deck's own end, run in ngspice on source waveforms."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import spice  # noqa: E402

# model/ has a loop.py of its own, so the bench's is loaded by path
_spec = importlib.util.spec_from_file_location("bench_loop", ROOT / "bench/loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

FOLDER = ROOT / "build/tests/loop"
PERIOD = loop.PERIOD
LEVEL = 0.35
DELAY = 0.6e-9
ENABLED = 4                        # the pump turns on after this reference edge
CYCLES = 200
STOP = (CYCLES + 3) * PERIOD


def reference_edge(n, delay=DELAY):
    return delay + 15e-12 + n * PERIOD


def ramp(rises, falls, low=0.0, high=2 * LEVEL):
    """PWL points of a signal that crosses LEVEL at the given rising and falling times."""
    points = [(0.0, low)]
    for time, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        start, end = (low, high) if rising else (high, low)
        points += [(time - 15e-12, start), (time + 15e-12, end)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def synthetic(errors, lock_edges, div=True, delay=DELAY):
    """Reference, divided clock, pump enable and lock flag. errors[n] puts the divided edge that
    far after reference edge n; the lock flag is high at the reference edges in lock_edges."""
    ref = [reference_edge(n, delay) for n in range(CYCLES + 4)]
    rises = [edge + error for edge, error in zip(ref, errors)]
    falls = [edge + 0.5 * PERIOD for edge in rises]
    lock_high = np.zeros(len(ref), dtype=bool)
    lock_high[list(lock_edges)] = True
    # flags change 100 ps after a reference edge, as the logic's outputs do
    lock_rises = [ref[n - 1] + 100e-12 for n in range(1, len(ref)) if lock_high[n] and not lock_high[n - 1]]
    lock_falls = [ref[n - 1] + 100e-12 for n in range(1, len(ref)) if lock_high[n - 1] and not lock_high[n]]
    lines = ["settling deck end, synthetic",
             f"Vref ref_in 0 pulse(0 {2 * LEVEL} {delay:.9e} 30p 30p {0.5 * PERIOD - 30e-12:.6e} {PERIOD:.6e})",
             f"Vdiv div 0 pwl({ramp(rises, falls)})" if div else "Vdiv div 0 0",
             f"Ven cp_en 0 pwl({ramp([ref[ENABLED] + 100e-12], [])})",
             f"Vlock lock 0 pwl({ramp(lock_rises, lock_falls)})"]
    lines += [f"R{node} {node} 0 1k" for node in ("ref_in", "div", "cp_en", "lock")]
    lines += [f".tran 20p {STOP:.6e} 0 20p", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save all"]
    lines += loop.until_settled("v(ref_in)", delay, STOP, LEVEL)
    lines += ["wrdata wave.dat v(ref_in) v(div) v(cp_en) v(lock)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, errors, lock_edges, div=True, delay=DELAY):
    folder = FOLDER / name
    spice.run(synthetic(errors, lock_edges, div, delay), folder, "deck")
    return measure.read_wrdata(folder / "wave.dat")


def last_compared(waves, delay=DELAY):
    """The last reference edge that the bench compares: one with a divided edge half a period after."""
    ref = measure.crossings(waves["time"], waves["v(ref_in)"], LEVEL)
    div = measure.crossings(waves["time"], waves["v(div)"], LEVEL)
    ref = ref[ref < div[-1] - 0.5 * PERIOD]
    held = measure.held(np.interp(ref, waves["time"], waves["v(lock)"]) > LEVEL)
    return int(round((ref[-1] - reference_edge(0, delay)) / PERIOD)), held


def decaying(spikes=()):
    # 100 ps decaying by 0.85 a cycle from the first comparison: inside 5 ps from edge 24 on
    errors = np.array([100e-12 * 0.85 ** max(n - ENABLED - 1, 0) for n in range(CYCLES + 4)])
    for edge, size in spikes:
        errors[edge] += size
    return errors


@pytest.mark.parametrize("delay", [DELAY, 0.5849213e-9])
def test_ends_one_cycle_after_the_lock_flag_has_held(delay):
    # The flag is high from edge 61, so it has held 64 edges at edge 124, and the run ends at the
    # check after edge 125 (a delay off the picosecond grid moves the checks by under 1 ps).
    waves = run(f"held{delay * 1e15:.0f}", decaying(), range(61, CYCLES + 4), delay=delay)
    assert waves["time"][-1] == pytest.approx(reference_edge(125, delay) - 15e-12 + 0.75 * PERIOD, abs=25e-12)
    assert last_compared(waves, delay) == (124, 64)


def test_a_dropped_flag_starts_the_hold_again():
    waves = run("dropped", decaying(), [n for n in range(61, CYCLES + 4) if n != 100])
    assert last_compared(waves) == (164, 64)


@pytest.mark.parametrize("size", [6e-12, -6e-12])
def test_an_error_outside_the_band_starts_the_settling_again(size):
    # A spike at edge 110 must leave 66 edges in band after it: 111 to 176.
    waves = run(f"spike{size * 1e12:+.0f}", decaying([(110, size)]), range(61, CYCLES + 4))
    assert last_compared(waves) == (176, 116)


@pytest.mark.parametrize("size", [4e-12, -4e-12])
def test_an_error_inside_the_band_does_not(size):
    waves = run(f"inside{size * 1e12:+.0f}", decaying([(110, size)]), range(61, CYCLES + 4))
    assert last_compared(waves) == (124, 64)


def test_never_locked_runs_to_the_stop_time():
    waves = run("unlocked", decaying(), [])
    assert waves["time"][-1] == pytest.approx(STOP, rel=1e-9)
    assert last_compared(waves)[1] == 0


def test_missing_divided_clock_fails_the_run():
    with pytest.raises(spice.SimulationError):
        run("no_div", decaying(), range(61, CYCLES + 4), div=False)


@pytest.mark.parametrize("ref_delay", [0.6e-9, 50e-12])
def test_edge_points_put_time_points_around_every_reference_edge(ref_delay):
    lines = ["edge points alone"] + loop.edge_points(ref_delay)
    lines += [f".tran 2.5p {4 * PERIOD:.6e} 0 2.5p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata wave.dat v(edges)", ".endc", ".end"]
    folder = FOLDER / f"edges{ref_delay * 1e12:.0f}"
    spice.run("\n".join(lines) + "\n", folder, "deck")
    time = measure.read_wrdata(folder / "wave.dat")["time"]

    # every 5 ps from 120 ps before to 160 ps after the third edge (the second wraps for 50 ps)
    edge = ref_delay + 2 * PERIOD
    corners = edge + np.arange(-120e-12, 161e-12, 5e-12)
    assert np.min(np.abs(time[:, None] - corners[None, :]), axis=0) == pytest.approx(np.zeros(len(corners)),
                                                                                    abs=1e-18)
    # and the plain step elsewhere
    quiet = (time > edge + 300e-12) & (time < edge + PERIOD - 300e-12)
    assert np.diff(time[quiet]).min() > 2.4e-12
    assert np.sum(quiet) < 1.02 * (PERIOD - 600e-12) / 2.5e-12


def test_a_failed_run_is_not_started_again():
    # A B-source pair with no solution once its input passes 0.5 V stops ngspice with "Timestep too
    # small" near 41 ns; a resume after that would start the run again from zero.
    text = synthetic(decaying(), range(61, CYCLES + 4))
    trap = ["Vtrip trip 0 pwl(0 0 40n 0 41n 1)", "Rtrip trip trap 1k", "Ctrip trap 0 1p",
            "Bfeed feed 0 V = v(trap) > 0.5 ? 1e6*(v(trap)-0.5) : 0", "Bload trap 0 I = v(feed) > 1 ? -v(feed) : 0",
            "Rfeed feed 0 1"]
    text = text.replace("\n.tran", "\n" + "\n".join(trap) + "\n.tran", 1)
    folder = FOLDER / "failed"
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run(text, folder, "deck")
    log = (folder / "deck.log").read_text()
    assert "run starting" not in log
    # the failed run's own record, whose last points repeat the time where the step went to zero
    time = np.loadtxt(folder / "wave.dat", skiprows=1)[:, 0]
    assert time[0] == 0 and 40e-9 < time[-1] < 42e-9 and np.all(np.diff(time) >= 0)


def test_check_times_survive_six_digits():
    # "stop when time > $&next" reads next with six digits, and the run ends early unless that is
    # exactly the time it is compared with afterwards
    lines = loop.until_settled("v(ref_in)", 0.5849213e-9, (loop.MAX_CYCLES + 3) * PERIOD, LEVEL)
    first = float(next(line for line in lines if line.startswith("let next =")).split("=")[1])
    for check in range(loop.MAX_CYCLES + 3):
        time = first + check * PERIOD
        assert float(f"{time:.5e}") == pytest.approx(time, rel=0, abs=1e-18)


def ports(cell):
    """Port count of one of the project's own cells, continuation lines included."""
    text = (ROOT / "analog" / f"{cell}.sp").read_text().replace("\n+", " ")
    return len(next(line for line in text.splitlines() if line.startswith(f".subckt {cell} ")).split()) - 2


def instances(text):
    """Subcircuit name and node count of every X line of a deck."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        if line.startswith("X"):
            fields = line.split()
            found.append((fields[-1], len(fields) - 2))
    return found


@pytest.mark.parametrize("kind", ["transistor", "settling"])
def test_closed_decks_follow_the_cells_ports(kind, tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "VDD", 0.7)
    presets = {"vctl": 0.36, "nbb": 0.383, "pbb": 0.269, "table": [(0.25, 3.5e9), (0.45, 4.5e9)]}
    text = loop.deck(kind, "tt", 25, 7, presets, 0.0, 4 * PERIOD, tmp_path)
    own = {path.stem for path in (ROOT / "analog").glob("*.sp")}
    checked = [(cell, count) for cell, count in instances(text) if cell in own]
    assert {"loop_core", "gurnard_analog"} & {cell for cell, _ in checked}
    for cell, count in checked:
        assert count == ports(cell), cell

    # the band gates are preset under the name of the level above loop_core
    gates = "xana." if kind == "transistor" else ""
    assert f"v({gates}nbb)=0.38300 v({gates}pbb)=0.26900" in text
    assert "nb_slew" not in text
