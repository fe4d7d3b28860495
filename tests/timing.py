"""Where a test run's time goes: per shared result and per test, its wall
time and the ngspice runs made for it (count and their summed wall time).

conftest puts an ngspice shim first on PATH that logs, for every run, the
result or test it was made for (NRERL_RESULT) and its start and end; shared()
and each test's report write their own wall times. At the end of the run the
controller writes build/reports/ci_time.md from both.
"""
import json
import os
import shutil
import time
from collections import defaultdict
from pathlib import Path

SHIM = """#!/bin/sh
# ngspice as the test run calls it, its run logged for the time table (tests/timing.py)
t0=$(date +%s.%N)
"{real}" "$@"
rc=$?
echo "${{NRERL_RESULT:-?}} $t0 $(date +%s.%N)" >> "{log}"
exit $rc
"""


def install_shim(root):
    """An ngspice shim first on PATH of this process and its children (no-op
    without ngspice: the tests then say nokit as they would)."""
    real = shutil.which("ngspice")
    if not real:
        return
    folder = Path(root) / "bin"
    folder.mkdir(parents=True, exist_ok=True)
    if Path(real).parent == folder:
        return
    shim = folder / "ngspice"
    tmp = folder / f"ngspice.{os.getpid()}"
    tmp.write_text(SHIM.format(real=real, log=Path(root) / "times" / "ngspice.log"))
    tmp.chmod(0o755)
    tmp.replace(shim)
    (Path(root) / "times").mkdir(exist_ok=True)
    os.environ["PATH"] = f"{folder}{os.pathsep}{os.environ['PATH']}"


class for_result:
    """NRERL_RESULT = key while a shared result is made (ngspice runs are
    counted to it), and its wall time written when done."""

    def __init__(self, root, key):
        self.root, self.key = Path(root), key

    def __enter__(self):
        self.before = os.environ.get("NRERL_RESULT")
        os.environ["NRERL_RESULT"] = self.key
        self.t0 = time.time()

    def __exit__(self, *exc):
        wall = time.time() - self.t0
        if self.before is None:
            os.environ.pop("NRERL_RESULT", None)
        else:
            os.environ["NRERL_RESULT"] = self.before
        folder = self.root / "times"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"shared-{self.key}.json").write_text(json.dumps({"key": self.key, "wall_s": wall}))


def record_test(root, report):
    """One line per test phase: nodeid, when, seconds."""
    folder = Path(root) / "times"
    folder.mkdir(parents=True, exist_ok=True)
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    with open(folder / f"tests-{worker}.jsonl", "a") as fh:
        fh.write(json.dumps({"nodeid": report.nodeid, "when": report.when, "s": report.duration,
                             "outcome": report.outcome}) + "\n")


def _ngspice(root):
    runs = defaultdict(lambda: [0, 0.0])
    log = Path(root) / "times" / "ngspice.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            key, t0, t1 = line.rsplit(" ", 2)
            runs[key][0] += 1
            runs[key][1] += float(t1) - float(t0)
    return runs


def table(root, wall_s, items):
    """Markdown time table of one run folder: the shared results, then the
    longest tests (their own time: a test waiting on a result another worker
    makes shows the wait as its setup)."""
    root = Path(root)
    runs = _ngspice(root)
    shared = sorted((json.loads(p.read_text()) for p in (root / "times").glob("shared-*.json")),
                    key=lambda r: -r["wall_s"])
    tests = defaultdict(float)
    for path in (root / "times").glob("tests-*.jsonl"):
        for line in path.read_text().splitlines():
            rec = json.loads(line)
            tests[rec["nodeid"]] += rec["s"]
    total_runs = sum(n for n, _ in runs.values())
    total_core_s = sum(s for _, s in runs.values())
    lines = [f"Run {root.name}: {items} test items, wall {wall_s:.0f} s; ngspice {total_runs} runs, "
             f"{total_core_s / 60:.0f} core-min", "",
             "| shared result | wall (s) | ngspice runs | ngspice core-s |", "|---|---|---|---|"]
    for rec in shared:
        n, s = runs.get(rec["key"], (0, 0.0))
        lines.append(f"| {rec['key']} | {rec['wall_s']:.0f} | {n} | {s:.0f} |")
    lines += ["", "| test (its own time, longest 40) | wall (s) | ngspice runs | ngspice core-s |",
              "|---|---|---|---|"]
    for nodeid, s in sorted(tests.items(), key=lambda kv: -kv[1])[:40]:
        n, cs = runs.get(nodeid, (0, 0.0))
        lines.append(f"| {nodeid} | {s:.0f} | {n} | {cs:.0f} |")
    return "\n".join(lines) + "\n"
