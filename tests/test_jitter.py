import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import jitter  # noqa: E402

RATE = 250e6
DURATION = 2e-3


def record():
    return np.arange(int(RATE * DURATION)) / RATE


def tone(frequency, peak):
    time = record()
    return time, peak * np.sin(2 * np.pi * frequency * time + 0.3)


# KNOWN ANSWERS
def test_tone_inside_band_reads_its_rms():
    time, error = tone(1.0e6, 2e-12)
    assert jitter.integrated_jitter(time, error) == pytest.approx(2e-12 / np.sqrt(2), rel=0.02)


def test_two_tones_add_in_power():
    time, first = tone(50e3, 1e-12)
    _, second = tone(30e6, 3e-12)
    expected = np.sqrt((1e-12 ** 2 + 3e-12 ** 2) / 2)
    assert jitter.integrated_jitter(time, first + second) == pytest.approx(expected, rel=0.02)


def test_white_time_error_reads_its_band_share():
    # White samples of sigma spread their power evenly up to RATE/2, so the
    # band holds sigma^2 (f_high - f_low) / (RATE / 2).
    sigma = 1e-12
    time = record()
    error = np.random.default_rng(5).normal(0.0, sigma, time.size)
    expected = sigma * np.sqrt((100e6 - 10e3) / (RATE / 2))
    assert jitter.integrated_jitter(time, error) == pytest.approx(expected, rel=0.03)


# BAND EDGES
def test_tone_below_low_edge_is_left_out():
    time, error = tone(8e3, 5e-12)
    assert jitter.integrated_jitter(time, error) < 0.02 * 5e-12


def test_tone_above_high_edge_is_left_out():
    time, error = tone(115e6, 5e-12)
    assert jitter.integrated_jitter(time, error) < 0.02 * 5e-12


def test_tone_just_inside_each_edge_is_counted():
    for frequency in (12e3, 95e6):
        time, error = tone(frequency, 5e-12)
        assert jitter.integrated_jitter(time, error) == pytest.approx(5e-12 / np.sqrt(2), rel=0.05)


def test_frequency_offset_is_not_jitter():
    time = record()
    assert jitter.integrated_jitter(time, 1e-3 * time) < 1e-15


# GARBLED INPUT
@pytest.mark.parametrize("time, error", [
    (np.array([]), np.array([])),
    (record()[:100], np.full(100, np.nan)),
    (record(), np.zeros((2, record().size // 2))),
    (record(), np.zeros(10)),
])
def test_garbled_record_raises(time, error):
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(time, error)


def test_uneven_time_raises():
    time, error = tone(1e6, 1e-12)
    time = time.copy()
    time[1000] += 0.3 / RATE
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(time, error)


def test_swapped_band_raises():
    time, error = tone(1e6, 1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(time, error, f_low=100e6, f_high=10e3)


def test_short_or_coarse_record_raises():
    time, error = tone(1e6, 1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(time[:20000], error[:20000])
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(time[::2], error[::2])
