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
import modes  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasurementError  # noqa: E402

KICKS = ("mode2", "mode3", "mode4")
FINE_COUNT = 16
THREADS = int(os.environ.get("BOMRELL_THREADS", len(KICKS)))

# KICK
# 20 mA for 40 ps puts about 0.5 V into mode 3 or 4. Mode 2 takes only about 10 mV, because the
# coupling wires shunt it, and it still starts some 40 dB above the in-phase mode.
KICK_AMPS = 20e-3
KICK_READ = (0.1e-9, 0.35e-9)   # just after the pulse

# CODE PINS
# The pins sit at mid-rail in the operating point, as the logic's outputs are undefined there, and
# the logic's buffers drive them to their codes from the start of the run.
PIN_WIRE_F = 5e-15              # route from the logic, estimate
RELEASE_EDGE_PS = 50

# RUN AND READING
# The window is read twice, so that an other mode that still grows is seen. The open coarse bits
# keep the amplitude creeping up for over 100 ns after the mid-rail start (doc/startup.md), and
# the figure follows it by well under 1 dB.
STOP_NS = 16.0
WINDOW_NS = 4.0
STEPS_PER_CYCLE = 50
MIN_AMPLITUDE = 0.1             # V, in-phase peak on one core
GROWTH_DB = 1.0                 # allowed rise of the figure from the earlier window

DRAINS = [f"xdco.d{core}{side}" for core in range(4) for side in "pn"]


def code_drivers(coarse, fine_count):
    if not 0 <= coarse <= 63 or not 0 <= fine_count <= 32:
        raise ValueError(f"code out of range: coarse {coarse}, fine {fine_count}")
    edge = f"{RELEASE_EDGE_PS}p"
    lines = [f"Vlogic_high logic_high 0 PWL(0 {{vdd/2}} {edge} {{vdd}})",
             f"Vlogic_low logic_low 0 PWL(0 {{vdd/2}} {edge} 0)"]
    pins = []
    for bit in range(6):
        pins.append((f"c{bit}", (coarse >> bit) & 1))
    for unit in range(32):
        pins.append((f"f{unit}", unit < fine_count))
    for pin, high in pins:
        level = "logic_high" if high else "logic_low"
        lines.append(f"Xb{pin} {pin} {level} vdd 0 sg13g2_buf_1")
        lines.append(f"Cw{pin} {pin} 0 {PIN_WIRE_F:g}")
    for first in range(0, len(pins), 10):
        lines.append(".ic " + " ".join(f"v({pin})={{vdd/2}}" for pin, _ in pins[first:first + 10]))
    return lines


def kick_lines(mode):
    lines = []
    for core, weight in enumerate(modes.MODES[mode]):
        lines.append(f"Ik{core} xdco.d{core}n xdco.d{core}p "
                     f"PULSE(0 {weight * KICK_AMPS:g} 20p 10p 10p 40p 1)")
    return lines


def deck(mode, coarse, fine_count, tag, stop_ns=STOP_NS):
    step = 1 / (4.0e9 * STEPS_PER_CYCLE)
    fine = " ".join(f"f{unit}" for unit in range(32))
    lines = [f".include {spicerun.STDCELL_SPICE}", f".option {spicerun.TRAN_OPTIONS}", "",
             "* SUPPLY AND BIAS",
             "Vdd vdd 0 {vdd}",
             "Vddo vddo 0 {vdd}",
             f"Iref vdd iref {dco_sim.IREF:g}",
             "* the bias filter's settle switch is open, as after the bias wait",
             "Xbias vdd 0 iref vbn vbp 0 bias", "",
             "* CODE PINS"]
    lines += code_drivers(coarse, fine_count)
    lines += ["", "* OSCILLATOR",
              f"Xdco vddo 0 vbp c0 c1 c2 c3 c4 c5 {fine} t0p t0n t2p t2n dco", "",
              "* TAP LOADS"]
    lines += dco_sim.tap_loads()
    lines += ["", f"* KICK TOWARDS {mode.upper()}"]
    lines += kick_lines(mode)
    vectors = [f"v({node})" for node in DRAINS] + ["i(vddo)"]
    lines += ["", ".save " + " ".join(vectors),
              f".tran {step:.4e} {stop_ns}n 0 {step:.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {tag}.txt " + " ".join(vectors), ".endc"]
    return "\n".join(lines)


