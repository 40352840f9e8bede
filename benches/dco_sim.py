"""DCO transient helpers shared by the tuning and loop benches."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

PARENTS = ("analog/dco.sp",)
ROOT = spicerun.ROOT
IREF = 50e-6
CODE_OHMS = 1e3
KICK_AMPS = 1e-3
TAPS = ("t0p", "t0n", "t2p", "t2n")


# STRESS NODES

def core_devices():
    """(name, drain, gate, source) of every device that sits on the tank, bulk at vss."""
    devices = []
    gate_node = {}
    for core in range(4):
        for side in "pn":
            net = f"g{core}{side}"
            gate_node[net] = {"g0p": "t0p", "g0n": "t0n", "g2p": "t2p", "g2n": "t2n"}.get(
                net, f"xdco.{net}")
    for core in range(4):
        devices.append((f"m{core}p", f"xdco.d{core}p", gate_node[f"g{core}n"], None))
        devices.append((f"m{core}n", f"xdco.d{core}n", gate_node[f"g{core}p"], None))
    units = [f"xdco.xcore.f{k}" for k in range(32)]
    for bit in range(6):
        for core in range(4):
            units.append(f"xdco.xcoarse.d{bit}c{core}")
            if bit >= 3:
                units.append(f"xdco.xcoarse.g{bit}c{core}")
    for unit in units:
        devices.append((unit, f"{unit}_a", f"{unit}_g", f"{unit}_b"))
    return devices


def stress_nodes():
    nodes = []
    for _, drain, gate, source in core_devices():
        for node in (drain, gate, source):
            if node and node not in nodes:
                nodes.append(node)
    return nodes


# DECK

def code_lines(coarse, fine_count):
    """Code inputs at CMOS levels, each tied through 1 kohm to vdd or vss."""
    if not 0 <= coarse <= 63 or not 0 <= fine_count <= 32:
        raise ValueError(f"code out of range: coarse {coarse}, fine {fine_count}")
    lines = []
    for bit in range(6):
        rail = "vdd" if (coarse >> bit) & 1 else "0"
        lines.append(f"Rc{bit} c{bit} {rail} {CODE_OHMS:g}")
    for unit in range(32):
        rail = "vdd" if unit < fine_count else "0"
        lines.append(f"Rf{unit} f{unit} {rail} {CODE_OHMS:g}")
    return lines


def tap_loads():
    """The next stages on the two taps: the real cells when the netlist has them, else the
    contract's input (30 fF MIM into 8 um of gate, biased through rppd)."""
    lines = []
    if (ROOT / "analog/cml_div2.sp").exists():
        lines += ["Xdiv vdd 0 vbn t0p t0n div_out cml_div2",
                  "Xdivload 0 div_out vdd 0 sg13g2_inv_2"]
    else:
        lines += contract_load("t0p") + contract_load("t0n")
    if (ROOT / "analog/outbuf.sp").exists():
        lines += ["Xbuf vdd 0 vbn t2p t2n ser outbuf",
                  "Xpin 0 ser vdd 0 sg13g2_inv_8",
                  "Cpin ser 0 50f"]
    else:
        lines += contract_load("t2p") + contract_load("t2n")
    return lines


def contract_load(tap):
    return [f"XCL{tap} {tap} l{tap} cap_cmim w=4.5u l=4.5u",
            f"XRL{tap} l{tap} lbias 0 rppd w=0.5u l=20u b=0",
            f"XML{tap} 0 l{tap} 0 0 sg13_lv_nmos w=8u l=0.13u ng=4"]


def deck_body(coarse, fine_count, stop_ns, window_ns, steps_per_cycle=50, f_guess=4.0e9,
              stress=True, tag="dco"):
    """Deck body for one DCO transient; the corner header and cells come from spicerun."""
    step = 1.0 / (f_guess * steps_per_cycle)
    start = stop_ns - window_ns
    fine = " ".join(f"f{k}" for k in range(32))
    lines = [f".include {spicerun.STDCELL_SPICE}", ".option method=trap", "",
             "* SUPPLY AND BIAS",
             "Vdd vdd 0 {vdd}",
             "* the oscillator has a supply source of its own, so its current is read apart",
             "Vddo vddo 0 {vdd}",
             f"Iref vdd iref {IREF:g}",
             "Xbias vdd 0 iref vbn vbp bias",
             "XRLa vdd lbias 0 rppd w=0.5u l=20u b=0",
             "XRLb lbias 0 0 rppd w=0.5u l=20u b=0", "",
             "* CODES"]
    lines += code_lines(coarse, fine_count)
    lines += ["", "* OSCILLATOR",
              f"Xdco vddo 0 vbp c0 c1 c2 c3 c4 c5 {fine} t0p t0n t2p t2n dco", "",
              "* TAP LOADS"]
    lines += tap_loads()
    lines += ["", "* START-UP KICK",
              "* a 60 ps current pulse across both taps in the polarity of the in-phase mode; it carries",
              "* no current afterwards",
              f"Ik0 t0n t0p PULSE(0 {KICK_AMPS:g} 20p 10p 10p 40p 1)",
              f"Ik2 t2n t2p PULSE(0 {KICK_AMPS:g} 20p 10p 10p 40p 1)", ""]
    saves = ["v(t0p)", "v(t0n)", "v(t2p)", "v(t2n)", "i(vddo)"]
    if stress:
        saves += [f"v({node})" for node in stress_nodes() if node not in TAPS]
    for first in range(0, len(saves), 12):
        lines.append(".save " + " ".join(saves[first:first + 12]))
    lines.append(f".tran {step:.4e} {stop_ns}n {start}n {step:.4e}")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {tag}_taps.txt v(t0p) v(t0n) v(t2p) v(t2n) i(vddo)"]
    if stress:
        nodes = [f"v({node})" for node in stress_nodes() if node not in TAPS]
        for index, first in enumerate(range(0, len(nodes), 40)):
            lines.append(f"wrdata {tag}_stress{index}.txt " + " ".join(nodes[first:first + 40]))
    lines += [".endc"]
    return "\n".join(lines)


