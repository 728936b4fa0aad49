"""Known-answer tests of the noise budget's arithmetic."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("budget_model", ROOT / "model/budget.py")
budget = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(budget)

PERIOD = 250e-12
FREQS = np.logspace(5, 8, 31)


# impulse sensitivity

def test_isf_moments_of_offset_sine():
    generator = np.random.default_rng(3)
    phases = (np.arange(32) + generator.uniform(-0.3, 0.3, 32)) / 32
    order = generator.permutation(32)
    values = 0.3 + np.sin(2 * np.pi * phases)
    grid = budget.periodic(phases[order], values[order], 256)
    dc, rms = budget.moments(grid)
    assert dc == pytest.approx(0.3, abs=0.005)
    assert rms == pytest.approx(np.sqrt(0.09 + 0.5), rel=0.01)


def test_isf_moments_of_pulse():
    # a pulse of height 2 over a quarter of the cycle: DC 0.5, rms 1
    grid = np.where(np.arange(400) < 100, 2.0, 0.0)
    dc, rms = budget.moments(grid)
    assert dc == pytest.approx(0.5)
    assert rms == pytest.approx(1.0)


def test_isf_rejects_shared_phase_and_nan():
    with pytest.raises(ValueError):
        budget.periodic([0.1, 0.1, 0.5, 0.7], [1, 2, 3, 4], 16)
    with pytest.raises(ValueError):
        budget.periodic([0.1, 0.2, 0.5, 0.7], [1, np.nan, 3, 4], 16)


def synthetic_edges(kicks, shifts, cycles=60):
    reference = np.arange(2 * cycles) * PERIOD / 2 + 3e-12
    kicked = reference.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[reference > kick] += shift
    return kicked, reference


def test_kick_shifts_known():
    kicks = 2e-9 + np.arange(4) * 3.25 * PERIOD
    shifts = np.array([0.3e-12, -0.1e-12, 0.05e-12, -0.4e-12])
    kicked, reference = synthetic_edges(kicks, shifts)
    found = budget.kick_shifts(kicked, reference, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)


def test_kick_shifts_need_matching_edges():
    kicks = 2e-9 + np.arange(4) * 3.25 * PERIOD
    kicked, reference = synthetic_edges(kicks, np.full(4, 1e-13))
    with pytest.raises(ValueError):
        budget.kick_shifts(kicked[:-1], reference, kicks, PERIOD)
    with pytest.raises(ValueError):
        budget.kick_shifts(kicked + 0.3 * PERIOD, reference, kicks, PERIOD)


def test_kick_phases():
    rises = 10e-12 + np.arange(20) * PERIOD
    kicks = rises[[3, 7, 11]] + np.array([0.1, 0.5, 0.9]) * PERIOD
    assert budget.kick_phases(kicks, rises, PERIOD) == pytest.approx([0.1, 0.5, 0.9])


# device and source densities

def test_ring_device_white_follows_rms():
    phases = np.arange(64) / 64
    h = 2e14 * np.sin(2 * np.pi * phases)
    thermal = np.full(64, 1e-23)
    flicker = np.zeros((64, len(FREQS)))
    psd = budget.ring_device(h, np.zeros(64), thermal, flicker, FREQS)
    assert psd == pytest.approx(0.5 * 4e28 * 1e-23 / (2 * np.pi * FREQS) ** 2, rel=1e-9)


def test_ring_device_flicker_follows_dc():
    phases = np.arange(64) / 64
    h = 1e14 * (0.25 + np.sin(2 * np.pi * phases))
    flicker = np.tile(1e-17 / FREQS, (64, 1))
    psd = budget.ring_device(h, np.zeros(64), np.zeros(64), flicker, FREQS)
    assert psd == pytest.approx((0.25e14) ** 2 * 1e-17 / FREQS / (2 * np.pi * FREQS) ** 2, rel=1e-9)


def test_ring_device_between_equal_nodes_is_silent():
    # a current from one node into another with the same ISF moves no edge
    h = 1e14 * np.cos(2 * np.pi * np.arange(32) / 32)
    psd = budget.ring_device(h, h, np.full(32, 1e-22), np.full((32, len(FREQS)), 1e-20), FREQS)
    assert np.all(psd == 0)


def test_switched_source():
    assert budget.switched(1.0, 0.0, 0.01) == pytest.approx(0.01)
    assert budget.switched(0.0, 1.0, 0.01) == pytest.approx(1e-4)


def test_pump_and_modulation():
    assert budget.pump(1e-24, 1e-5, 2.5e8) == pytest.approx(1.6e-31)
    expected = 1e18 * 1e-16 / (1.6e19 * (2 * np.pi * 1e6) ** 2)
    assert budget.frequency_modulation(1e9, 1e-16, 4e9, [1e6])[0] == pytest.approx(expected)


def test_filter_resistor_without_c2():
    values = {"r": 8e3, "c1": 18e-12, "c2": 1e-24, "kvco": 4e9}
    voltage = 4 * budget.BOLTZMANN * 298.15 * 8e3
    expected = 16e18 * voltage / (1.6e19 * (2 * np.pi * FREQS) ** 2)
    assert budget.filter_resistor(values, 25.0, 4e9, FREQS) == pytest.approx(expected, rel=1e-6)


def test_reference_floor():
    psd = budget.reference(-150, 250e6, FREQS)
    assert psd == pytest.approx(np.full(len(FREQS), 2e-15 / (2 * np.pi * 250e6) ** 2))


# loop and integration

def first_order_loop(crossover):
    """Filter values for which the loop gain is crossover/f over the band: C1 so large that it
    shorts and C2 so small that it never acts, so Z is R alone."""
    icp, r, n = 1e-4, 1e4, 16
    return {"icp": icp, "r": r, "c1": 1.0, "c2": 1e-24, "kvco": 2 * np.pi * n * crossover / (icp * r), "n": n,
            "delay": 0.0}


def test_white_reference_through_low_pass():
    crossover, density = 1e7, 1e-30
    low, _ = budget.transfers(first_order_loop(crossover), FREQS)
    found = budget.variance(FREQS, density * low)
    expected = density * crossover * (np.arctan(1e8 / crossover) - np.arctan(1e5 / crossover))
    assert found == pytest.approx(expected, rel=0.01)


def test_white_oscillator_through_high_pass():
    crossover, density = 1e7, 1e-30
    _, high = budget.transfers(first_order_loop(crossover), FREQS)
    found = budget.variance(FREQS, density * high)
    expected = density * ((1e8 - 1e5) - crossover * (np.arctan(1e8 / crossover) - np.arctan(1e5 / crossover)))
    assert found == pytest.approx(expected, rel=0.01)


def test_power_law_integral():
    assert budget.variance(FREQS, 1e-20 / FREQS ** 2) == pytest.approx(1e-20 * (1e-5 - 1e-8), rel=1e-3)


def test_variance_needs_the_whole_band():
    with pytest.raises(ValueError):
        budget.variance(FREQS[1:], np.ones(len(FREQS) - 1))
    with pytest.raises(ValueError):
        budget.variance(FREQS, -np.ones(len(FREQS)))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_jitter_and_shares(order):
    values = {"a": 9e-24, "b": 16e-24}
    variances = {name: values[name] for name in order}
    assert budget.jitter(variances) == pytest.approx(5e-12)
    assert budget.shares(variances) == pytest.approx({"a": 36.0, "b": 64.0})


# ngspice output

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.x1.n1\tvoltage-density
\t2\tonoise_n.x1.n1_1overf\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e5
\t5.0e-12
\t3.0e-12
\t5.0e-12
 1\t1.0e6
\t2.0e-12
\t0.0
\t2.0e-12
"""