def read_kick(vectors, mode, stop_ns=STOP_NS):
    """Figures of one kicked run from its drain voltages."""
    for node in DRAINS:
        if f"v({node})" not in vectors:
            raise MeasurementError(f"no v({node}) in the run")
    time = vectors["time"]
    cores = [vectors[f"v(xdco.d{core}p)"] - vectors[f"v(xdco.d{core}n)"] for core in range(4)]
    stop = stop_ns * 1e-9
    if time[-1] < stop * (1 - 1e-3):
        raise MeasurementError(f"the run stops at {time[-1] * 1e9:.2f} ns")
    stop = time[-1]
    window = stop - WINDOW_NS * 1e-9
    earlier = window - WINDOW_NS * 1e-9

    start = modes.mode_amplitudes(time, cores, *KICK_READ)
    late = modes.mode_amplitudes(time, cores, window, stop)
    early = modes.mode_amplitudes(time, cores, earlier, window)
    if late["in_phase"] < MIN_AMPLITUDE:
        raise MeasurementError(f"{mode} kick: in-phase amplitude {late['in_phase']:.3f} V, "
                               "no start-up into the wanted mode")
    late_db, strongest = modes.other_mode_db(late)
    early_db, _ = modes.other_mode_db(early)
    if late_db > early_db + GROWTH_DB:
        raise MeasurementError(f"{mode} kick: the other modes grow from {early_db:.1f} to "
                               f"{late_db:.1f} dB over the last {2 * WINDOW_NS:g} ns")

    in_phase = modes.project(time, cores)["in_phase"]
    settled = dco_sim.amplitude_settled_at(time, in_phase, window)
    risen = dco_sim.swing_rise_at(time, in_phase, window)
    if settled > window:
        raise MeasurementError(f"{mode} kick: the in-phase swing settles inside the window")

    figures = {"start_db": 20 * np.log10(start[mode] / max(start["in_phase"], 1e-9)),
               "other_db": late_db, "early_other_db": early_db,
               "amplitude_v": late["in_phase"], "settle_ns": risen * 1e9}
    for name in modes.OTHERS:
        figures[f"{name}_db"] = 20 * np.log10(max(late[name], 1e-12) / late["in_phase"])
    if figures["start_db"] <= 0:
        raise MeasurementError(f"{mode} kick: the kick did not favour {mode} "
                               f"({figures['start_db']:.1f} dB against the in-phase mode)")
    return figures, strongest


def run_kick(mode, coarse, stop_ns=STOP_NS):
    tag = f"startup_{mode}"
    spicerun.run(deck(mode, coarse, FINE_COUNT, tag, stop_ns), tag, parents=dco_sim.PARENTS)
    return dco_sim.read_vectors(spicerun.workdir(tag) / f"{tag}.txt")


def print_recovery(vectors, step_ns):
    """In-phase amplitude and the strongest other mode over each step of a long run."""
    time = vectors["time"]
    cores = [vectors[f"v(xdco.d{core}p)"] - vectors[f"v(xdco.d{core}n)"] for core in range(4)]
    last = time[-1] * 1e9
    for index in range(1, int(np.floor(last / step_ns + 1e-3))):
        start = index * step_ns
        stop = min(start + step_ns, last)
        amplitudes = modes.mode_amplitudes(time, cores, start * 1e-9, stop * 1e-9)
        db, _ = modes.other_mode_db(amplitudes)
        print(f"# {start:6.1f} ns: in-phase {amplitudes['in_phase']:.4f} V, other {db:.1f} dB")


def main(argv):
    parser = argparse.ArgumentParser(description="Start-up of the DCO from kicks towards the "
                                     "other coupled modes, at the corner that signoff sets")
    parser.add_argument("--kick", choices=KICKS, help="one kick only, for a long run")
    parser.add_argument("--stop", type=float, default=STOP_NS, help="run length, ns")
    parser.add_argument("--trace", type=float, default=0,
                        help="print the amplitudes over steps of this many ns")
    args = parser.parse_args(argv[1:])
    kicks = (args.kick,) if args.kick else KICKS

    corner = spicerun.corner()["name"]
    coarse = dco_sim.LOCK_CODES.get(corner, 32)
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(THREADS, len(kicks)))) as pool:
            runs = dict(zip(kicks, pool.map(lambda mode: run_kick(mode, coarse, args.stop), kicks)))
        if args.trace:
            for mode, vectors in runs.items():
                print(f"# kick towards {mode}")
                print_recovery(vectors, args.trace)
        results = {mode: read_kick(vectors, mode, args.stop) for mode, vectors in runs.items()}
    except (spicerun.SimulationError, MeasurementError, OSError) as err:
        print(f"startup: {err}", file=sys.stderr)
        return 1

    for mode, (figures, strongest) in results.items():
        for name, value in figures.items():
            print(f"kick_{mode}_{name} = {value:.2f}")
        print(f"# kick towards {mode}: strongest other mode {strongest}")
    worst = max(kicks, key=lambda mode: results[mode][0]["other_db"])
    print(f"other_mode_db = {results[worst][0]['other_db']:.2f}")
    print(f"settle_ns = {max(figures['settle_ns'] for figures, _ in results.values()):.2f}")
    print(f"# coarse {coarse}, fine {FINE_COUNT} at {corner}; worst after the kick towards {worst}")
    spicerun.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
