#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the corners and writes doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/bomrell.toml"
RUNS = ROOT / "build/crossings"
CROSSING_CONFIG = RUNS / "bomrell_crossings.toml"
DOC = ROOT / "doc/crossings.md"

# name, words, corner settings
# The duty bench's tap swing at a crossing is the dco_tap_v of that crossing's tuning run
# (schematic core), since the deck's own rule picks it by the supply alone.
CROSSINGS = [
    ("ss_cold", "slow and cold",
     {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
      "params": {"tapswing": 0.7076}}),
    ("ff_hot_low", "fast and hot at low supply",
     {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
      "params": {"tapswing": 0.6466}}),
    ("ss_bcs", "slow transistors, fast passives",
     {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
      "params": {"tapswing": 0.6392}}),
    ("ff_wcs", "fast transistors, slow passives",
     {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
      "params": {"tapswing": 0.7395}}),
]

# block, bench, figures to show
BLOCKS = [
    ("DCO", "tuning", ["dco_low_ghz", "dco_high_ghz", "fine_step_mhz", "fine_span_steps",
                       "coarse_step_mhz", "dco_stress_v", "coarse_lock_code", "dco_current_ma",
                       "dco_tap_v", "dco_drift_khz", "bias_tau_ns", "settle_margin_ns"]),
    ("divider", "divider", ["drive_ghz", "tap_swing_v", "count_errors", "period_ns",
                            "power_mw"]),
    ("restart", "restart", ["first_edge_abs_ps"]),
    ("output buffer", "outbuf", ["duty_pct", "rise_ps", "fall_ps", "power_mw"]),
    ("TDC", "tdc", ["step_ps", "offset_ps"]),
    ("duty-cycle corrector", "dcc", ["duty_pct", "untrimmed_pct", "worst_cycle_pct",
                                     "trim_code", "dcc_power_mw", "tap_swing_v"]),
]

# mismatch samples of the benches whose rows have them: the duty bench's eight at every crossing,
# and the TDC's ten at the slow cold crossing (slow transistors at the lowest supply and
# temperature)
SAMPLES = {"dcc": 8}
CROSSING_SAMPLES = {("ss_cold", "tdc"): 10}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# CONFIGURATION
# The crossings are corners of a configuration of their own, which adds them to the project's
# configuration, so that every row is judged there as at the corners of the limits.

def write_config():
    text = CONFIG.read_text()
    lines = [text.rstrip(), "", "# CROSSINGS"]
    for name, _, settings in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"']
        for key, value in settings.items():
            if isinstance(value, dict):
                pairs = ", ".join(f"{parameter} = {level}" for parameter, level in value.items())
                lines.append(f"{key} = {{{pairs}}}")
            elif isinstance(value, str):
                lines.append(f'{key} = "{value}"')
            else:
                lines.append(f"{key} = {value}")
        lines.append("")
    RUNS.mkdir(parents=True, exist_ok=True)
    CROSSING_CONFIG.write_text("\n".join(lines))


def samples(crossing, bench):
    return CROSSING_SAMPLES.get((crossing, bench), SAMPLES.get(bench, 0))


def run_one(crossing, bench, sample_jobs=1):
    folder = RUNS / crossing / bench
    log = RUNS / crossing / f"{bench}.log"
    count = samples(crossing, bench)
    command = ["signoff", "sim", str(CROSSING_CONFIG.relative_to(ROOT)), bench, "--corner",
               crossing, "--samples", str(count), "-j", str(sample_jobs if count else 1),
               "--out", str(folder.relative_to(ROOT))]
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    start = time.time()
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.time() - start) / 60
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(command)}\ncommit {commit}\n" + proc.stdout + proc.stderr
                   + f"\nexit {proc.returncode}, {minutes:.1f} min\n")
    print(f"{crossing} {bench}: exit {proc.returncode}, {minutes:.1f} min", flush=True)


# READING

def read_log(path):
    """Exit code, minutes, commit, the figures a run printed and signoff's verdict on each row."""
    if not path.exists():
        return None
    text = path.read_text()
    match = re.search(r"^exit (-?\d+), ([\d.]+) min$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path} has no exit line")
    commit = re.search(r"^commit (\S+)$", text, re.MULTILINE)
    figures, rows = {}, []
    for line in text.splitlines():
        # one run prints "BENCH CORNER: name=value, ...", and mismatch samples print
        # "BENCH CORNER mismatch: name=low..high(sigma s)" or a lone value when all agree
        if re.match(r"^\w+ \w+: ", line):
            for name, value in re.findall(rf"(\w+)=({NUMBER})(?=,|$)", line):
                figures[name.lower()] = float(value)
        elif re.match(r"^\w+ \w+ mismatch: ", line):
            spread = rf"(\w+)=({NUMBER})(?:\.\.({NUMBER})\(sigma [^)]*\))?(?=,|$)"
            for name, low, high in re.findall(spread, line):
                figures[name.lower()] = (float(low), float(high if high else low))
        verdict = re.match(r"^row (\w+), (met|missed|not measured)\b[^:]*:?\s*(.*)$", line)
        if verdict:
            rows.append(verdict.groups())
    return {"exit": int(match.group(1)), "minutes": float(match.group(2)),
            "commit": commit.group(1) if commit else None, "figures": figures, "rows": rows,
            "text": text}


def failure_line(text):
    for line in text.splitlines():
        if re.search(r"exited with|failed|missed|not measured|Error", line) \
                and not line.startswith(("$", "row ")):
            return line.strip()[:200]
    return "see the log"


# DOCUMENT

