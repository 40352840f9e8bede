import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import modes  # noqa: E402
from measure import MeasurementError  # noqa: E402

STOP = 6e-9


def cores_from_mix(mix, stop=STOP, steps_per_cycle=40, seed=3):
    """Four core signals (p minus n) holding each mode at its own amplitude and frequency, on an
    uneven time grid as the trap method leaves it."""
    points = int(round(stop * 4.0e9 * steps_per_cycle)) + 1
    time = np.linspace(0, stop, points)
    rng = np.random.default_rng(seed)
    time[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * (time[1] - time[0])
    cores = np.zeros((4, time.size))
    for name, (amplitude, freq, phase) in mix.items():
        wave = amplitude * np.sin(2 * np.pi * freq * time + phase)
        cores += np.outer(modes.MODES[name], wave)
    # a class-F third harmonic on the wanted mode, and a common DC level on every core
    cores += np.outer(modes.MODES["in_phase"], 0.1 * np.sin(2 * np.pi * 12.0e9 * time))
    return time, cores + 0.02


MIX = {"in_phase": (0.7, 4.0e9, 0.0), "mode2": (0.7e-3, 8.1e9, 0.4),
       "mode3": (2.2e-3, 4.6e9, 1.0), "mode4": (1.0e-3, 4.6e9, 2.0)}


def amplitudes_of(mix):
    time, cores = cores_from_mix(mix)
    return modes.mode_amplitudes(time, cores, 1e-9, STOP)


# KNOWN ANSWER

def test_known_mix_reads_each_mode():
    amplitudes = amplitudes_of(MIX)
    # the third harmonic adds 0.1 V peak to the in-phase signal's rms
    assert amplitudes["in_phase"] == pytest.approx(np.hypot(0.7, 0.1), rel=5e-3)
    for name in modes.OTHERS:
        assert amplitudes[name] == pytest.approx(MIX[name][0], rel=2e-2)


def test_known_mix_gives_the_pair_against_the_wanted_mode():
    db, name = modes.other_mode_db(amplitudes_of(MIX))
    expected = 20 * np.log10(np.hypot(2.2e-3, 1.0e-3) / np.hypot(0.7, 0.1))
    assert name == "mode3+4"
    assert db == pytest.approx(expected, abs=0.1)


def test_a_pure_wanted_mode_leaves_the_others_empty():
    mix = {"in_phase": (0.7, 4.0e9, 0.0)}
    amplitudes = amplitudes_of(mix)
    assert max(amplitudes[name] for name in modes.OTHERS) < 1e-9


# SWAPPED SIGN OR CORE

def test_a_swapped_core_moves_the_answer():
    time, cores = cores_from_mix(MIX)
    good, _ = modes.other_mode_db(modes.mode_amplitudes(time, cores, 1e-9, STOP))
    swapped = cores.copy()
    swapped[1] = -swapped[1]
    bad, _ = modes.other_mode_db(modes.mode_amplitudes(time, swapped, 1e-9, STOP))
    assert good < -45
    assert bad > -1


def test_cores_out_of_order_move_the_answer():
    time, cores = cores_from_mix(MIX)
    shuffled = cores[[0, 2, 1, 3]]
    db, _ = modes.other_mode_db(modes.mode_amplitudes(time, shuffled, 1e-9, STOP))
    assert db > -1


# STRONGEST OF UNEQUAL MODES

def test_picks_mode2_when_it_is_strongest():
    amplitudes = {"in_phase": 0.7, "mode2": 0.07, "mode3": 0.01, "mode4": 0.02}
    db, name = modes.other_mode_db(amplitudes)
    assert name == "mode2" and db == pytest.approx(-20.0, abs=1e-6)


def test_picks_the_pair_when_it_is_strongest():
    amplitudes = {"in_phase": 0.7, "mode2": 0.01, "mode3": 0.042, "mode4": 0.056}
    db, name = modes.other_mode_db(amplitudes)
    assert name == "mode3+4" and db == pytest.approx(-20.0, abs=1e-6)


def test_picks_the_strongest_from_signals_in_both_orders():
    low, high = (0.7e-3, 4.1e9, 0.0), (7e-3, 4.6e9, 0.5)
    first = amplitudes_of({"in_phase": MIX["in_phase"], "mode2": high, "mode3": low})
    second = amplitudes_of({"in_phase": MIX["in_phase"], "mode2": low, "mode3": high})
    assert modes.other_mode_db(first)[1] == "mode2"
    assert modes.other_mode_db(second)[1] == "mode3+4"
    assert modes.other_mode_db(first)[0] == pytest.approx(modes.other_mode_db(second)[0], abs=0.2)


# MISSING OR GARBLED INPUT

def test_three_cores_raise():
    time, cores = cores_from_mix(MIX)
    with pytest.raises(MeasurementError):
        modes.mode_amplitudes(time, cores[:3], 1e-9, STOP)


def test_ragged_cores_raise():
    time, cores = cores_from_mix(MIX)
    with pytest.raises(MeasurementError):
        modes.project(time, [cores[0], cores[1], cores[2], cores[3][:-5]])


def test_not_a_number_raises():
    time, cores = cores_from_mix(MIX)
    cores[2, 100] = np.nan
    with pytest.raises(MeasurementError):
        modes.mode_amplitudes(time, cores, 1e-9, STOP)


def test_time_going_back_raises():
    time, cores = cores_from_mix(MIX)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasurementError):
        modes.mode_amplitudes(time, cores, 1e-9, STOP)


def test_window_outside_the_run_raises():
    time, cores = cores_from_mix(MIX)
    with pytest.raises(MeasurementError):
        modes.mode_amplitudes(time, cores, 1e-9, 2 * STOP)
    with pytest.raises(MeasurementError):
        modes.mode_amplitudes(time, cores, 3e-9, 2e-9)


def test_missing_or_bad_amplitudes_raise():
    with pytest.raises(MeasurementError):
        modes.other_mode_db({"in_phase": 0.7, "mode2": 0.01, "mode3": 0.01})
    with pytest.raises(MeasurementError):
        modes.other_mode_db({"in_phase": 0.0, "mode2": 0.01, "mode3": 0.01, "mode4": 0.01})
    with pytest.raises(MeasurementError):
        modes.other_mode_db({"in_phase": 0.7, "mode2": np.nan, "mode3": 0.01, "mode4": 0.01})
