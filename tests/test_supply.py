"""The committed claims (amplitude and cells per temperature) are the rule's
choice on the extracted cells: the claimed cells meet every figure at every
process corner and T (their chains), and every edge of supply.edges (a run the
last search saw fail) fails again, one test item an edge."""
import copy
import dataclasses
import re
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CELLS, chains_of, part_of
from nrerl import simulate, supply
from nrerl import template as tmpl

EDGES = tmpl.load()["supply"]["edges"]


def _run(tpl, vphi=1.1, **over):
    """A chain result exactly at every limit of the template."""
    spec = tpl["sim"]["full_swing"]
    run = {"vphi_v": vphi, "logic_ok": True, "seqs": [[1]], "expected": [[1]], "peak_node": "stage 1 A",
           "peak_boot_v": tpl["kit"]["vgs_max_v"] - 1e-9,
           "full_swing": {"y_boosted_v": spec["boosted_over_vphi_min"] * vphi, "y_low_v": spec["low_max_v"]}}
    for key, value in over.items():
        if key in run["full_swing"]:
            run["full_swing"] = {**run["full_swing"], key: value}
        else:
            run[key] = value
    return run


def test_problems_at_every_limit_pass(tpl):
    assert supply.problems(_run(tpl), tpl) == []


PAST = [   # one stated figure one grid step of its own kind past its limit
    ({"peak_boot_v": "limit"}, "VGS_MAX"),
    ({"y_boosted_v": "under"}, "boosted"),
    ({"y_low_v": "over"}, "undriven rail"),
    ({"logic_ok": False}, "logic"),
]


def _past(tpl, over, vphi=1.1):
    base, step = _run(tpl, vphi), 1e-6
    values = {"limit": tpl["kit"]["vgs_max_v"], "under": base["full_swing"]["y_boosted_v"] - step,
              "over": base["full_swing"]["y_low_v"] + step}
    return _run(tpl, vphi, **{k: values.get(v, v) for k, v in over.items()})


@pytest.mark.parametrize("over, says", PAST)
def test_problems_just_past_each_limit(tpl, over, says):
    """Each gate of the supply choice, one grid step of its own kind past it."""
    found = supply.problems(_past(tpl, over), tpl)
    assert len(found) == 1 and says in found[0], found


@pytest.mark.parametrize("edge", [None, 0], ids=["bare", "an-edge"])
def test_problems_refuse_an_error(tpl, edge):
    """Deliberate test bug: a run that could not be made (run_one's
    {"error": ...}) is no verdict: problems raises, naming it, instead of
    listing the error as a missed figure (which "must fail" would take)."""
    run = {"error": "ngspice failed (rc=1)", **(EDGES[edge] if edge is not None else {})}
    name = supply.edge_id(EDGES[edge]) if edge is not None else "a chain run"
    with pytest.raises(supply.SupplyError, match=f"{re.escape(name)} could not be made.*ngspice failed"):
        supply.problems(run, tpl)
    with pytest.raises(supply.SupplyError):
        supply.first_failure([_run(tpl), run], tpl)


def test_claims_cover_a_nominal_point(tpl):
    """The nominal Liberty (views.pvt's first claimed point) exists and every
    claim is a candidate at a temperature of sim.temperatures_c."""
    claims = tmpl.claims(tpl)
    assert tmpl.nominal(tpl)[0]["name"] == tpl["views"]["pvt"][0]["name"]
    for temp, (vphi, cells) in claims.items():
        assert temp in tpl["sim"]["temperatures_c"] and vphi in tpl["sim"]["sweep"]["vphi_v"], temp
        assert cells and set(cells) <= set(CELLS), cells


def test_claimed_cells_meet_every_figure_at_every_process_corner(request, tpl, cell):
    """At each claimed temperature holding the cell: every process corner and
    T (the chains every other test reads) meets every stated figure."""
    runs = chains_of(request.config, tpl, cell)
    assert {k[0] for k in runs} == set(tpl["sim"]["process_corners"])
    for key, res in runs.items():
        assert supply.problems(res, tpl) == [], (cell, key)


# ---------------------------------------------------------------- the edges