# MEASUREMENT

def crossing_frequency(time, signal):
    """Frequency from the rising zero crossings of a differential signal, by a straight-line fit
    of the crossing times against their index."""
    signal = signal - np.mean(signal)
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if len(rising) < 4:
        raise spicerun.SimulationError(f"only {len(rising)} rising crossings in the window")
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = signal[rising], signal[rising + 1]
    crossings = t0 - v0 * (t1 - t0) / (v1 - v0)
    slope, _ = np.polyfit(np.arange(len(crossings)), crossings, 1)
    return 1.0 / slope


def read_vectors(path):
    """wrdata file with single scale and a header line of names; returns a dict of arrays."""
    text = Path(path).read_text().splitlines()
    if len(text) < 3:
        raise spicerun.SimulationError(f"{path} has no data")
    names = text[0].split()
    data = np.loadtxt(text[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise spicerun.SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def peak_stress(vectors):
    """Largest |Vds|, |Vgs|, |Vgd|, |Vdb| of every tank device, and the device that has it."""
    worst, where = 0.0, ""

    def volts(node):
        if node is None:
            return 0.0
        key = f"v({node})"
        if key not in vectors:
            raise spicerun.SimulationError(f"stress node {node} missing")
        return vectors[key]

    for name, drain, gate, source in core_devices():
        vd, vg, vs = volts(drain), volts(gate), volts(source)
        for label, value in (("vds", vd - vs), ("vgs", vg - vs), ("vgd", vg - vd), ("vdb", vd),
                             ("vsb", vs)):
            peak = float(np.max(np.abs(value)))
            if peak > worst:
                worst, where = peak, f"{name} {label}"
    return worst, where


def rusage(log):
    """ngspice's own count of transient time points and analysis time."""
    figures = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([\d.]+)"),
                         ("total_seconds", r"Total analysis time \(seconds\)\s*=\s*([\d.]+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)")):
        match = re.search(pattern, log)
        if match:
            figures[key] = float(match.group(1))
    return figures


def measure(coarse, fine_count, stop_ns=12.0, window_ns=3.0, steps_per_cycle=50, stress=False,
            name=None, f_guess=4.0e9, timeout=3600):
    """Runs one DCO transient and returns frequency (Hz), supply current (A), tap amplitude (V),
    the correlation of the two taps' differential signals (+1 in the in-phase mode), peak stress
    and ngspice's run figures."""
    name = name or f"dco_c{coarse}_f{fine_count}"
    body = deck_body(coarse, fine_count, stop_ns, window_ns, steps_per_cycle, f_guess, stress,
                     tag=name)
    spicerun.run(body, name, parents=PARENTS, timeout=timeout)
    folder = spicerun.workdir(name)
    log = (folder / f"{name}.log").read_text()
    taps = read_vectors(folder / f"{name}_taps.txt")
    time = taps["time"]
    t0 = taps["v(t0p)"] - taps["v(t0n)"]
    t2 = taps["v(t2p)"] - taps["v(t2n)"]
    amplitude = 0.5 * float(min(np.ptp(taps["v(t0p)"]), np.ptp(taps["v(t2p)"])))
    if amplitude < 0.1:
        raise spicerun.SimulationError(f"{name}: no oscillation (tap amplitude {amplitude:.3f} V)")
    result = {
        "coarse": coarse, "fine": fine_count,
        "freq": crossing_frequency(time, t0),
        "freq_t2": crossing_frequency(time, t2),
        "current": -float(np.mean(taps["i(vddo)"])),
        "amplitude": amplitude,
        "mode_corr": float(np.corrcoef(t0, t2)[0, 1]),
        "run": rusage(log),
    }
    if stress:
        vectors = {}
        for path in sorted(folder.glob(f"{name}_stress*.txt")):
            vectors.update(read_vectors(path))
        for tap in TAPS:
            vectors[f"v({tap})"] = taps[f"v({tap})"]
        result["stress"], result["stress_at"] = peak_stress(vectors)
    return result
