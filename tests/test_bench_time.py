"""Known answers for the bench time line that every signoff bench prints last."""
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import spice  # noqa: E402

LINE = re.compile(r"^# bench time: wall (\d+\.\d) s, cpu (\d+\.\d) s(; last message on stderr: (.*))?$")

# a child that burns a given CPU time, whatever the machine's load
BURN = "import sys, time\nwhile time.process_time() < float(sys.argv[1]):\n    pass\n"


def script(tmp_path, body):
    path = tmp_path / "bench_like.py"
    path.write_text(f"import sys\nsys.path.insert(0, {str(ROOT / 'bench')!r})\n" + textwrap.dedent(body))
    (tmp_path / "burn.py").write_text(BURN)
    return path


def run(path, *arguments):
    done = subprocess.run([sys.executable, str(path), *arguments], capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    lines = done.stdout.splitlines()
    assert lines, f"no output; stderr: {done.stderr}"
    match = LINE.match(lines[-1])
    assert match, f"last line {lines[-1]!r}"
    return done, float(match[1]), float(match[2]), match[4]


def test_cpu_of_waited_grandchildren_counts(tmp_path):
    # parent sleeps 0.5 s, then two workers each run a child that burns 1.0 s of CPU
    path = script(tmp_path, f"""
        import subprocess, time
        from concurrent.futures import ThreadPoolExecutor
        import spice
        spice.start_clock()
        time.sleep(0.5)
        burn = [sys.executable, {str(tmp_path / 'burn.py')!r}, "1.0"]
        worker = [sys.executable, "-c", f"import subprocess; subprocess.run({{burn!r}}, check=True)"]
        with ThreadPoolExecutor(2) as pool:
            list(pool.map(lambda _: subprocess.run(worker, check=True), range(2)))
        print("figure = 1")
    """)
    done, wall, cpu, message = run(path)
    assert done.returncode == 0 and message is None
    assert "figure = 1" in done.stdout.splitlines()[-2]
    assert 2.0 <= cpu < 3.0
    assert wall >= 1.5


def test_wall_counts_from_the_process_start(tmp_path):
    # a second spent before spice is imported still counts
    path = script(tmp_path, """
        import time
        time.sleep(1.0)
        import spice
        spice.start_clock()
    """)
    _, wall, cpu, _ = run(path)
    assert 1.0 <= wall < 1.9
    assert cpu < 0.9


@pytest.mark.parametrize("ending, code, expected", [
    ("raise RuntimeError('deck failed')", 1, "RuntimeError: deck failed"),
    ("print('x bench failed: WIRE_SCALE=0 must be positive', file=sys.stderr); sys.exit(3)", 3,
     "x bench failed: WIRE_SCALE is 0 must be positive"),
])
def test_printed_when_the_bench_fails(tmp_path, ending, code, expected):
    # the time line comes last and repeats the failure, which signoff quotes as the reason
    path = script(tmp_path, f"""
        import spice
        spice.start_clock()
        print("figure = 2")
        print("# a note on stderr", file=sys.stderr)
        {ending}
    """)
    done, _, _, message = run(path)
    assert done.returncode == code
    assert done.stdout.splitlines()[-2] == "figure = 2"
    assert message == expected
    assert "=" not in done.stdout.splitlines()[-1]


def test_no_message_when_the_output_ends_on_stdout(tmp_path):
    path = script(tmp_path, """
        import spice
        spice.start_clock()
        print("# skew 0 ps, code 0", file=sys.stderr)
        print("figure = 3")
    """)
    done, _, _, message = run(path)
    assert done.returncode == 0 and message is None


@pytest.mark.parametrize("bench, arguments", [("osc", ["--jobs", "two"]), ("flow", ["--help"]),
                                               ("monitor", ["--no-such-option"])])
def test_real_benches_print_it_without_simulating(bench, arguments):
    # argparse ends these before any deck runs, with exit 0 or 2
    done, wall, cpu, message = run(ROOT / "bench" / f"{bench}.py", *arguments)
    assert done.returncode in (0, 2)
    assert (message is None) == (done.returncode == 0)
    assert wall < 30 and cpu < 30


def test_no_line_outside_a_bench(tmp_path):
    path = tmp_path / "tool.py"
    path.write_text(f"import sys\nsys.path.insert(0, {str(ROOT / 'bench')!r})\nimport spice\nprint('done')\n")
    done = subprocess.run([sys.executable, str(path)], capture_output=True, text=True, timeout=60)
    assert done.stdout.splitlines() == ["done"]


def test_only_signoff_benches_take_the_clock():
    scripts = {word for bench in spice.config()["bench"] for word in bench["command"].split() if word.endswith(".py")}
    assert "bench/flow.py" in scripts and "bench/loop.py" in scripts
    for name in scripts:
        assert spice.signoff_bench(ROOT / name)
    for name in ("bench/regs.py", "bench/datasheet.py", "bench/wires2x.py", "tests/test_bench_time.py"):
        assert not spice.signoff_bench(ROOT / name)


def test_every_signoff_bench_imports_spice():
    for bench in spice.config()["bench"]:
        name = next(word for word in bench["command"].split() if word.endswith(".py"))
        assert re.search(r"^import spice\b", (ROOT / name).read_text(), re.M), name


def test_the_line_is_no_figure():
    line = spice.bench_time()
    assert LINE.match(line)
    assert "=" not in line
    assert spice.values(line) == {}
