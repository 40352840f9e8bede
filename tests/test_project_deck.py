import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import project_deck  # noqa: E402
import spicerun  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
threshold 0: bracket 0.125 ps, 0 wrong readings against it
t0_ps = -21.74
step_ps = 7.375
  comparisons = 49
Note: Simulation executed from .control section
"""


@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("BOMRELL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)

    def use(log):
        def run(path, name):
            (spicerun.workdir(name) / f"{name}.log").write_text(log)
            return spicerun.parse_figures(log)
        monkeypatch.setattr(project_deck.loop, "run_project_deck", run)
    return use


def test_figure_lines_keep_the_printed_values_and_skip_other_lines():
    assert project_deck.figure_lines(LOG) == ["t0_ps = -21.74", "step_ps = 7.375", "comparisons = 49"]


def test_every_figure_is_printed_once(deck, capsys):
    deck(LOG)
    assert project_deck.main(["x", "benches/tdc.sp", "tdc_thresholds", "--need", "step_ps"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["t0_ps = -21.74", "step_ps = 7.375", "comparisons = 49"]
    assert lines[3].startswith("cpu_minutes = ")


def test_a_missing_figure_fails(deck, capsys):
    deck(LOG.replace("step_ps = 7.375\n", ""))
    assert project_deck.main(["x", "benches/tdc.sp", "tdc_thresholds", "--need", "step_ps"]) == 1
    assert "step_ps" in capsys.readouterr().err


def test_a_failed_figure_fails(deck):
    deck(LOG.replace("step_ps = 7.375", "step_ps = failed"))
    assert project_deck.main(["x", "benches/tdc.sp", "tdc_thresholds", "--need", "step_ps"]) == 1


def test_a_failed_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def stopped(path, name):
        raise spicerun.SimulationError("tdc_thresholds: timestep too small")
    monkeypatch.setattr(project_deck.loop, "run_project_deck", stopped)
    assert project_deck.main(["x", "benches/tdc.sp", "tdc_thresholds"]) == 1
