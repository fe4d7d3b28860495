"""Listed misses: a test of a figure GAPS.md lists as not met carries
`@pytest.mark.gap(<row>)`. While the row stands its failure is reported, not
a CI failure; once it passes it fails CI until the row leaves GAPS.md. A mark
naming a row GAPS.md does not hold fails too.
"""
import re
from pathlib import Path

GAPS = Path(__file__).resolve().parent.parent / "GAPS.md"


class GapsError(ValueError):
    """GAPS.md cannot be read as the gap list."""


def rows(text):
    """Row numbers of the gap list's table."""
    found = [int(m[1]) for m in re.finditer(r"^\| *(\d+) *\|", text, re.M)]
    if len(found) != len(set(found)):
        raise GapsError("GAPS.md numbers a row twice")
    return set(found)


def verdict(row, passed, listed):
    """(outcome, message) of a test marked gap(row): a failure of a listed
    row is a listed miss ("passed", the row), a pass is a failure (the row
    should leave), and so is a row GAPS.md does not hold."""
    if row not in listed:
        return "failed", f"marked as a listed miss of GAPS.md row {row}, which GAPS.md does not hold"
    if passed:
        return "failed", f"the listed miss of GAPS.md row {row} now passes: take the row and the mark out"
    return "passed", f"listed miss, GAPS.md row {row}"


def judge(report, row, text):
    """Turn a gap-marked test's call report into its verdict (text: GAPS.md).
    Returns the listed-miss line for CI's output, or None."""
    try:
        listed = rows(text)
    except GapsError as err:
        report.outcome, report.longrepr = "failed", f"the gap list cannot be read: {err}"
        return None
    crash = getattr(report.longrepr, "reprcrash", None)
    said = crash.message if crash else report.longreprtext
    why = said.strip().splitlines()[:1] if report.failed else []
    report.outcome, message = verdict(row, report.passed, listed)
    if report.outcome == "failed":
        report.longrepr = message
        return None
    report.longrepr = None
    return f"{report.nodeid}: {message}: {' '.join(why)}"

