#!/usr/bin/env python3
"""Writes model/rnm_params.svh, the corner figures of the real-number models, from signoff runs
of the tuning, tdc, divider and restart benches."""

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tuning  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BENCHES = ("tuning", "tdc", "divider", "restart")
RUNS = ROOT / "build" / "rnm-runs"
SOURCES = ("build/signoff-bias", "build/signoff-tdc", "build/signoff-rnm")
OUTPUT = ROOT / "model" / "rnm_params.svh"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
TUNING_RUN = re.compile(rf"^# coarse\s+(\d+) fine\s+(\d+): ({NUMBER}) GHz")
DIVIDE_RATIO = 32
DIVIDER_TEST_HZ = 4.8e9


class RunError(RuntimeError):
    pass


# RUN FOLDERS

# a run that printed this figure ran to its end
LAST_FIGURE = {"tuning": "coarse_lock_code", "tdc": "step_ps", "divider": "count_errors",
               "restart": "first_edge_abs_ps"}


def has_log(folder):
    return folder.is_dir() and any(folder.glob("*.log"))


def finished(folder, bench):
    if not has_log(folder):
        return False
    pattern = re.compile(rf"^\s*{LAST_FIGURE[bench]}\s*=\s*{NUMBER}\s*$")
    return any(pattern.match(line) for path in folder.glob("*.log")
               for line in path.read_text(errors="replace").splitlines())


def collect(sources):
    """Copies each bench's corner folder from the first source that holds a finished run into
    build/rnm-runs, since signoff empties a source folder when its bench is run again."""
    for bench in BENCHES:
        for corner in CORNERS:
            for source in sources:
                folder = Path(source) / "spec" / bench / corner
                if not folder.is_absolute():
                    folder = ROOT / folder
                if finished(folder, bench):
                    target = RUNS / bench / corner
                    if target.exists():
                        shutil.rmtree(target)
                    shutil.copytree(folder, target)
                    (target / "source.txt").write_text(f"{shown(folder)}\n")
                    break


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_folder(bench, corner):
    folder = RUNS / bench / corner
    if not finished(folder, bench):
        raise RunError(f"no finished {bench} run at {corner} in {shown(folder)}")
    return folder


def log_lines(bench, corner):
    lines = []
    for path in sorted(run_folder(bench, corner).glob("*.log")):
        lines += path.read_text(errors="replace").splitlines()
    return lines


def figures(bench, corner):
    found = {}
    for line in log_lines(bench, corner):
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(values, name, bench, corner):
    if name not in values or not np.isfinite(values[name]):
        raise RunError(f"{bench} at {corner} printed no {name}")
    return values[name]


def source_of(bench, corner):
    path = RUNS / bench / corner / "source.txt"
    return path.read_text().strip() if path.exists() else str(run_folder(bench, corner))


# DCO
# 1/f^2 is a cubic of the tank position x/32, where x sums the weights of the set coarse bits and
# fine units. The six bit weights, the fine unit and the cubic are fitted together to every
# logged run. The scale of x is free, so the five lower bits are held to 31 together, and the
# coarse LSB is the mean step of codes 0 to 31; a heavy or light bit 5 then shows at the carry.

def fit_dco(freqs, shares):
    points = [(c, f, 1e18 / hz ** 2) for (c, f), hz in sorted(freqs.items())]

    def position(params, coarse, fine):
        x = sum(params[b] for b in range(6) if coarse >> b & 1)
        return x + params[6] * sum(shares[k % 4] for k in range(fine))

    def residuals(params):
        cubic = params[7:]
        fitted = [np.polyval(cubic, position(params, c, f) / 32) / y - 1 for c, f, y in points]
        return fitted + [1e-3 * (sum(params[:5]) - 31.0)]

    top = max(points, key=lambda p: p[0])
    slope = (points[0][2] - top[2]) / max(1, top[0])
    start = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 0.07, 0.0, 0.0, -32 * slope, points[0][2]]
    solution = least_squares(residuals, start, x_scale="jac", xtol=1e-12, ftol=1e-12)
    if not solution.success:
        raise RunError(f"DCO fit failed: {solution.message}")
    params = solution.x
    if params[6] <= 0 or min(params[:6]) <= 0:
        raise RunError("the DCO fit gives a code that lowers the frequency")
    return params


def dco_figures(corner):
    values = figures("tuning", corner)
    code = int(figure(values, "coarse_lock_code", "tuning", corner))
    freqs = {}
    for line in log_lines("tuning", corner):
        match = TUNING_RUN.match(line)
        if match:
            freqs[(int(match.group(1)), int(match.group(2)))] = float(match.group(3)) * 1e9
    needed = [(0, 0)] + [(1 << b, 0) for b in range(6)] + [(code, 16 + n) for n in range(5)]
    needed += [(62, 0), (63, 0), (63, 32)]
    missing = [key for key in needed if key not in freqs]
    if missing:
        raise RunError(f"tuning at {corner} has no run at (coarse, fine) {missing}")

    shares = tuning.unit_shares([freqs[(code, 16 + n)] for n in range(5)])
    params = fit_dco(freqs, shares)
    bits = [float(w) for w in params[:6]]
    units = [float(params[6] * share) for share in shares]
    cubic = [float(c) for c in params[7:]]
    def model_hz(coarse, fine):
        x = sum(bits[b] for b in range(6) if coarse >> b & 1)
        x += sum(units[k % 4] for k in range(fine))
        return 1e9 / np.sqrt(np.polyval(cubic, x / 32))

    errors = [model_hz(c, f) - hz for (c, f), hz in freqs.items()]
    return {
        "cubic": cubic, "bits": bits, "units": units,
        "lock_code": code, "runs": len(freqs),
        "fit_error_mhz": float(np.max(np.abs(errors)) / 1e6),
        "coarse_step_mhz": figure(values, "coarse_step_mhz", "tuning", corner),
        "fine_step_mhz": figure(values, "fine_step_mhz", "tuning", corner),
        "low_ghz": figure(values, "dco_low_ghz", "tuning", corner),
        "high_ghz": figure(values, "dco_high_ghz", "tuning", corner),
    }


