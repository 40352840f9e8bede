#!/usr/bin/env python3
"""DTC full scale, step, nonlinearity, delay noise and power at one corner, on transistors."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spicerun  # noqa: E402

BITS = 11
TOP = 2 ** BITS - 1
STRIDE = 32                    # every multiple of 32 is run, and bits 0 to 4 fill in between
THERMOMETER_UNIT = 256
LEAD = 200e-12                 # first falling edge of the reference source
EDGE = 30e-12
RUN_TIME = 3.6e-9
MAX_STEP = 2e-12
PERIOD = 8e-9
NOISE_BAND = (1e4, 1e11)       # Hz, each stage's noise current weighted by its own window
NOISE_POINTS = 50              # a decade
PIN_WIRE = "2f"                # each code pin from the logic, wire-load estimate

# EDGE PATH
# Each stage as (name, input node, output node, output edge) inside the cell;
# the first input is the cell's pin.
STAGES = [("a", "in", "a", "fall"), ("b", "a", "b", "rise"), ("g", "b", "g", "fall"),
          ("ramp", "g", "ramp", "rise"), ("c", "ramp", "c", "fall"), ("out", "c", "out", "rise")]


class MeasureError(ValueError):
    pass


def measured_codes():
    """The codes that get a transient of their own."""
    codes = set(range(0, TOP + 1, STRIDE)) | {TOP}
    codes |= {2 ** bit for bit in range(5)}
    codes |= {2 ** bit - 1 for bit in range(5, BITS + 1)}
    codes |= {THERMOMETER_UNIT * unit - 1 for unit in range(1, 8)}
    return sorted(codes)


# CURVE
def compose(delays):
    """Delay of every code in ps from the measured ones ({code: ps}).

    A code between two multiples of STRIDE takes the delay of the lower one
    plus the span's measured step, split by the weights of bits 0 to 4 that
    were measured alone from code 0. Codes that were run keep their own delay."""
    need = set(range(0, TOP + 1, STRIDE)) | {TOP} | {2 ** bit for bit in range(5)}
    missing = sorted(need - set(delays))
    if missing:
        raise MeasureError(f"no delay for codes {missing[:8]}")
    if not all(np.isfinite(value) for value in delays.values()):
        raise MeasureError("a delay is not a number")
    weights = [delays[2 ** bit] - delays[0] for bit in range(5)]

    def partial(rest):
        return sum(weights[bit] for bit in range(5) if (rest >> bit) & 1)

    curve = np.empty(TOP + 1)
    for base in range(0, TOP + 1, STRIDE):
        upper = min(base + STRIDE, TOP)
        whole = delays[STRIDE] - delays[0] if upper - base == STRIDE else partial(upper - base)
        if whole == 0:
            raise MeasureError("bits 0 to 4 weigh nothing")
        for code in range(base, upper + 1):
            curve[code] = delays[base] + (delays[upper] - delays[base]) * partial(code - base) / whole
    for code, value in delays.items():
        curve[code] = value
    return curve


def figures(curve):
    """range_ps, lsb_ps, inl_ps and dnl_lsb of a curve of TOP + 1 delays in ps.

    inl_ps and dnl_lsb are the values of largest magnitude, with their sign,
    against the line through both end points."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (TOP + 1,) or not np.all(np.isfinite(curve)):
        raise MeasureError("the curve needs a finite delay for every code")
    full = curve[TOP] - curve[0]
    if full == 0:
        raise MeasureError("the full scale is zero")
    lsb = full / TOP
    codes = np.arange(TOP + 1)
    inl = curve - curve[0] - lsb * codes
    dnl = np.diff(curve) / lsb - 1
    return {"range_ps": full, "lsb_ps": lsb,
            "inl_ps": float(inl[np.argmax(np.abs(inl))]),
            "dnl_lsb": float(dnl[np.argmax(np.abs(dnl))])}, inl


def window_noise(freq, density, current, window):
    """rms timing noise in s of one edge.

    density is the noise current into the held output node in A/sqrt(Hz);
    the edge integrates it over window seconds at current amperes."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 10 or freq.shape != density.shape or not np.all(np.isfinite(density)):
        raise MeasureError("noise spectrum missing or garbled")
    if np.any(np.diff(freq) <= 0) or current == 0 or window <= 0:
        raise MeasureError("noise spectrum or bias point out of order")
    weight = (window * np.sinc(freq * window)) ** 2
    variance = np.trapezoid(density ** 2 * weight, freq) / current ** 2
    return float(np.sqrt(variance))


# DECKS
def code_sources():
    lines = ["* CODE PINS"]
    for bit in range(BITS):
        lines.append(f"vd{bit} d{bit} 0 0")
        lines.append(f"cwd{bit} d{bit} 0 {PIN_WIRE}  ; wire-load estimate")
    return lines


def code_alters(code, vdd):
    return [f"alter vd{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(BITS)]


def load(node, tag):
    """The TDC's start stage (0.5/1 um) with its 1 fF and 3 fF of wire to it."""
    return [f"xl{tag}n l{tag} {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
            f"xl{tag}p l{tag} {node} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
            f"cl{tag} l{tag} 0 1f  ; wire-load estimate",
            f"cw{tag} {node} 0 3f  ; wire-load estimate"]


