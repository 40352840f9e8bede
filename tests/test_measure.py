import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402


def sine(freq, duration, points_per_cycle=64, phase=0.0):
    time = np.arange(0, duration, 1 / (freq * points_per_cycle))
    return time, np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(4.0e9, 5e-9)
    assert measure.frequency(time, value) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_tells_double():
    time, value = sine(8.0e9, 5e-9)
    assert measure.frequency(time, value) == pytest.approx(8.0e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    time, value = sine(1e9, 3e-9, phase=-np.pi / 2)
    rise = measure.crossings(time, value, 0.0, "rise")
    fall = measure.crossings(time, value, 0.0, "fall")
    assert rise[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.75e-9, abs=1e-13)


def test_cycles_between_counts_32():
    fast = np.arange(0, 100) * 0.25e-9 + 0.01e-9
    slow = np.array([0.0, 8e-9, 16e-9])
    assert list(measure.cycles_between(fast, slow)) == [32, 32]


def test_cycles_between_finds_a_short_count():
    fast = np.delete(np.arange(0, 100) * 0.25e-9 + 0.01e-9, 40)
    slow = np.array([0.0, 8e-9, 16e-9])
    assert list(measure.cycles_between(fast, slow)) == [32, 31]


def test_phase_error_sign():
    reference = np.arange(5) * 8e-9
    late = reference[1:] + 20e-12
    early = reference[1:] - 20e-12
    assert np.allclose(measure.phase_errors(reference, late), 20e-12)
    assert np.allclose(measure.phase_errors(reference, early), -20e-12)


def test_settle_index():
    codes = np.array([9, 9, 5, 3, -1, 1, -1, 1] + [1, -1] * 40)
    assert measure.settle_index(codes, hold=64) == 4
    assert measure.settle_index(codes[:60], hold=64) is None
    assert measure.settle_index(np.append(codes, 3)) is None


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2, 3], [0, np.nan, 0, 1]),
])
def test_garbled_input_fails(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, value, 0.5)


def test_flat_signal_has_no_frequency():
    with pytest.raises(measure.MeasurementError):
        measure.frequency(np.arange(10.0), np.zeros(10))


def ramps(rise_s, fall_s, period=1e-9, count=3, step=1e-13):
    """Trapezoid between 0 and 1 with the given 0-100% rise and fall times."""
    time = np.arange(0, count * period, step)
    phase = np.mod(time, period)
    value = np.clip(np.minimum((phase - 0.1e-9) / rise_s, (0.6e-9 - phase) / fall_s + 1), 0, 1)
    return time, value


def test_transition_times_of_known_ramps():
    time, value = ramps(20e-12, 50e-12)
    rise = measure.transition_times(time, value, 0.1, 0.9, "rise")
    fall = measure.transition_times(time, value, 0.1, 0.9, "fall")
    assert rise == pytest.approx(np.full(3, 16e-12), abs=2e-14)
    assert fall == pytest.approx(np.full(3, 40e-12), abs=2e-14)


def test_transition_times_tell_double():
    time, value = ramps(40e-12, 40e-12)
    assert measure.transition_times(time, value, 0.1, 0.9)[0] == pytest.approx(32e-12, abs=2e-14)


def test_transition_times_skip_a_runt():
    time = np.linspace(0, 1e-9, 1001)
    value = np.interp(time, [0, 0.1e-9, 0.2e-9, 0.3e-9, 0.5e-9, 0.52e-9],
                      [0, 0.5, 0, 0, 1, 1])
    times = measure.transition_times(time, value, 0.1, 0.9)
    assert times.size == 1
    assert times[0] == pytest.approx(0.16e-9, abs=2e-12)


@pytest.mark.parametrize("low, high", [(0.9, 0.1), (0.5, 0.5)])
def test_transition_levels_out_of_order_fail(low, high):
    time, value = ramps(20e-12, 20e-12)
    with pytest.raises(measure.MeasurementError):
        measure.transition_times(time, value, low, high)


def test_flat_signal_has_no_transition():
    with pytest.raises(measure.MeasurementError):
        measure.transition_times(np.arange(10.0), np.zeros(10), 0.1, 0.9)
