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


def test_read_log_takes_the_spread_of_mismatch_samples(tmp_path):
    log = tmp_path / "dcc.log"
    log.write_text("$ signoff sim build/crossings/bomrell_crossings.toml dcc --corner ss_cold\n"
                   "commit c863ccd\n"
                   "dcc ss_cold mismatch: trim_code=28..37(sigma 3.1), tap_swing_v=0.7076, "
                   "duty_pct=49.7..50.43(sigma 0.25)\n"
                   "\nexit 0, 10.4 min\n")
    result = crossings.read_log(log)
    assert result["commit"] == "c863ccd"
    assert result["figures"]["trim_code"] == (28.0, 37.0)
    assert result["figures"]["tap_swing_v"] == (0.7076, 0.7076)
    assert result["figures"]["duty_pct"] == (49.7, 50.43)
    assert crossings.number(result["figures"]["duty_pct"]) == "49.7 to 50.43"
    assert crossings.number(result["figures"]["tap_swing_v"]) == "0.7076"


def test_write_doc_keeps_the_tables_of_blocks_without_logs(tmp_path, monkeypatch):
    doc = tmp_path / "crossings.md"
    kept = ["## restart (restart)", "", "| Crossing | Run | first_edge_abs_ps | Rows not met |",
            "|---|---|---|---|", "| ss_cold | exit 0, 2.0 min | 402.5 | none |",
            "| ff_hot_low | exit 1, 2.2 min | 1279.2 | restart_edge missed |",
            "| ss_bcs | not run | | |"]
    doc.write_text("# Crossings\n\n" + "\n".join(kept) + "\n\n## Summary\n\nold\n")
    runs = tmp_path / "runs"
    (runs / "ss_cold").mkdir(parents=True)
    (runs / "ss_cold" / "outbuf.log").write_text(
        "$ signoff sim\noutbuf ss_cold: duty_pct=51.39, rise_ps=24.88\n\nexit 0, 0.5 min\n")
    monkeypatch.setattr(crossings, "DOC", doc)
    monkeypatch.setattr(crossings, "RUNS", runs)
    crossings.write_doc()
    text = doc.read_text()
    assert "\n".join(kept) in text
    assert "| ss_cold | exit 0, 0.5 min | 51.39 | 24.88 | none | none | none |" in text
    assert "| ff_hot_low | not run |" in text
    assert "restart at ff_hot_low" in text and "restart at ss_bcs" in text
    assert "outbuf at ff_hot_low" in text
