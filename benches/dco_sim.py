"""DCO transient helpers shared by the tuning and loop benches, and a bench of the coarse bank."""

import argparse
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
SOLVER = "klu"  # as in spicerun.TRAN_OPTIONS; the bias pole's AC run agreed with the default to ten digits

# usual lock codes (coarse nearest 4.0 GHz at fine 16 in the loop fit, extracted core), where
# searches start; a stale code costs the fit a second round of four DCO runs
LOCK_CODES = {"tt": 36, "ss": 52, "ff": 17}

# SETTLING
# The start-up kicks vbp through the supply source's Cgd until the swing has built up, so the read
# window starts five bias time constants after the swing first reaches 90% of its final value,
# and after it has settled to within 2%. Each run reads its own bias pole in an AC run. The
# slowest start is coarse 0 at ss, 90% at 4.5 ns with a 1.34 ns pole, so the window is the last
# 3 ns of a 16 ns run. The drift bounds are a tenth of the smallest fine step (0.59 MHz at ff) and
# the current step that moves the frequency about as much.
STOP_NS = 16.0
WINDOW_NS = 3.0
BIAS_TAUS = 5
RISE_FRACTION = 0.9
AMPLITUDE_TOLERANCE = 0.02
DRIFT_BOUND_HZ = 50e3
CURRENT_DRIFT_BOUND = 0.003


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
    for unit in (f"xdco.xcore.f{k}" for k in range(32)):
        devices.append((unit, f"{unit}_a", f"{unit}_g", f"{unit}_b"))
    for bit in range(6):
        for core in range(4):
            unit = f"xdco.xcoarse.d{bit}c{core}"
            devices.append((unit, f"{unit}_a", f"xdco.xcoarse.d{bit}_g", f"{unit}_b"))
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
    if (ROOT / "analog/mmd_cml23.sp").exists():
        lines += ["Xdiv vdd 0 vbn t0p t0n 0 div_out mmd_cml23",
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
              stress=True, tag="dco", solver=SOLVER, settle_probe=False, extra_lines=()):
    """Deck body for one DCO transient; the corner header and cells come from spicerun.

    With settle_probe, the taps, the supply current and vbp are written from the start of the run
    (the stress nodes still only over the window), and an AC run after the transient writes the
    impedance of vbp into TAG_bias.txt for the bias pole. extra_lines go into the deck after the
    tap loads."""
    step = 1.0 / (f_guess * steps_per_cycle)
    start = stop_ns - window_ns
    fine = " ".join(f"f{k}" for k in range(32))
    lines = [f".include {spicerun.STDCELL_SPICE}", ".option method=trap"]
    if solver == "klu":
        lines.append(".option klu")
    lines += ["",
             "* SUPPLY AND BIAS",
             "Vdd vdd 0 {vdd}",
             "* the oscillator has a supply source of its own, so its current is read apart",
             "Vddo vddo 0 {vdd}",
             f"Iref vdd iref {IREF:g}",
             "* the bias filter's settle switch is open, as after the bias wait",
             "Xbias vdd 0 iref vbn vbp 0 bias",
             "XRLa vdd lbias 0 rppd w=0.5u l=20u b=0",
             "XRLb lbias 0 0 rppd w=0.5u l=20u b=0"]
    if settle_probe:
        lines += ["* probe for the bias pole in the AC run; it carries no current in the transient",
                  "Ipole 0 vbp DC 0 AC 1"]
    lines += ["", "* CODES"]
    lines += code_lines(coarse, fine_count)
    lines += ["", "* OSCILLATOR",
              f"Xdco vddo 0 vbp c0 c1 c2 c3 c4 c5 {fine} t0p t0n t2p t2n dco", "",
              "* TAP LOADS"]
    lines += tap_loads()
    lines += list(extra_lines)
    lines += ["", "* START-UP KICK",
              "* a 60 ps current pulse across both taps in the polarity of the in-phase mode; it carries",
              "* no current afterwards",
              f"Ik0 t0n t0p PULSE(0 {KICK_AMPS:g} 20p 10p 10p 40p 1)",
              f"Ik2 t2n t2p PULSE(0 {KICK_AMPS:g} 20p 10p 10p 40p 1)", ""]
    saves = ["v(t0p)", "v(t0n)", "v(t2p)", "v(t2n)", "i(vddo)"]
    if settle_probe:
        saves.append("v(vbp)")
    if stress:
        saves += [f"v({node})" for node in stress_nodes() if node not in TAPS]
    for first in range(0, len(saves), 12):
        lines.append(".save " + " ".join(saves[first:first + 12]))
    record_from = 0 if settle_probe else start
    lines.append(f".tran {step:.4e} {stop_ns}n {record_from}n {step:.4e}")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {tag}_taps.txt v(t0p) v(t0n) v(t2p) v(t2n) i(vddo)"
              + (" v(vbp)" if settle_probe else "")]
    if stress:
        nodes = [f"v({node})" for node in stress_nodes() if node not in TAPS]
        for index, first in enumerate(range(0, len(nodes), 40)):
            lines.append(f"wrdata {tag}_stress{index}.txt " + " ".join(nodes[first:first + 40]))
    if settle_probe:
        lines += ["ac dec 20 1e6 1e10", "let zbias = mag(v(vbp))",
                  f"wrdata {tag}_bias.txt zbias"]
    lines += [".endc"]
    return "\n".join(lines)


