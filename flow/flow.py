#!/usr/bin/env python3
"""Logic flow: bomrell_ctrl through the kit's stock OpenROAD flow, then timing and power of
the routed block one library corner at a time."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "bomrell_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = min(int(os.environ.get("BOMRELL_THREADS", 2)), 2)  # OpenROAD threads
ACTIVITY = 0.2  # transitions a ref_clk cycle on every data net
CAPTURE_REGISTERS = 8  # tdc_capture_q
FINE_REGISTERS = 32

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
CORNER_FIGURES = {
    "slow": ("setup_slack_ns", "fine_path_starts", "fine_path_ends", "fine_path_slack_ns"),
    "fast": ("hold_slack_ns",),
    "typ": ("power_mw", "clock_gates"),
}


class FlowError(Exception):
    pass


# READERS
def read_figures(text, names):
    """The 'figure NAME VALUE' lines of a Tcl run, each name exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"unreadable figure line: {line!r}")
        name, value = parts[1], parts[2]
        if name in found:
            raise FlowError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"figures not printed: {', '.join(missing)}")
    return found


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count in the log, which must
    match the entries of its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if logged != listed:
        raise FlowError(f"the route log counts {logged} violations and its report lists {listed}")
    return logged


def antenna_violations(log_text):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", log_text)
    pins = re.findall(r"Found (\d+) pin violations", log_text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas gave no single net and pin count")
    return int(nets[0]), int(pins[0])


def fine_path_slack(figures):
    """Slack of the fine path, which must run from every capture register to every
    fine register, so that a run that timed another path fails."""
    starts, ends = figures["fine_path_starts"], figures["fine_path_ends"]
    if starts != CAPTURE_REGISTERS or ends != FINE_REGISTERS:
        raise FlowError(f"the fine path runs from {starts:g} registers to {ends:g}, not from the "
                        f"{CAPTURE_REGISTERS} capture registers to the {FINE_REGISTERS} fine registers")
    return figures["fine_path_slack_ns"]


def unannotated_drivers(report_text):
    """Drivers without parasitics in a timing run's annotation report. The clock
    tree's dummy loads (clkload*) leave their outputs open, so they need none."""
    match = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", report_text)
    if not match:
        raise FlowError("no parasitic annotation count in the timing report")
    pins = match.group(2).split()
    if len(pins) != int(match.group(1)):
        raise FlowError("the annotation report does not list every unannotated driver")
    return [pin for pin in pins if not re.fullmatch(r"clkload\d+/[XY]", pin)]


# RUNS
def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{command[0]} ended with status {status}, see {log}")
    return log.read_text()


def rtl_sources():
    """The RTL file list, from the same make file that the unit benches use."""
    command = ["make", "-s", "--no-print-directory", "-C", str(ROOT), "-f", "rtl/rtl.mk",
               "--eval=flow-sources: ; @echo $(RTL_SOURCES)", "flow-sources"]
    sources = subprocess.run(command, capture_output=True, text=True, check=True).stdout.split()
    if not sources or not all(Path(source).is_file() for source in sources):
        raise FlowError(f"rtl/rtl.mk lists no usable sources: {sources}")
    return sources


def main():
    start = time.time()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform = flow_home / "platforms" / PLATFORM

    env = dict(os.environ, BOMRELL_RTL=" ".join(rtl_sources()))

    # STOCK FLOW
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], run_dir / "orfs.log", env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    drc = route_violations((logs / "5_2_route.log").read_text(),
                           (reports / "5_route_drc.rpt").read_text())

    # EXTRACTION, ANTENNAS, CELLS
    extract_env = dict(env, BOMRELL_ODB=str(results / "6_final.odb"), BOMRELL_OUT=str(run_dir),
                       BOMRELL_RCX_RULES=str(platform / "rcx_patterns.rules"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
                str(FLOW / "extract.tcl")], run_dir / "extract.log", extract_env)
    antenna_nets, antenna_pins = antenna_violations(text)
    block = read_figures(text, ("cells", "cell_area_um2", "area_um2"))

    # TIMING AND POWER
    figures = {}
    for corner, names in CORNER_FIGURES.items():
        report = run_dir / f"sta_{corner}.rpt"
        sta_env = dict(env, BOMRELL_CORNER=corner, BOMRELL_REPORT=str(report),
                       BOMRELL_LIBERTY=str(platform / "lib" / LIBERTY[corner]),
                       BOMRELL_NETLIST=str(results / "6_final.v"),
                       BOMRELL_SPEF=str(run_dir / f"{corner}.spef"),
                       BOMRELL_SDC=str(FLOW / f"{DESIGN}.sdc"), BOMRELL_ACTIVITY=str(ACTIVITY))
        text = run(["sta", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                   run_dir / f"sta_{corner}.log", sta_env)
        if unannotated_drivers(report.read_text()):
            raise FlowError(f"nets without parasitics at the {corner} corner, see {report}")
        figures.update(read_figures(text, names))
    fine_path = fine_path_slack(figures)
    # Without SG13G2 the clock gates synthesise as wires, and the registers behind
    # them would be timed and measured on the free clock.
    if figures["clock_gates"] == 0:
        raise FlowError("the routed netlist holds no sg13g2_lgcp_1 clock gate")

    children = os.times()
    printed = {
        "violations": drc + antenna_nets + antenna_pins,
        "drc_violations": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        "setup_slack_ns": figures["setup_slack_ns"],
        "hold_slack_ns": figures["hold_slack_ns"],
        "fine_path_slack_ns": fine_path,
        "power_mw": figures["power_mw"],
        "clock_gates": int(figures["clock_gates"]),
        "cells": int(block["cells"]),
        "cell_area_um2": block["cell_area_um2"],
        "area_um2": block["area_um2"],
        "cpu_minutes": (children.children_user + children.children_system) / 60,
        "wall_minutes": (time.time() - start) / 60,
    }
    for name, value in printed.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
