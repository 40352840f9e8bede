import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc  # noqa: E402

CODES = np.arange(dtc.TOP + 1)
LSB = 0.4
ZERO = 300.0


def straight(lsb=LSB):
    return ZERO + lsb * CODES


def bump(amplitude, centre, width=200.0):
    return amplitude * np.exp(-0.5 * ((CODES - centre) / width) ** 2)


def sampled(curve):
    return {code: float(curve[code]) for code in dtc.measured_codes()}


# KNOWN ANSWERS
def test_straight_curve():
    results, inl = dtc.figures(straight())
    assert results["range_ps"] == pytest.approx(LSB * dtc.TOP)
    assert results["lsb_ps"] == pytest.approx(LSB)
    assert abs(results["inl_ps"]) < 1e-9
    assert abs(results["dnl_lsb"]) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


@pytest.mark.parametrize("amplitude", [3.0, -3.0])
def test_injected_inl_keeps_its_sign(amplitude):
    results, _ = dtc.figures(straight() + bump(amplitude, 1000))
    assert results["inl_ps"] == pytest.approx(amplitude, rel=0.01)
    assert results["range_ps"] == pytest.approx(LSB * dtc.TOP, abs=1e-4)


def test_falling_curve_reads_a_negative_range():
    results, _ = dtc.figures(straight(-LSB))
    assert results["range_ps"] == pytest.approx(-LSB * dtc.TOP)
    assert results["lsb_ps"] == pytest.approx(-LSB)


@pytest.mark.parametrize("first, second", [(2.0, -3.0), (3.0, -2.0), (-2.0, 3.0), (-3.0, 2.0)])
def test_worst_inl_in_either_order(first, second):
    curve = straight() + bump(first, 500, 100) + bump(second, 1500, 100)
    results, _ = dtc.figures(curve)
    worst = first if abs(first) > abs(second) else second
    assert results["inl_ps"] == pytest.approx(worst, rel=0.02)


@pytest.mark.parametrize("step", [1.5, -0.8])
def test_dnl_at_a_carry(step):
    curve = straight()
    curve[1024:] += step * LSB
    results, _ = dtc.figures(curve)
    lsb = (curve[-1] - curve[0]) / dtc.TOP
    assert results["dnl_lsb"] == pytest.approx((LSB + step * LSB) / lsb - 1, rel=1e-6)


# COMPOSED CURVE
def test_composed_curve_follows_a_smooth_bow():
    truth = straight() + bump(5.0, 900, 400)
    curve = dtc.compose(sampled(truth))
    assert np.max(np.abs(curve - truth)) < 0.02


def test_composed_curve_keeps_the_bit_weights():
    weights = LSB * 2.0 ** np.arange(dtc.BITS)
    weights[2] *= 1.5  # two LSB heavy, so the carry from 7 to 8 steps back by one LSB
    truth = ZERO + np.array([sum(w for b, w in enumerate(weights) if (code >> b) & 1) for code in CODES])
    curve = dtc.compose(sampled(truth))
    assert np.max(np.abs(curve - truth)) < 1e-9
    results, _ = dtc.figures(curve)
    assert results["dnl_lsb"] == pytest.approx(-2.0, abs=0.01)


def test_measured_codes_cover_every_bit_and_unit():
    codes = set(dtc.measured_codes())
    assert {2 ** bit for bit in range(dtc.BITS)} <= codes
    assert {256 * unit for unit in range(8)} <= codes
    assert {256 * unit - 1 for unit in range(1, 8)} <= codes
    assert dtc.TOP in codes


# NOISE
def test_white_noise_through_the_window():
    freq = np.logspace(4, 13, 2000)
    density = np.full(freq.size, 2e-11)
    current, window = 2e-3, 1e-9
    expected = 2e-11 * np.sqrt(window / 2) / current
    assert dtc.window_noise(freq, density, current, window) == pytest.approx(expected, rel=0.02)


def test_noise_sign_of_current_does_not_matter():
    freq = np.logspace(4, 11, 200)
    density = np.full(freq.size, 1e-11)
    assert dtc.window_noise(freq, density, -1e-3, 1e-10) == dtc.window_noise(freq, density, 1e-3, 1e-10)


# BROKEN INPUT
def test_missing_code_fails():
    delays = sampled(straight())
    del delays[1024]
    with pytest.raises(dtc.MeasureError):
        dtc.compose(delays)


def test_nan_delay_fails():
    delays = sampled(straight())
    delays[512] = float("nan")
    with pytest.raises(dtc.MeasureError):
        dtc.compose(delays)


@pytest.mark.parametrize("curve", [np.zeros(dtc.TOP + 1), np.arange(100.0),
                                   np.where(CODES == 7, np.nan, straight())])
def test_bad_curve_fails(curve):
    with pytest.raises(dtc.MeasureError):
        dtc.figures(curve)


@pytest.mark.parametrize("freq, density, current, window", [
    (np.logspace(4, 11, 5), np.ones(5), 1e-3, 1e-9),
    (np.logspace(4, 11, 50), np.full(50, np.nan), 1e-3, 1e-9),
    (np.logspace(11, 4, 50), np.ones(50), 1e-3, 1e-9),
    (np.logspace(4, 11, 50), np.ones(50), 0.0, 1e-9),
    (np.logspace(4, 11, 50), np.ones(50), 1e-3, -1e-9),
])
def test_bad_noise_input_fails(freq, density, current, window):
    with pytest.raises(dtc.MeasureError):
        dtc.window_noise(freq, density, current, window)


def test_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "noise_0.dat"
    path.write_text("1e4 2e-11\n1e5 x\n")
    with pytest.raises(ValueError):
        dtc.read_spectrum(path)
    path.write_text("1e4 2e-11\n")
    with pytest.raises(dtc.MeasureError):
        dtc.read_spectrum(path)


def test_missing_edge_figures_fail():
    found = {"edge_in_ps": 230.0}
    with pytest.raises(dtc.MeasureError):
        dtc.bias_points(found, 1.2)
