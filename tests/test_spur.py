import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spur_reader as spur  # noqa: E402

CARRIER = 4.0e9
REFERENCE = 125e6
START = 20e-9
STOP = START + 13 / REFERENCE


def modulated_edges(tones, carrier=CARRIER, duration=140e-9, ramp_hz_per_s=0.0):
    """Rising edges of a carrier whose phase leads by sum(beta sin(2 pi f t + theta)) rad."""
    index = np.arange(int(duration * carrier))
    edges = index / carrier
    for _ in range(20):
        lead = sum(beta * np.sin(2 * np.pi * f * edges + theta) for f, beta, theta in tones)
        lead = lead + np.pi * ramp_hz_per_s * edges ** 2
        edges = (index - lead / (2 * np.pi)) / carrier
    return edges


# KNOWN LEVELS
def test_tone_at_reference_reads_its_index():
    beta = 4e-3
    result = spur.worst_spur(modulated_edges([(REFERENCE, beta, 0.4)]), START, STOP)
    assert result["offset_hz"] == pytest.approx(REFERENCE)
    assert result["dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_twice_the_index_reads_six_db_more():
    weak = spur.worst_spur(modulated_edges([(REFERENCE, 2e-3, 1.0)]), START, STOP)
    strong = spur.worst_spur(modulated_edges([(REFERENCE, 4e-3, 1.0)]), START, STOP)
    assert strong["dbc"] - weak["dbc"] == pytest.approx(6.02, abs=0.1)


def test_tone_between_grid_steps_reads_its_index():
    beta = 4e-3
    result = spur.worst_spur(modulated_edges([(131.3e6, beta, 0.7)]), START, STOP)
    assert result["offset_hz"] == pytest.approx(131.3e6, abs=3e6)
    assert result["dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.15)


@pytest.mark.parametrize("offset", [2 / (STOP - START), 30e6, 62.5e6, 200e6])
def test_tone_from_twice_the_window_rate_up_reads_its_index(offset):
    beta = 4e-3
    for theta in (0.0, 0.8, 1.6, 2.4):
        result = spur.worst_spur(modulated_edges([(offset, beta, theta)]), START, STOP)
        assert result["dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.7)


def test_cubic_trend_reads_the_same_tone():
    edges = modulated_edges([(REFERENCE, 4e-3, 0.3)])
    quadratic = spur.worst_spur(edges, START, STOP)
    cubic = spur.worst_spur(edges, START, STOP, order=3)
    assert cubic["dbc"] == pytest.approx(quadratic["dbc"], abs=0.05)
    with pytest.raises(spur.SpurError):
        spur.worst_spur(edges, START, STOP, order=4)


def test_early_edge_is_a_phase_lead():
    edges = np.arange(64) / CARRIER
    edges[40] -= 1e-12
    phase, carrier = spur.excess_phase(edges)
    assert carrier == pytest.approx(CARRIER, rel=1e-3)
    assert phase[40] == pytest.approx(2 * np.pi * 1e-12 * CARRIER, rel=0.05)


def test_frequency_ramp_goes_to_the_drift():
    ramp = 40e3 / (STOP - START)
    result = spur.worst_spur(modulated_edges([(REFERENCE, 1e-3, 0.0)], ramp_hz_per_s=ramp),
                             START, STOP)
    assert result["drift_hz"] == pytest.approx(40e3, rel=0.02)
    assert result["dbc"] == pytest.approx(20 * np.log10(0.5e-3), abs=0.3)


# WORST OF TWO
def test_worst_of_two_offsets_in_both_orders():
    half = REFERENCE / 2
    first = spur.worst_spur(modulated_edges([(half, 1e-3, 0.2), (REFERENCE, 5e-3, 0.9)]),
                            START, STOP)
    second = spur.worst_spur(modulated_edges([(half, 5e-3, 0.2), (REFERENCE, 1e-3, 0.9)]),
                             START, STOP)
    assert first["offset_hz"] == pytest.approx(REFERENCE)
    assert second["offset_hz"] == pytest.approx(half)
    assert first["dbc"] == pytest.approx(20 * np.log10(2.5e-3), abs=0.5)
    assert spur.level_at(first, half) == pytest.approx(20 * np.log10(0.5e-3), abs=0.5)


def test_tone_above_band_is_left_out():
    edges = modulated_edges([(2 * REFERENCE, 8e-3, 0.0), (REFERENCE, 1e-3, 0.0)])
    result = spur.worst_spur(edges, START, STOP)
    assert result["offset_hz"] == pytest.approx(REFERENCE)


# GARBLED OR MISSING INPUT
def test_missing_edge_raises():
    edges = modulated_edges([(REFERENCE, 1e-3, 0.0)])
    with pytest.raises(spur.SpurError):
        spur.worst_spur(np.delete(edges, 200), START, STOP)


@pytest.mark.parametrize("garble", ["nan", "reversed", "empty", "few", "short"])
def test_garbled_edges_raise(garble):
    edges = modulated_edges([(REFERENCE, 1e-3, 0.0)])
    if garble == "nan":
        edges[100] = np.nan
    elif garble == "reversed":
        edges = edges[::-1]
    elif garble == "empty":
        edges = np.array([])
    elif garble == "few":
        edges = edges[:10]
    elif garble == "short":
        edges = edges[edges < START + 50e-9]
    with pytest.raises(spur.SpurError):
        spur.worst_spur(edges, START, STOP)


def test_window_too_short_for_band_raises():
    edges = modulated_edges([(REFERENCE, 1e-3, 0.0)])
    with pytest.raises(spur.SpurError):
        spur.worst_spur(edges, START, START + 8 / REFERENCE)


def test_negative_amplitude_raises():
    with pytest.raises(spur.SpurError):
        spur.dbc([-1e-3])
