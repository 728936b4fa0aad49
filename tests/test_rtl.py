"""Control logic: directed Icarus cases, the reset test, synthesis without latches, and the d_cosim library."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import spice

RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests/rtl/tb_gurnard_ctrl.sv"
REGS_TESTBENCH = ROOT / "tests/rtl/tb_regs.sv"
BUS_TESTBENCH = ROOT / "tests/rtl/tb_ctrl_bus.sv"
COSIM_TESTBENCH = ROOT / "tests/rtl/tb_cosim_bus.sv"

CASES = ["search_down", "bottom_band", "fast_count", "manual_band", "manual_reset", "lock", "timeout",
         "auto_restart", "oor_high", "drift", "slip", "full_scale", "stopped_ring", "stopped_restart", "late_start",
         "stopped_threshold"]
REGS_CASES = ["reset_values", "ctrl_write", "band_write", "read_only", "lol_clear", "freq", "freq_latch",
              "phase_max", "moves"]
BUS_CASES = ["lol_clear", "restart", "moves", "park"]
COSIM_CASES = ["map", "controls"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    image = tmp_path_factory.mktemp("icarus") / "tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_gurnard_ctrl", "-o", str(image), *RTL, str(TESTBENCH)],
                   check=True, capture_output=True, text=True)
    return image


def compile_testbench(folder, top, testbench):
    image = folder / f"{top}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *RTL, str(testbench)],
                   check=True, capture_output=True, text=True)
    return image


@pytest.fixture(scope="module")
def regs_simulation(tmp_path_factory):
    return compile_testbench(tmp_path_factory.mktemp("icarus_regs"), "tb_regs", REGS_TESTBENCH)


@pytest.fixture(scope="module")
def bus_simulation(tmp_path_factory):
    return compile_testbench(tmp_path_factory.mktemp("icarus_bus"), "tb_ctrl_bus", BUS_TESTBENCH)


@pytest.fixture(scope="module")
def cosim_simulation(tmp_path_factory):
    return compile_testbench(tmp_path_factory.mktemp("icarus_cosim"), "tb_cosim_bus", COSIM_TESTBENCH)


def run_case(image, case):
    """The case's printed figures; the case must have run and printed its failure count."""
    done = subprocess.run([tool("vvp"), "-n", str(image), f"+case={case}"],
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert re.search(rf"^case = {case}$", log, re.M), log
    found = {key: int(value) for key, value in re.findall(r"^(failures|unknown_outputs) = (\d+)$", log, re.M)}
    assert "failures" in found, log
    return found, log


@pytest.mark.parametrize("case", CASES)
def test_case(simulation, case):
    found, log = run_case(simulation, case)
    assert found["failures"] == 0, log


@pytest.mark.parametrize("case", REGS_CASES)
def test_regs_case(regs_simulation, case):
    found, log = run_case(regs_simulation, case)
    assert found["failures"] == 0, log


@pytest.mark.parametrize("case", BUS_CASES)
def test_bus_case(bus_simulation, case):
    found, log = run_case(bus_simulation, case)
    assert found["failures"] == 0, log


@pytest.mark.parametrize("case", COSIM_CASES)
def test_cosim_bus_case(cosim_simulation, case):
    found, log = run_case(cosim_simulation, case)
    assert found["failures"] == 0, log


def test_reset_outputs_known(bus_simulation):
    found, log = run_case(bus_simulation, "reset")
    assert found["failures"] == 0 and found["unknown_outputs"] == 0, log


def test_reset_test_sees_an_unknown_input(bus_simulation):
    # mon_lead left x must reach the outputs, or the reset test could never fail
    found, log = run_case(bus_simulation, "reset_unknown")
    assert found["unknown_outputs"] > 0, log


@pytest.mark.parametrize("image", ["simulation", "regs_simulation", "bus_simulation", "cosim_simulation"])
def test_unknown_case_fails(image, request):
    done = subprocess.run([tool("vvp"), "-n", str(request.getfixturevalue(image)), "+case=no_such_case"],
                          capture_output=True, text=True, timeout=60)
    assert re.search(r"^failures = [1-9]", done.stdout, re.M), done.stdout


def test_synthesis_has_no_latch(tmp_path):
    # read_slang picks the wrapper as top unless told, and flattens gurnard_ctrl into it
    script = f"read_slang --top gurnard_ctrl {' '.join(RTL)}; synth -top gurnard_ctrl; " \
             "select -assert-none t:$dlatch t:$_DLATCH*; stat"
    done = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                          capture_output=True, text=True, timeout=600)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert done.returncode == 0, done.stdout + done.stderr + log
    assert "gurnard_ctrl" in log


@pytest.fixture(scope="module")
def cosim_root(tmp_path_factory):
    # A private copy of the library, so the test never swaps out one that a running loop uses
    root = tmp_path_factory.mktemp("cosim")
    tool("ngspice")
    tool("verilator")
    done = subprocess.run(["sh", str(ROOT / "rtl/build_cosim.sh"), str(root / "build/cosim")],
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (root / "build/cosim/gurnard_cosim.so").is_file()
    return root


def run_deck(root, name):
    done = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases" / name)], cwd=root,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not spice.errors(log), log
    return spice.values(log)


def test_cosim_on_frequency(cosim_root):
    found = run_deck(cosim_root, "cosim_on_frequency.cir")
    # reset release at 20 ns, two flops, one cycle in reset, 8 + 32 cycles of search
    assert found["search_end_us"] == pytest.approx(0.020 + 43 * 0.004, abs=0.003)
    assert found["band_at_acquire"] == pytest.approx(15, abs=0.01)
    assert found["state_at_acquire"] == pytest.approx(2, abs=0.01)
    assert found["cp_en_at_acquire"] == pytest.approx(1, abs=0.01)


def test_cosim_search_steps_down(cosim_root):
    found = run_deck(cosim_root, "cosim_smoke.cir")
    # 1.2 GHz counts 153.6 a window, so every band is too fast and each step takes 40 cycles
    assert found["band_at_1us"] == pytest.approx(9, abs=0.01)
    assert found["search_end_us"] == pytest.approx(0.020 + (3 + 16 * 40) * 0.004, abs=0.005)
    assert found["band_at_acquire"] == pytest.approx(0, abs=0.01)
    assert found["state_at_acquire"] == pytest.approx(2, abs=0.01)
    assert found["lol_rise_us"] - found["search_end_us"] == pytest.approx(1024 * 0.004, abs=0.005)
    assert found["state_end"] == pytest.approx(4, abs=0.01)
