"""Deck assembly and ngspice runs for the project's benches."""
import atexit
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NETLIST = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_L.cdl"
PARENTS = ("ring", "divider", "monitor", "loop_core", "gurnard_analog")


class SimulationError(RuntimeError):
    pass


def config():
    return tomllib.loads((ROOT / "signoff/gurnard.toml").read_text())


def limits():
    return tomllib.loads((ROOT / "signoff/gurnard.limits.toml").read_text())


def corner(name=None):
    """The corner that signoff names in the environment, else the one asked for (default tt)."""
    name = name or os.environ.get("SIGNOFF_CORNER", "tt")
    for entry in limits()["corner"]:
        if entry["name"] == name:
            found = dict(entry)
            if "SIGNOFF_TEMP" in os.environ and os.environ.get("SIGNOFF_CORNER") == name:
                found["temp"] = float(os.environ["SIGNOFF_TEMP"])
            return found
    raise KeyError(f"no corner {name} in the limits")


def corner_values(name=None, temp=None):
    """Corner name, supply, temperature and passive spread of a run. Where signoff runs this corner
    they are signoff's own (SIGNOFF_VDD, SIGNOFF_RFAC, ...), which follow its --at overrides as the
    header does; elsewhere they are the limits' entry."""
    entry = corner(name)
    own = os.environ.get("SIGNOFF_CORNER") == entry["name"]
    passives = entry.get("params", {})

    def chosen(key, default):
        text = os.environ.get(f"SIGNOFF_{key.upper()}", "").strip() if own else ""
        try:
            return float(text or default)
        except ValueError:
            raise SimulationError(f"SIGNOFF_{key.upper()}={text!r} is not a number") from None

    return {"corner": entry["name"], "vdd": chosen("vdd", entry["vdd"]),
            "temp": float(entry["temp"] if temp is None else temp),
            "rfac": chosen("rfac", passives.get("rfac", 1.0)), "cfac": chosen("cfac", passives.get("cfac", 1.0))}


def bench_point(bench, name=None, temp=None):
    """Corner entry, temperature, label and run folder of one bench run. A corner or temperature
    given by hand goes into the environment, as signoff passes its own, so that the decks see it."""
    if name:
        os.environ["SIGNOFF_CORNER"] = name
    entry = corner(name)
    chosen = float(entry["temp"] if temp is None else temp)
    if temp is not None:
        os.environ["SIGNOFF_TEMP"] = f"{chosen:g}"
    label = f"{entry['name']}{chosen:g}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs" / bench / label)
    folder.mkdir(parents=True, exist_ok=True)
    return entry, chosen, label, folder


def wire_scale():
    """Factor on cwire from WIRE_SCALE (make wires2x), 1 where it is unset."""
    text = os.environ.get("WIRE_SCALE", "").strip()
    if not text:
        return 1.0
    try:
        scale = float(text)
    except ValueError:
        raise SimulationError(f"WIRE_SCALE={text!r} is not a number") from None
    if not scale > 0 or scale == float("inf"):
        raise SimulationError(f"WIRE_SCALE={text!r} must be a positive number")
    return scale


def header(name=None, temp=None):
    """The model and parameter lines: signoff's own header where signoff runs us, else the same lines made here."""
    scale = wire_scale()
    if os.environ.get("SIGNOFF_HEADER"):
        # Under signoff the corner's parameters are signoff's to set, so a scaled run is refused there.
        if scale != 1:
            raise SimulationError("WIRE_SCALE works only outside signoff, where the benches make their own header")
        text = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
        if temp is not None:
            text += f".temp {temp}\n"
        return text
    entry = corner(name)
    params = dict(entry.get("params", {}))
    if scale != 1:
        if "cwire" not in params:
            raise SimulationError(f"corner {entry['name']} has no cwire for WIRE_SCALE to scale")
        params["cwire"] = params["cwire"] * scale
    lines = [f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1",
             f".temp {entry['temp'] if temp is None else temp}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def plot_path(name):
    """Path of a bench's plot, in PLOT_DIR where it is set and else in doc/plots."""
    return Path(os.environ.get("PLOT_DIR") or ROOT / "doc/plots") / name


def leaf_cells():
    return config()["library"]["cells"]


def netlist():
    """The leaf cells: signoff's copy where signoff runs us, else the files under analog/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{ROOT}/analog/{cell}.sp"\n' for cell in leaf_cells())


def parents(*names):
    return "".join(f'.include "{ROOT}/analog/{name}.sp"\n' for name in names)


def subcircuit(name):
    """Text of one leaf cell: from signoff's netlist where signoff runs us, else from analog/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        path = Path(os.environ["SIGNOFF_NETLIST"])
        text = path.read_text()
        for include in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
            text += (path.parent / include).read_text()
    else:
        text = (ROOT / "analog" / f"{name}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    return match[0]


def kit_cells(names, folder):
    """Kit cells from the kit's schematic netlist, with transistor names moved from M to N for OSDI.

    The schematic netlist has the ports in the order A VDD VSS Y; the extracted one beside it has
    eight times the nodes and doubles a deck's equations, so pre-layout decks never use it."""
    text = KIT_NETLIST.read_text()
    found = []
    for name in dict.fromkeys(names):
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.S | re.M | re.I)
        if not match:
            raise SimulationError(f"kit cell {name} not in {KIT_NETLIST}")
        found.append(match[0])
    cells = "\n".join(found)
    cells = re.sub(r"^M(\S+)", r"N\1", cells, flags=re.M)
    cells = re.sub(r"(?i)\s+W=\S+", "", cells)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder).resolve() / "kit_cells.sp"
    path.write_text(cells + "\n")
    return f'.include "{path}"\n'