@pytest.mark.parametrize("edge", EDGES, ids=[supply.edge_id(e) for e in EDGES])
def test_edge_fails_as_recorded(request, tpl, workdir, edge):
    """The edge's chain, run again, misses a stated figure; one that meets
    them all, or could not be made, fails the claims."""
    run = supply.run_one(tpl, part_of(request.config, tpl, edge["cell"]), edge["corner"], edge["temp_c"],
                         edge["t_ns"], edge["vphi_v"], workdir / "edges")
    assert supply.edge_faults(tpl, [run]) == {}


# the first edge of each temperature
FIRST_EDGES = [next(e for e in EDGES if e["temp_c"] == temp) for temp in sorted({e["temp_c"] for e in EDGES})]


@pytest.mark.parametrize("edge", FIRST_EDGES, ids=[supply.edge_id(e) for e in FIRST_EDGES])
def test_edge_fails_alike_at_the_energy_step(request, tpl, workdir, edge):
    """run_one is a verdict bench (sim.verdict_max_step_frac); at the energy
    benches' max step the edge misses the same stated figures."""
    fine = copy.deepcopy(tpl)
    fine["sim"]["verdict_max_step_frac"] = tpl["sim"]["max_step_frac"]
    kinds = []
    for name, t in (("verdict", tpl), ("energy", fine)):
        run = supply.run_one(t, part_of(request.config, tpl, edge["cell"]), edge["corner"], edge["temp_c"],
                             edge["t_ns"], edge["vphi_v"], workdir / f"edge_step_{name}")
        kinds.append(["VGS_MAX" if "VGS_MAX" in p else p.split()[0] for p in supply.problems(run, t)])
    assert kinds[0] and kinds[0] == kinds[1], kinds


def test_edges_are_those_the_claims_need(tpl):
    """supply.edges holds exactly the failures the claims stand on."""
    assert supply.check_edges(tpl, tpl["supply"]["claims"], EDGES) == []


def _claimed_at_claim(tpl, edges):
    # deliberate test bug: a claimed cell listed as failing at its own claim
    claim = tpl["supply"]["claims"][0]
    return edges + [{**edges[0], "temp_c": claim["temp_c"], "vphi_v": claim["vphi_v"], "cell": claim["cells"][0]}]


def _moved(tpl, edges):
    # deliberate test bug: one edge moved to another candidate of the sweep
    other = next(v for v in tpl["sim"]["sweep"]["vphi_v"] if v != edges[0]["vphi_v"])
    return [{**edges[0], "vphi_v": other}, *edges[1:]]