# MEASUREMENT

def checked_waveform(time, signal):
    """Both arrays as floats, after checking that they are finite, of equal length and that time
    increases."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise spicerun.SimulationError(
            f"time {time.shape} and signal {signal.shape} differ in shape")
    if time.size < 2:
        raise spicerun.SimulationError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise spicerun.SimulationError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise spicerun.SimulationError("time does not increase")
    return time, signal


def rising_crossings(time, signal):
    """Times at which signal, less its mean, rises through zero. Each crossing is read from the
    cubic through the two samples either side of it (linear at the ends of the record), because
    a straight line between samples leaves an error that beats with the time step and moved the
    frequency of six-cycle windows by up to 50 kHz."""
    time, signal = checked_waveform(time, signal)
    signal = signal - np.mean(signal)
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = signal[rising], signal[rising + 1]
    crossings = t0 - v0 * (t1 - t0) / (v1 - v0)
    inner = (rising >= 1) & (rising + 2 < len(signal))
    if np.any(inner):
        index = rising[inner]
        width = time[index + 1] - time[index]
        nodes = np.stack([(time[index + k] - time[index]) / width for k in (-1, 0, 1, 2)])
        values = np.stack([signal[index + k] for k in (-1, 0, 1, 2)])

        def cubic(u):
            # Lagrange form through the four samples
            total = np.zeros_like(u)
            for j in range(4):
                term = values[j].copy()
                for m in range(4):
                    if m != j:
                        term = term * (u - nodes[m]) / (nodes[j] - nodes[m])
                total = total + term
            return total

        low = np.zeros(index.size)
        high = np.ones(index.size)
        for _ in range(40):
            middle = 0.5 * (low + high)
            above = cubic(middle) >= 0
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        crossings[inner] = time[index] + 0.5 * (low + high) * width
    return crossings


def crossing_frequency(time, signal):
    """Frequency from the rising zero crossings of a differential signal, by a straight-line fit
    of the crossing times against their index."""
    crossings = rising_crossings(time, signal)
    if len(crossings) < 4:
        raise spicerun.SimulationError(f"only {len(crossings)} rising crossings in the window")
    slope, _ = np.polyfit(np.arange(len(crossings)), crossings, 1)
    return 1.0 / slope


def read_vectors(path):
    """wrdata file with single scale and a header line of names; returns a dict of arrays."""
    text = Path(path).read_text().splitlines()
    if len(text) < 3:
        raise spicerun.SimulationError(f"{path} has no data")
    names = text[0].split()
    try:
        data = np.loadtxt(text[1:], ndmin=2)
    except ValueError as err:
        raise spicerun.SimulationError(f"{path}: {err}") from err
    if data.shape[1] != len(names):
        raise spicerun.SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def peak_stress(vectors, devices=None):
    """Largest |Vds|, |Vgs|, |Vgd|, |Vdb| or |Vsb| of every tank device, and the device that has
    it. devices lists (name, drain, gate, source) with the bulk at ground; a source of None is
    ground."""
    devices = core_devices() if devices is None else devices
    if not devices:
        raise spicerun.SimulationError("no devices to check")
    length = None

    def volts(node):
        nonlocal length
        if node is None:
            return 0.0
        key = f"v({node})"
        if key not in vectors:
            raise spicerun.SimulationError(f"stress node {node} missing")
        value = np.asarray(vectors[key], dtype=float)
        if value.ndim != 1 or value.size == 0:
            raise spicerun.SimulationError(f"stress node {node} has no samples")
        if length is not None and value.size != length:
            raise spicerun.SimulationError(f"stress node {node} has {value.size} samples, not {length}")
        if not np.all(np.isfinite(value)):
            raise spicerun.SimulationError(f"stress node {node} holds a value that is not finite")
        length = value.size
        return value

    worst, where = None, ""
    for name, drain, gate, source in devices:
        vd, vg, vs = volts(drain), volts(gate), volts(source)
        for label, value in (("vds", vd - vs), ("vgs", vg - vs), ("vgd", vg - vd), ("vdb", vd),
                             ("vsb", vs)):
            peak = float(np.max(np.abs(value)))
            if worst is None or peak > worst:
                worst, where = peak, f"{name} {label}"
    return worst, where


# SETTLING

def bias_time_constant(freq, impedance):
    """Time constant (s) of the bias pole from |Z(f)| of vbp: 1/(2 pi f) where the impedance has
    fallen to 1/sqrt(2) of its value at the lowest frequency, interpolated in log-log."""
    freq, impedance = checked_waveform(freq, impedance)
    if np.any(freq <= 0) or np.any(impedance <= 0):
        raise spicerun.SimulationError("bias impedance needs positive frequencies and values")
    if freq.size < 3 or abs(impedance[1] / impedance[0] - 1) > 0.01:
        raise spicerun.SimulationError("the bias sweep does not start below the pole")
    corner = impedance[0] / np.sqrt(2)
    below = np.nonzero(impedance < corner)[0]
    if below.size == 0 or below[0] == 0:
        raise spicerun.SimulationError("the bias impedance does not fall by 3 dB in the sweep")
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = np.log(impedance[k - 1]), np.log(impedance[k])
    pole = np.exp(x0 + (np.log(corner) - y0) * (x1 - x0) / (y1 - y0))
    return 1.0 / (2 * np.pi * pole)


def cycle_amplitudes(time, signal):
    """Start time and peak-to-peak of each whole cycle, between rising crossings."""
    time, signal = checked_waveform(time, signal)
    edges = rising_crossings(time, signal)
    if len(edges) < 3:
        raise spicerun.SimulationError(f"only {len(edges)} rising crossings")
    starts, swings = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time < last)
        if np.count_nonzero(inside) < 4:
            raise spicerun.SimulationError("a cycle has fewer than four points")
        starts.append(first)
        swings.append(float(np.ptp(signal[inside])))
    return np.array(starts), np.array(swings)


def amplitude_settled_at(time, signal, window_start, tolerance=AMPLITUDE_TOLERANCE):
    """Earliest time after which every cycle's swing stays within tolerance of the mean swing of
    the cycles in the read window (from window_start)."""
    starts, swings = cycle_amplitudes(time, signal)
    inside = starts >= window_start
    if np.count_nonzero(inside) < 2:
        raise spicerun.SimulationError("fewer than two whole cycles in the read window")
    final = float(np.mean(swings[inside]))
    off = np.nonzero(np.abs(swings / final - 1) > tolerance)[0]
    if np.ptp(swings[inside]) > tolerance * final or (off.size and starts[off[-1]] >= window_start):
        raise spicerun.SimulationError(
            f"the swing moves by more than {tolerance:.0%} inside the read window")
    if off.size == 0:
        return float(starts[0])
    return float(starts[off[-1] + 1])


def swing_rise_at(time, signal, window_start, fraction=RISE_FRACTION):
    """Start of the first cycle whose swing reaches fraction of the read window's mean swing."""
    starts, swings = cycle_amplitudes(time, signal)
    inside = starts >= window_start
    if np.count_nonzero(inside) < 2:
        raise spicerun.SimulationError("fewer than two whole cycles in the read window")
    reached = np.nonzero(swings >= fraction * np.mean(swings[inside]))[0]
    return float(starts[reached[0]])


