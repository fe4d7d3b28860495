"""The Liberty's limits bite: max_capacitance, setup and hold each hold at the
committed value and fail one bisection step past it, re-simulated here."""
import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CELLS, part_of
from nrerl import simulate, views
from nrerl import template as tmpl

TPL = tmpl.load()
POINTS = [(pvt["name"], cell) for pvt, _, cells in tmpl.claimed_pvts(TPL) for cell in cells]


def _figures(tpl, pvt_name, cell):
    return json.loads(views.report_path(tpl, pvt_name).read_text())[cell]


def _point(tpl, pvt_name):
    for pvt, vphi, _ in tmpl.claimed_pvts(tpl):
        if pvt["name"] == pvt_name:
            return pvt, vphi
    raise AssertionError(pvt_name)


def _step(tpl, span):
    """The characterization's search resolution over `span` (views._search)."""
    lib = tpl["views"]["liberty"]
    return span / lib["search_coarse"] / 2 ** lib["search_steps"]


@pytest.mark.parametrize("pvt_name, name", POINTS, ids=[f"{p}-{c}" for p, c in POINTS])
def test_limits_hold_at_the_value_and_fail_past_it(request, tpl, workdir, pvt_name, name):
    lib, sim = tpl["views"]["liberty"], tpl["sim"]
    pvt, vphi = _point(tpl, pvt_name)
    fig = _figures(tpl, pvt_name, name)
    dut = part_of(request.config, tpl, name)
    load = part_of(request.config, tpl, lib["load_cell"])
    t_nom = tpl["views"]["nominal_t_ns"]
    i_nom = sim["t_ns"].index(t_nom)
    x, x_step = fig["max_extra_ff"], _step(tpl, lib["max_cap_hi_ff"])
    setup, setup_step = fig["setup_shift_t"][i_nom], _step(tpl, lib["setup_max_t"])
    hold, hold_step = fig["hold_pulldown_t"][i_nom], _step(tpl, lib["hold_range_t"][1] - lib["hold_range_t"][0])
    # each limit was found inside its search range: a side past it exists
    assert 0 < x < lib["max_cap_hi_ff"] and 0 <= setup < lib["setup_max_t"] and lib["hold_range_t"][0] < hold
    text = views.liberty_path(tpl, pvt_name).read_text()
    figs = views.read_liberty(text, name)
    for rail in tpl["cells"][name]["outputs"]:
        assert figs[(rail, "max_capacitance")] == pytest.approx((fig["load_ff"][rail] + x) * views.PF_PER_FF,
                                                                rel=1e-5)

    def cap_run(job):
        extra, t_ns = job
        res, k = simulate.stage_bench(dut, load, "mos_ss", pvt["temp_c"], t_ns, vphi,
                                      workdir / f"limit_{pvt_name}_{name}_cap{extra:g}_{t_ns}", tpl,
                                      loads={"Y": extra, "YB": extra})
        return simulate.stage_meets(res, k, vphi, tpl)

    def token_run(job):
        kind, at = job
        opts = {"shift_t": at} if kind == "setup" else {"pulldown_t": at}
        return simulate.token_bench(dut, load, pvt["corner"], pvt["temp_c"], t_nom, vphi,
                                    workdir / f"limit_{pvt_name}_{name}_{kind}{at:g}", tpl, **opts)[1]

    cap_jobs = [(e, t) for e in (x, x + x_step) for t in sim["t_ns"]]
    token_jobs = [("setup", setup), ("setup", setup + setup_step), ("hold", hold), ("hold", hold - hold_step)]
    with ThreadPoolExecutor(max_workers=sim["max_parallel"]) as pool:
        cap = dict(zip(cap_jobs, pool.map(cap_run, cap_jobs)))
        token = dict(zip(token_jobs, pool.map(token_run, token_jobs)))
    assert all(cap[(x, t)] == [] for t in sim["t_ns"]), cap
    assert any(cap[(x + x_step, t)] for t in sim["t_ns"]), f"{x + x_step} fF extra still meets the full swing"
    assert token[("setup", setup)] == [] and token[("hold", hold)] == [], token
    assert token[("setup", setup + setup_step)], "a later token still gives full swing"
    assert token[("hold", hold - hold_step)], "an earlier pull-down still gives full swing"


def test_every_template_cell_is_claimed_somewhere(tpl):
    """A cell no PVT point claims has no Liberty at all (GAPS.md would say so)."""
    assert {c for _, c in POINTS} == set(CELLS)
