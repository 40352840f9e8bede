import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import loop_model  # noqa: E402

BLOCKS = json.loads((ROOT / "tests/cases/model_blocks_tt.json").read_text())
STEP_HZ = 3.0e6
CYCLES = 11


def ten_cycles(kp_scale=1.0, held=False, fraction=0.3):
    """Phase error (ps) of the ten cycles' case in the model: lock, then the DCO 3 MHz slow from cycle 1."""
    parameters, units = loop_model.at_fraction(loop_model.parameters_from_blocks(BLOCKS), fraction)
    parameters = dataclasses.replace(parameters, kp_acquire=int(round(parameters.kp_acquire * kp_scale)),
                                     kp_track=int(round(parameters.kp_track * kp_scale)))
    if held:
        parameters = dataclasses.replace(parameters, kp_acquire=0, ki_acquire=0, kp_track=0, ki_track=0)
    logic = loop_model.LoopLogic(parameters, int(round(units * 4096)), coarse=parameters.coarse_lock_code)
    run = loop_model.simulate(parameters, CYCLES, logic, step_hz=-STEP_HZ, step_cycle=1)
    return run["x"][:-1] * 1e12


MODEL = ten_cycles()
HELD = ten_cycles(held=True)


def test_equal_trajectories_read_zero():
    assert agreement.compare(MODEL, MODEL.copy(), HELD) == 0.0


def test_known_difference_reads_its_share_of_the_correction():
    correction = HELD - MODEL
    measured = MODEL + 0.1 * correction
    assert agreement.compare(MODEL, measured, HELD) == pytest.approx(10.0)


@pytest.mark.parametrize("scale", [0.7, 1.4])
def test_proportional_gain_off_reads_over_the_limit(scale):
    assert agreement.compare(MODEL, ten_cycles(kp_scale=scale), HELD) > 20.0


@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9])
def test_held_loop_reads_far_over(fraction):
    model = ten_cycles(fraction=fraction)
    held = ten_cycles(fraction=fraction, held=True)
    assert agreement.compare(model, held, held) == pytest.approx(100.0)


def test_doubled_trajectory_reads_at_least_half():
    assert agreement.compare(MODEL, 2.0 * MODEL, HELD) >= 50.0


def test_measurement_on_the_other_side_reads_twice_the_correction():
    assert agreement.compare(MODEL, 2 * MODEL - HELD, HELD) == pytest.approx(100.0)
    assert agreement.compare(MODEL, 3 * MODEL - 2 * HELD, HELD) == pytest.approx(200.0)


@pytest.mark.parametrize("measured", [
    MODEL[:7],
    np.where(np.arange(CYCLES) == 4, np.nan, MODEL),
    np.tile(MODEL, (2, 1)),
    np.array([]),
])
def test_garbled_measurement_raises(measured):
    with pytest.raises(agreement.AgreementError):
        agreement.compare(MODEL, measured, HELD)


def test_garbled_held_run_raises():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(MODEL, MODEL, HELD[:-1])
    with pytest.raises(agreement.AgreementError):
        agreement.compare(MODEL, MODEL, np.full(CYCLES, np.inf))


def test_loop_that_corrects_nothing_raises():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(HELD, MODEL, HELD)


def test_single_cycle_raises():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(MODEL[:1], MODEL[:1], HELD[:1])