def window_drift(time, signal, current, start, stop):
    """Change of the frequency (Hz) and of the mean current from the first half of the window
    [start, stop] to the second."""
    time, signal = checked_waveform(time, signal)
    _, current = checked_waveform(time, current)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise spicerun.SimulationError("the read window lies outside the run")
    middle = 0.5 * (start + stop)
    inside = (time >= start) & (time <= stop)
    # the crossings are read once over the window, so that both halves share the mean level and
    # only the window's two ends fall back to a straight line
    window = time[inside]
    crossings = rising_crossings(window, signal[inside])
    crossings = crossings[(crossings > window[1]) & (crossings < window[-2])]
    freqs = []
    for half in (crossings[crossings <= middle], crossings[crossings >= middle]):
        # an even number of periods, because the divider on tap 0 makes alternate periods
        # differ by a few femtoseconds
        if len(half) % 2 == 0:
            half = half[:-1]
        if len(half) < 5:
            raise spicerun.SimulationError("fewer than four periods in half the window")
        slope, _ = np.polyfit(np.arange(len(half)), half, 1)
        freqs.append(1.0 / slope)
    halves = [inside & (time <= middle), inside & (time >= middle)]
    means = [float(np.mean(current[half])) for half in halves]
    return freqs[1] - freqs[0], means[1] - means[0]


