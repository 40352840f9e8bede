#!/usr/bin/env python3
"""Logic bench: the self-checking loop cases around the real-number models, and the reset test,
both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "model" / name for name in ("dco_rnm.sv", "divider_rnm.sv", "tdc_rnm.sv")]
PHASES = 4
# three cold starts, ten tenths of a coarse step at three corners, two restarts, the override,
# two range misses, the ramp, the handover, the step and the stopped divider
EXPECTED_CASES = 3 + 30 * PHASES + 2 + 1 + 2 + 1 + 1 + 1 + 1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def build(bench, work):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    target = work / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", bench, "-o", str(target),
               str(ROOT / "tb" / f"{bench}.sv"), *map(str, MODELS), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{bench}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{result.stderr.strip()}")
    return target


def simulate(bench, work, args=()):
    result = subprocess.run(["vvp", "-n", str(build(bench, work)), *args], capture_output=True,
                            text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{bench} exited with {result.returncode}")
    return log.splitlines()


def value(lines, name, bench):
    found = [line for line in lines if re.match(rf"^{name} = ", line)]
    if len(found) != 1:
        raise BenchError(f"{bench} printed {len(found)} lines of {name}")
    match = re.match(rf"^{name} = ({NUMBER})$", found[0])
    if not match:
        raise BenchError(f"{bench}: cannot read '{found[0]}'")
    return float(match.group(1))


def logic_cases(work):
    lines = simulate("logic_tb", work, [f"+phases={PHASES}"])
    passed = [line for line in lines if line.startswith("PASS ")]
    failed = [line for line in lines if line.startswith("FAIL ")]
    errors = [line for line in lines if line.startswith("ERROR")]
    cases = int(value(lines, "cases", "logic_tb"))
    printed_failures = int(value(lines, "failures", "logic_tb"))
    if cases != EXPECTED_CASES or len(passed) + len(failed) != cases:
        raise BenchError(f"logic_tb ran {cases} cases with {len(passed)} PASS and {len(failed)} "
                         f"FAIL lines, expected {EXPECTED_CASES}")
    if printed_failures != len(failed):
        raise BenchError(f"logic_tb counts {printed_failures} failures and prints {len(failed)}")
    for line in passed + failed:
        print(f"# {line}")
    for line in errors:
        print(f"# {line}")
    lock_times = [line for line in lines if line.startswith("lock_us_")]
    if len(lock_times) != 3:
        raise BenchError(f"logic_tb printed {len(lock_times)} lock times, expected 3")
    failures = len(failed) if failed or not errors else len(errors)
    return failures, lock_times


def reset_test(work):
    lines = simulate("reset_tb", work)
    verdicts = [line for line in lines if line.startswith(("PASS reset_tb", "FAIL reset_tb"))]
    if not verdicts:
        raise BenchError("reset_tb printed no verdict")
    for line in verdicts:
        print(f"# {line}")
    return int(value(lines, "unknown_outputs", "reset_tb"))


def main():
    work = folder()
    failures, lock_times = logic_cases(work)
    unknown = reset_test(work)
    for line in lock_times:
        print(line if re.match(rf"^lock_us_\w+ = {NUMBER}$", line) else f"# {line}, no lock")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        sys.exit(1)
