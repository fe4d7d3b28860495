"""Where a test run's time goes: per shared result and per test, its wall
time and the ngspice runs made for it (count and their summed wall time).

conftest puts an ngspice shim first on PATH that keeps the whole run at one
ngspice a core and logs, for every run, the result or test it was made for
(NRERL_RESULT) and its start and end; shared() and each test's report write
their own wall times. At the end of the run the controller writes
build/reports/ci_time.md from both.
"""
import json
import os
import shutil
import time
from collections import defaultdict
from pathlib import Path

SHIM = """#!/bin/sh
# ngspice as the test run calls it: at most {slots} runs at once over every
# worker (a run holds one of the slot files' locks; benches hand out all their
# runs side by side and wait here), each run logged for the time table
while :; do
  for i in $(seq 1 {slots}); do
    exec 9>"{root}/bin/slot$i"
    if flock -n 9; then
      t0=$(date +%s.%N)
      "{real}" "$@"
      rc=$?
      echo "${{NRERL_RESULT:-?}} $t0 $(date +%s.%N)" >> "{root}/times/ngspice.log"
      exit $rc
    fi
  done
  sleep 0.5
done
"""


def install_shim(root):
    """The ngspice shim first on PATH of this process and its children: one
    run a core at most (no-op without ngspice: the tests then say nokit as
    they would)."""
    real = shutil.which("ngspice")
    if not real:
        return
    root = Path(root)
    folder = root / "bin"
    if Path(real).parent == folder:
        return
    folder.mkdir(parents=True, exist_ok=True)
    (root / "times").mkdir(exist_ok=True)
    shim = folder / "ngspice"
    tmp = folder / f"ngspice.{os.getpid()}"
    tmp.write_text(SHIM.format(real=real, root=root, slots=len(os.sched_getaffinity(0))))
    tmp.chmod(0o755)
    tmp.replace(shim)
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


def record_entries(root, nodeid, n):
    """A test that checked n Liberty entries against a fresh measurement."""
    folder = Path(root) / "times"
    folder.mkdir(parents=True, exist_ok=True)
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    with open(folder / f"entries-{worker}.jsonl", "a") as fh:
        fh.write(json.dumps({"nodeid": nodeid, "n": n}) + "\n")


def entries(root):
    """{nodeid: Liberty entries it checked} of a run."""
    out = {}
    for path in (Path(root) / "times").glob("entries-*.jsonl"):
        for line in path.read_text().splitlines():
            rec = json.loads(line)
            out[rec["nodeid"]] = out.get(rec["nodeid"], 0) + rec["n"]
    return out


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
    checked = entries(root)
    lines = [f"Run {root.name}: {items} test items, {sum(checked.values())} Liberty entries checked against "
             f"a fresh measurement ({len(checked)} items), wall {wall_s:.0f} s; ngspice {total_runs} runs, "
             f"{total_core_s / 60:.0f} core-min", "",
             "| shared result | wall (s) | ngspice runs | ngspice core-s |", "|---|---|---|---|"]
    for rec in shared:
        n, s = runs.get(rec["key"], (0, 0.0))
        lines.append(f"| {rec['key']} | {rec['wall_s']:.0f} | {n} | {s:.0f} |")
    lines += ["", "| test function (its items together) | items | longest item (s) | ngspice runs | ngspice core-s |",
              "|---|---|---|---|---|"]
    groups = defaultdict(lambda: [0, 0.0, 0, 0.0])
    for nodeid, s in tests.items():
        g = groups[nodeid.split("[")[0]]
        n, cs = runs.get(nodeid, (0, 0.0))
        g[0], g[1], g[2], g[3] = g[0] + 1, max(g[1], s), g[2] + n, g[3] + cs
    for name, (count, longest, n, cs) in sorted(groups.items(), key=lambda kv: (-kv[1][3], -kv[1][1]))[:30]:
        lines.append(f"| {name} | {count} | {longest:.0f} | {n} | {cs:.0f} |")
    lines += ["", "| test (its own time, longest 40) | wall (s) | ngspice runs | ngspice core-s |",
              "|---|---|---|---|"]
    for nodeid, s in sorted(tests.items(), key=lambda kv: -kv[1])[:40]:
        n, cs = runs.get(nodeid, (0, 0.0))
        lines.append(f"| {nodeid} | {s:.0f} | {n} | {cs:.0f} |")
    return "\n".join(lines) + "\n"
