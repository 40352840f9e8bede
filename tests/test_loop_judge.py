import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import measure  # noqa: E402

PERIOD = loop.PERIOD
VDD = 1.2


def square(time, rising, width=PERIOD / 2, edge=20e-12):
    """A clock with the given rising edges and linear 20 ps edges."""
    value = np.zeros_like(time)
    for rise in rising:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value += VDD * (up - down)
    return value


def synthetic_run(errors_ps, codes, dco_cycles=32, drop_div_edges=0):
    """Ten cycles whose div_clk edges sit errors_ps after the reference edges."""
    time = np.arange(0, 13 * PERIOD, 2e-12)
    reference = 4e-9 + np.arange(12) * PERIOD
    errors = np.asarray(errors_ps) * 1e-12
    divider = reference[:errors.size] + errors
    if drop_div_edges:
        divider = divider[:-drop_div_edges]
    # DCO phase runs dco_cycles cycles from one div_clk edge to the next
    phase = np.interp(time, divider, np.arange(divider.size) * dco_cycles,
                      left=-np.inf, right=np.inf)
    slope = dco_cycles / PERIOD
    phase = np.where(np.isfinite(phase), phase,
                     np.where(time < divider[0], (time - divider[0]) * slope,
                              divider.size * 0 + (divider.size - 1) * dco_cycles
                              + (time - divider[-1]) * slope))
    dco = np.sin(2 * np.pi * (phase - 0.25))
    code = np.zeros_like(time)
    for index, value in enumerate(codes):
        code[time >= reference[index] + PERIOD / 2] = value
    return {"time": time, "ref_clk": square(time, reference), "div_clk": square(time, divider),
            "t0p": dco / 2, "t0n": -dco / 2, "code": code, "ivdd": np.full_like(time, -0.01)}


GOOD_ERRORS = [0.0, 0.5, 1.0, 1.5, 20.0, 19.0, 16.0, 14.0, 12.0, 10.0, 8.0]
GOOD_CODES = [1, 1, 1, 1, 7, 7, 7, 5, 5, 5, 3]


def judge(errors, codes, **kwargs):
    run = synthetic_run(errors, codes, **kwargs)
    first = measure.crossings(run["time"], run["div_clk"], VDD / 2, "rise")[0]
    return loop.judge_cycles(run, VDD, first)


def test_locked_run_with_pull_back_has_no_fault():
    result = judge(GOOD_ERRORS, GOOD_CODES)
    assert result["count_errors"] == 0
    assert result["sign_faults"] == 0
    assert result["lock_fault"] == 0
    assert result["correction_fault"] == 0
    assert result["errors_ps"][4] == pytest.approx(20.0, abs=0.1)
    assert result["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_code_of_wrong_sign_is_caught():
    codes = list(GOOD_CODES)
    codes[5] = -7
    assert judge(GOOD_ERRORS, codes)["sign_faults"] == 1


def test_error_that_grows_after_the_step_is_caught():
    errors = GOOD_ERRORS[:5] + [21.0, 23.0, 25.0, 27.0, 29.0, 31.0]
    assert judge(errors, GOOD_CODES)["correction_fault"] == 1


def test_start_out_of_lock_is_caught():
    errors = [0.0, 10.0, 20.0, 30.0] + GOOD_ERRORS[4:]
    assert judge(errors, [1, 3, 7, 9] + GOOD_CODES[4:])["lock_fault"] == 1


def test_wrong_count_is_caught():
    assert judge(GOOD_ERRORS, GOOD_CODES, dco_cycles=31)["count_errors"] == 10


def test_missing_div_clk_edges_count_as_errors():
    assert judge(GOOD_ERRORS, GOOD_CODES, drop_div_edges=3)["count_errors"] >= 3


def test_settling_judge_both_ways():
    time = loop.RESET_TIME + np.arange(150) * PERIOD
    settled = {"time": time, "code": np.array([9] * 20 + [1, -1] * 65)}
    faults, report = loop.judge_settling(settled)
    assert faults == 0 and report["settle_cycles"] >= 0
    ringing = {"time": time, "code": np.array([9] * 20 + [3, -3] * 65)}
    assert loop.judge_settling(ringing)[0] == 1
