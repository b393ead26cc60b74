from pathlib import Path

import pytest

from angleclock.logic import read_bench, read_reset, read_route_violations, read_slack
from angleclock.measure import MeasureError

CASES_FOLDER = Path(__file__).parent / "cases"
CASES = ["lock_after_enable", "clear_on_disable", "ref_held_high", "ref_held_low",
         "ref_absent", "fdiv_three_times", "fdiv_stopped", "ref_alternating"]


def text(name):
    return (CASES_FOLDER / name).read_text()


def test_clean_bench():
    failures, cases = read_bench(text("lock_detect_bench_pass.log"), CASES)
    assert failures == 0
    assert all(passed for passed, _ in cases.values())
    assert "0.94 us" in cases["ref_held_low"][1]


def test_one_failed_case():
    failures, cases = read_bench(text("lock_detect_bench_one_failure.log"), CASES)
    assert failures == 1
    assert not cases["fdiv_three_times"][0]
    assert cases["fdiv_stopped"][0]


@pytest.mark.parametrize("name", ["lock_detect_bench_wrong_count.log", "lock_detect_bench_missing_case.log",
                                  "lock_detect_bench_truncated.log", "lock_detect_bench_garbled.log"])
def test_bad_bench_log_fails(name):
    with pytest.raises(MeasureError):
        read_bench(text(name), CASES)


def test_unknown_case_fails():
    with pytest.raises(MeasureError):
        read_bench(text("lock_detect_bench_pass.log"), CASES[:-1])


def test_reset_counts():
    assert read_reset(text("lock_detect_reset_clean.log")) == 0
    assert read_reset(text("lock_detect_reset_unknown.log")) == 12


@pytest.mark.parametrize("name", ["lock_detect_reset_no_samples.log", "lock_detect_reset_truncated.log",
                                  "lock_detect_reset_garbled.log"])
def test_bad_reset_log_fails(name):
    with pytest.raises(MeasureError):
        read_reset(text(name))


def test_worst_slack_in_both_orders():
    slow_worse = "setup_slack_slow 2.5\nhold_slack_slow -0.02\nsetup_slack_fast 5.0\nhold_slack_fast 0.3\n"
    fast_worse = "setup_slack_slow 5.0\nhold_slack_slow 0.3\nsetup_slack_fast 2.5\nhold_slack_fast -0.02\n"
    assert read_slack(slow_worse) == (2.5, -0.02)
    assert read_slack(fast_worse) == (2.5, -0.02)


@pytest.mark.parametrize("report", [
    "setup_slack_slow 2.5\nhold_slack_slow 0.3\nsetup_slack_fast 2.5\n",
    "setup_slack_slow 2.5\nhold_slack_slow 0.3\nsetup_slack_fast 2.5\nhold_slack_fast INF\n",
    "setup_slack_slow 1000000000000000019884624838656.0000\nhold_slack_slow 0.3\nsetup_slack_fast 2.5\nhold_slack_fast 0.1\n",
    "setup_slack_slow 2.5\nhold_slack_slow 0.3\nsetup_slack_fast 2.5\nhold_slack_fast 0.1\nhold_slack_fast 0.2\n",
    "",
])
def test_bad_slack_fails(report):
    with pytest.raises(MeasureError):
        read_slack(report)


def test_route_violations_take_the_last_count():
    log = "[INFO DRT-0199]   Number of violations = 14.\n[INFO DRT-0199]   Number of violations = 3.\n"
    assert read_route_violations(log) == 3
    with pytest.raises(MeasureError):
        read_route_violations("[INFO DRT-0195] Start detail routing.\n")
