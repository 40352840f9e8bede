import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_read_log_takes_figures_rows_and_exit():
    result = crossings.read_log(CASES / "crossing_restart_missed.log")
    assert result["exit"] == 1 and result["minutes"] == pytest.approx(2.2)
    assert result["figures"]["first_edge_abs_ps"] == pytest.approx(1279.2)
    assert result["figures"]["first_edge_ps"] == pytest.approx(-1279.2)
    assert "release" not in result["figures"]
    assert result["rows"] == [("restart_edge", "missed",
                               "1279.17 ps (at most 500) at ff_hot_low")]


def test_read_log_of_a_run_not_made_and_of_a_cut_log(tmp_path):
    assert crossings.read_log(tmp_path / "none.log") is None
    cut = tmp_path / "cut.log"
    cut.write_text((CASES / "crossing_restart_missed.log").read_text().split("exit 1")[0])
    with pytest.raises(ValueError):
        crossings.read_log(cut)