# TDC, DIVIDER, RESTART

def tdc_figures(corner):
    values = figures("tdc", corner)
    thresholds = [figure(values, f"t{i}_ps", "tdc", corner) for i in range(8)]
    if any(b <= a for a, b in zip(thresholds, thresholds[1:])):
        raise RunError(f"tdc thresholds at {corner} are out of order: {thresholds}")
    return thresholds


def divider_figures(corner):
    """The chain's div_clk period, checked against the ratio at the bench's drive (the DCO's top
    frequency times 1.05 where the bench prints it, else its fixed 4.8 GHz)."""
    values = figures("divider", corner)
    errors = figure(values, "count_errors", "divider", corner)
    period = figure(values, "period_ns", "divider", corner)
    drive = values.get("drive_ghz", DIVIDER_TEST_HZ / 1e9) * 1e9
    expected = DIVIDE_RATIO / drive * 1e9
    if errors != 0 or abs(period / expected - 1) > 0.01:
        raise RunError(f"divider at {corner} does not divide by {DIVIDE_RATIO}: "
                       f"{errors:g} count errors, period {period:g} ns")
    return period


def restart_figures(corner):
    values = figures("restart", corner)
    return [figure(values, f"first_edge_ps_{k}", "restart", corner) for k in range(1, 9)]


# OUTPUT

def real(value):
    return f"{value:.9g}" if "e" in f"{value:.9g}" or "." in f"{value:.9g}" else f"{value:.9g}.0"


def table_function(name, comment, rows):
    """A function of (corner, index) with one case item an entry."""
    lines = [f"// {comment}", f"function automatic real {name}(input int corner, input int index);",
             "  case ({corner[3:0], index[3:0]})"]
    for corner_index, entries in enumerate(rows):
        for index, value in enumerate(entries):
            lines.append(f"    {{4'd{corner_index}, 4'd{index}}}: return {real(value)};")
    lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    return lines


def render(dco, tdc, first_edges, sources):
    lines = ["// Generated by model/rnm_params.py from the tuning, tdc, divider and restart runs; "
             "do not edit.", "// Corner index: " + ", ".join(
                 f"{k} {name}" for k, name in enumerate(CORNERS)) + "."]
    for corner in CORNERS:
        lines.append(f"// {corner}: " + ", ".join(f"{bench} from {sources[(bench, corner)]}"
                                                  for bench in BENCHES) + ".")
    for corner in CORNERS:
        fit = dco[corner]
        lines.append(f"// {corner}: {fit['runs']} tuning runs, largest fit error "
                     f"{fit['fit_error_mhz']:.2f} MHz, lock code {fit['lock_code']}.")
    lines.append("")
    lines += table_function("rnm_cubic", "1/f^2 in 1/GHz^2 against x/32, highest power first",
                            [dco[c]["cubic"] for c in CORNERS])
    lines += table_function("rnm_bit_weight", "coarse bit weights, coarse LSB",
                            [dco[c]["bits"] for c in CORNERS])
    lines += table_function("rnm_unit_weight", "fine unit of each core, coarse LSB",
                            [dco[c]["units"] for c in CORNERS])
    lines += table_function("rnm_threshold_ps", "TDC thresholds, e = t(div_clk) - t(ref_clk)",
                            [tdc[c] for c in CORNERS])
    lines += table_function("rnm_first_edge_ps",
                            "first div_clk edge after restart against the next reference edge, "
                            "eight start phases",
                            [first_edges[c] for c in CORNERS])
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from", dest="sources", nargs="*", default=list(SOURCES),
                        help="signoff run folders to copy from, first found wins")
    parser.add_argument("--no-copy", action="store_true",
                        help="use build/rnm-runs as it stands")
    args = parser.parse_args()
    if not args.no_copy:
        collect(args.sources)
    dco = {c: dco_figures(c) for c in CORNERS}
    tdc = {c: tdc_figures(c) for c in CORNERS}
    for c in CORNERS:
        divider_figures(c)
    first_edges = {c: restart_figures(c) for c in CORNERS}
    sources = {(b, c): source_of(b, c) for b in BENCHES for c in CORNERS}
    OUTPUT.write_text(render(dco, tdc, first_edges, sources))
    for c in CORNERS:
        fit = dco[c]
        print(f"{c}: lock code {fit['lock_code']}, bits "
              + " ".join(f"{w:.3f}" for w in fit["bits"])
              + f", units {np.mean(fit['units']):.4f}, fit error {fit['fit_error_mhz']:.2f} MHz, "
              f"thresholds " + " ".join(f"{t:.1f}" for t in tdc[c])
              + ", first edges " + " ".join(f"{t:.0f}" for t in first_edges[c]))
    print(f"wrote {shown(OUTPUT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, OSError, ValueError, RuntimeError) as err:
        print(f"rnm_params failed: {err}", file=sys.stderr)
        sys.exit(1)
