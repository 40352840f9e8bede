import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import loop_decks as decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = loop.PERIOD
VDD = 1.2
FIT = {"hz_per_unit": 0.69e6, "f_zero_hz": 4.0e9 - 16.5 * 0.69e6,
       "thresholds_ps": [-23.8, -17.8, -10.8, -4.3, 3.2, 10.2, 16.2, 23.3]}
PRESET = 16.5
SLOPE = loop.period_slope(FIT)
BEFORE_HZ = FIT["f_zero_hz"] + 16 * FIT["hz_per_unit"]


def square(time, rising, width=PERIOD / 2, edge=20e-12):
    """A clock with the given rising edges and linear 20 ps edges."""
    value = np.zeros_like(time)
    for rise in rising:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value += VDD * (up - down)
    return value


def synthetic_run(codes, gain=1.0, dco_cycles=32, drop_div_edges=0, start_ps=0.5, before_hz=BEFORE_HZ,
                  enable_edge=loop.ENABLE_EDGE, captured=1):
    """Ten cycles whose div_clk periods follow Kp times the code through gain times the fitted slope.

    The counting edges come 2 ns apart and the placed edges from 19 ns, the
    loop enable rises on placed edge enable_edge, and the reference runs fast
    by STEP_HZ from the middle of period STEP_AT - 1 after the enable, as in
    the bench. The DCO runs at before_hz up to the first div_clk edge. The
    code of comparison k shows from edge k+1, and captured, the code of the
    comparison before the enable, from the enable's edge."""
    time = np.arange(0, 19e-9 + 14 * PERIOD, 2e-12)
    start = 19e-9
    placed = np.arange(len(codes) + loop.ENABLE_EDGE + 2)
    fraction = loop.STEP_HZ / 4.0e9
    late = np.maximum(placed - loop.ENABLE_EDGE - loop.STEP_AT + 0.5, 0.0)
    reference = start + placed * PERIOD - fraction * PERIOD * late / (1 + fraction)
    lock_period = decks.RATIO / 4.0e9
    periods = np.concatenate([np.full(loop.ENABLE_EDGE + 1, lock_period),
                              lock_period + gain * SLOPE * loop.expected_units([captured] + list(codes))[:len(codes) - 1]])
    divider = start + start_ps * 1e-12 + np.concatenate([[0.0], np.cumsum(periods)])
    if drop_div_edges:
        divider = divider[:-drop_div_edges]
    # DCO phase runs dco_cycles cycles from one div_clk edge to the next
    phase = np.interp(time, divider, np.arange(divider.size) * dco_cycles)
    phase = np.where(time < divider[0], (time - divider[0]) * before_hz, phase)
    slope = dco_cycles / PERIOD
    phase = np.where(time > divider[-1], (divider.size - 1) * dco_cycles + (time - divider[-1]) * slope, phase)
    dco = np.sin(2 * np.pi * (phase - 0.25))
    code = np.zeros_like(time)
    for index, value in enumerate([captured] + list(codes)):
        code[time >= reference[loop.ENABLE_EDGE + index] + 100e-12] = value
    enable = np.where(time > reference[enable_edge] + 70e-12, VDD, 0.0)
    return {"time": time, "ref_clk": square(time, np.concatenate([loop.fast_edges(), reference])),
            "div_clk": square(time, divider), "t0p": dco / 2, "t0n": -dco / 2, "code": code,
            "fine": np.zeros_like(time), "ivdd": np.full_like(time, -0.01), "enable": enable}


# in lock at the start, then the codes of the ramp that the step brings
GOOD_CODES = [1, 1, 3, 5, 7, 9, 9, 9, 9, 9]


def judge(codes=GOOD_CODES, phase_step_ps=0.0, **kwargs):
    return loop.judge_cycles(synthetic_run(codes, **kwargs), VDD, FIT, PRESET, phase_step_ps)


