"""Shared fixtures: every cell of the template, built, extracted and simulated
once per test run, whichever pytest-xdist worker asks first.

A test that takes the `cell` fixture runs once per template cell: adding a cell
to the template adds all of its tests. The heavy results (layout, extraction,
chains, a fresh Liberty, the block) are made once per run under
build/tests/<run>/shared/ behind a file lock and read by every other worker;
each worker runs its own benches in build/tests/<run>/<worker>/.
"""
import fcntl
import json
import os
import pickle
import subprocess
import time
import uuid
from pathlib import Path

import pytest

import gaps
import timing
from nrerl import build, kit, per_bit, simulate
from nrerl.characterize import side_by_side
from nrerl import template as tmpl

CELLS = sorted(tmpl.load()["cells"])
RUNS = [r["name"] for r in tmpl.load()["block"]["runs"]]


def pytest_configure(config):
    # one id for the whole run, the same in every xdist worker
    worker_input = getattr(config, "workerinput", None)
    if worker_input:
        config.nrerl_run = worker_input["testrunuid"]
    else:   # the controller hands its id to the workers (xdist's --testrunuid)
        config.nrerl_run = getattr(config.option, "testrunuid", None) or uuid.uuid4().hex
        if hasattr(config.option, "testrunuid"):
            config.option.testrunuid = config.nrerl_run
    config.nrerl_niced = False
    config.nrerl_t0 = time.time()
    config.nrerl_misses = []
    config.addinivalue_line("markers", "gap(row): a listed miss of GAPS.md row `row` (tests/gaps.py)")
    _CONFIG[:] = [config]
    timing.install_shim(run_root(config))


def pytest_sessionstart(session):
    # every test needs the kit; without it each one reports nokit and fails
    try:
        kit.root()
    except kit.NoKit as err:
        session.config.nokit = str(err)


def pytest_runtest_setup(item):
    os.environ["NRERL_RESULT"] = item.nodeid   # ngspice runs of the test's own (tests/timing.py)
    reason = getattr(item.config, "nokit", None)
    if reason:
        pytest.fail(reason, pytrace=False)
    # the flow runs go out first and keep their cores (ngspice is held to one
    # run a core by the shim): a worker lowers its priority for good once it
    # runs anything else
    if (_long_key(item) or (len(LONG), None))[0] > 0 and not item.config.nrerl_niced:
        os.nice(tmpl.load()["checks"]["test_worker_nice"])
        item.config.nrerl_niced = True


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    report = (yield).get_result()
    mark = item.get_closest_marker("gap")
    if mark is None or report.when != "call":
        return
    miss = gaps.judge(report, mark.args[0], gaps.GAPS.read_text())
    if miss:
        report.user_properties.append(("listed_miss", miss))


_CONFIG = []


def pytest_runtest_logreport(report):
    # the controller sees every worker's reports: it writes them once
    config = _CONFIG[0]
    if not getattr(config, "workerinput", None):
        timing.record_test(run_root(config), report)
        config.nrerl_misses += [v for k, v in report.user_properties if k == "listed_miss"]


def pytest_terminal_summary(terminalreporter, config):
    misses = sorted(config.nrerl_misses)
    terminalreporter.write_sep("=", f"{len(misses)} listed misses (GAPS.md; not failing CI)")
    for line in misses:
        terminalreporter.write_line(line)


def pytest_sessionfinish(session):
    if getattr(session.config, "workerinput", None):
        return
    root = run_root(session.config)
    text = timing.table(root, time.time() - session.config.nrerl_t0, session.testscollected)
    report = tmpl.BUILD / "reports" / "ci_time.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"\ntime table of this run: {report}\n" + text.splitlines()[0])


class SharedError(RuntimeError):
    """A shared result failed to be made (in whichever worker made it)."""


def run_root(config):
    return tmpl.BUILD / "tests" / f"run-{config.nrerl_run[:12]}"


def shared(config, key, make):
    """make() once per test run for all workers; its result is pickled. A
    failure is kept too, so a second worker reports it instead of redoing it."""
    folder = run_root(config) / "shared"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{key}.pkl"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not path.is_file():
            try:
                with timing.for_result(run_root(config), key):
                    value = ("ok", make())
            except Exception as err:  # noqa: BLE001 - kept and raised in every worker
                value = ("error", f"{type(err).__name__}: {err}")
            path.write_bytes(pickle.dumps(value))
        status, value = pickle.loads(path.read_bytes())
    if status == "error":
        raise SharedError(f"{key}: {value}")
    return value


