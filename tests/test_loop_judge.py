import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = loop.PERIOD
VDD = 1.2
FIT = {"hz_per_unit": 0.69e6, "f_zero_hz": 4.0e9 - 16.5 * 0.69e6}
SLOPE = loop.period_slope(FIT)


def square(time, rising, width=PERIOD / 2, edge=20e-12):
    """A clock with the given rising edges and linear 20 ps edges."""
    value = np.zeros_like(time)
    for rise in rising:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value += VDD * (up - down)
    return value


def synthetic_run(fine, codes, gain=1.0, dco_cycles=32, drop_div_edges=0, start_ps=0.5):
    """Ten cycles whose div_clk periods follow the fine count through gain times the fitted slope.

    The reference edges move 20 ps early from comparison STEP_AT on, as in the bench."""
    time = np.arange(0, 13 * PERIOD, 2e-12)
    comparisons = np.arange(len(fine) + 1)
    reference = 4e-9 + comparisons * PERIOD - np.where(comparisons >= loop.STEP_AT, 20e-12, 0.0)
    periods = PERIOD + gain * SLOPE * (np.asarray(fine, dtype=float) - 16.5)
    divider = 4e-9 + start_ps * 1e-12 + np.concatenate([[0.0], np.cumsum(periods)])
    if drop_div_edges:
        divider = divider[:-drop_div_edges]
    # DCO phase runs dco_cycles cycles from one div_clk edge to the next
    phase = np.interp(time, divider, np.arange(divider.size) * dco_cycles)
    slope = dco_cycles / PERIOD
    phase = np.where(time < divider[0], (time - divider[0]) * slope, phase)
    phase = np.where(time > divider[-1], (divider.size - 1) * dco_cycles + (time - divider[-1]) * slope, phase)
    dco = np.sin(2 * np.pi * (phase - 0.25))
    code = np.zeros_like(time)
    fine_trace = np.full_like(time, fine[0])
    for index, value in enumerate(codes):
        code[time >= reference[index] + PERIOD / 2] = value
    for index, value in enumerate(fine):
        fine_trace[time >= reference[index] + 0.1e-9] = value
    return {"time": time, "ref_clk": square(time, reference), "div_clk": square(time, divider),
            "t0p": dco / 2, "t0n": -dco / 2, "code": code, "fine": fine_trace,
            "ivdd": np.full_like(time, -0.01)}


# fine counts in lock (dither about 16.5), then the pull-back after the step
GOOD_FINE = [16, 17, 16, 17, 16, 22, 21, 20, 19, 18]
GOOD_CODES = [1, -1, 1, -1, 7, 5, 5, 3, 3, 1]


def judge(fine=GOOD_FINE, codes=GOOD_CODES, **kwargs):
    run = synthetic_run(fine, codes, **kwargs)
    first = measure.crossings(run["time"], run["div_clk"], VDD / 2, "rise")[0]
    return loop.judge_cycles(run, VDD, first, FIT)


def test_locked_run_with_pull_back_has_no_fault():
    result = judge()
    assert result["count_errors"] == 0
    assert result["sign_faults"] == 0
    assert result["lock_fault"] == 0
    assert result["correction_fault"] == 0
    assert result["correction_ratio"] == pytest.approx(1.0, abs=0.01)
    assert result["errors_ps"][loop.STEP_AT] == pytest.approx(20.5, abs=0.05)
    assert result["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_correction_of_half_the_expected_size_is_a_fault():
    result = judge(gain=0.5)
    assert result["correction_ratio"] == pytest.approx(0.5, abs=0.01)
    assert result["correction_fault"] == 1


def test_correction_of_twice_the_expected_size_is_a_fault():
    result = judge(gain=2.0)
    assert result["correction_ratio"] == pytest.approx(2.0, abs=0.02)
    assert result["correction_fault"] == 1


def test_correction_of_the_wrong_sign_is_a_fault():
    result = judge(gain=-1.0)
    assert result["correction_ratio"] < 0
    assert result["correction_fault"] == 1


def test_no_change_of_the_fine_count_is_a_fault():
    assert judge(fine=[16, 17] * 5)["correction_fault"] == 1


def test_code_of_wrong_sign_is_caught():
    codes = list(GOOD_CODES)
    codes[5] = -7
    assert judge(codes=codes)["sign_faults"] == 1


def test_start_out_of_lock_is_caught():
    assert judge(start_ps=25.0)["lock_fault"] == 1


def test_wrong_count_is_caught():
    assert judge(dco_cycles=31)["count_errors"] == 10


def test_missing_div_clk_edges_count_as_errors():
    assert judge(drop_div_edges=3)["count_errors"] >= 3


def test_settling_counted_from_the_enable():
    settled = {"code": np.array([9] * 20 + [1, -1] * 90)}
    faults, report = loop.judge_settling(settled)
    assert faults == 0 and report["settle_cycles"] == 20
    ringing = {"code": np.array([9] * 20 + [3, -3] * 90)}
    assert loop.judge_settling(ringing)[0] == 1
    late = {"code": np.array([9] * 150 + [1, -1] * 25)}
    assert loop.judge_settling(late) == (1, {"settle_cycles": -1})


def test_worst_model_error_in_both_orders():
    assert loop.worst_error(3.0, 25.0) == 25.0
    assert loop.worst_error(25.0, 3.0) == 25.0
    with pytest.raises(ValueError):
        loop.worst_error(float("nan"), 3.0)


def settling_file(path, enable_rises=1, columns=8):
    """A settling record: reference and div_clk 5 ps late, code 3, loop enable at cycle 3."""
    time = np.arange(0, 12 * PERIOD, 5e-12)
    reference = 1e-9 + np.arange(12) * PERIOD
    ref = square(time, reference, edge=40e-12)
    div = square(time, reference + 5e-12, edge=40e-12)
    enable = np.where(time > reference[3] + 30e-12, VDD, 0.0)
    if enable_rises == 2:
        enable = np.where(time > reference[6], 0.0, enable)
        enable = np.where(time > reference[8], VDD, enable)
    data = np.column_stack([time, ref, div, np.full_like(time, 3.0), np.full_like(time, 16.25),
                            np.full_like(time, 16.0), np.zeros_like(time), enable])[:, :columns]
    np.savetxt(path, data, header=" ".join(f"c{i}" for i in range(columns)), comments="")
    return path


def test_settling_record_read_from_the_enable(tmp_path):
    run = loop.read_settling(settling_file(tmp_path / "settle.dat"), VDD)
    assert run["error_ps"][0] == pytest.approx(5.0, abs=0.05)
    assert run["time"][0] == pytest.approx(1e-9 + 3 * PERIOD, abs=1e-12)
    assert run["code"].size == 8 and np.all(run["code"] == 3)


def test_settling_record_with_a_missing_column_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        loop.read_settling(settling_file(tmp_path / "settle.dat", columns=7), VDD)


def test_settling_record_with_two_enables_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        loop.read_settling(settling_file(tmp_path / "settle.dat", enable_rises=2), VDD)


def test_empty_settling_record_fails(tmp_path):
    path = tmp_path / "settle.dat"
    path.write_text("time v(ref_clk)\n")
    with pytest.raises((spicerun.SimulationError, ValueError)):
        loop.read_settling(path, VDD)
