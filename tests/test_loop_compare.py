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


def model_cycles(offset_hz, kp_scale=1.0, gain_scale=1.0, latency=None, start_ps=1.0):
    """The ten cycles as the model gives them, in the form that judge_cycles returns."""
    parameters = loop.model_parameters(FIT)
    parameters = dataclasses.replace(parameters, kp_acquire=int(round(parameters.kp_acquire * kp_scale)),
                                     latency=latency or parameters.latency)
    # the fine gain scaled about the preset's whole units, where the DCO is read before the enable
    units = int(loop.preset_code(FIT))
    parameters = dataclasses.replace(parameters, fine_hz_per_unit=parameters.fine_hz_per_unit * gain_scale,
                                     f16_hz=parameters.f16_hz + (gain_scale - 1) * (16 - units) * FIT["hz_per_unit"])
    logic = loop_model.LoopLogic(parameters, PRESET_LSB, coarse=FIT["coarse"])
    size = loop.CYCLES + 1
    reference = reference_offsets(size)
    run = loop_model.simulate(parameters, size, logic, error_s=start_ps * 1e-12, offset_hz=offset_hz,
                              reference_s=reference, captured=[-1])
    before = FIT["f_zero_hz"] + FIT["hz_per_unit"] * int(loop.preset_code(FIT)) + offset_hz
    return {"errors_ps": (run["x"][:-1] - reference) * 1e12, "reference_s": reference,
            "dco_before_hz": before, "captured": -1, "codes": [int(c) for c in run["code"][:size - 2]]}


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
    closed = loop.compare_cycles(FIT, loop.preset_code(FIT), cycles)
    replayed = loop.compare_replay(FIT, loop.preset_code(FIT), cycles)
    assert closed > 20.0
    assert replayed > 20.0
    assert loop.worst_error(0.0, closed, replayed) > 20.0


def test_ten_cycles_with_the_dco_offset_misread_differ():
    cycles = model_cycles(0.2e6)
    cycles["dco_before_hz"] += 1.0e6
    assert loop.compare_cycles(FIT, loop.preset_code(FIT), cycles) > 20.0


# REPLAY
def replay_error(cycles):
    return loop.compare_replay(FIT, loop.preset_code(FIT), cycles)


@pytest.mark.parametrize("offset_hz", [-0.4e6, 0.2e6])
def test_replay_of_the_models_own_run_reads_zero(offset_hz):
    assert replay_error(model_cycles(offset_hz)) == pytest.approx(0.0, abs=1e-6)


def test_replay_with_twice_and_half_the_correction_reads_its_known_share():
    cycles = model_cycles(0.2e6)
    still = loop.replay_cycles(FIT, loop.preset_code(FIT), cycles, loop.held(loop.model_parameters(FIT)))
    correction = cycles["errors_ps"] - still
    cycles["errors_ps"] = still + 2.0 * correction
    assert replay_error(cycles) == pytest.approx(100.0, rel=1e-6)
    cycles["errors_ps"] = still + 0.5 * correction
    assert replay_error(cycles) == pytest.approx(50.0, rel=1e-6)


def test_replay_of_a_correction_of_the_wrong_sign_reads_200_percent():
    cycles = model_cycles(0.2e6)
    still = loop.replay_cycles(FIT, loop.preset_code(FIT), cycles, loop.held(loop.model_parameters(FIT)))
    cycles["errors_ps"] = 2 * still - cycles["errors_ps"]
    assert replay_error(cycles) == pytest.approx(200.0, rel=1e-6)


def test_replay_of_codes_of_the_wrong_sign_reads_large():
    cycles = model_cycles(0.2e6)
    cycles["codes"] = [-c if c != 9 else -7 for c in cycles["codes"]]
    assert replay_error(cycles) > 100.0


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_replay_of_a_dco_with_its_gain_off_by_2_reads_large(scale):
    assert replay_error(model_cycles(0.2e6, gain_scale=scale)) > 40.0


def test_replay_of_a_loop_one_cycle_slower_reads_over_the_limit():
    assert replay_error(model_cycles(0.2e6, latency=3)) > 20.0


@pytest.mark.parametrize("garble", [
    lambda c: c.pop("codes"),
    lambda c: c.pop("captured"),
    lambda c: c.update(codes=c["codes"][:4]),
    lambda c: c.update(codes=c["codes"][:-1] + [2]),
    lambda c: c.update(codes=c["codes"][:-1] + [11]),
    lambda c: c.update(codes=[float(v) for v in c["codes"]]),
    lambda c: c.update(codes=[]),
    lambda c: c.update(captured=0),
    lambda c: c.update(errors_ps=np.concatenate([c["errors_ps"][:-1], [np.nan]])),
    lambda c: c.update(reference_s=c["reference_s"][:3]),
])
def test_replay_of_missing_or_garbled_input_fails(garble):
    cycles = model_cycles(0.2e6)
    garble(cycles)
    with pytest.raises(Exception):
        replay_error(cycles)


# PHASE STEP
def start_state():
    return {"error_ps": -4.0, "dco_before_hz": FIT["f_zero_hz"] + FIT["hz_per_unit"] * 16 + 0.3e6, "captured": -3}


def predicted(fit, step_ps):
    start = start_state()
    return loop.model_cycles(fit, loop.preset_code(fit), start["error_ps"] + step_ps,
                             loop.planned_reference(loop.CYCLES + 1), start["dco_before_hz"], start["captured"])


def test_chosen_phase_step_clears_every_threshold():
    choice = loop.choose_phase_step(FIT, loop.preset_code(FIT), start_state())
    assert abs(choice["step_ps"]) <= loop.PHASE_STEP_RANGE_PS
    assert choice["clearance_ps"] >= loop.CLEARANCE_PS
    errors = predicted(FIT, choice["step_ps"])
    assert np.min(np.abs(errors[:, None] - np.array(FIT["thresholds_ps"])[None, :])) == \
        pytest.approx(choice["clearance_ps"])


def test_phase_step_moves_off_a_threshold_that_a_comparison_sits_on():
    errors = predicted(FIT, 0.0)
    fit = dict(FIT, thresholds_ps=sorted(FIT["thresholds_ps"][:4] + [errors[3] + 0.1] + FIT["thresholds_ps"][5:]))
    assert loop.clearance_ps(errors, fit["thresholds_ps"]) < 0.2
    choice = loop.choose_phase_step(fit, loop.preset_code(fit), start_state())
    assert choice["step_ps"] != 0.0
    assert loop.clearance_ps(predicted(fit, choice["step_ps"]), fit["thresholds_ps"]) >= loop.CLEARANCE_PS


def test_no_phase_step_with_the_clearance_fails(monkeypatch):
    errors = predicted(FIT, 0.0)
    fit = dict(FIT, thresholds_ps=sorted(FIT["thresholds_ps"][:4] + [errors[3] + 0.1] + FIT["thresholds_ps"][5:]))
    monkeypatch.setattr(loop, "PHASE_STEP_RANGE_PS", 0.5)
    with pytest.raises(loop.spicerun.SimulationError):
        loop.choose_phase_step(fit, loop.preset_code(fit), start_state())


def test_planned_reference_matches_the_test_grid():
    assert loop.planned_reference(loop.CYCLES + 1) == pytest.approx(reference_offsets(loop.CYCLES + 1))
