#!/usr/bin/env python3
"""Plots the tuning bench's saved results (frequency against coarse code) into doc/tuning.png."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/bomrell/spec/tuning"
COLORS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def load(folder):
    """The tuning record of one run folder (a corner's folder of the tuning bench)."""
    folder = Path(folder)
    path = folder if folder.suffix == ".json" else folder / "tuning" / "tuning.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} not found; run the tuning bench first")
    record = json.loads(path.read_text())
    for key in ("corner", "view", "lock_code", "fmin_ghz", "fmax_ghz", "runs", "figures"):
        if key not in record:
            raise ValueError(f"{path} has no {key}")
    if len(record["fmin_ghz"]) != len(record["fmax_ghz"]):
        raise ValueError(f"{path}: fmin and fmax differ in length")
    return record


def plot(records, output, run=None):
    figure, axis = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for record in records:
        corner = record["corner"]
        color = COLORS.get(corner, "k")
        codes = range(len(record["fmin_ghz"]))
        axis.fill_between(codes, record["fmin_ghz"], record["fmax_ghz"], color=color, alpha=0.25,
                          linewidth=0, label=f"{corner}, fine 0 to 32")
        measured = [run for run in record["runs"] if run["fine"] in (0, 32)]
        axis.plot([run["coarse"] for run in measured], [run["freq_ghz"] for run in measured],
                  ".", color=color, markersize=3)
        code = record["lock_code"]
        lock = [run["freq_ghz"] for run in record["runs"] if run["coarse"] == code]
        axis.vlines(code, min(lock), max(lock), color=color, linewidth=2.0)
        axis.annotate(f"lock {code}", (code, max(lock)), textcoords="offset points",
                      xytext=(3, 4), fontsize=6, color=color)
        figures = record["figures"]
        axis.hlines([figures["dco_low_ghz"], figures["dco_high_ghz"]], -1, 64, colors=color,
                    linestyles=":", linewidth=0.8)
    axis.axhline(4.0, color="k", linewidth=0.6)
    axis.axhspan(3.90, 4.10, color="0.85", zorder=0)
    axis.set_xlim(-1, 64)
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    views = sorted({record["view"] for record in records})
    corners = ", ".join(record["corner"] for record in records)
    source = f", {run}" if run else ""
    axis.set_title(f"DCO tuning: tuning bench{source}, {' and '.join(views)}, corners {corners}\n"
                   "shaded: model, fine 0 to 32; dots: runs; bars: lock code's fine range; "
                   "dotted: band edges", fontsize=7)
    axis.legend(fontsize=6, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "benches/plot_tuning.py (matplotlib)"})
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", help="run folders of the tuning bench, one a corner")
    parser.add_argument("--output", default=str(ROOT / "doc/tuning.png"))
    parser.add_argument("--run", help="the run that the folders came from, for the title")
    args = parser.parse_args(argv)
    folders = args.folders or [RUNS / corner for corner in ("tt", "ss", "ff")]
    try:
        records = [load(folder) for folder in folders]
    except (OSError, ValueError) as err:
        print(f"plot_tuning: {err}", file=sys.stderr)
        return 1
    plot(records, args.output, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
