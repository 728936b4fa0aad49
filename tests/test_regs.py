"""Registers of a loop run as make regs prints them, on records with known answers."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import regs  # noqa: E402

STATES = {0: "reset", 1: "search", 2: "acquire", 3: "locked", 4: "lost", 5: "park"}
LOCKED = [0x11, 9, 0x0b, 0x00, 0x01, 0x06, 0xfd, 0x03, 0x00]


def meaning(registers, address, fref=250e6, step=10.0):
    return regs.meanings(registers, fref, step, STATES)[address][3]


def with_values(**changes):
    registers = list(LOCKED)
    for name, value in changes.items():
        registers[regs.NAMES.index(name.replace("_low", " low").replace("_high", " high"))] = value
    return registers


def test_state_names_come_from_the_sequencer(tmp_path):
    assert regs.state_names() == STATES
    empty = tmp_path / "sequencer.sv"
    empty.write_text("module sequencer; endmodule\n")
    with pytest.raises(regs.RegisterError, match="no state codes"):
        regs.state_names(empty)


@pytest.mark.parametrize("code, name", list(STATES.items()) + [(6, "unknown"), (7, "unknown")])
def test_status_names_each_state(code, name):
    assert meaning(with_values(STATUS=code), 2) == f"{name} (state {code}), lock 0, lol 0, oor 0"


@pytest.mark.parametrize("raw, flags", [(0x0b, "lock 1, lol 0, oor 0"), (0x14, "lock 0, lol 1, oor 0"),
                                        (0x24, "lock 0, lol 0, oor 1")])
def test_status_flags(raw, flags):
    assert meaning(with_values(STATUS=raw), 2).endswith(flags)


@pytest.mark.parametrize("raw, text", [(0xfd, "-3 steps, -30.0 ps (reference lags)"),
                                       (0x03, "+3 steps, +30.0 ps (reference leads)"),
                                       (0xf8, "-8 steps, -80.0 ps (reference lags)"),
                                       (0x00, "+0 steps, +0.0 ps")])
def test_phase_in_both_signs(raw, text):
    assert meaning(with_values(PHASE=raw), 6) == text


def test_phase_max_in_steps_and_ps():
    assert meaning(with_values(PHASE_MAX=3), 7, step=12.5) == "3 steps, 37.5 ps"
    assert meaning(with_values(PHASE_MAX=8), 7, step=9.63) == "8 steps, 77.0 ps"


@pytest.mark.parametrize("low, high, window, fref, count, ghz", [
    (0xff, 0x00, 6, 250e6, 255, "3.9844"),
    (0x00, 0x01, 6, 250e6, 256, "4.0000"),
    (0x01, 0x00, 6, 250e6, 1, "0.0156"),
    (0x80, 0x00, 5, 250e6, 128, "4.0000"),
    (0x00, 0x10, 10, 250e6, 4096, "4.0000"),
    (0x00, 0x10, 10, 187.5e6, 4096, "3.0000"),
    (0x20, 0x12, 10, 281.25e6, 4640, "5.0977"),
])
def test_frequency_from_freq_and_window(low, high, window, fref, count, ghz):
    registers = with_values(FREQ_low=low, FREQ_high=high, WINDOW=window)
    rows = regs.meanings(registers, fref, 10.0, STATES)
    assert rows[3][3] == f"low byte of FREQ 0x{count:04x}"
    assert rows[4][3] == f"{count} div4 edges in {2 ** window} cycles, ring at {ghz} GHz"
    assert rows[5][3] == f"2^{window}, {2 ** window} reference cycles"


@pytest.mark.parametrize("raw, text", [(0x11, "enable, manual_band_en"), (0x0d, "enable, auto_restart, track_en"),
                                       (0x00, "all clear"), (0x22, "restart, bit 5")])
def test_ctrl_bits(raw, text):
    assert meaning(with_values(CTRL=raw), 0) == text


def test_band_and_moves():
    assert meaning(with_values(BAND=9), 1) == "band 9 in use"
    assert meaning(with_values(BAND=15), 1) == "band 15 in use"
    assert meaning(with_values(MOVES=2), 8) == "2 band moves"
    assert meaning(with_values(MOVES=255), 8) == "255 band moves or more"


def write(folder, **changes):
    record = {"run": "settle_tt25", "registers": LOCKED, "fref_hz": 250e6, "mon_step_ps": 9.63, "read_us": 0.47,
              "written": {"CTRL": 17, "BAND": 9, "WINDOW": 6}}
    record.update(changes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / regs.RECORD).write_text(json.dumps(record))
    return folder


def test_table_of_a_run_folder(tmp_path, capsys):
    folder = write(tmp_path / "tt25")
    assert regs.main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"settle_tt25: read through the bus at 0.470 us ({folder / regs.RECORD})"
    assert lines[1].split() == ["addr", "name", "raw", "meaning"]
    assert lines[2:] == [
        "   0  CTRL       0x11  enable, manual_band_en",
        "   1  BAND       0x09  band 9 in use",
        "   2  STATUS     0x0b  locked (state 3), lock 1, lol 0, oor 0",
        "   3  FREQ low   0x00  low byte of FREQ 0x0100",
        "   4  FREQ high  0x01  256 div4 edges in 64 cycles, ring at 4.0000 GHz",
        "   5  WINDOW     0x06  2^6, 64 reference cycles",
        "   6  PHASE      0xfd  -3 steps, -28.9 ps (reference lags)",
        "   7  PHASE_MAX  0x03  3 steps, 28.9 ps",
        "   8  MOVES      0x00  0 band moves",
    ]


def test_a_run_by_its_name(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(regs, "ROOT", tmp_path)
    write(tmp_path / "build/runs/ss125", run="settle_ss125")
    assert regs.main(["ss125"]) == 0
    assert capsys.readouterr().out.startswith("settle_ss125: ")


@pytest.mark.parametrize("changes, message", [
    ({"registers": LOCKED[:8]}, "registers must be 9 bytes"),
    ({"registers": LOCKED[:8] + [256]}, "registers must be 9 bytes"),
    ({"registers": LOCKED[:8] + [True]}, "registers must be 9 bytes"),
    ({"registers": LOCKED[:8] + ["0x00"]}, "registers must be 9 bytes"),
    ({"fref_hz": None}, "fref_hz"),
    ({"mon_step_ps": -9.63}, "mon_step_ps"),
    ({"mon_step_ps": float("nan")}, "mon_step_ps"),
    ({"read_us": "late"}, "read_us"),
    ({"run": 7}, "no run name"),
])
def test_a_bad_record_fails(tmp_path, capsys, changes, message):
    folder = write(tmp_path / "bad", **changes)
    assert regs.main([str(folder)]) == 1
    assert message in capsys.readouterr().err


def test_a_garbled_or_missing_file_fails(tmp_path, capsys):
    assert regs.main([str(tmp_path / "nowhere")]) == 1
    assert "no run folder" in capsys.readouterr().err
    (tmp_path / "empty").mkdir()
    assert regs.main([str(tmp_path / "empty")]) == 1
    assert "run the loop bench" in capsys.readouterr().err
    folder = write(tmp_path / "garbled")
    text = (folder / regs.RECORD).read_text()
    (folder / regs.RECORD).write_text(text[:len(text) // 2])
    assert regs.main([str(folder)]) == 1
    assert "not readable JSON" in capsys.readouterr().err
    (folder / regs.RECORD).write_text("[1, 2, 3]")
    assert regs.main([str(folder)]) == 1
    assert "holds no record" in capsys.readouterr().err


def test_the_script_exits_non_zero(tmp_path):
    folder = write(tmp_path / "good")
    done = subprocess.run([sys.executable, str(ROOT / "bench/regs.py"), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0 and "ring at 4.0000 GHz" in done.stdout
    (folder / regs.RECORD).write_text("{")
    done = subprocess.run([sys.executable, str(ROOT / "bench/regs.py"), str(folder)], capture_output=True, text=True)
    assert done.returncode == 1 and "not readable JSON" in done.stderr and not done.stdout