# COARSE BANK ON ITS OWN
# The bank's four cores are driven in phase by a 4 GHz differential sine at the drain swing and DC
# level of the running DCO. The fundamental of the quadrature current gives the differential
# capacitance of each code, which is how the bit sizes were solved.

BANK_CODES = (0, 1, 2, 4, 8, 16, 32)


def bank_deck(amplitude, drain_dc, freq, tag):
    """One bank instance for each code in BANK_CODES, each with drain sources of its own."""
    period = 1 / freq
    step = period / 100
    lines = [".option method=trap", "Vdd vdd 0 {vdd}",
             "* the tap DC level of the running DCO stands in for vt",
             f"Vt vt 0 {drain_dc:g}"]
    for code in BANK_CODES:
        pins = " ".join(f"k{code}c{bit}" for bit in range(6))
        drains = " ".join(f"k{code}p k{code}n" for _ in range(4))
        lines += [f"Vk{code}p k{code}p 0 SIN({drain_dc:g} {amplitude:g} {freq:g})",
                  f"Vk{code}n k{code}n 0 SIN({drain_dc:g} {-amplitude:g} {freq:g})",
                  f"Xk{code} vdd 0 vt {drains} {pins} dco_coarse"]
        for bit in range(6):
            rail = "vdd" if (code >> bit) & 1 else "0"
            lines.append(f"Rk{code}c{bit} k{code}c{bit} {rail} {CODE_OHMS:g}")
    currents = " ".join(f"i(vk{code}p)" for code in BANK_CODES)
    lines += [f".tran {step:.4e} {21 * period:.4e} {12 * period:.4e} {step:.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {tag}.txt {currents}", ".endc"]
    return "\n".join(lines)


def bank_capacitance(vectors, freq, amplitude):
    """Differential capacitance (F) of each code from its drain source's current over the first
    eight cycles of the window."""
    if "time" not in vectors:
        raise spicerun.SimulationError("bank run has no time vector")
    omega = 2 * np.pi * freq
    caps = {}
    for code in BANK_CODES:
        key = f"i(vk{code}p)"
        if key not in vectors:
            raise spicerun.SimulationError(f"bank run has no {key}")
        time, current = checked_waveform(vectors["time"], vectors[key])
        if time[-1] - time[0] < 8 / freq * (1 - 1e-6):
            raise spicerun.SimulationError("bank run is shorter than eight cycles")
        grid = np.linspace(time[0], time[0] + 8 / freq, 1601)[:-1]
        current = np.interp(grid, time, current)
        # the source current flows out of the bank into the source, hence the sign
        caps[code] = 2 * np.mean(-current * np.cos(omega * grid)) / (omega * amplitude) / 2
    return caps


