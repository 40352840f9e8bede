#!/usr/bin/env python3
"""Duty at the pin against the trim code, and the detector's response to the largest trim step,
at one corner, outside CI."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import duty  # noqa: E402
import spicerun  # noqa: E402

SWINGS = {"tt": 0.725, "ss": 0.697, "ff": 0.755}  # core 2 tap, V peak a side, extracted core
CODES = (0, 8, 16, 24, 28, 30, 31, 32, 33, 34, 36, 40, 48, 56, 63)
STEP_AT = 6e-9
STEP_STOP = 30e-9


def body(codes, stop, name, swing):
    """The duty bench's circuit with the trim held at codes[0], stepped to codes[1] at STEP_AT."""
    sources = []
    for bit in range(6):
        before = (codes[0] >> bit) & 1
        after = (codes[-1] >> bit) & 1
        sources.append(f"vc{bit} code{bit} 0 pwl(0 {{vdd*{before}}} {STEP_AT:.4e} {{vdd*{before}}} "
                       f"{STEP_AT + 20e-12:.4e} {{vdd*{after}}})")
        sources.append(f"xb{bit} trim{bit} code{bit} vaux 0 sg13g2_buf_1")
        sources.append(f"cw{bit} trim{bit} 0 5f")
    return "\n".join([
        "vbuf vbuf 0 {vdd}", "vdcc vdcc 0 {vdd}", "vaux vaux 0 {vdd}",
        "iref vaux iref 50u", "xbias vaux 0 iref vbn vbp 0 bias",
        f"vtp tp 0 sin(0.56 {swing} 4e9)", f"vtn tn 0 sin(0.56 {-swing} 4e9)",
        "rtp tp inp 109", "rtn tn inn 109",
        "xbuf vbuf 0 vbn inp inn bufout outbuf",
        "xdcc vdcc 0 vbn bufout trim0 trim1 trim2 trim3 trim4 trim5 ser_clk duty_hi dcc",
        *sources,
        "xsync duty_hi_b duty_hi vaux 0 sg13g2_inv_1", "cwhi duty_hi 0 5f",
        "cpin ser_clk 0 50f", "xpin ser ser_clk vaux 0 sg13g2_inv_8", "cser ser 0 20f",
        ".ic v(xdcc.fs1)={vdd/2} v(xdcc.fs2)={vdd/2} v(xdcc.fr1)={vdd/2} v(xdcc.fr2)={vdd/2}",
        ".option method=trap klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 5p {stop:.4e} 0 5p",
        f"wrdata {name}.txt v(ser_clk) v(xdcc.fs2) v(xdcc.fr2) v(duty_hi)",
        "echo sweep_done = 1", ".endc"])


def run(codes, stop, name, swing):
    figures = spicerun.run(body(codes, stop, name, swing), name, parents=["analog/dcc.sp"])
    if figures.get("sweep_done") != 1:
        raise spicerun.SimulationError(f"{name} did not finish")
    time, pin = duty.read_waveform(spicerun.workdir(name) / f"{name}.txt", "v(ser_clk)")
    columns = {key: duty.read_waveform(spicerun.workdir(name) / f"{name}.txt", key)[1]
               for key in ("v(xdcc.fs2)", "v(xdcc.fr2)", "v(duty_hi)")}
    return time, pin, columns


def code_duty(code, swing, vdd):
    time, pin, _ = run((code,), 8e-9, f"sweep_{code}", swing)
    return duty.duty_percent(time, pin, vdd / 2, 4e-9, 8e-9)


def step_response(swing, vdd):
    """Time after the step from 32 to 0 at which the filter difference stays within 1.2 mV (0.1%
    of duty) of its final value, and at which duty_hi last crosses half the supply."""
    time, _, columns = run((32, 0), STEP_STOP, "step_32_0", swing)
    difference = columns["v(xdcc.fs2)"] - columns["v(xdcc.fr2)"]

    # Average over one 4 GHz cycle, because the ripple alone is several mV.
    grid = np.arange(STEP_AT, STEP_STOP, 1e-12)
    sampled = np.interp(grid, time, difference)
    width = 250
    average = np.convolve(sampled, np.ones(width) / width, mode="valid")
    grid = grid[width - 1:]
    final = np.mean(average[grid > STEP_STOP - 2e-9])
    outside = np.nonzero(np.abs(average - final) > 1.2e-3)[0]
    settled = grid[outside[-1]] - STEP_AT if outside.size else 0.0
    flips = duty.crossings(time, columns["v(duty_hi)"], vdd / 2, rising=False)
    flips = flips[flips > STEP_AT]
    if flips.size == 0:
        raise duty.DutyError("duty_hi did not fall after the step")
    return settled, flips[-1] - STEP_AT


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    corner = spicerun.corner()
    swing = SWINGS[corner["name"]]
    with ThreadPoolExecutor(args.j) as pool:
        duties = list(pool.map(lambda code: code_duty(code, swing, corner["vdd"]), CODES))
        settled, flip = step_response(swing, corner["vdd"])
    for code, value in zip(CODES, duties):
        print(f"code {code:2d}: duty {value:.3f} %")
    steps = np.diff(duties)
    print(f"monotonic = {int(np.all(steps > 0))}")
    print(f"lsb_near_32_pct = {(duties[CODES.index(40)] - duties[CODES.index(24)]) / 16:.4f}")
    print(f"step_settle_ns = {settled * 1e9:.2f}")
    print(f"duty_hi_fall_ns = {flip * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, duty.DutyError, OSError) as error:
        print(f"dcc sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