def test_raw_known(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = budget.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e5, 1e6])
    white, flicker = budget.device_noise(vectors)["n.x1.n1"]
    assert white == pytest.approx([16e-24, 4e-24])
    assert flicker == pytest.approx([9e-24, 0.0])


def test_raw_missing_fails(tmp_path):
    with pytest.raises(budget.NoiseError):
        budget.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", [lambda text: text.replace("\t3.0e-12", "\tnan-ish"),
                                    lambda text: text[:text.rindex("\t0.0")],
                                    lambda text: text.replace("Values:", "Valeurs:")])
def test_raw_garbled_fails(tmp_path, damage):
    path = tmp_path / "noise.raw"
    path.write_text(damage(RAW))
    with pytest.raises(budget.NoiseError):
        budget.read_raw(path)


def test_raw_without_devices_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("onoise_n.x1.n1_1overf", "inoise_spectrum"))
    with pytest.raises(budget.NoiseError):
        budget.device_noise(budget.read_raw(path))


# bench helpers

_bench_spec = importlib.util.spec_from_file_location("budget_bench", ROOT / "bench/budget.py")
bench = importlib.util.module_from_spec(_bench_spec)
_bench_spec.loader.exec_module(bench)


def kicked_isf(scale):
    """Single kicks of an ISF cos(2 pi x), and double kicks at the same times that give scale times it."""
    single = np.cos(2 * np.pi * np.arange(bench.KICKS) / bench.KICKS)
    return single, scale * single