def common():
    return ["* SUPPLIES", "vdtc vdd 0 {vdd}", "vaux vaux 0 {vdd}",
            "iiref vaux iref 50u", "xbias vaux 0 iref vbn vbp 0 bias  ; settle switch open", ""]


def delay_body(codes, vdd):
    pins = " ".join(f"d{bit}" for bit in range(BITS))
    lines = common() + [
        "* REFERENCE", f"vref ref_src 0 pulse({{vdd}} 0 {LEAD} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "xref ref ref_src vaux 0 sg13g2_inv_2", "cwref ref 0 3f  ; wire-load estimate", "",
        "* DEVICE UNDER TEST", f"xdtc vdd 0 vbn ref dtc_out {pins} dtc", ""]
    lines += code_sources() + [""] + load("dtc_out", "o") + ["", ".option method=trap", ".control",
                                                              "setplot const"]
    lines += power_run(vdd) + [""]
    for code in codes:
        lines += code_alters(code, vdd)
        lines += [f"tran 1p {RUN_TIME} 0 {MAX_STEP}",
                  "let tin = -1", "let tout = -1",
                  "meas tran tin when v(ref)=$&half rise=1",
                  "meas tran tout when v(dtc_out)=$&half rise=1",
                  "if (tin gt 0) and (tout gt tin)",
                  "  let delay = (tout - tin) * 1e12",
                  f"  echo \"delay_{code} = $&delay\"",
                  "else",
                  f"  echo \"delay_{code} = failed\"",
                  "end"]
        if code == TOP:
            lines += edge_points(vdd)
        lines += ["destroy $curplot", "setplot const"]
    lines += [".endc"]
    return "\n".join(lines)


def power_run(vdd):
    """Two periods at the top code: the supply's charge over the second, and
    how far the second edge's delay moves from the first."""
    lines = ["* POWER RUN", f"let supply = {vdd}", f"let half = {vdd / 2}"]
    lines += code_alters(TOP, vdd)
    lines += [f"tran 1p {LEAD + 2 * PERIOD} 0 {4 * MAX_STEP}",
              "let charge = 0", "let t1 = -1", "let t2 = -1", "let u1 = -1", "let u2 = -1",
              f"meas tran charge integ i(vdtc) from={LEAD + PERIOD} to={LEAD + 2 * PERIOD}",
              "meas tran t1 when v(ref)=$&half rise=1", "meas tran u1 when v(dtc_out)=$&half rise=1",
              "meas tran t2 when v(ref)=$&half rise=2", "meas tran u2 when v(dtc_out)=$&half rise=2",
              f"let power = -supply * charge / {PERIOD} * 1e3",
              "let repeat = ((u2 - t2) - (u1 - t1)) * 1e12",
              "if (t1 gt 0) and (u1 gt t1) and (t2 gt u1) and (u2 gt t2) and (power gt 0)",
              "  echo \"power_mw = $&power\"", "  echo \"repeat_ps = $&repeat\"",
              "else", "  echo \"power_mw = failed\"", "end",
              "destroy $curplot", "setplot const"]
    return lines


def edge_points(vdd):
    """Each stage's bias point and window at its edge.

    An inverter's edge is its output's mid-rail crossing, its window runs from
    the output's 10% point to that crossing, and its input is read there. The
    ramp's edge is the comparator's crossing, with the ramp held at the level
    it has then, and its window starts when the switch's gate crosses
    mid-rail."""
    lines = ["let edge_t = -1", "meas tran edge_t when v(ref)=$&half rise=1",
             "let edge_ps = edge_t * 1e12", "echo \"edge_in_ps = $&edge_ps\""]
    for name, source, node, edge in STAGES:
        out = "dtc_out" if node == "out" else f"xdtc.{node}"
        src = "ref" if source == "in" else f"xdtc.{source}"
        if name == "ramp":
            mid = "meas tran edge_t when v(xdtc.c)=$&half fall=1"
            first = "meas tran edge_s when v(xdtc.g)=$&half fall=1"
        else:
            mid = f"meas tran edge_t when v({out})=$&half {edge}=1"
            level = 0.1 * vdd if edge == "rise" else 0.9 * vdd
            first = f"meas tran edge_s when v({out})={level:.6f} {edge}=1"
        lines += ["let edge_t = -1", "let edge_s = -1", "let edge_v = -10", "let edge_h = -10", mid, first,
                  "if (edge_t gt 0) and (edge_s gt 0)",
                  f"  meas tran edge_v find v({src}) at=$&edge_t",
                  f"  meas tran edge_h find v({out}) at=$&edge_t",
                  "end",
                  "let edge_ps = edge_t * 1e12", "let start_ps = edge_s * 1e12",
                  f"echo \"edge_{name}_ps = $&edge_ps\"",
                  f"echo \"edge_{name}_start_ps = $&start_ps\"",
                  f"echo \"edge_{name}_v = $&edge_v\"",
                  f"echo \"edge_{name}_hold = $&edge_h\""]
    return lines