def spiceinit(folder):
    """A start-up file for runs outside signoff; under signoff its own is used."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    folder = Path(folder)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"]
    lines += [f"osdi {path}" for path in sorted((ROOT / "build/osdi").glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                    r"[Ff]ailed to load simulation binary|mismatched XSPICE/co-simulator", re.M)


def errors(log):
    return [line.strip() for line in log.splitlines() if _ERROR.search(line)]


def run(deck, folder, name="run", timeout=None):
    """Run one deck in batch mode. Returns the log; raises where ngspice reports an error, since it can exit 0 on one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = errors(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"{path}: " + (found[0] if found else f"exit code {done.returncode}"))
    return log


def values(log):
    """name = number lines of a log."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


# bench time

def process_age():
    """Seconds since this process started, from the kernel's start time where /proc has it."""
    try:
        fields = Path("/proc/self/stat").read_text().rsplit(")", 1)[1].split()
        return time.clock_gettime(time.CLOCK_BOOTTIME) - int(fields[19]) / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError, AttributeError):
        return 0.0


_STARTED = time.monotonic() - process_age()


def cpu_seconds():
    """User and system time of this process and of every child process that it has waited for.

    A child's own waited children are in its figure, so ngspice under a sub-bench counts too."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_time(message=""):
    """The bench's closing comment line, with a last message appended. It holds no '=', so
    nothing reads it as a figure."""
    line = f"# bench time: wall {time.monotonic() - _STARTED:.1f} s, cpu {cpu_seconds():.1f} s"
    if message:
        line += "; last message on stderr: " + re.sub(r"\s*=\s*", " is ", message.strip())
    return line


class _Tail:
    """A stream that keeps its last line and notes which stream wrote last."""
    latest = None

    def __init__(self, stream):
        self.stream, self.line, self.open = stream, "", ""

    def write(self, text):
        # a traceback's last line comes in several writes
        joined = self.open + text
        lines = [line for line in joined.splitlines() if line.strip()]
        if lines:
            self.line = lines[-1]
            _Tail.latest = self
        self.open = joined.rpartition("\n")[2]
        return self.stream.write(text)

    def __getattr__(self, name):
        return getattr(self.stream, name)


def signoff_bench(path):
    """Whether a script is one that a [[bench]] of the configuration runs."""
    path = Path(path).resolve()
    for bench in config().get("bench", []):
        for word in bench.get("command", "").split():
            if word.endswith(".py") and (ROOT / word).resolve() == path:
                return True
    return False


def start_clock():
    """Print bench_time() as the last line of output when the process exits, on an error too.

    signoff quotes a failed bench's last line as the reason, so where the output ended on stderr
    (a traceback or a bench's own failure message) the time line repeats that line."""
    sys.stdout, sys.stderr = _Tail(sys.stdout), _Tail(sys.stderr)
    errors = sys.stderr

    def closing():
        print(bench_time(errors.line if _Tail.latest is errors else ""), file=sys.__stdout__, flush=True)

    atexit.register(closing)


# Every bench imports this module, so its clock starts here. The atexit handler runs after an
# uncaught exception and after sys.exit(), though not when the process is killed.
_MAIN = getattr(sys.modules.get("__main__"), "__file__", None)
if _MAIN and Path(_MAIN).resolve().parent.is_relative_to(ROOT / "bench") and signoff_bench(_MAIN):
    start_clock()
