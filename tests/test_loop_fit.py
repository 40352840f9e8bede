import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import spicerun  # noqa: E402

STEP_HZ = 10e6
UNIT_HZ = 0.66e6


def tank(at_usual_hz):
    """A DCO whose fine 16 lies at_usual_hz at the usual tt code (36), 10 MHz a coarse code."""
    def frequency(coarse, fine, stress=False):
        return {"freq": at_usual_hz + (coarse - 36) * STEP_HZ + (fine - 16) * UNIT_HZ}
    return frequency


@pytest.fixture
def at_tt(monkeypatch):
    monkeypatch.setenv("BOMRELL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


@pytest.mark.parametrize("at_usual_hz, codes, final", [
    (3.984e9, [38], 38),     # 16 MHz low: two codes up, then it stays
    (4.013e9, [35], 35),     # 13 MHz high: one code down
    (3.998e9, [], 36),       # within half a step: no move
])
def test_each_move_of_the_search_is_reported_before_its_runs(monkeypatch, at_tt, at_usual_hz,
                                                             codes, final):
    monkeypatch.setattr(loop.dco_sim, "measure", tank(at_usual_hz))
    seen = []
    with ThreadPoolExecutor(2) as pool:
        fit = loop.fit_dco(pool, moved=seen.append)
    assert seen == codes
    assert fit["coarse"] == final
    assert fit["coarse_step_hz"] == pytest.approx(STEP_HZ)
    assert fit["hz_per_unit"] == pytest.approx(UNIT_HZ)


def test_a_bank_that_does_not_tune_fails_the_search(monkeypatch, at_tt):
    monkeypatch.setattr(loop.dco_sim, "measure", lambda coarse, fine, stress=False: {"freq": 4.0e9})
    with ThreadPoolExecutor(2) as pool, pytest.raises(spicerun.SimulationError):
        loop.fit_dco(pool, moved=lambda code: None)
