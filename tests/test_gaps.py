"""The listed-miss rule (tests/gaps.py) on made-up reports and gap lists."""
import pytest
from _pytest.reports import TestReport

import gaps

LIST = "| # | figure |\n|---|---|\n| 1 | a |\n| 4 | b |\n"


def _report(outcome):
    return TestReport("t.py::test_x", ("t.py", 1, "test_x"), {}, outcome,
                      "AssertionError: 0.72 < 1.0" if outcome == "failed" else None, "call")


def test_rows_read_off_the_table():
    assert gaps.rows(LIST) == {1, 4}


@pytest.mark.parametrize("text", ["| 1 | a |\n| 1 | b |\n"], ids=["row-twice"])
def test_garbled_gap_list_fails(text):
    report = _report("failed")
    assert gaps.judge(report, 1, text) is None and report.outcome == "failed"


def test_failure_of_a_listed_row_is_a_reported_miss():
    report = _report("failed")
    line = gaps.judge(report, 4, LIST)
    assert report.outcome == "passed" and "GAPS.md row 4" in line and "0.72 < 1.0" in line


def test_pass_of_a_listed_row_fails():
    report = _report("passed")
    assert gaps.judge(report, 4, LIST) is None and report.outcome == "failed"
    assert "now passes" in str(report.longrepr)


@pytest.mark.parametrize("outcome", ["passed", "failed"])
def test_mark_of_a_row_not_listed_fails(outcome):
    report = _report(outcome)
    assert gaps.judge(report, 7, LIST) is None and report.outcome == "failed"
    assert "does not hold" in str(report.longrepr)


def test_the_gap_list_reads():
    assert gaps.rows(gaps.GAPS.read_text())