def count_entries(request, n):
    """The test checked n Liberty entries against a fresh measurement (the
    run's total is printed at its end, tests/timing.py)."""
    timing.record_entries(run_root(request.config), request.node.nodeid, n)


def shared_dir(config, key):
    path = run_root(config) / "shared" / key
    path.mkdir(parents=True, exist_ok=True)
    return path


# ---------------------------------------------------------------- order

# the tests (or fixtures) behind the long results, longest first: each flow
# run of the block (3-5 min side by side in a clean-clone run), then the
# results many tests read (each cell's chains, 9-10 min beside the flows),
# then the widest benches; every other item is a few runs side by side
LONG = ({"block", "first_block", "stripe_fixed", "stripe_unfixed"},
        {"chains"},
        {"test_isolation_gate_phase", "test_fanout_of_four", "test_cut_backward_gate_loses_recovery"})


def _long_key(item):
    """(rank, result) of the long result a test needs first, or None."""
    names = {item.originalname, *item.fixturenames}
    params = getattr(item, "callspec", None)
    for rank, group in enumerate(LONG):
        hit = sorted(group & names)
        if not hit:
            continue
        key = hit[0]
        if key in ("block", "chains"):          # one result per parameter
            key += "-" + str(params.params.get(key, params.params.get("cell")))
        elif key == "first_block":
            key = f"block-{RUNS[0]}"
        elif key.startswith("test_"):           # each test is its own result
            key = item.nodeid
        return rank, key
    return None


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(config, items):
    """Tests go out one by one in this order (make test: --maxschedchunk 1):
    the first test of each long result first, longest first, so that they
    run side by side from the start (a worker that takes a test of a result
    another worker is making waits for it), each followed by a short test,
    as xdist hands every worker two to begin with; then the rest in pytest's
    order."""
    leaders, seen = [], set()
    for item in items:
        key = _long_key(item)
        if key and key[1] not in seen:
            seen.add(key[1])
            leaders.append((key[0], item))
    leaders = [item for _, item in sorted(leaders, key=lambda pair: pair[0])]
    short = iter([item for item in items if _long_key(item) is None])
    front = [i for leader in leaders for i in (leader, next(short, None)) if i is not None]
    placed = {id(i) for i in front}
    items[:] = front + [item for item in items if id(item) not in placed]


# ---------------------------------------------------------------- per cell

def cell_gds_of(config, tpl, name):
    return shared(config, f"gds-{name}", lambda: build.build_cell(tpl, name))


def extracted_of(config, tpl, name):
    """(extracted spice, CDL internal net -> extracted node) of the built cell."""
    cell_gds_of(config, tpl, name)
    return shared(config, f"extract-{name}",
                  lambda: build.extracted(tpl, name, shared_dir(config, f"extract-{name}")))


def part_of(config, tpl, name):
    spice, internal = extracted_of(config, tpl, name)
    return simulate.part(tpl, name, spice, internal)


def claim_of(tpl, cells):
    """(pvt entry, vphi_v) of the first claimed PVT point holding every one of
    `cells`: where a test of them at one point runs (its process corner and
    temperature)."""
    for pvt, vphi, claimed in tmpl.claimed_pvts(tpl):
        if set(cells) <= set(claimed):
            return pvt, vphi
    raise AssertionError(f"no claimed PVT point holds all of {sorted(cells)} (supply.claims)")


def claimed_runs(tpl, cell):
    """(process corner, temperature, T, vphi) of every run the supply claim
    of `cell` stands on: every process corner and T at each temperature."""
    sim = tpl["sim"]
    return [(c, temp, t, vphi) for temp, (vphi, cells) in sorted(tmpl.claims(tpl).items()) if cell in cells
            for c in sim["process_corners"] for t in sim["t_ns"]]


