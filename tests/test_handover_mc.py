"""Known-answer tests of the handover bench's arithmetic and of its deck handling."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import handover_mc
import spice


def printed(held, free):
    """A log with every band current, held and free, as the deck prints them."""
    lines = []
    for state, table in (("held", held), ("free", free)):
        for node in handover_mc.NODES:
            lines += [f"{state}_{node}_{code} = {table[node][code]:.9e}" for code in handover_mc.CODES]
    lines += [f"held_{node}_offset_{code} = 1e-3" for node in handover_mc.NODES for code in handover_mc.CODES]
    return "\n".join(lines) + "\n"


def ladder(top=2e-3):
    return np.linspace(0.5, 1.0, len(handover_mc.CODES)) * top


# band_steps

def test_band_steps_take_the_smaller_neighbour_as_a_share():
    steps = handover_mc.band_steps([1.0, 1.1, 1.25, 1.3])
    assert steps == pytest.approx([0.1, 0.1 / 1.1, 0.05 / 1.25, 0.05 / 1.3])


@pytest.mark.parametrize("held", [[1.0, 1.1, 1.05, 1.3], [1.3, 1.2, 1.1, 1.0], [1.0, 1.0, 1.1, 1.2], [1.0]])
def test_band_steps_need_a_rising_current(held):
    with pytest.raises(ValueError, match="does not rise"):
        handover_mc.band_steps(held)


# shares

def test_a_jump_of_a_quarter_step_reads_0_25_with_its_sign():
    held = ladder()
    steps = handover_mc.band_steps(held)
    up = {("held", node): held for node in handover_mc.NODES}
    up.update({("free", "tail"): held * (1 + steps / 4), ("free", "head"): held * (1 - steps / 2)})
    found = handover_mc.shares(up, {node: steps for node in handover_mc.NODES})
    assert found["tail"] == pytest.approx(np.full(len(held), 0.25))
    assert found["head"] == pytest.approx(np.full(len(held), -0.5))


def test_a_seed_with_a_higher_dac_is_not_charged_for_it():
    held = ladder()
    steps = handover_mc.band_steps(held)
    high = {(state, node): 1.1 * held * (1.01 if state == "free" else 1) for state in handover_mc.STATES
            for node in handover_mc.NODES}
    found = handover_mc.shares(high, {node: steps for node in handover_mc.NODES})
    assert found["tail"] == pytest.approx(0.01 / steps)


# summary

def seeded_case(order):
    codes = len(handover_mc.CODES)
    nominal = {"tail": np.full(codes, 0.05), "head": np.full(codes, -0.1)}
    seeded = {}
    for index, seed in enumerate(order):
        sign = 1 if index % 2 else -1
        seeded[seed] = {"tail": np.full(codes, 0.05 + 0.02 * sign), "head": np.full(codes, -0.1 + 0.01 * sign)}
    seeded[order[-1]]["head"][15] = -0.3
    return nominal, seeded


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0]])
def test_summary_finds_the_worst_seed_and_the_3_sigma_jump_in_either_order(order):
    nominal, seeded = seeded_case(order)
    figures, where = handover_mc.summary(nominal, seeded)
    assert figures["jump_worst_steps"] == pytest.approx(0.3)
    assert figures["jump_worst_seed"] == order[-1]
    assert where["worst"] == (order[-1], "head", 15)
    assert figures["jump_nominal_steps"] == pytest.approx(0.1)
    assert where["nominal"][0] == "head"

    head = np.array([seeded[seed]["head"][15] for seed in order])
    tail = np.array([seeded[seed]["tail"][0] for seed in order])
    expected = max(0.1 + 3 * head.std(ddof=1), 0.05 + 3 * tail.std(ddof=1))
    assert figures["jump_3sigma_steps"] == pytest.approx(expected)
    assert figures["jump_steps"] == pytest.approx(max(expected, 0.3))
    assert figures["seeds"] == len(order)


def test_summary_needs_seeds_and_finite_jumps():
    nominal, seeded = seeded_case([0, 1, 2])
    with pytest.raises(ValueError):
        handover_mc.summary(nominal, {0: seeded[0]})
    seeded[1]["tail"][3] = np.nan
    with pytest.raises(ValueError, match="missing"):
        handover_mc.summary(nominal, seeded)


# printed currents

def test_currents_read_every_code_and_state():
    held = {node: ladder() for node in handover_mc.NODES}
    free = {node: 1.01 * ladder() for node in handover_mc.NODES}
    table = handover_mc.currents(spice.values(printed(held, free)))
    assert table["free", "head"][15] == pytest.approx(1.01 * 2e-3)
    assert table["held", "tail"][0] == pytest.approx(1e-3)


def test_currents_with_a_missing_code_fail():
    held = {node: ladder() for node in handover_mc.NODES}
    log = printed(held, held).replace("free_head_7 =", "free_head_7 :")
    with pytest.raises(ValueError, match="free_head_7"):
        handover_mc.currents(spice.values(log))


def test_currents_without_current_fail():
    held = {node: ladder() for node in handover_mc.NODES}
    free = {node: ladder() for node in handover_mc.NODES}
    free["tail"][4] = 0.0
    with pytest.raises(ValueError, match="no tail current free"):
        handover_mc.currents(spice.values(printed(held, free)))


def test_a_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "held_tail_0 = garbled\n")
    with pytest.raises(ValueError):
        handover_mc.run(handover_mc.template(), "", [], None, tmp_path)


# deck

def test_the_deck_runs_every_code_and_keeps_its_marks():
    text = handover_mc.template()
    codes = re.search(r"^\s*foreach code (.*)$", text, re.M)[1].split()
    assert [int(code) for code in codes] == list(handover_mc.CODES)
    made = handover_mc.deck(text, "* corner header\n", "alter @n.xslew.nin1n[delvtrand]=1e-3\n")
    assert "* corner header" in made and "7nm_TT.pm" not in made and "pre_osdi" not in made
    assert made.index("alter @n.xslew.nin1n") < made.index("foreach code")


def test_a_deck_without_its_marks_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "handover_mc.sp"
    garbled.write_text(handover_mc.DECK.read_text().replace(handover_mc.SHIFTS, ""))
    monkeypatch.setattr(handover_mc, "DECK", garbled)
    with pytest.raises(spice.SimulationError, match="marks"):
        handover_mc.template()


def test_seed_shifts_scale_with_each_devices_sigma():
    table = [("xslew", "nin1n", 0.002), ("xdac", "nout", 0.004)]
    lines = handover_mc.osc.mismatch_alters(table, 7).splitlines()
    draws = np.random.default_rng(7).standard_normal(2)
    values = [float(line.split("=")[1]) for line in lines]
    assert values == pytest.approx([0.002 * draws[0], 0.004 * draws[1]], rel=1e-5)
    assert lines[0].startswith("alter @n.xslew.nin1n[delvtrand]=")
    assert handover_mc.osc.mismatch_alters(table, None) == ""


def test_every_device_of_both_cells_is_shifted():
    table = handover_mc.devices(0.030)
    for instance, cell in handover_mc.INSTANCES:
        text = spice.subcircuit(cell)
        names = {line.split()[0].lower() for line in text.splitlines() if re.match(r"^N\w+\s", line)}
        assert {device for place, device, _ in table if place == instance} == names
    nin1n = [sigma for place, device, sigma in table if device == "nin1n"]
    assert nin1n == pytest.approx([0.030 / np.sqrt(2880 * 100 / 20)])


def test_the_decks_ring_load_is_the_rings_band_devices():
    import bias
    lines = [line.split() for line in handover_mc.DECK.read_text().splitlines() if line.startswith("N")]
    tails = [" ".join(words[5:]) for words in lines if words[1:5] == ["tails", "nb_band", "0", "0"]]
    heads = [" ".join(words[5:]) for words in lines if words[1:5] == ["heads", "pb_band", "vdd", "vdd"]]
    assert tails == [bias.BAND_TAIL] * (2 * bias.RING_STAGES)
    assert heads == [bias.BAND_HEAD] * (2 * bias.RING_STAGES)
    assert len(lines) == 4 * bias.RING_STAGES
