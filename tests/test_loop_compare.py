import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import loop_model  # noqa: E402

FIT = {"coarse": 36, "f16_hz": 4.0e9 - 0.3 * 0.69e6, "hz_per_unit": 0.69e6, "coarse_step_hz": 10.0e6,
       "f_zero_hz": 4.0e9 - 16.3 * 0.69e6, "thresholds_ps": [-23.8, -17.8, -10.8, -4.3, 3.2, 10.2, 16.2, 23.3],
       "divider_delay_s": 250e-12, "restart_error_ps": -240.0}
PRESET_LSB = int(round(loop.preset_code(FIT) * 4096))
CAPTURED = 9  # the comparison before the enable, 40 ps late in the settling run


def model_settling(start_ps=40.0, held=False):
    parameters = loop.model_parameters(FIT)
    if held:
        parameters = loop.held(parameters)
    return loop_model.trajectory(parameters, loop.COMPARE_CYCLES, PRESET_LSB, error_ps=start_ps,
                                 offset_hz=loop.OFFSET_HZ, track=False, coarse=FIT["coarse"],
                                 captured=[CAPTURED])


def test_settling_run_equal_to_the_model_reads_zero():
    model = model_settling()
    run = {"error_ps": model["error_ps"].copy(), "preset_lsb": PRESET_LSB, "captured": CAPTURED}
    assert loop.compare_settling(FIT, run) == pytest.approx(0.0, abs=1e-9)


def test_settling_run_off_by_a_quarter_of_the_correction_reads_25_percent():
    model = model_settling()
    correction = np.max(np.abs(model["error_ps"] - model_settling(held=True)["error_ps"]))
    errors = model["error_ps"].copy()
    errors[1:] += 0.25 * correction
    run = {"error_ps": errors, "preset_lsb": PRESET_LSB, "captured": CAPTURED}
    assert loop.compare_settling(FIT, run) == pytest.approx(25.0, rel=1e-6)


def test_settling_run_as_the_held_loop_reads_100_percent():
    run = {"error_ps": model_settling(held=True)["error_ps"], "preset_lsb": PRESET_LSB, "captured": CAPTURED}
    assert loop.compare_settling(FIT, run) == pytest.approx(100.0, rel=1e-6)


def test_short_settling_run_fails():
    model = model_settling()
    run = {"error_ps": model["error_ps"][:loop.COMPARE_CYCLES - 1], "preset_lsb": PRESET_LSB, "captured": CAPTURED}
    with pytest.raises(Exception):
        loop.compare_settling(FIT, run)


def reference_offsets(size):
    """The placed reference's edges against a 125 MHz grid: fast by STEP_HZ from the middle of period STEP_AT - 1."""
    fraction = loop.STEP_HZ / 4.0e9
    late = np.maximum(np.arange(size) - loop.STEP_AT + 0.5, 0.0)
    return -fraction * loop.PERIOD * late / (1 + fraction)


def model_cycles(offset_hz, kp_scale=1.0):
    """The ten cycles as the model gives them, in the form that judge_cycles returns."""
    parameters = loop.model_parameters(FIT)
    parameters = dataclasses.replace(parameters, kp_acquire=int(round(parameters.kp_acquire * kp_scale)))
    logic = loop_model.LoopLogic(parameters, PRESET_LSB, coarse=FIT["coarse"])
    size = loop.CYCLES + 1
    reference = reference_offsets(size)
    run = loop_model.simulate(parameters, size, logic, error_s=1e-12, offset_hz=offset_hz, reference_s=reference,
                              captured=[-1])
    before = FIT["f_zero_hz"] + FIT["hz_per_unit"] * int(loop.preset_code(FIT)) + offset_hz
    return {"errors_ps": (run["x"][:-1] - reference) * 1e12, "reference_s": reference,
            "dco_before_hz": before, "captured": -1}


def test_ten_cycles_equal_to_the_model_read_zero():
    cycles = model_cycles(0.2e6)
    assert loop.compare_cycles(FIT, loop.preset_code(FIT), cycles) == pytest.approx(0.0, abs=1e-6)


def test_ten_cycles_with_twice_the_error_read_over_half():
    cycles = model_cycles(0.2e6)
    cycles["errors_ps"] = 2 * cycles["errors_ps"]
    assert loop.compare_cycles(FIT, loop.preset_code(FIT), cycles) >= 50.0


@pytest.mark.parametrize("scale", [0.7, 1.4])
def test_ten_cycles_of_a_loop_with_kp_off_read_over_the_limit(scale):
    cycles = model_cycles(0.2e6, kp_scale=scale)
    assert loop.compare_cycles(FIT, loop.preset_code(FIT), cycles) > 20.0


def test_ten_cycles_with_the_dco_offset_misread_differ():
    cycles = model_cycles(0.2e6)
    cycles["dco_before_hz"] += 1.0e6
    assert loop.compare_cycles(FIT, loop.preset_code(FIT), cycles) > 20.0