def number(value):
    if isinstance(value, tuple):
        low, high = value
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    if abs(value) >= 100 or value == int(value):
        return f"{value:.0f}" if value == int(value) else f"{value:.1f}"
    return f"{value:.4g}"


def previous_sections():
    """Each block's section of the document as it stands, by its heading."""
    if not DOC.exists():
        return {}
    sections, heading = {}, None
    for line in DOC.read_text().splitlines():
        if line.startswith("## "):
            heading = line
            sections[heading] = []
        elif heading:
            sections[heading].append(line)
    return {heading: "\n".join(lines).strip().splitlines() for heading, lines in sections.items()}


def kept_states(lines, bench):
    """Runs that failed and runs not made, read back from a kept section's table."""
    failed, missing = [], []
    for line in lines:
        match = re.match(r"^\| (\w+) \| (?:exit (-?\d+)|(not run))", line)
        if not match:
            continue
        if match.group(3):
            missing.append(f"{bench} at {match.group(1)}")
        elif int(match.group(2)) != 0:
            failed.append(f"{bench} at {match.group(1)}")
    return failed, missing


NOTES = {
    "tdc": ["At ss_cold each figure is the range over the ten mismatch samples of the row "
            "tdc_step_mismatch, and the row's verdict is on the worst of them; at the other "
            "crossings it is the nominal run's.", ""],
    "dcc": ["Each figure is the range over the bench's eight mismatch samples. The tap swing at "
            "a crossing is that crossing's dco_tap_v in the DCO table, set as the corner's "
            "tapswing parameter, and tap_swing_v prints the amplitude the deck used. Those "
            "tuning runs simulated the schematic core before it was drawn, and at tt, ss and ff "
            "the extracted core swings 3 to 5% higher than the schematic (DCO note, section "
            "Extracted core).", ""],
}


def write_doc():
    out = ["<!-- generated by benches/crossings.py (make crossings) from the runs in "
           "build/crossings; edit the script, not this file -->", "",
           "# Crossings", "",
           "Each block's shortest bench is run once at four crossings of the specification's "
           "ranges, on the schematic. Each crossing is a corner of a "
           "configuration that adds it to the project's configuration "
           "(build/crossings/bomrell_crossings.toml, written by the script), and each run is "
           "`signoff sim build/crossings/bomrell_crossings.toml BENCH --corner CROSSING "
           "--samples N`. N is 8 for the duty bench (dcc), the samples of its row, 10 for the "
           "TDC at ss_cold, the samples of its row, and 0 for every other run.", "",
           "A block's table is written from its logs in build/crossings. A block with no log "
           "there keeps the table that the last generation wrote, so the tables can come from "
           "runs of different commits. The Run column names the commit where the log "
           "records it.", "",
           "| Crossing | Transistors | Supply (V) | Temperature (C) | Passives |",
           "|---|---|---|---|---|"]
    for name, words, settings in CROSSINGS:
        out.append(f"| {name} ({words}) | {settings['process']} | {settings['vdd']} | "
                   f"{settings['temp']} | {settings['res']} |")
    out.append("")
    previous = previous_sections()
    missing, failed = [], []
    for block, bench, wanted in BLOCKS:
        heading = f"## {block} ({bench})"
        results = {crossing: read_log(RUNS / crossing / f"{bench}.log")
                   for crossing, _, _ in CROSSINGS}

        # tables of earlier runs
        if all(result is None for result in results.values()) and heading in previous:
            kept_failed, kept_missing = kept_states(previous[heading], bench)
            failed += kept_failed
            missing += kept_missing
            out += [heading, ""] + previous[heading] + [""]
            continue

        out += [heading, ""]
        out += NOTES.get(bench, [])
        out += ["| Crossing | Run | " + " | ".join(wanted) + " | Rows not met |",
                "|---|---|" + "---|" * len(wanted) + "---|"]
        for crossing, result in results.items():
            if result is None:
                out.append(f"| {crossing} | not run |" + " |" * len(wanted) + " |")
                missing.append(f"{bench} at {crossing}")
                continue
            unmet = [f"{row} {state}: {words}" for row, state, words in result["rows"]
                     if state != "met"]
            state = f"exit {result['exit']}, {result['minutes']:.1f} min"
            if result["commit"]:
                state += f", commit {result['commit']}"
            if result["exit"] != 0:
                if not unmet:
                    state += f": {failure_line(result['text'])}"
                failed.append(f"{bench} at {crossing}")
            cells = [number(result["figures"][key]) if key in result["figures"] else "none"
                     for key in wanted]
            out.append(f"| {crossing} | {state} | " + " | ".join(cells) + " | "
                       + ("; ".join(unmet) if unmet else "none") + " |")
        out.append("")

    out += ["## Summary", ""]
    if failed:
        out.append("Runs that stopped or failed: " + ", ".join(failed) + ".")
    if missing:
        out.append("Runs not made: " + ", ".join(missing) + ".")
    if not failed and not missing:
        out.append("Every run finished.")
    out.append("")
    DOC.write_text("\n".join(out))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="run the benches that have no log")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side")
    parser.add_argument("--sample-jobs", type=int, default=1,
                        help="cores for one run's mismatch samples")
    parser.add_argument("--only", nargs="*", help="benches to run, of " +
                        ", ".join(bench for _, bench, _ in BLOCKS))
    args = parser.parse_args(argv)
    if args.run:
        write_config()
        # short benches first
        order = ["restart", "divider", "outbuf", "tdc", "dcc", "tuning"]
        jobs = [(crossing, bench) for bench in order for crossing, _, _ in CROSSINGS
                if (not args.only or bench in args.only)
                and not (RUNS / crossing / f"{bench}.log").exists()]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: run_one(*job, args.sample_jobs), jobs))
    write_doc()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
