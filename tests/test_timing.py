"""The time table of a test run (tests/timing.py) on made-up run folders:
what it sums and what it takes the greatest of, and a log it cannot read."""
import json

import pytest

import timing

FN = "tests/test_x.py::test_y"


def _folder(tmp_path, seconds, log_lines):
    times = tmp_path / "times"
    times.mkdir()
    (times / "tests-gw0.jsonl").write_text("".join(
        json.dumps({"nodeid": f"{FN}[{i}]", "when": "call", "s": s, "outcome": "passed"}) + "\n"
        for i, s in enumerate(seconds)))
    (times / "shared-chains.json").write_text(json.dumps({"key": "chains", "wall_s": 12.0}))
    (times / "ngspice.log").write_text("".join(line + "\n" for line in log_lines))
    timing.record_entries(tmp_path, f"{FN}[0]", 3)
    timing.record_entries(tmp_path, f"{FN}[1]", 4)
    return tmp_path


@pytest.mark.parametrize("seconds", [[5.0, 30.0], [30.0, 5.0]], ids=["longest-last", "longest-first"])
def test_table_sums_and_takes_the_longest(tmp_path, seconds):
    root = _folder(tmp_path, seconds, ["chains 0 2.5", "chains 10 11", f"{FN}[1] 0 4"])
    text = timing.table(root, 100, 2)
    assert text.startswith(f"Run {root.name}: 2 test items, 7 Liberty entries checked against a fresh "
                           "measurement (2 items), wall 100 s; ngspice 3 runs, 0 core-min")
    assert "| chains | 12 | 2 | 4 |" in text
    assert f"| {FN} | 2 | 30 | 1 | 4 |" in text


def test_unreadable_ngspice_log_raises(tmp_path):
    """Deliberate test bug: a log line without its times."""
    root = _folder(tmp_path, [1.0], ["chains 0 2.5", "chains started"])
    with pytest.raises(ValueError):
        timing.table(root, 10, 1)
