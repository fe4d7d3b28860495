"""The committed claims (amplitude and cells per temperature) are the ones a fresh search on the extracted cells picks."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CELLS, chains_of, part_of
from nrerl import supply
from nrerl import template as tmpl


def _run(tpl, **over):
    """A chain result exactly at every limit of the template."""
    vphi, spec = 1.1, tpl["sim"]["full_swing"]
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


@pytest.mark.parametrize("over, says", [
    ({"peak_boot_v": "limit"}, "VGS_MAX"),
    ({"y_boosted_v": "under"}, "boosted"),
    ({"y_low_v": "over"}, "undriven rail"),
    ({"logic_ok": False}, "logic"),
    ({"error": "ngspice failed"}, "ngspice failed"),
])
def test_problems_just_past_each_limit(tpl, over, says):
    """Each gate of the supply choice, one grid step of its own kind past it."""
    base = _run(tpl)
    step = 1e-6
    values = {"limit": tpl["kit"]["vgs_max_v"], "under": base["full_swing"]["y_boosted_v"] - step,
              "over": base["full_swing"]["y_low_v"] + step}
    found = supply.problems(_run(tpl, **{k: values.get(v, v) for k, v in over.items()}), tpl)
    assert len(found) == 1 and says in found[0], found


def _first_failure(tpl, parts, temp, vphi, cells, workdir):
    """The first stated figure any of `cells` misses at (temp, vphi), or []
    when all meet every one: round by round, each cell's next run in
    supply.runs_of order (the likeliest failures first), the cells of a
    round side by side; it stops at the round that finds one."""
    with ThreadPoolExecutor(max_workers=len(cells)) as pool:
        for corner, t_ns in supply.runs_of(tpl):
            runs = pool.map(lambda c: supply.run_one(tpl, parts[c], corner, temp, t_ns, vphi, workdir), cells)
            found = [p for r in runs for p in supply.problems(r, tpl)]
            if found:
                return found
    return []


def _failures(tpl, parts, jobs, workdir):
    """{(temp, vphi, cells): _first_failure} of every job, side by side."""
    with ThreadPoolExecutor(max_workers=tpl["sim"]["max_parallel"]) as pool:
        return dict(zip(jobs, pool.map(lambda j: _first_failure(tpl, parts, *j, workdir), jobs)))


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


def test_claims_are_the_fresh_choice(request, tpl, workdir):
    """At each claimed temperature every higher candidate loses a claimed
    cell and every unclaimed cell fails at the claimed amplitude; at an
    unclaimed temperature every cell fails at every candidate."""
    parts = {name: part_of(request.config, tpl, name) for name in CELLS}
    claims = tmpl.claims(tpl)
    candidates = tpl["sim"]["sweep"]["vphi_v"]
    jobs = []
    for temp in tpl["sim"]["temperatures_c"]:
        if temp in claims:
            vphi, cells = claims[temp]
            jobs += [(temp, vphi, (c,)) for c in CELLS if c not in cells]
            jobs += [(temp, v, tuple(cells)) for v in candidates if v > vphi]
        else:
            jobs += [(temp, v, (c,)) for v in candidates for c in CELLS]
    found = _failures(tpl, parts, jobs, workdir / "supply")
    for (temp, vphi, cells), problems in found.items():
        if temp in claims and vphi == claims[temp][0]:
            assert problems, f"{cells[0]} is legal at {temp} C, {vphi} V but not claimed"
        elif temp in claims:
            assert problems, f"{temp} C: {vphi} V keeps every claimed cell {cells}"
        else:
            assert problems, f"{temp} C is not claimed but {cells[0]} meets every figure at {vphi} V"
