"""Runs ngspice decks for the command benches, under signoff or on their own."""

import os
import re
import subprocess
import threading
import tomllib
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELL_SPICE = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# cells of the signoff configuration, in the order a netlist needs them
CELLS = ["coil_pi", "bias", "dco_core", "dco_coarse", "mmd_dff", "mmd_cmos23", "mmd_tspc23", "mmd_cml23",
         "mmd", "tdc", "outbuf"]

# ngspice's own words for a run that stopped or went wrong; warnings such as a
# failed gmin step that source stepping then mends are not among them
FATAL = re.compile(r"^\s*Error|timestep too small|Transient solution failed|aborted|"
                   r"singular matrix|could not find|unknown subckt", re.IGNORECASE)
# KLU, unlike the default solver, can find the matrix singular on the operating point's first
# iterations and then mend it by gmin or source stepping (the model bench's pushing run at tt, the
# loop bench's ten cycles at tt); such a warning counts only when the lines after it, past blank
# lines, the steppings that ngspice starts or gives up and further singular warnings, do not
# reach a stepping that completes
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
MENDED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
STEPPING = re.compile(r"^\s*(Note: Starting .*stepping|Warning: .*stepping failed)\s*$", re.IGNORECASE)

# Options of the transient decks of the whole DCO and the loop. KLU ran a 4 ns DCO deck of the
# extracted core in 0.75 to 0.85 of the default solver's time, and the ten cycles' deck at ss in
# about 0.7 (1074 s for 23,012 points against 1498 s under a heavier load); KLU is not used for
# .noise, which it breaks.
TRAN_OPTIONS = "method=trap klu"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")  # name = number


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings from signoff's environment, else the typical corner of the limits."""
    if "SIGNOFF_CORNER" in os.environ:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "res": os.environ.get("SIGNOFF_RES") or "typ",
            "cap": os.environ.get("SIGNOFF_CAP") or "typ",
            "seed": os.environ.get("SIGNOFF_SEED") or "",
        }
    return standalone_corner(os.environ.get("BOMRELL_CORNER", "tt"))


def standalone_corner(name):
    limits = tomllib.loads((ROOT / "signoff/bomrell.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                    "temp": float(entry["temp"]), "res": entry.get("res", "typ"),
                    "cap": entry.get("cap", "typ"), "seed": ""}
    raise SimulationError(f"no corner named {name}")


def header_lines(cfg):
    """Model and corner lines for a deck: signoff's header, or the same lines made here."""
    if "SIGNOFF_HEADER" in os.environ:
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    return [
        f".lib {MODELS}/cornerMOSlv.lib mos_{cfg['process']}",
        f".lib {MODELS}/cornerRES.lib res_{cfg['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{cfg['cap']}",
        f".temp {cfg['temp']}",
        f".param vdd={cfg['vdd']}",
    ]


def netlist_lines():
    """The cells: signoff's netlist (schematic or extracted), else the project's files."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [f".include {os.environ['SIGNOFF_NETLIST']}"]
    return [f".include {ROOT / 'analog' / (cell + '.sp')}" for cell in CELLS
            if (ROOT / "analog" / (cell + ".sp")).exists()]


def workdir(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / corner()["name"]))
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# PRIORITY
# Only the tuning bench lowers its runs, since its chain is shorter than those of
# the loop, model and spur benches beside it in a signoff run. Their runs must not
# be lowered: at nice 10 the model bench's kicked phase-noise run took 35 minutes
# of wall time behind normal-priority runs, against 11 at normal priority.
BACKGROUND_NICE = 10
_thread = threading.local()


@contextmanager
def lowered():
    """Runs started by this thread inside the block go at the lower priority."""
    _thread.lowered = True
    try:
        yield
    finally:
        _thread.lowered = False


def same_priority():
    """An initializer that gives a pool's threads the calling thread's priority."""
    lowered_here = getattr(_thread, "lowered", False)

    def initializer():
        _thread.lowered = lowered_here
    return initializer


def run(deck_body, name, title=None, parents=()):
    """Writes and runs one deck; returns the figures it printed as 'name = value'.

    deck_body holds the circuit and a .control block; parents lists project files
    (levels above the cells, such as analog/dco.sp) that the deck includes.
    Inside lowered(), ngspice starts at a lower priority."""
    cfg = corner()
    folder = workdir(name)
    write_spiceinit(folder)
    lines = [title or f"{name} at {cfg['name']}"]
    lines += header_lines(cfg)
    lines.append(f".include {STDCELL_SPICE}")
    lines += netlist_lines()
    lines += [f".include {ROOT / p}" for p in parents]
    lines.append(deck_body)
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    nice = BACKGROUND_NICE if getattr(_thread, "lowered", False) else 0
    return simulate(deck, name, folder, nice)


# RUNS IN FLIGHT
# A bench that finds a run's premise wrong (a lock code that the fit moves) stops it by name.
_running = {}
_stopped = set()
_running_lock = threading.Lock()


def stop(name):
    """Ends the ngspice run of that name if it is running, and keeps it from starting later."""
    with _running_lock:
        _stopped.add(name)
        process = _running.get(name)
    if process is not None:
        process.kill()


def simulate(deck, name, folder, nice=0):
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    command = ["nice", "-n", str(nice), "ngspice", "-b", deck.name] if nice else ["ngspice", "-b", deck.name]
    with _running_lock:
        if name in _stopped:
            raise SimulationError(f"{name}: stopped")
        proc = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True)
        _running[name] = proc
    try:
        stdout, stderr = proc.communicate()
    finally:
        with _running_lock:
            _running.pop(name, None)
            stopped = name in _stopped
    log = stdout + stderr
    (folder / f"{name}.log").write_text(log)
    if stopped:
        raise SimulationError(f"{name}: stopped")
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}, see {folder}/{name}.log")
    fatal = fatal_line(log)
    if fatal is not None:
        raise SimulationError(f"{name}: {fatal}")
    return parse_figures(log, folder)


def fatal_line(log):
    """The first line of an ngspice log that says the run stopped or went wrong, else None."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if not FATAL.search(line):
            continue
        if SINGULAR.search(line) and mended(lines[index + 1:]):
            continue
        return line.strip()
    return None


def mended(after):
    """Whether the lines after a singular-matrix warning go on to a completed stepping."""
    for line in after:
        if MENDED.search(line):
            return True
        if not line.strip() or STEPPING.match(line) or SINGULAR.search(line):
            continue
        return False
    return False


def parse_figures(log, folder=None):
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
            continue
        failed = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*failed", line)
        if failed:
            raise SimulationError(f"measure {failed.group(1)} failed")
    return figures


def read_table(path):
    """Columns of an ngspice wrdata file (pairs of time and value) as a list of arrays."""
    import numpy as np
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    return data


def print_cpu_minutes():
    """CPU time of every simulation this process has waited for."""
    children = os.times()
    print(f"cpu_minutes = {(children.children_user + children.children_system) / 60:.1f}")


def netlist_view():
    """schematic or extracted, from the netlists that signoff wrote for this run."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return "schematic"
    folder = Path(netlist).resolve().parents[3] / "netlists"
    names = [path.name for path in folder.glob("*.spice")]
    if names and all(".schematic." in name for name in names):
        return "schematic"
    return "extracted"