def test_linearity_passes_when_linear():
    ratios = bench.check_linearity(*kicked_isf(1.0))
    assert len(ratios) >= 2
    assert max(abs(ratio - 1) for ratio in ratios) < 0.01


@pytest.mark.parametrize("scale", [0.85, 1.15])
def test_linearity_fails_either_way(scale):
    with pytest.raises(bench.spice.SimulationError):
        bench.check_linearity(*kicked_isf(scale))


def test_linearity_needs_the_same_kicks():
    single, doubled = kicked_isf(1.0)
    with pytest.raises(bench.spice.SimulationError):
        bench.check_linearity(single, doubled[:-1])


def test_devices_of_a_cell():
    text = """.subckt cell a b vdd vss
* a comment
Nup b a vdd vdd pmos_lvt l=20n nfin=4 $ a note
Ndn b a vss vss nmos_lvt l=40n nfin=2
Rload b vss 1k
.ends cell"""
    assert bench.devices(text) == [("Nup", "b", "a", "vdd", "vdd", "pmos_lvt l=20n nfin=4"),
                                   ("Ndn", "b", "a", "vss", "vss", "nmos_lvt l=40n nfin=2")]
    with pytest.raises(bench.spice.SimulationError):
        bench.devices(".subckt empty a\nR1 a 0 1k\n.ends")


def test_stage_of_the_ring():
    stage = bench.Stage(bench.spice.subcircuit("ring_stage"), (ROOT / "analog/ring.sp").read_text())
    assert stage.deck_node(stage.kicked[0]) == "p0"
    assert stage.deck_node("inp") == "p7"
    for node in bench.SHARED:
        assert stage.deck_node(node) == node
    assert stage.deck_node("headp") == "xring.xstage1.headp"
    assert stage.count == 4
    # every drain and source of the stage must have an ISF, or its noise would be lost
    for name, drain, gate, source, bulk, sizes in stage.devices:
        for pin in (drain, source):
            assert pin in stage.kicked or pin in bench.SUPPLIES, (name, pin)


RING = """.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 nbb pbb nf pf nx vdd vss
Xstage1 p7 p3 p0 p4 nbb pbb nf pf nx vdd vss ring_stage
Xstage2 p0 p4 p1 p5 nbb pbb nf pf nx vdd vss ring_stage
Xstage3 p1 p5 p2 p6 nbb pbb nf pf nx vdd vss ring_stage
Xstage4 p2 p6 p3 p7 nbb pbb nf pf nx vdd vss ring_stage
.ends ring"""
CELL = """.subckt ring_stage inp inn outp outn nbb pbb nf pf nx vdd vss
Nhead head pbb vdd vdd pmos_lvt l=100n nfin=4
Nfine head pf vdd vdd pmos_lvt l=80n nfin=2
Nup outp inn head vdd pmos_lvt l=20n nfin=4
Ndn outp inn tail vss nmos_lvt l=20n nfin=4
Ntail tail nbb vss vss nmos_lvt l=100n nfin=4
Ntfine tail nf vss vss nmos_lvt l=80n nfin=2
Nextra outn nx vss vss nmos_lvt l=40n nfin=4
.ends ring_stage"""


def test_stage_with_a_fifth_shared_node_fails():
    with pytest.raises(bench.spice.SimulationError):
        bench.Stage(CELL, RING)
    stage = bench.Stage(CELL.replace(" nx vdd", " vdd").replace("outn nx", "outn inp"),
                        RING.replace(" nx vdd", " vdd"))
    assert stage.kicked == ["outp", "outn", "head", "tail"]


def test_stage_without_a_shared_node_fails():
    cell = CELL.replace(" nx vdd", " vdd").replace("outn nx", "outn inp")
    ring = RING.replace(" nx vdd", " vdd")
    with pytest.raises(bench.spice.SimulationError):
        bench.Stage(cell.replace(" nf pf", " pf").replace("tail nf", "tail inp"), ring.replace(" nf pf", " pf"))


def test_node_gains_known():
    gains = {"nbb": 50e9, "pbb": -40e9, "nf": 20e9, "pf": -25e9}
    rows = [4.1e9, 4.0e9]
    for node in bench.SHARED:
        rows += [4.0e9 + gains[node] * bench.OFFSET, 4.0e9 - gains[node] * bench.OFFSET]
    assert bench.node_gains(np.array(rows)) == pytest.approx(gains)
    with pytest.raises(bench.spice.SimulationError):
        bench.node_gains(np.array(rows[:-2]))


