#!/usr/bin/env python3
"""Logic bench: the self-checking loop cases around the real-number models, the models' own
cases and the reset test, all in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "model" / name for name in ("dco_rnm.sv", "divider_rnm.sv", "tdc_rnm.sv")]
PHASES = 4
# three cold starts, ten tenths of a coarse step at three corners, two restarts, the override,
# two range misses, two ramps, the handover, the step and the stopped divider
LOOP_CASES = 3 + 30 * PHASES + 2 + 1 + 2 + 2 + 1 + 1 + 1
MODEL_CASES = 15
CORNERS = ("tt", "ss", "ff")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# SIMULATION

def folder():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench"))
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


def simulate(bench, work, args=(), rtl=True):
    result = subprocess.run(["vvp", "-n", str(build(bench, work, rtl)), *args],
                            capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{bench} exited with {result.returncode}")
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


def judge_reset(lines):
    if not any(line.startswith(("PASS reset_tb", "FAIL reset_tb")) for line in lines):
        raise BenchError("reset_tb printed no verdict")
    return int(value(lines, "unknown_outputs", "reset_tb"))


# RUN

def main():
    work = folder()
    loop_lines = simulate("logic_tb", work, [f"+phases={PHASES}"])
    loop_failures, loop_records = judge_cases(loop_lines, "logic_tb", LOOP_CASES)
    times = lock_times(loop_lines)
    model_lines = simulate("rnm_models_tb", work, rtl=False)
    model_failures, model_records = judge_cases(model_lines, "rnm_models_tb", MODEL_CASES)
    reset_lines = simulate("reset_tb", work)
    unknown = judge_reset(reset_lines)

    for line in model_records + loop_records:
        print(f"# {line}")
    for line in reset_lines:
        if line.startswith(("PASS reset_tb", "FAIL reset_tb")):
            print(f"# {line}")
    for corner, time in times.items():
        print(f"lock_us_{corner} = {time:.3f}" if time is not None else
              f"# lock_us_{corner}: no lock within 100 us")
    print(f"failures = {loop_failures + model_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        sys.exit(1)
