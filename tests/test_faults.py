"""The planted faults' headers against what their cases show."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests/faults").glob("*.patch"))


def header(patch):
    return patch.read_text().split("\n--- ", 1)[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_header_says_it_is_a_test_bug(patch):
    assert header(patch).startswith("Deliberate test bug:")


def test_freq_unlatched_reads_what_its_header_says(tmp_path):
    # the register case on a patched copy of the logic must read exactly the values the header names
    patch = ROOT / "tests/faults/freq_unlatched.patch"
    claimed = {int(value, 16) for value in re.findall(r"gives (0x[0-9A-Fa-f]{4})", header(patch))}
    assert len(claimed) == 2

    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run([tool("patch"), "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    image = tmp_path / "tb_regs.vvp"
    sources = sorted(str(path) for path in (tmp_path / "rtl").glob("*.sv"))
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_regs", "-o", str(image), *sources,
                    str(ROOT / "tests/rtl/tb_regs.sv")], check=True, capture_output=True, text=True)
    log = subprocess.run([tool("vvp"), "-n", str(image), "+case=freq_latch"], check=True, capture_output=True,
                         text=True, timeout=300).stdout

    assert re.search(r"^failures = 2$", log, re.M), log
    read = {int(value, 16) for value in re.findall(r"read (0x[0-9a-f]{4}) across", log)}
    assert read == claimed