def test_summing_sources_weigh_each_node():
    # v(fm) in GHz must be the sum of each node's voltage times its gain
    gains = {"nbb": 50e9, "pbb": -40e9, "nf": 20e9, "pf": -25e9}
    volts = {"nbb": 1e-3, "pbb": 2e-3, "nf": -3e-3, "pf": 4e-3}
    lines = bench.summing_sources(gains).splitlines()
    assert len(lines) == len(bench.SHARED)
    level = {"0": 0.0}
    for line in lines:
        _, plus, minus, node, ground, gain = line.split()
        assert ground == "0"
        level[plus] = level[minus] + float(gain) * volts[node]
    expected = sum(gains[node] * volts[node] for node in bench.SHARED)
    assert level["fm"] * 1e9 == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("ratio", [0.9, 1.0, 1.15])
def test_vctl_gain_within_tolerance(ratio):
    assert bench.check_vctl_gain(ratio * 4.5e9, 4.5e9) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.5, 2.0, np.nan])
def test_vctl_gain_off_fails(ratio):
    with pytest.raises(bench.spice.SimulationError):
        bench.check_vctl_gain(ratio * 4.5e9, 4.5e9)


def test_shared_groups():
    assert bench.shared_group("n.xdac.nout") == "band_dac"
    assert bench.shared_group("n.xslew.nrep") == "head_replica"
    assert bench.shared_group("n.xslew.nrpd") == "head_replica"
    assert bench.shared_group("r.xslew.rslewn") == "slew_resistors"
    assert bench.shared_group("r.xslew.rslewp") == "slew_resistors"
    assert bench.shared_group("n.xslew.nin2n") == "followers"
    assert bench.shared_group("n.xslew.nswp1") == "followers"
    assert bench.shared_group("n.xbias.nfine") == "fine_vtoi"
    assert bench.shared_group("r.xbias.rfine") == "fine_vtoi"
    assert bench.shared_group("n.xbias.npf") == "fine_diodes"
    assert bench.shared_group("n.xbias.nnf") == "fine_diodes"
    assert bench.shared_group("n.xbias.npcopy") == "fine_copy"
    assert bench.shared_group("n.xbias.nra") == "bias_other"
    assert bench.shared_group("ntbp_ring3") == "ring_gates"
    assert bench.shared_group("rsum") == "other"


def test_shared_groups_cover_the_cells():
    # every device of slew_rc and the fine path of bias falls in a named block, none in other
    for cell, instance in (("slew_rc", "xslew"), ("bias", "xbias"), ("band_dac", "xdac")):
        text = bench.spice.subcircuit(cell)
        for line in text.splitlines():
            name = line.split("$")[0].split()[0].lower() if line.strip() and line[0] in "NRnr" else None
            if name:
                assert bench.shared_group(f"{name[0]}.{instance}.{name}") not in ("other", "ring_gates"), name


def test_tuning_deck_on_the_rebuilt_ports():
    text = bench.shared_names(bench.osc.deck(7, 0.7, 25, points=(0.0, 0.5)))
    assert "Xring p0 p1 p2 p3 p4 p5 p6 p7 nbb pbb nf pf vring 0 ring\n" in text
    assert "Xslew nb_raw nbb pbb search vbias 0 slew_rc\n" in text
    assert "Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vbias 0 bias\n" in text
    assert sum(f"Xtap{k} p{k} " in text for k in range(8)) == 8
    assert "nb_slew" not in text and "nb_band" not in text


def test_kick_shifts_at_the_bench_spacing():
    # an edge inside the settling period carries a ringing offset that must not count
    kicks = bench.kick_times(PERIOD, 6, bench.SPACING + 1 / bench.KICKS)
    shifts = np.array([0.2e-12, -0.3e-12, 0.1e-12, 0.4e-12, -0.05e-12, 0.25e-12])
    kicked, reference = synthetic_edges(kicks, shifts)
    ringing = (reference > kicks[2]) & (reference < kicks[2] + bench.SETTLE * PERIOD)
    kicked[ringing] += 1e-12
    found = budget.kick_shifts(kicked, reference, kicks, PERIOD, bench.SETTLE)
    assert found == pytest.approx(shifts, abs=1e-18)


def test_kick_shifts_need_an_edge_after_settling():
    kicks = 2e-9 + np.arange(4) * 1.2 * PERIOD
    kicked, reference = synthetic_edges(kicks, np.full(4, 1e-13))
    with pytest.raises(ValueError):
        budget.kick_shifts(kicked, reference, kicks, PERIOD, settle=1.5)


def test_kicks_walk_once_across_the_cycle():
    kicks = bench.kick_times(PERIOD, bench.KICKS, bench.SPACING + 1 / bench.KICKS)
    phases = np.sort(np.mod((kicks - kicks[0]) / PERIOD, 1.0))
    assert np.diff(phases) == pytest.approx(np.full(bench.KICKS - 1, 1 / bench.KICKS))
