#!/usr/bin/env python3
"""Reference spur of the whole oscillator with one fine unit toggling at the reference rate."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import dco_sim  # noqa: E402
import loop_decks as decks  # noqa: E402
import spicerun  # noqa: E402
import spur_reader as spur  # noqa: E402

PERIOD = 1 / decks.REFERENCE_HZ
HELD_FINE = 16                 # units at 1 besides the toggling one
TOGGLED_UNIT = 16              # unit 16 sits in core 0, next to the divider's tap
REFERENCE_DELAY = 0.5e-9       # first falling edge of the reference source
RESET_RELEASE = 1.0e-9
EDGE = 30e-12
CODE_WIRE = "20f"              # a code line from the logic to the bank, about 150 um
STEPS_PER_CYCLE = 50

# READ WINDOW
# The window starts 14 ns in, past five bias time constants after the slowest start (coarse 0
# at ss), and holds 13 reference periods, so that its grid reaches below 10 MHz.
READ_START = 14e-9
READ_PERIODS = 13
TAIL = 0.5e-9                  # run past the window so that its last edge is read
BAND = (10e6, 200e6)
TREND_BOUND_DB = 0.5           # worst spur under a quadratic against a cubic trend
SEARCH_ROUNDS = 3
THREADS = int(os.environ.get("BOMRELL_THREADS", 3))  # ngspice runs at once

SIGNALS = ["v(xtop.t2p)", "v(xtop.t2n)", "v(xtop.t0p)", "v(xtop.t0n)", "v(ser_clk)",
           "v(f16)", "v(div_clk)", "v(xtop.vbp)", "i(vvdd)"]


def held_inputs(coarse):
    """The code drivers' inputs that stay put, tied to the bench's rails."""
    lines = ["* HELD CODE INPUTS"]
    for unit in range(32):
        if unit == TOGGLED_UNIT:
            continue
        rail = "vdd_bench" if unit < HELD_FINE else "0"
        lines.append(f"vhold_f{unit} fine{unit} {rail} 0")
    for bit in range(6):
        rail = "vdd_bench" if (coarse >> bit) & 1 else "0"
        lines.append(f"vhold_c{bit} coarse{bit} {rail} 0")
    return lines


def code_wires():
    lines = ["* CODE LINE WIRES"]
    lines += [f"cw_f{unit} f{unit} 0 {CODE_WIRE}  ; wire-load estimate" for unit in range(32)]
    lines += [f"cw_c{bit} c{bit} 0 {CODE_WIRE}  ; wire-load estimate" for bit in range(6)]
    return lines


def deck_body(coarse, stop, name, pattern="reference"):
    step = 1 / (decks.TARGET_HZ * STEPS_PER_CYCLE)
    # The toggling unit starts high because the reference source starts high.
    preset = HELD_FINE if pattern == "held" else HELD_FINE + 1
    lines = [decks.reference_source(REFERENCE_DELAY, EDGE),
             decks.transistor_loop(coarse, preset)]
    lines += held_inputs(coarse)
    lines += ["", "* TOGGLING UNIT"]
    if pattern == "reference":
        # The unit's driver follows the logic's copy of the reference, so the line changes on
        # both reference edges, one step up and one down each period.
        lines.append(f"xtoggle fine{TOGGLED_UNIT} ref_logic vdd_bench 0 sg13g2_buf_1")
    elif pattern == "alternate":
        # A flop toggles at every rising reference edge, where the modulator's count changes, so
        # the unit holds N + 1 units for one reference cycle and N for the next.
        lines += ["xalternate alternate alternate_b ref_logic alternate_b vdd_bench vdd_bench 0 "
                  "sg13g2_dfrbp_1",
                  f"xtoggle fine{TOGGLED_UNIT} alternate vdd_bench 0 sg13g2_buf_1"]
    else:
        lines.append(f"vhold_f{TOGGLED_UNIT} fine{TOGGLED_UNIT} 0 0")
    lines += ["", "* DIVIDER RESET",
              f"vrst div_rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} "
              f"{RESET_RELEASE + EDGE:.4e} 0)", ""]
    lines += code_wires()
    lines += ["", "* BIAS POLE PROBE",
              "* carries no current in the transient; the AC run after it reads the pole of vbp",
              "ipole 0 xtop.vbp DC 0 AC 1", ""]
    for first in range(0, len(SIGNALS), 8):
        lines.append(".save " + " ".join(SIGNALS[first:first + 8]))
    lines += [f".option {spicerun.TRAN_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "rusage all",
              f"wrdata {name}.dat " + " ".join(SIGNALS),
              "ac dec 20 1e6 1e10", "let zbias = mag(v(xtop.vbp))", f"wrdata {name}_bias.dat zbias",
              "echo spur_run_done = 1", ".endc"]
    return "\n".join(lines)


def simulate(coarse, stop, name, pattern="reference"):
    figures = spicerun.run(deck_body(coarse, stop, name, pattern), name,
                           parents=["analog/dco.sp", "analog/bomrell_analog.sp"])
    if figures.get("spur_run_done") != 1:
        raise spicerun.SimulationError(f"{name} did not finish")
    folder = spicerun.workdir(name)
    return (dco_sim.read_vectors(folder / f"{name}.dat"),
            dco_sim.read_vectors(folder / f"{name}_bias.dat"),
            dco_sim.rusage((folder / f"{name}.log").read_text()))


# LOCK CODE
def lock_code(corner_name, pool):
    """Coarse code nearest 4.0 GHz at fine 16, from DCO runs with the tap loads alone.

    The corner's usual code and the next one, run side by side, give the coarse step, and the
    search moves by it until it stays put."""
    def frequency(code):
        return pool.submit(lambda: dco_sim.measure(code, HELD_FINE, name=f"lock_c{code}")["freq"])

    code = dco_sim.LOCK_CODES.get(corner_name, 32)
    neighbour = code + 1 if code < 63 else code - 1
    jobs = {code: frequency(code), neighbour: frequency(neighbour)}
    found = {key: job.result() for key, job in jobs.items()}
    step = (found[neighbour] - found[code]) / (neighbour - code)
    if step <= 0:
        raise spicerun.SimulationError("the coarse code does not raise the frequency")
    for _ in range(SEARCH_ROUNDS):
        nearest = min(found, key=lambda key: abs(found[key] - decks.TARGET_HZ))
        target = nearest + int(round((decks.TARGET_HZ - found[nearest]) / step))
        target = min(max(target, 0), 63)
        if target in found:
            return nearest, found[nearest], step
        found[target] = frequency(target).result()
    raise spicerun.SimulationError(f"no lock code after {SEARCH_ROUNDS} rounds of the search")


# CHECKS
def settled(waves, bias, start):
    """Bias time constant, swing rise and settling times; raises when the window starts early."""
    if "frequency" not in bias or "zbias" not in bias:
        raise spicerun.SimulationError("no bias impedance in the AC run")
    tau = dco_sim.bias_time_constant(bias["frequency"], bias["zbias"])
    swing = waves["v(xtop.t2p)"] - waves["v(xtop.t2n)"]
    risen = dco_sim.swing_rise_at(waves["time"], swing, start)
    calm = dco_sim.amplitude_settled_at(waves["time"], swing, start)
    if start - risen < dco_sim.BIAS_TAUS * tau:
        raise spicerun.SimulationError(
            f"the window starts {(start - risen) * 1e9:.2f} ns after the swing rose, less than "
            f"{dco_sim.BIAS_TAUS} bias time constants of {tau * 1e9:.2f} ns")
    if calm > start:
        raise spicerun.SimulationError("the swing settles inside the window")
    return tau, risen, calm


def toggle_edges(waves, start, stop, vdd, periods, per_period=2):
    """Edges of the toggling line inside the window, per_period a period, each from rail to
    rail."""
    time, line = waves["time"], waves["v(f16)"]
    inside = (time >= start) & (time < stop)
    low, high = float(np.min(line[inside])), float(np.max(line[inside]))
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise spicerun.SimulationError(f"the toggling line swings only {low:.3f} to {high:.3f} V")
    above = line[inside] > vdd / 2
    count = int(np.count_nonzero(above[1:] != above[:-1]))
    if abs(count - per_period * periods) > 1:
        raise spicerun.SimulationError(f"the toggling line changed {count} times in the window")
    return count


def read_spur(waves, start, stop, vdd):
    """Worst spur of tap 2 (differential) and of the serializer clock pin.

    The DCO still drifts by a few hundred kHz over the window while the bank nodes recover, and
    the reader takes that out as a quadratic. Each reading is repeated with a cubic trend, and a
    change of more than TREND_BOUND_DB means that the drift, not a spur, sets it."""
    time = waves["time"]
    keep = time >= start - 1e-9
    tap = waves["v(xtop.t2p)"] - waves["v(xtop.t2n)"]
    results = {}
    for label, signal in (("tap", tap), ("pin", waves["v(ser_clk)"] - vdd / 2)):
        edges = dco_sim.rising_crossings(time[keep], signal[keep])
        result = spur.worst_spur(edges, start, stop, BAND)
        cubic = spur.worst_spur(edges, start, stop, BAND, order=3)
        result["trend_db"] = cubic["dbc"] - result["dbc"]
        if abs(result["trend_db"]) > TREND_BOUND_DB:
            raise spicerun.SimulationError(
                f"the {label} reading moves {result['trend_db']:.2f} dB with a cubic trend")
        results[label] = result
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    patterns = parser.add_mutually_exclusive_group()
    patterns.add_argument("--held", action="store_true",
                          help="hold the toggling unit at 0, for the bench's floor")
    patterns.add_argument("--alternate", action="store_true",
                          help="toggle the unit at every rising reference edge, N and N + 1 units "
                               "on alternate cycles (the read window needs an even --periods)")
    parser.add_argument("--periods", type=int, default=READ_PERIODS,
                        help="reference periods in the read window")
    args = parser.parse_args()

    cfg = spicerun.corner()
    vdd = cfg["vdd"]
    start = READ_START
    stop = start + args.periods * PERIOD
    pattern = "held" if args.held else "alternate" if args.alternate else "reference"
    if pattern == "alternate" and args.periods % 2:
        raise ValueError("the alternate pattern's tone at half the reference needs an even --periods")
    name = {"held": "spur_held", "alternate": "spur_alternate", "reference": "spur"}[pattern]
    preset = dco_sim.LOCK_CODES.get(cfg["name"], 32)

    # LONG RUN BESIDE THE SEARCH
    # The long run starts at once at the corner's usual lock code. When the search ends on another
    # code it runs again there, after the first has ended, since a running ngspice is not stopped.
    with ThreadPoolExecutor(max(1, THREADS)) as pool:
        first = pool.submit(simulate, preset, stop + TAIL, name, pattern)
        coarse, lock_hz, step = lock_code(cfg["name"], pool)
        if coarse == preset:
            waves, bias, usage = first.result()
        else:
            first.cancel()
            waves, bias, usage = simulate(coarse, stop + TAIL, f"{name}_c{coarse}", pattern)

    tau, risen, calm = settled(waves, bias, start)
    if pattern != "held":
        toggle_edges(waves, start, stop, vdd, args.periods, 1 if pattern == "alternate" else 2)
    results = read_spur(waves, start, stop, vdd)
    tap, pin = results["tap"], results["pin"]
    # the whole top may sit a little apart from the DCO runs, but not by a coarse step
    if abs(tap["carrier_hz"] - decks.TARGET_HZ) > step:
        raise spicerun.SimulationError(
            f"the DCO runs at {tap['carrier_hz'] / 1e9:.4f} GHz at coarse {coarse}, fine 16")

    worst = tap if tap["dbc"] >= pin["dbc"] else pin
    print(f"# coarse {coarse}, fine {HELD_FINE} with unit {TOGGLED_UNIT} "
          f"{ {'held': 'held at 0', 'alternate': 'toggling on alternate cycles', 'reference': 'toggling'}[pattern] }, window {start * 1e9:g} to "
          f"{stop * 1e9:g} ns, bias pole {tau * 1e9:.2f} ns, swing at 90% at "
          f"{risen * 1e9:.2f} ns and within 2% from {calm * 1e9:.2f} ns")
    print(f"coarse = {coarse}")
    print(f"lock_run_ghz = {lock_hz / 1e9:.5f}")
    print(f"dco_ghz = {tap['carrier_hz'] / 1e9:.5f}")
    print(f"drift_khz = {tap['drift_hz'] / 1e3:.2f}")
    print(f"trend_db = {max(tap['trend_db'], pin['trend_db'], key=abs):.3f}")
    print(f"accurate_from_mhz = {tap['accurate_from_hz'] / 1e6:.2f}")
    print(f"tap_spur_dbc = {tap['dbc']:.2f}")
    print(f"tap_spur_offset_mhz = {tap['offset_hz'] / 1e6:.3f}")
    print(f"tap_ref_dbc = {spur.level_at(tap, decks.REFERENCE_HZ):.2f}")
    if pattern == "alternate":
        print(f"tap_half_ref_dbc = {spur.level_at(tap, decks.REFERENCE_HZ / 2):.2f}")
    print(f"pin_spur_dbc = {pin['dbc']:.2f}")
    print(f"pin_spur_offset_mhz = {pin['offset_hz'] / 1e6:.3f}")
    print(f"pin_ref_dbc = {spur.level_at(pin, decks.REFERENCE_HZ):.2f}")
    if pattern == "alternate":
        print(f"pin_half_ref_dbc = {spur.level_at(pin, decks.REFERENCE_HZ / 2):.2f}")
    print(f"ref_spur_dbc = {worst['dbc']:.2f}")
    print(f"spur_offset_mhz = {worst['offset_hz'] / 1e6:.3f}")
    if "points" in usage and "seconds" in usage:
        print(f"# ngspice: {usage['points']:.0f} time points, {usage['seconds']:.0f} s")
    spicerun.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, spur.SpurError, ValueError, OSError) as err:
        print(f"spur failed: {err}", file=sys.stderr)
        sys.exit(1)
