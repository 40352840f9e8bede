#!/usr/bin/env python3
"""Logic bench: the self-checking loop cases around the real-number models, the models' own
cases and the reset test, all in Icarus."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "model" / name for name in ("dco_rnm.sv", "divider_rnm.sv", "tdc_rnm.sv")]
PHASES = 4
CORNERS = ("tt", "ss", "ff")
PROCESSES = int(os.environ.get("BOMRELL_THREADS", 4))  # Icarus runs at a time

# The loop cases run as groups, one vvp process each, with the search sweep
# split by corner and start phase. Each entry is the group's folder, its
# plusargs and the cases it must print.
LOOP_GROUPS = (
    *((f"search_sweep_{corner}_p{phase}",
       ("+group=search_sweep", f"+corner={corner}", f"+phase={phase}"), 10)
      for corner in CORNERS for phase in range(PHASES)),
    ("dcc_ramp_up", ("+group=dcc_ramp_up",), 1),
    ("dcc_ramp_down", ("+group=dcc_ramp_down",), 1),
    ("range_miss", ("+group=range_miss",), 2),
    ("handover_carry", ("+group=handover_carry",), 1),
    ("ramp", ("+group=ramp",), 2),
    ("cold_start", ("+group=cold_start",), 3),
    ("restart", ("+group=restart",), 2),
    ("coarse_override", ("+group=coarse_override",), 1),
    ("step_2mhz", ("+group=step_2mhz",), 1),
    ("div_stop", ("+group=div_stop",), 1),
    ("slip_step_up", ("+group=slip_step_up",), 4),
    ("slip_step_down", ("+group=slip_step_down",), 4),
    ("dcc_search_plus", ("+group=dcc_search_plus",), 6),
    ("dcc_search_minus", ("+group=dcc_search_minus",), 6),
    ("dcc_clamp", ("+group=dcc_clamp",), 2),
    ("dcc_relock", ("+group=dcc_relock",), 1),
    ("dcc_manual", ("+group=dcc_manual",), 1),
    ("dcc_ready", ("+group=dcc_ready",), 3),
    ("dcc_dead_band", ("+group=dcc_dead_band",), 2),
)
# three cold starts, ten tenths of a coarse step at three corners, two restarts, the override,
# two range misses, two ramps, the handover, the step, the stopped divider, eight larger steps,
# and the duty trim's twelve searches, two ramps, two clamps, relock, manual trim, three ready
# cases and two of the dead band
LOOP_CASES = 3 + 30 * PHASES + 2 + 1 + 2 + 2 + 1 + 1 + 1 + 8 + 12 + 2 + 2 + 1 + 1 + 3 + 2
SLIP_CASES = ("8mhz", "12mhz", "16mhz", "20mhz", "minus_8mhz", "minus_12mhz", "minus_16mhz", "minus_20mhz")
MODEL_CASES = 15

# LISTED MISSES
# Cases of the project's own that fail by analysis beside a row of the
# specification. Each stays in the run and is printed as a miss, and it stands
# in signoff/pending with its reason.
LISTED_MISSES = {
    "ramp_2_units": "the x2 run boost that the peaking row allows follows a 2-unit ramp only to a code of 5",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# SIMULATION

def folder():
    # Each case runs in a folder of its own, so a relative path is made absolute here.
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench")).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def build(bench, work, rtl=True):
    sources = sorted((ROOT / "rtl").glob("*.sv")) if rtl else []
    if rtl and not sources:
        raise BenchError("no RTL in rtl/")
    target = work / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", bench, "-o", str(target),
               str(ROOT / "tb" / f"{bench}.sv"), *map(str, MODELS), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{bench}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{result.stderr.strip()}")
    return target


def run(binary, work, args=()):
    """Runs a built bench in its own folder and returns its log lines."""
    work.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True,
                            cwd=work)
    log = result.stdout + result.stderr
    (work / f"{binary.stem}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{binary.stem} in {work.name} exited with {result.returncode}")
    return log.splitlines()


# LOG READING

def value(lines, name, bench):
    found = [line for line in lines if re.match(rf"^{name} = ", line)]
    if len(found) != 1:
        raise BenchError(f"{bench} printed {len(found)} lines of {name}")
    match = re.match(rf"^{name} = ({NUMBER})$", found[0])
    if not match:
        raise BenchError(f"{bench}: cannot read '{found[0]}'")
    return float(match.group(1))


def judge_cases(lines, bench, expected):
    """Failures of a self-checking bench: its FAIL lines and its assertion messages, the RTL's
    included. The bench must print every case and count its failed cases as the lines show."""
    passed = [line for line in lines if line.startswith("PASS ")]
    failed = [line for line in lines if line.startswith("FAIL ")]
    errors = [line for line in lines if line.startswith("ERROR")]
    cases = value(lines, "cases", bench)
    printed = value(lines, "failures", bench)
    if cases != expected or len(passed) + len(failed) != expected:
        raise BenchError(f"{bench} ran {cases:g} cases with {len(passed)} PASS and {len(failed)} "
                         f"FAIL lines, expected {expected}")
    if printed != len(failed):
        raise BenchError(f"{bench} counts {printed:g} failures and prints {len(failed)}")
    return len(failed) + len(errors), passed + failed + errors


def listed_misses(records, listed=LISTED_MISSES):
    """The FAIL lines of listed cases. A listed case that printed no verdict is an error,
    so the list cannot hide a case that stopped running."""
    misses = []
    for case in listed:
        verdicts = [line for line in records if re.match(rf"^(PASS|FAIL) {case}:", line)]
        if len(verdicts) != 1:
            raise BenchError(f"listed case {case} printed {len(verdicts)} verdicts")
        if verdicts[0].startswith("FAIL ") and "assertion errors 0" in verdicts[0]:
            misses.append(verdicts[0])
    return misses


def judge_groups(logs, groups=LOOP_GROUPS, expected=LOOP_CASES):
    """Failures over the loop groups, each judged as a bench of its own. A group
    with no log or an empty one is an error, never a group of zero cases."""
    if sum(count for _, _, count in groups) != expected:
        raise BenchError(f"the loop groups hold {sum(c for _, _, c in groups)} cases, "
                         f"expected {expected}")
    failures = 0
    records = []
    for name, _, count in groups:
        lines = logs.get(name)
        if not lines:
            raise BenchError(f"logic_tb group {name} printed nothing")
        group_failures, group_records = judge_cases(lines, f"logic_tb {name}", count)
        failures += group_failures
        records += group_records
    return failures, records


def lock_times(lines):
    """The cold starts' lock times, one a corner; a case with no lock prints 'failed'."""
    times = {}
    for corner in CORNERS:
        found = [line for line in lines if line.startswith(f"lock_us_{corner} = ")]
        if len(found) != 1:
            raise BenchError(f"logic_tb printed {len(found)} lock times at {corner}")
        match = re.match(rf"^lock_us_{corner} = ({NUMBER}|failed)$", found[0])
        if not match:
            raise BenchError(f"logic_tb: cannot read '{found[0]}'")
        times[corner] = None if match.group(1) == "failed" else float(match.group(1))
    return times