def _chains(config, tpl, key, parts, runs, report=None):
    """chain() of parts() at each run (corner, temperature, T, vphi), once a
    run: {(corner, temp_c, t_ns): result with its vphi_v}, also written to
    `report` when given."""
    def make():
        sim = tpl["sim"]
        work = shared_dir(config, key)

        def one(run):
            corner, temp, t_ns, vphi = run
            res = simulate.chain(parts(), corner, t_ns, vphi, sim["bits"], sim["n_stages"],
                                 work / f"{corner}_{temp:g}C_{t_ns}", tpl=tpl, temp_c=temp)
            return {**res, "vphi_v": vphi}

        out = dict(zip([r[:3] for r in runs], side_by_side(one, runs)))
        if report:
            report.parent.mkdir(parents=True, exist_ok=True)
            report.write_text(json.dumps({f"{c} {temp:g}C T={t}ns": r for (c, temp, t), r in out.items()},
                                         indent=1, default=str))
        return out
    return shared(config, key, make)


def kit_runs_of(config, tpl):
    """The kit's flop chain at the nominal PVT point, every T of sim.t_ns
    (per_bit.kit_runs), once a run: {t_ns: simulate.kit_chain result}."""
    pvt = tmpl.nominal(tpl)[0]
    return shared(config, "kit_chain",
                  lambda: per_bit.kit_runs(tpl, pvt["corner"], pvt["temp_c"], tpl["sim"]["t_ns"],
                                           shared_dir(config, "kit_chain")))


def chains_of(config, tpl, name):
    """The extracted cell in a chain at every run of its supply claim:
    {(corner, temp_c, t_ns): simulate.chain result}; the figures go to build/reports/."""
    return _chains(config, tpl, f"chains-{name}", lambda: [part_of(config, tpl, name)],
                   claimed_runs(tpl, name), tmpl.BUILD / "reports" / f"{name}_chain.json")


@pytest.fixture(scope="session")
def tpl():
    return tmpl.load()


@pytest.fixture(scope="session", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="session")
def cell_gds(request, tpl, cell):
    return cell_gds_of(request.config, tpl, cell)


@pytest.fixture(scope="session")
def cell_cdl(tpl, cell):
    return build.cell_cdl(tpl, cell)


@pytest.fixture(scope="session")
def extracted(request, tpl, cell):
    return extracted_of(request.config, tpl, cell)


@pytest.fixture(scope="session")
def part(request, tpl, cell):
    return part_of(request.config, tpl, cell)


@pytest.fixture(scope="session")
def chains(request, tpl, cell):
    return chains_of(request.config, tpl, cell)


@pytest.fixture(scope="session")
def workdir(request):
    """A run folder of this test worker (pytest-xdist names it gw0, gw1, ...)."""
    path = run_root(request.config) / os.environ.get("PYTEST_XDIST_WORKER", "main")
    path.mkdir(parents=True, exist_ok=True)
    return Path(path)


# ---------------------------------------------------------------- the block

def block_make(work, *args):
    """block/Makefile in run folder `work` with make arguments args."""
    env = dict(os.environ, TMPDIR="/tmp")   # yosys/abc want a short writable TMPDIR
    return subprocess.run(["make", "--no-print-directory", "-f", str(tmpl.ROOT / "block" / "Makefile"),
                           f"NRERL_WORK={work}", *args],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env, check=False)


def block_run(config, key, run, *extra, targets=("all",)):
    """One run of the test block (block/Makefile's targets, make -k) in its
    own folder, once per test run: (folder, exit code, output tail, run name)."""
    def make():
        tpl = tmpl.load()
        for cell in tpl["cells"]:   # views/nrerl.mk reads build/cells/<cell>.gds
            cell_gds_of(config, tpl, cell)
        work = shared_dir(config, key)
        res = block_make(work, f"NRERL_RUN={run}", "-k", *extra, *targets)
        (work / "make.log").write_text(res.stdout)
        return work, res.returncode, "\n".join(res.stdout.splitlines()[-30:]), run
    return shared(config, key, make)


@pytest.fixture(scope="session", params=RUNS)
def block(request):
    """Each flow-placed run of block.runs."""
    return block_run(request.config, f"block-{request.param}", request.param)


@pytest.fixture(scope="session")
def first_block(request):
    """The first run of block.runs (the same run the `block` fixture makes)."""
    return block_run(request.config, f"block-{RUNS[0]}", RUNS[0])
