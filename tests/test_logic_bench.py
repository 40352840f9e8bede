"""Log reading of the logic bench, on hand-written logs in tests/cases/logic."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_all_pass():
    failures, records = logic.judge_cases(lines("all_pass.log"), "logic_tb", 3)
    assert failures == 0
    assert len(records) == 3


def test_one_fail_counts_one():
    failures, _ = logic.judge_cases(lines("one_fail.log"), "logic_tb", 3)
    assert failures == 1


def test_assertion_messages_count_as_failures():
    failures, _ = logic.judge_cases(lines("assertion_only.log"), "logic_tb", 3)
    assert failures == 2


@pytest.mark.parametrize("name", ["case_missing.log", "miscounted.log", "garbled.log"])
def test_incomplete_or_garbled_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.judge_cases(lines(name), "logic_tb", 3)


def test_wrong_case_count_fails():
    with pytest.raises(logic.BenchError):
        logic.judge_cases(lines("all_pass.log"), "logic_tb", 4)


def test_lock_times():
    times = logic.lock_times(lines("one_fail.log"))
    assert times == {"tt": pytest.approx(80.048), "ss": None, "ff": pytest.approx(80.448)}


def test_missing_lock_time_fails():
    with pytest.raises(logic.BenchError):
        logic.lock_times(lines("miscounted.log"))


def test_reset_counts():
    assert logic.judge_reset(lines("reset_pass.log")) == 0
    assert logic.judge_reset(lines("reset_two.log")) == 2


def test_truncated_reset_log_fails():
    with pytest.raises(logic.BenchError):
        logic.judge_reset(lines("reset_truncated.log"))