def carry_errors(steps):
    """Error of each major carry (code 2^b - 1 to 2^b) in bit-0 steps, from the six bit steps."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (6,) or not np.all(np.isfinite(steps)) or steps[0] <= 0:
        raise spicerun.SimulationError(f"need six finite bit steps, bit 0 positive: {steps}")
    return [float((steps[bit] - np.sum(steps[:bit])) / steps[0] - 1) for bit in range(1, 6)]


def bank_steps(amplitude=0.57, drain_dc=0.6, freq=4.0e9, name="dco_bank"):
    """Step of each coarse bit (F, differential, four cores together) and the error of each major
    carry in bit-0 steps."""
    spicerun.run(bank_deck(amplitude, drain_dc, freq, name), name)
    vectors = read_vectors(spicerun.workdir(name) / f"{name}.txt")
    caps = bank_capacitance(vectors, freq, amplitude)
    steps = [caps[0] - caps[1 << bit] for bit in range(6)]
    return steps, carry_errors(steps)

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


def measure(coarse, fine_count, stop_ns=STOP_NS, window_ns=WINDOW_NS, steps_per_cycle=50,
            stress=False, name=None, f_guess=4.0e9, solver=SOLVER,
            settle_check=True, drift_bound_hz=DRIFT_BOUND_HZ,
            current_drift_bound=CURRENT_DRIFT_BOUND, extra_lines=()):
    """Runs one transient of the whole DCO at the corner that spicerun.corner() gives (signoff's
    SIGNOFF_* variables, else BOMRELL_CORNER) and measures it over its last window_ns.

    coarse is the binary code (0 to 63) and fine_count the number of fine units at 1 (0 to 32),
    both fed at CMOS levels through 1 kohm. The oscillator starts from its operating point with
    a 60 ps kick and runs stop_ns at steps_per_cycle steps of a cycle of f_guess. stress saves
    every tank device's nodes, name sets the run's folder and file names (runs of one name
    overwrite each other), and solver is "sparse" or "klu".

    With settle_check (the default) the run also reads the bias pole and the swing from the
    start, and raises when the window starts less than five bias time constants after the swing
    reached 90% of its final value or before it settled to 2%, or when the frequency or the supply current drifts between the window's halves by
    more than drift_bound_hz or current_drift_bound (relative).

    Returns a dict: freq and freq_t2 (Hz, from taps 0 and 2), current (A, from vdd into the
    DCO's supply source), amplitude (V, the smaller tap's peak), mode_corr (correlation of the
    two taps' differential signals, +1 in the in-phase mode), amplitude_t0 and amplitude_t2 (V,
    each tap's peak), tap_dc (V, the mean of t0p), run (ngspice's time points,
    iterations and seconds), with settle_check bias_tau (s), risen_at and settled_at (s),
    freq_drift (Hz) and current_drift (A), and with stress, stress (V) and stress_at (device and
    voltage). Raises spicerun.SimulationError when ngspice fails, the DCO does not oscillate or
    the reading is not settled."""
    name = name or f"dco_c{coarse}_f{fine_count}"
    body = deck_body(coarse, fine_count, stop_ns, window_ns, steps_per_cycle, f_guess, stress,
                     tag=name, solver=solver, settle_probe=settle_check,
                     extra_lines=extra_lines)
    spicerun.run(body, name, parents=PARENTS)
    folder = spicerun.workdir(name)
    log = (folder / f"{name}.log").read_text()
    start = (stop_ns - window_ns) * 1e-9
    taps = read_vectors(folder / f"{name}_taps.txt")
    whole = dict(taps)
    inside = taps["time"] >= start * (1 - 1e-9)
    taps = {key: value[inside] for key, value in taps.items()}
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
        "amplitude_t0": 0.5 * float(np.ptp(taps["v(t0p)"])),
        "amplitude_t2": 0.5 * float(np.ptp(taps["v(t2p)"])),
        "tap_dc": float(np.mean(taps["v(t0p)"])),
        "mode_corr": float(np.corrcoef(t0, t2)[0, 1]),
        "run": rusage(log),
    }
    if settle_check:
        bias = read_vectors(folder / f"{name}_bias.txt")
        if "frequency" not in bias or "zbias" not in bias:
            raise spicerun.SimulationError(f"{name}: no bias impedance in the AC run")
        tau = bias_time_constant(bias["frequency"], bias["zbias"])
        swing = whole["v(t0p)"] - whole["v(t0n)"]
        risen = swing_rise_at(whole["time"], swing, start)
        settled = amplitude_settled_at(whole["time"], swing, start)
        if start - risen < BIAS_TAUS * tau:
            raise spicerun.SimulationError(
                f"{name}: the window starts {(start - risen) * 1e9:.2f} ns after the start-up, "
                f"less than {BIAS_TAUS} bias time constants of {tau * 1e9:.2f} ns")
        if settled > start:
            raise spicerun.SimulationError(f"{name}: the swing settles inside the window")
        freq_drift, current_drift = window_drift(time, t0, -taps["i(vddo)"], time[0], time[-1])
        result.update(bias_tau=tau, risen_at=risen, settled_at=settled, freq_drift=freq_drift,
                      current_drift=current_drift)
        if abs(freq_drift) > drift_bound_hz:
            raise spicerun.SimulationError(
                f"{name}: frequency drifts {freq_drift / 1e3:.1f} kHz over the window")
        if abs(current_drift) > current_drift_bound * result["current"]:
            raise spicerun.SimulationError(
                f"{name}: current drifts {current_drift * 1e6:.1f} uA over the window")
    if stress:
        vectors = {}
        for path in sorted(folder.glob(f"{name}_stress*.txt")):
            part = read_vectors(path)
            keep = part["time"] >= start * (1 - 1e-9)
            vectors.update({key: value[keep] for key, value in part.items()})
        for tap in TAPS:
            vectors[f"v({tap})"] = taps[f"v({tap})"]
        result["stress"], result["stress_at"] = peak_stress(vectors)
    return result


def source_resistance(open_swing, loaded_swing, load_ohms):
    """Source resistance of one tap side (ohm) from its swing without and with a differential
    load across the pair. The DCO's supply is a current source, so the swing follows the tank's
    resistance in parallel with the load, half of it on each side."""
    if not (np.isfinite(open_swing) and np.isfinite(loaded_swing) and load_ohms > 0):
        raise spicerun.SimulationError("swings must be finite and the load positive")
    if not 0 < loaded_swing < open_swing:
        raise spicerun.SimulationError(
            f"the load did not lower the swing ({open_swing:.4f} V to {loaded_swing:.4f} V)")
    return 0.5 * load_ohms * (open_swing / loaded_swing - 1)


TAP_LOAD = ("XRtap t0p t0n 0 rppd w=1u l=7.7u b=0", 2e3)


def tap_source(coarse, fine_count=16):
    """Swing, DC level and source resistance of tap 0 at one code, from runs without and with a
    2 kohm rppd across t0p and t0n."""
    plain = measure(coarse, fine_count, name=f"tap_c{coarse}_open")
    loaded = measure(coarse, fine_count, name=f"tap_c{coarse}_loaded", extra_lines=[TAP_LOAD[0]])
    ohms = source_resistance(plain["amplitude_t0"], loaded["amplitude_t0"], TAP_LOAD[1])
    return plain, loaded, ohms


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="DCO helpers: the coarse bank on its own, and "
                                     "the source resistance of tap 0")
    parser.add_argument("bench", choices=["bank", "tap"])
    parser.add_argument("--amplitude", type=float, default=0.57, help="drain swing, V peak")
    parser.add_argument("--coarse", type=int, default=36, help="coarse code of the tap runs")
    args = parser.parse_args()
    corner_name = spicerun.corner()["name"]
    if args.bench == "tap":
        plain, loaded, ohms = tap_source(args.coarse)
        print(f"tap_freq_ghz = {plain['freq'] / 1e9:.5f}")
        print(f"tap_swing_v = {plain['amplitude_t0']:.4f}")
        print(f"tap_loaded_swing_v = {loaded['amplitude_t0']:.4f}")
        print(f"tap_dc_v = {plain['tap_dc']:.4f}")
        print(f"tap_source_ohm = {ohms:.1f}")
        print(f"# tap 0 at {corner_name}, coarse {args.coarse}, fine 16, load "
              f"{TAP_LOAD[1]:g} ohm across the pair")
        sys.exit(0)
    bit_steps, carries = bank_steps(args.amplitude)
    for bit, value in enumerate(bit_steps):
        print(f"bank_bit{bit}_ff = {value * 1e15:.4f}")
    for bit, value in enumerate(carries, start=1):
        print(f"bank_carry{bit}_lsb = {value:.4f}")
    print(f"# coarse bank at {corner_name}, drain swing {args.amplitude} V peak")