def test_locked_run_with_the_expected_correction_has_no_fault():
    result = judge()
    assert result["count_errors"] == 0
    assert result["sign_faults"] == 0
    assert result["lock_fault"] == 0
    assert result["correction_fault"] == 0
    assert result["correction_ratio"] == pytest.approx(1.0, abs=0.01)
    assert result["errors_ps"][0] == pytest.approx(0.5, abs=0.05)
    assert result["dco_before_hz"] == pytest.approx(BEFORE_HZ, rel=1e-6)
    assert result["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_reference_offsets_follow_the_step():
    result = judge()
    step = loop.STEP_HZ / 4.0e9 * PERIOD
    assert result["reference_s"][0] == 0.0
    assert result["reference_s"][loop.STEP_AT] == pytest.approx(-0.5 * step, rel=1e-2)
    assert np.diff(result["reference_s"][loop.STEP_AT:]) == pytest.approx(-step, rel=1e-2)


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


def test_no_correction_is_a_fault():
    result = judge(gain=0.0)
    assert result["correction_ratio"] == pytest.approx(0.0, abs=0.01)
    assert result["correction_fault"] == 1


@pytest.mark.parametrize("gain", [1.0, 0.5, 2.0, -1.0])
def test_correction_after_a_negative_phase_step_reads_its_gain(gain):
    # codes that first slow the loop and then speed it up, with a total near zero
    result = judge(codes=[-7, -7, -7, -3, -1, 3, 5, 7, 9, 9], start_ps=-12.0, phase_step_ps=-12.0, gain=gain)
    assert result["correction_ratio"] == pytest.approx(gain, abs=0.02)
    assert result["correction_fault"] == int(gain != 1.0)


def test_correction_judged_against_the_dco_read_before_the_enable():
    # A DCO 0.2 unit fast before the enable moves the lock point's period, and
    # every period after it by the same amount.
    fast = BEFORE_HZ + 0.2 * FIT["hz_per_unit"]
    result = judge(before_hz=fast)
    assert result["dco_before_hz"] == pytest.approx(fast, rel=1e-6)
    assert result["correction_ratio"] != pytest.approx(1.0, abs=0.01)


def test_code_of_wrong_sign_is_caught():
    codes = list(GOOD_CODES)
    codes[5] = -7
    assert judge(codes=codes)["sign_faults"] == 1


def test_sign_judged_against_threshold_3():
    # -2 ps lies above threshold 3 at -4.3 ps, so the code must be positive
    codes = list(GOOD_CODES)
    assert judge(codes=codes, start_ps=-2.0)["sign_faults"] == 0
    codes[0] = -1
    assert judge(codes=codes, start_ps=-2.0)["sign_faults"] == 1
    assert judge(codes=codes, start_ps=-7.0)["sign_faults"] == 0


def test_code_inside_the_guard_is_not_judged():
    codes = list(GOOD_CODES)
    codes[0] = -1
    assert judge(codes=codes, start_ps=-4.3 + 0.8 * loop.SIGN_GUARD_PS)["sign_faults"] == 0


def test_start_out_of_lock_is_caught():
    assert judge(start_ps=25.0)["lock_fault"] == 1


def test_wrong_count_is_caught():
    assert judge(dco_cycles=31)["count_errors"] == loop.ENABLE_EDGE + loop.CYCLES


def test_missing_div_clk_edges_count_as_errors():
    assert judge(drop_div_edges=3)["count_errors"] >= 3


def test_enable_on_the_wrong_edge_fails():
    with pytest.raises(measure.MeasurementError):
        loop.judge_cycles(synthetic_run(GOOD_CODES, enable_edge=loop.ENABLE_EDGE + 1), VDD, FIT, PRESET)


def test_run_without_div_clk_edges_fails():
    run = synthetic_run(GOOD_CODES)
    run["div_clk"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasurementError):
        loop.judge_cycles(run, VDD, FIT, PRESET)


def test_settling_counted_from_the_enable():
    settled = {"code": np.array([9] * 20 + [1, -1] * 62)}
    faults, report = loop.judge_settling(settled)
    assert faults == 0 and report["settle_cycles"] == 20
    ringing = {"code": np.array([9] * 20 + [3, -3] * 62)}
    assert loop.judge_settling(ringing)[0] == 1
    late = {"code": np.array([9] * (loop.SETTLE_CYCLES - loop.HOLD_CYCLES + 1) + [1] * (loop.HOLD_CYCLES - 1))}
    assert loop.judge_settling(late) == (1, {"settle_cycles": -1})
    held = {"code": np.array([9] * (loop.SETTLE_CYCLES - loop.HOLD_CYCLES) + [1] * loop.HOLD_CYCLES)}
    assert loop.judge_settling(held) == (0, {"settle_cycles": loop.SETTLE_CYCLES - loop.HOLD_CYCLES})


def test_phase_step_is_taken_off_before_the_lock_guard():
    # the synthetic run has no step, so comparison 0 reads 8 ps off the step;
    # the start lies 12 ps after threshold 3 (-4.3 ps)
    assert judge(start_ps=7.7)["lock_fault"] == 0
    assert judge(start_ps=7.7, phase_step_ps=-8.0)["lock_fault"] == 1
    assert judge(start_ps=7.7, phase_step_ps=8.0)["lock_fault"] == 0


def test_probe_state_at_comparison_0():
    state = loop.probe_state(synthetic_run(GOOD_CODES, start_ps=-3.0, captured=-1), VDD, -4.3)
    assert state["error_ps"] == pytest.approx(-3.0, abs=0.05)
    assert state["captured"] == -1
    assert state["dco_before_hz"] == pytest.approx(BEFORE_HZ, rel=1e-6)


def test_probe_out_of_lock_fails():
    with pytest.raises(measure.MeasurementError):
        loop.probe_state(synthetic_run(GOOD_CODES, start_ps=25.0), VDD, -4.3)


def test_probe_is_judged_against_the_lock_point():
    # behind the DTC the lock point lies a DTC delay after ref_clk
    state = loop.probe_state(synthetic_run(GOOD_CODES, start_ps=352.0), VDD, 350.0)
    assert state["error_ps"] == pytest.approx(352.0, abs=0.05)
    with pytest.raises(measure.MeasurementError):
        loop.probe_state(synthetic_run(GOOD_CODES, start_ps=352.0), VDD, -4.3)
    with pytest.raises(measure.MeasurementError):
        loop.probe_state(synthetic_run(GOOD_CODES, start_ps=-3.0), VDD, 350.0)


def test_lock_guard_is_judged_against_threshold_3():
    late = dict(FIT, thresholds_ps=[t + 350.0 for t in FIT["thresholds_ps"]])
    run = synthetic_run(GOOD_CODES, start_ps=352.0)
    assert loop.judge_cycles(run, VDD, late, PRESET)["lock_fault"] == 0
    assert loop.judge_cycles(run, VDD, FIT, PRESET)["lock_fault"] == 1


def test_worst_model_error_in_both_orders():
    assert loop.worst_error(3.0, 25.0) == 25.0
    assert loop.worst_error(25.0, 3.0) == 25.0
    with pytest.raises(ValueError):
        loop.worst_error(float("nan"), 3.0)


@pytest.mark.parametrize("values", [(3.0, 25.0, 7.0), (25.0, 7.0, 3.0), (7.0, 3.0, 25.0), (3.0, 7.0, 25.0)])
def test_worst_of_three_comparisons_in_every_place(values):
    assert loop.worst_error(*values) == 25.0


def test_worst_of_nothing_or_of_a_missing_replay_fails():
    with pytest.raises(ValueError):
        loop.worst_error()
    with pytest.raises(ValueError):
        loop.worst_error(3.0, 7.0, float("nan"))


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
    assert run["code"].size == 7 and np.all(run["code"] == 3) and run["captured"] == 3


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
