import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import agreement  # noqa: E402

STEP = 20.0 * np.exp(-np.arange(200) / 30.0) * np.cos(np.arange(200) / 12.0)


def test_equal_trajectories_read_zero():
    assert agreement.compare(STEP, STEP.copy()) == 0.0


def test_doubled_trajectory_reads_at_least_half():
    assert agreement.compare(STEP, 2.0 * STEP) >= 50.0
    assert agreement.compare(STEP, 0.5 * STEP) == pytest.approx(50.0)


def test_known_offset_reads_its_share_of_the_peak():
    assert agreement.compare(STEP, STEP + 2.0) == pytest.approx(10.0)


def test_sign_error_reads_twice_the_peak():
    assert agreement.compare(STEP, -STEP) == pytest.approx(200.0)


@pytest.mark.parametrize("measured", [
    STEP[:150],
    np.where(np.arange(200) == 7, np.nan, STEP),
    STEP.reshape(2, 100),
    np.array([]),
])
def test_garbled_trajectory_raises(measured):
    with pytest.raises(agreement.AgreementError):
        agreement.compare(STEP, measured)


def test_flat_model_raises():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(np.zeros(200), STEP)