def bias_points(found, vdd):
    """Per stage: input voltage, held output voltage and window (s) from the top code's edge figures."""
    points = []
    for name, _, _, _ in STAGES:
        keys = [f"edge_{name}_{part}" for part in ("ps", "start_ps", "v", "hold")]
        if any(key not in found for key in keys):
            raise MeasureError(f"no edge figures for stage {name}")
        time_ps, start_ps, volts, hold = (found[key] for key in keys)
        if start_ps <= 0 or time_ps <= start_ps:
            raise MeasureError(f"stage {name}: window from {start_ps} to {time_ps} ps")
        if not (-0.1 <= volts <= vdd + 0.1 and 0 < hold < vdd):
            raise MeasureError(f"stage {name}: input at {volts} V, output at {hold} V")
        points.append((name, volts, hold, (time_ps - start_ps) * 1e-12))
    return points


def noise_body(points):
    """One DTC a stage at the top code, that stage's input held at its edge
    voltage and its output at mid-rail through a sensed source."""
    pins = " ".join(["vdd"] * BITS)
    lines = common() + ["* NOISE INPUT", "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k", ""]
    for index, (name, volts, hold, _) in enumerate(points):
        _, source, node, _ = STAGES[index]
        pin_in, pin_out = f"nin{index}", f"nout{index}"
        inside_in = pin_in if source == "in" else f"xs{index}.{source}"
        inside_out = pin_out if node == "out" else f"xs{index}.{node}"
        lines += [f"* STAGE {name.upper()}", f"xs{index} vdd 0 vbn {pin_in} {pin_out} {pins} dtc",
                  f"vin{index} {inside_in} 0 {volts:.6f}",
                  *([] if source == "in" else [f"vpin{index} {pin_in} 0 0"]),
                  f"vsense{index} {inside_out} hold{index} 0",
                  f"vhold{index} hold{index} 0 {hold:.6f}",
                  f"hsense{index} sense{index} 0 vsense{index} 1", ""]
    lines += [".control", "op"]
    for index in range(len(points)):
        lines += [f"let current = i(vsense{index})", f"echo \"hold_{index}_a = $&current\""]
    lines.append("destroy all")
    low, high = NOISE_BAND
    for index in range(len(points)):
        lines += [f"noise v(sense{index}) vdum dec {NOISE_POINTS} {low:g} {high:g}",
                  "setplot noise1", "set wr_singlescale",
                  f"wrdata noise_{index}.dat onoise_spectrum", "destroy all"]
    lines += ["echo \"noise_done = 1\"", ".endc"]
    return "\n".join(lines)


def read_spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise MeasureError(f"{path}: noise spectrum missing or garbled")
    return data[:, 0], data[:, 1]


def write_curve(path, curve, inl, measured):
    with open(path, "w") as handle:
        handle.write("code,delay_ps,inl_ps,measured\n")
        for code in range(TOP + 1):
            handle.write(f"{code},{curve[code]:.4f},{inl[code]:.4f},{int(code in measured)}\n")


def main():
    cfg = spicerun.corner()
    vdd = cfg["vdd"]
    codes = measured_codes()

    found = spicerun.run(delay_body(codes, vdd), "dtc_delays")
    delays = {}
    for code in codes:
        if f"delay_{code}" not in found:
            raise spicerun.SimulationError(f"no delay for code {code}")
        delays[code] = found[f"delay_{code}"]
    for key in ("power_mw", "repeat_ps"):
        if key not in found:
            raise spicerun.SimulationError(f"the power run gave no {key}")
    points = bias_points(found, vdd)

    noise = spicerun.run(noise_body(points), "dtc_noise")
    if noise.get("noise_done") != 1:
        raise spicerun.SimulationError("the noise run did not finish")
    folder = spicerun.workdir("dtc_noise")
    stage_ps = []
    for index, (name, _, _, window) in enumerate(points):
        current = noise.get(f"hold_{index}_a")
        if current is None:
            raise spicerun.SimulationError(f"no bias current for stage {name}")
        freq, density = read_spectrum(folder / f"noise_{index}.dat")
        stage_ps.append(window_noise(freq, density, current, window) * 1e12)

    curve = compose(delays)
    results, inl = figures(curve)
    write_curve(spicerun.workdir("dtc_delays") / "dtc_inl.csv", curve, inl, delays)

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"zero_ps = {delays[0]:.3f}")
    print(f"noise_ps = {np.sqrt(np.sum(np.square(stage_ps))):.4f}")
    for (name, _, _, window), value in zip(points, stage_ps):
        print(f"noise_{name}_ps = {value:.4f}")
        print(f"window_{name}_ps = {window * 1e12:.2f}")
    print(f"power_mw = {found['power_mw']:.4f}")
    print(f"repeat_ps = {found['repeat_ps']:.3f}")
    spicerun.print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