GARBLED = {   # deliberate test bugs: the committed list, one thing wrong
    "one-dropped": lambda tpl, e: e[:-1],
    "empty": lambda tpl, e: [],
    "one-twice": lambda tpl, e: e + e[:1],
    "claimed-cell-at-its-claim": _claimed_at_claim,
    "moved-to-another-candidate": _moved,
    "unknown-corner": lambda tpl, e: [{**e[0], "corner": "mos_xx"}, *e[1:]],
    "T-off-sim.t_ns": lambda tpl, e: [{**e[0], "t_ns": 75}, *e[1:]],
    "candidate-off-the-sweep": lambda tpl, e: [{**e[0], "vphi_v": 1.01}, *e[1:]],
    "temperature-not-swept": lambda tpl, e: [{**e[0], "temp_c": 0}, *e[1:]],
    "unknown-cell": lambda tpl, e: [{**e[0], "cell": "nrerl_nand9"}, *e[1:]],
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_edge_list_fails(tpl, garble):
    assert supply.check_edges(tpl, tpl["supply"]["claims"], GARBLED[garble](tpl, EDGES))


def test_edges_of_other_claims_fail(tpl):
    """The committed list against claims moved one candidate down at the
    first claimed temperature (deliberate test bug): not their edges."""
    found = copy.deepcopy(tpl["supply"]["claims"])
    sweep = sorted(tpl["sim"]["sweep"]["vphi_v"])
    found[0]["vphi_v"] = sweep[sweep.index(found[0]["vphi_v"]) - 1]
    assert supply.check_edges(tpl, found, EDGES)


def _edge_runs(tpl, edges, over):
    """Made-up results of `edges`, each with `over` (no ngspice)."""
    return [{**e, **_past(tpl, over, e["vphi_v"])} if over else {**e, **_run(tpl, e["vphi_v"])} for e in edges]


@pytest.mark.parametrize("over", [o for o, _ in PAST], ids=[s for _, s in PAST])
def test_edge_verdict_just_past_a_limit_holds(tpl, over):
    """Every edge one step past a limit: each fails as recorded."""
    assert supply.edge_faults(tpl, _edge_runs(tpl, EDGES, over)) == {}


@pytest.mark.parametrize("at", [0, -1])
def test_edge_verdict_names_the_one_at_every_limit(tpl, at):
    """Deliberate test bug: one edge's run meets every figure (at every limit),
    the rest fail: that one alone is named."""
    runs = _edge_runs(tpl, EDGES, PAST[0][0])
    runs[at] = _edge_runs(tpl, [EDGES[at]], None)[0]
    assert list(supply.edge_faults(tpl, runs)) == [supply.edge_id(EDGES[at])]


def test_edge_verdict_refuses_an_error(tpl):
    """Deliberate test bug: one edge's run is an ngspice error: no failure."""
    runs = _edge_runs(tpl, EDGES, PAST[0][0])
    runs[0] = {**EDGES[0], "error": "ngspice failed"}
    faults = supply.edge_faults(tpl, runs)
    assert list(faults) == [supply.edge_id(EDGES[0])] and faults[supply.edge_id(EDGES[0])].startswith("could not run")


@pytest.mark.parametrize("garble", ["missing", "no-subckt", "unknown-device"])
def test_edge_that_cannot_run_is_a_fault(request, tpl, tmp_path, garble):
    """Deliberate test bug: a claimed cell's extracted netlist removed or
    garbled (a copy): its run is named as not run, never taken for a failure."""
    claim = tpl["supply"]["claims"][0]
    part = part_of(request.config, tpl, claim["cells"][0])
    text, bad = Path(part.netlist).read_text(), tmp_path / "cell.spice"
    if garble != "missing":
        bad.write_text("garbage\n" if garble == "no-subckt" else text.replace("sg13_lv_nmos", "sg13_no_such_nmos", 1))
    run = supply.run_one(tpl, dataclasses.replace(part, netlist=str(bad)), tpl["sim"]["process_corners"][0],
                         claim["temp_c"], tpl["sim"]["t_ns"][0], claim["vphi_v"], tmp_path)
    assert [why.split(":")[0] for why in supply.edge_faults(tpl, [run]).values()] == ["could not run"]


# ---------------------------------------------------------------- the search, on made-up runs

THREE = ["nrerl_buf_x1", "nrerl_buft_x1", "nrerl_inv_x1"]
FAKE_SWEEP = [1.0, 1.1, 1.2]
LEGAL = {   # (temp_c, vphi_v) -> the cells that meet every figure there; the rest fail
    (25, 1.0): ["nrerl_buf_x1"], (25, 1.1): ["nrerl_buf_x1", "nrerl_inv_x1"], (25, 1.2): ["nrerl_inv_x1"],
    (125, 1.0): ["nrerl_buf_x1", "nrerl_buft_x1"], (125, 1.1): ["nrerl_buf_x1"],
    (125, 1.2): ["nrerl_buft_x1", "nrerl_inv_x1"],
}
# the rule's choice: 25 C the most legal cells; 125 C a tie, the higher wins; -40 C none
CLAIMS = [{"temp_c": 25, "vphi_v": 1.1, "cells": ["nrerl_buf_x1", "nrerl_inv_x1"]},
          {"temp_c": 125, "vphi_v": 1.2, "cells": ["nrerl_buft_x1", "nrerl_inv_x1"]}]


def _fake_tpl(tpl):
    fake = copy.deepcopy(tpl)
    fake["cells"] = {c: tpl["cells"][c] for c in THREE}
    fake["sim"]["temperatures_c"] = [-40, 25, 125]
    fake["sim"]["sweep"] = {"vphi_v": FAKE_SWEEP}
    return fake


def _fail_at(tpl, temp, vphi, cell):
    """Where a failing sequence first fails (spread over runs_of)."""
    return (THREE.index(cell) + 3 * FAKE_SWEEP.index(vphi) + temp) % len(supply.runs_of(tpl))


def _fake_run_one(tpl, p, corner, temp_c, t_ns, vphi, workroot, error_at=None):
    """run_one made up from LEGAL: a failing cell meets every figure up to
    _fail_at, then misses VGS_MAX; error_at (temp, vphi, cell, corner, T) is an error."""
    i = supply.runs_of(tpl).index((corner, t_ns))
    key = {"cell": p.cell, "corner": corner, "temp_c": temp_c, "t_ns": t_ns, "vphi_v": vphi}
    if error_at == (temp_c, vphi, p.cell, corner, t_ns):
        return {**key, "error": "ngspice failed"}
    fails = p.cell not in LEGAL.get((temp_c, vphi), []) and i >= _fail_at(tpl, temp_c, vphi, p.cell)
    return {**key, **(_past(tpl, PAST[0][0], vphi) if fails else _run(tpl, vphi))}


PARTS = {c: SimpleNamespace(cell=c) for c in THREE}


def _decided(tpl, made):
    """Whether a sequence's runs settle its cell: a failure, or every run."""
    return supply.first_failure(made, tpl) is not None or len(made) == len(supply.runs_of(tpl))


def _searched(monkeypatch, tpl, slots, first=frozenset()):
    monkeypatch.setattr(simulate, "cores", lambda: slots)
    monkeypatch.setattr(supply, "run_one", _fake_run_one)
    return supply.search(tpl, PARTS, None, first)


@pytest.mark.parametrize("slots", [1, 3, 8])
def test_search_follows_the_rule(monkeypatch, tpl, slots):
    """Every sequence is settled (a failure, or every run passing) but where
    the claims beat its candidate (never at an unclaimed temperature, never
    at a claim); the claims are the rule's, the edges failing runs, as many
    as the claims take."""
    fake = _fake_tpl(tpl)
    seqs = _searched(monkeypatch, fake, slots)
    claims = {c["temp_c"]: c["vphi_v"] for c in CLAIMS}
    for (temp, vphi, cell), made in seqs.items():
        assert all((r["temp_c"], r["vphi_v"], r["cell"]) == (temp, vphi, cell) for r in made)
        legal = cell in LEGAL.get((temp, vphi), [])
        assert not legal or supply.first_failure(made, fake) is None, (temp, vphi, cell)
        if not _decided(fake, made):
            assert temp in claims and vphi != claims[temp], (temp, vphi, cell)
    found, edges = supply.settle(fake, seqs)
    assert found == CLAIMS
    assert supply.check_edges(fake, found, edges) == []
    assert supply.edge_faults(fake, [_fake_run_one(fake, PARTS[e["cell"]], e["corner"], e["temp_c"], e["t_ns"],
                                                   e["vphi_v"], None) for e in edges]) == {}


def test_hints_settle_the_search_in_fewest_runs(monkeypatch, tpl):
    """With the runs a first search's claims and edges stand on going first
    (supply.hints), one run at a time, the search makes those runs and no
    other, and comes to the same claims and edges."""
    fake = _fake_tpl(tpl)
    found, edges = supply.settle(fake, _searched(monkeypatch, fake, 8))
    hinted = copy.deepcopy(fake)
    hinted["supply"] = {"claims": found, "edges": edges}
    first = supply.hints(hinted)
    seqs = _searched(monkeypatch, fake, 1, first)
    made = {(r["temp_c"], r["vphi_v"], r["cell"], r["corner"], r["t_ns"]) for rs in seqs.values() for r in rs}
    assert made == first
    assert supply.settle(fake, seqs) == (found, edges)


def test_wrong_hints_change_nothing(monkeypatch, tpl):
    """Deliberate test bug: hints of other claims (every cell at the lowest
    candidate of each temperature, no edges) only cost runs: the claims are
    the rule's still."""
    fake = _fake_tpl(tpl)
    wrong = copy.deepcopy(fake)
    wrong["supply"] = {"claims": [{"temp_c": t, "vphi_v": FAKE_SWEEP[0], "cells": THREE} for t in (-40, 25, 125)],
                       "edges": []}
    found, edges = supply.settle(fake, _searched(monkeypatch, fake, 3, supply.hints(wrong)))
    assert found == CLAIMS and supply.check_edges(fake, found, edges) == []


def test_set_supply_writes_claims_and_edges(monkeypatch, tmp_path, tpl):
    """What the search settles is what the template then holds, the rest of
    it kept; no claim and no edge read back as two empty lists."""
    monkeypatch.setattr(supply, "run_one", _fake_run_one)
    found, edges = supply.settle(_fake_tpl(tpl), supply.search(_fake_tpl(tpl), PARTS, None))
    path = tmp_path / "t.yaml"
    path.write_text(tmpl.DEFAULT.read_text())
    tmpl.set_supply(path, found, edges)
    assert tmpl.load(path)["supply"] == {"claims": found, "edges": edges}
    assert path.read_text().partition("\nsupply:\n")[0] == tmpl.DEFAULT.read_text().partition("\nsupply:\n")[0]
    tmpl.set_supply(path, [], [])
    assert tmpl.load(path)["supply"] == {"claims": [], "edges": []}


def test_search_refuses_an_error(monkeypatch, tpl):
    """Deliberate test bug: one run of a sequence that fails anyway is an
    ngspice error: the search settles nothing and names it."""
    fake = _fake_tpl(tpl)
    corner, t_ns = supply.runs_of(fake)[0]
    bad = (-40, 1.0, "nrerl_buf_x1", corner, t_ns)
    monkeypatch.setattr(supply, "run_one", lambda *a: _fake_run_one(*a, error_at=bad))
    seqs = supply.search(fake, PARTS, None)
    with pytest.raises(supply.SupplyError, match="-40C-1V-nrerl_buf_x1-.*ngspice failed"):
        supply.settle(fake, seqs)


def test_search_starts_no_run_after_an_error(monkeypatch, tpl):
    """Deliberate test bug: the search's third run is an ngspice error. One
    run at a time, it is the last run made: an error settles nothing, and
    the search stops there for settle to name it."""
    fake = _fake_tpl(tpl)
    made = []

    def run_one(*args):
        res = _fake_run_one(*args)
        made.append(res)
        return {**res, "error": "ngspice failed"} if len(made) == 3 else res

    monkeypatch.setattr(simulate, "cores", lambda: 1)
    monkeypatch.setattr(supply, "run_one", run_one)
    seqs = supply.search(fake, PARTS, None)
    assert len(made) == 3 and sum(len(rs) for rs in seqs.values()) == 3
    with pytest.raises(supply.SupplyError, match="ngspice failed"):
        supply.settle(fake, seqs)


def test_search_keeps_to_its_slots(monkeypatch, tpl):
    """At most simulate.cores() runs at once, and that many are reached: the
    first runs wait until that many are in (a deadlock guard ends the wait),
    and each stays a moment so that runs past the slots would overlap."""
    fake, slots, inside, seen = _fake_tpl(tpl), 3, [0], []
    gate = threading.Condition()

    def run_one(*args):
        with gate:
            inside[0] += 1
            seen.append(inside[0])
            gate.notify_all()
            gate.wait_for(lambda: max(seen) >= slots, timeout=60)
        time.sleep(0.01)
        try:
            return _fake_run_one(*args)
        finally:
            with gate:
                inside[0] -= 1

    monkeypatch.setattr(simulate, "cores", lambda: slots)
    monkeypatch.setattr(supply, "run_one", run_one)
    supply.search(fake, PARTS, None)
    assert max(seen) == slots


def test_a_candidate_is_beaten_by_the_rule(tpl):
    """A candidate is beaten by one with more legal cells than it may still
    reach, or as many and higher; never by a lower tie, nor at another temperature."""
    board = supply.Board(_fake_tpl(tpl))
    board.record((25, 1.1, "nrerl_buf_x1"), True)
    board.record((25, 1.1, "nrerl_inv_x1"), True)
    for v in (1.0, 1.2):
        board.record((25, v, "nrerl_buft_x1"), False)
    assert board.beaten(25, 1.0) and not board.beaten(25, 1.2) and not board.beaten(125, 1.0)
    board.record((25, 1.2, "nrerl_buf_x1"), False)
    assert board.beaten(25, 1.2) and not board.beaten(25, 1.1)
