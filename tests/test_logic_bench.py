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


def test_loss_detect_times():
    times = logic.loss_detect_times(lines("loss_detect.log"))
    assert times == {"12mhz": pytest.approx(0.016), "minus_20mhz": pytest.approx(0.008)}


@pytest.mark.parametrize("text", ["loss_detect_us_step_12mhz = soon",
                                  "loss_detect_us_step_3mhz = 0.016",
                                  "loss_detect_us_step_12mhz = 0.016\nloss_detect_us_step_12mhz = 0.024"])
def test_garbled_or_repeated_loss_detect_time_fails(text):
    with pytest.raises(logic.BenchError):
        logic.loss_detect_times(text.splitlines())


def test_reset_counts():
    assert logic.judge_reset(lines("reset_pass.log")) == 0
    assert logic.judge_reset(lines("reset_two.log")) == 2


def test_truncated_reset_log_fails():
    with pytest.raises(logic.BenchError):
        logic.judge_reset(lines("reset_truncated.log"))


# UNION OF THE LOOP GROUPS
GROUPS = (("cold_start", (), 3), ("search_sweep_ss_p2", (), 2))


def group_logs():
    return {"cold_start": lines("all_pass.log"), "search_sweep_ss_p2": lines("group_sweep.log")}


def test_groups_add_up():
    failures, records = logic.judge_groups(group_logs(), GROUPS, 5)
    assert failures == 1
    assert len(records) == 5
    assert records[3].startswith("PASS search_sweep_ss_t0_p2")


def test_bench_groups_cover_every_case_once():
    names = [name for name, _, _ in logic.LOOP_GROUPS]
    assert len(names) == len(set(names))
    assert sum(count for _, _, count in logic.LOOP_GROUPS) == logic.LOOP_CASES == 164


@pytest.mark.parametrize("drop", ["cold_start", "search_sweep_ss_p2"])
def test_missing_group_fails(drop):
    logs = group_logs()
    del logs[drop]
    with pytest.raises(logic.BenchError, match=drop):
        logic.judge_groups(logs, GROUPS, 5)


def test_silent_group_fails():
    logs = group_logs()
    logs["search_sweep_ss_p2"] = []
    with pytest.raises(logic.BenchError, match="printed nothing"):
        logic.judge_groups(logs, GROUPS, 5)


def test_group_with_wrong_count_fails():
    for groups, expected in ((GROUPS[:1] + (("search_sweep_ss_p2", (), 3),), 6),
                             ((("cold_start", (), 2),) + GROUPS[1:], 4)):
        with pytest.raises(logic.BenchError):
            logic.judge_groups(group_logs(), groups, expected)


def test_groups_short_of_the_total_fail():
    with pytest.raises(logic.BenchError):
        logic.judge_groups(group_logs(), GROUPS, 6)


def test_lock_times_from_the_union():
    union = [line for name in ("cold_start", "search_sweep_ss_p2") for line in group_logs()[name]]
    assert logic.lock_times(union)["ss"] == pytest.approx(80.328)
    with pytest.raises(logic.BenchError):
        logic.lock_times(union + lines("all_pass.log"))


LISTED = {"ramp_2_units": "reason"}


def test_listed_miss_leaves_the_failures():
    records = lines("listed.log")
    failures, _ = logic.judge_cases(records, "logic_tb", 3)
    misses = logic.listed_misses(records, LISTED)
    assert failures == 2
    assert [line.split()[1] for line in misses] == ["ramp_2_units:"]


def test_listed_case_that_passes_is_no_miss():
    records = [line.replace("FAIL ramp_2_units:", "PASS ramp_2_units:") for line in lines("listed.log")]
    assert logic.listed_misses(records, LISTED) == []


def test_listed_case_with_an_assertion_error_stays_a_failure():
    records = [line.replace("assertion errors 0", "assertion errors 1") for line in lines("listed.log")]
    assert logic.listed_misses(records, LISTED) == []


def test_listed_case_missing_fails():
    records = [line for line in lines("listed.log") if not line.startswith("FAIL ramp_2_units:")]
    with pytest.raises(logic.BenchError, match="0 verdicts"):
        logic.listed_misses(records, LISTED)


def test_listed_case_repeated_fails():
    records = lines("listed.log")
    with pytest.raises(logic.BenchError, match="2 verdicts"):
        logic.listed_misses(records + [records[1]], LISTED)