def loss_detect_times(lines, cases=SLIP_CASES):
    """Time from the first slip to lock low (us) of each large-step case that slipped. A case
    prints at most one such line, and only a case that it names."""
    times = {}
    for line in lines:
        if not line.startswith("loss_detect_us_"):
            continue
        match = re.match(rf"^loss_detect_us_step_(\w+) = ({NUMBER})$", line)
        if not match or match.group(1) not in cases or match.group(1) in times:
            raise BenchError(f"logic_tb: cannot read '{line}'")
        times[match.group(1)] = float(match.group(2))
    return times


def judge_reset(lines):
    if not any(line.startswith(("PASS reset_tb", "FAIL reset_tb")) for line in lines):
        raise BenchError("reset_tb printed no verdict")
    return int(value(lines, "unknown_outputs", "reset_tb"))


# RUN

def main():
    work = folder()
    loop_binary = build("logic_tb", work)
    model_binary = build("rnm_models_tb", work, rtl=False)
    reset_binary = build("reset_tb", work)

    jobs = {name: (loop_binary, work / name, (f"+phases={PHASES}", *args))
            for name, args, _ in LOOP_GROUPS}
    jobs["rnm_models_tb"] = (model_binary, work / "rnm_models_tb", ())
    jobs["reset_tb"] = (reset_binary, work / "reset_tb", ())
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {name: pool.submit(run, *job) for name, job in jobs.items()}
        try:
            logs = {name: future.result() for name, future in futures.items()}
        except BenchError:
            for future in futures.values():
                future.cancel()
            raise

    loop_failures, loop_records = judge_groups(logs)
    misses = listed_misses(loop_records)
    loop_failures -= len(misses)
    loop_lines = [line for name, _, _ in LOOP_GROUPS for line in logs[name]]
    times = lock_times(loop_lines)
    detect = loss_detect_times(loop_lines)
    model_failures, model_records = judge_cases(logs["rnm_models_tb"], "rnm_models_tb",
                                                MODEL_CASES)
    reset_lines = logs["reset_tb"]
    unknown = judge_reset(reset_lines)

    for line in model_records + loop_records:
        print(f"# {line}")
    for line in reset_lines:
        if line.startswith(("PASS reset_tb", "FAIL reset_tb")):
            print(f"# {line}")
    for corner, time in times.items():
        print(f"lock_us_{corner} = {time:.3f}" if time is not None else
              f"# lock_us_{corner}: no lock within 100 us")
    for case, time in detect.items():
        print(f"# step_{case}: lock low {time:.3f} us after the first slip")
    if detect:
        print(f"loss_detect_us = {max(detect.values()):.3f}")
    else:
        print("# loss_detect_us: no large step slipped")
    for line in misses:
        case = line.split()[1].rstrip(":")
        print(f"# listed miss {case} ({LISTED_MISSES[case]})")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {loop_failures + model_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        sys.exit(1)
