"""Views against the layout and fresh ngspice runs: LEF, Liberty, Verilog, for every cell."""
import re

import pytest

from conftest import CELLS, cell_gds_of, shared, shared_dir
from nrerl import netlist, simulate, views


@pytest.fixture(scope="session")
def committed_lef(tpl, cell):
    return views.lef_path(tpl, cell).read_text()


@pytest.fixture(scope="session")
def committed_libs(tpl):
    """op_cond -> committed Liberty text, one per claimed corner."""
    return {op: views.liberty_path(tpl, op).read_text() for _, op in views.corners(tpl)}


@pytest.fixture(scope="session")
def committed_lib(tpl, committed_libs):
    """The nominal Liberty (Verilog delays, block)."""
    return committed_libs[views.corners(tpl)[0][1]]


@pytest.fixture(scope="session")
def fresh_libs(request, tpl):
    """The Liberty of every corner, every cell characterized anew in this run."""
    def make():
        for name in CELLS:
            cell_gds_of(request.config, tpl, name)
        texts = views.make_views(tpl, CELLS, only="liberty", workroot=shared_dir(request.config, "liberty"))
        return {op: texts[views.liberty_path(tpl, op)] for _, op in views.corners(tpl)}
    return shared(request.config, "fresh_liberty", make)


def test_lef_equals_regenerated(tpl, cell, cell_gds, committed_lef):
    assert views.lef(tpl, cell, cell_gds) == committed_lef


def test_lef_declares_own_site(tpl, committed_lef):
    site = tpl["site"]
    assert re.search(rf"^SITE {site['name']}\n.*?SIZE {site['width_um']:g} BY {site['height_um']:g} ;",
                     committed_lef, re.S | re.M)
    assert f"  SITE {site['name']} ;" in committed_lef


def test_lef_pins_on_their_shapes(tpl, cell, cell_gds, committed_lef):
    pins = views.read_lef_pins(committed_lef, cell)
    assert set(pins) >= set(tpl["cells"][cell]["phases"]) | {"A", "AB", "Y", "YB", "VDD", "VSS"}
    assert views.check_lef_pins(tpl, committed_lef, cell, cell_gds) == []


def test_lef_has_obstructions(committed_lef):
    obs = re.search(r"^  OBS\n(.*?)^  END\n", committed_lef, re.S | re.M)
    assert obs and "LAYER Metal1 ;" in obs.group(1) and obs.group(1).count("RECT") > 10


def test_damage_lef_pin_moved_is_caught(tpl, cell, cell_gds, committed_lef):
    """A pin RECT shifted off its Metal2 bar by one bar width."""
    m = re.search(r"(  PIN Y\n.*?RECT )([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)", committed_lef, re.S)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    shift = x1 - x0
    moved = (committed_lef[:m.start(2)] + f"{x0 + shift:g} {y0:g} {x1 + shift:g} {y1:g}"
             + committed_lef[m.end(5):])
    assert moved != committed_lef
    problems = views.check_lef_pins(tpl, moved, cell, cell_gds)
    assert any(p.startswith("Y:") and "leave the pin shape" in p for p in problems), problems


def test_liberty_for_every_claimed_corner(tpl, committed_libs):
    assert {c for c, _ in views.corners(tpl)} == set(tpl["sim"]["corners"])
    for op, text in committed_libs.items():
        assert f"operating_conditions ({op})" in text


def test_liberty_within_tolerance_of_fresh_run(tpl, cell, committed_libs, fresh_libs):
    for op, text in committed_libs.items():
        assert views.compare_liberty(tpl, text, fresh_libs[op], cell) == [], op


def test_damage_liberty_delay_halved_is_caught(tpl, cell, committed_lib, fresh_libs):
    fresh_lib = fresh_libs[views.corners(tpl)[0][1]]
    block = re.search(rf"\n  cell \({cell}\) \{{", committed_lib).end()
    m = re.compile(r"(cell_rise \(\w+\) \{\s*values \(\")([0-9.eE+-]+)").search(committed_lib, block)
    halved = committed_lib[:m.start(2)] + f"{float(m.group(2)) / 2:g}" + committed_lib[m.end(2):]
    problems = views.compare_liberty(tpl, halved, fresh_lib, cell)
    assert len(problems) == 1 and "cell_rise" in problems[0] and "[0]" in problems[0], problems


def test_liberty_rise_arcs_grow_with_load(committed_libs, cell):
    """More load, later and slower rise, more energy: a sanity check on every
    table of the PHI_FL arcs. (The PHI_BI fall starts from the boosted level,
    which more load lowers, so its 50 % point may come earlier: no such check.)"""
    for op, text in committed_libs.items():
        figs = views.read_liberty(text, cell)
        tables = [k for k in figs if isinstance(k, tuple) and len(k) == 3]
        assert sorted(k[2] for k in tables) == sorted(["cell_rise", "cell_fall", "rise_transition",
                                                        "fall_transition", "rise_power"] * 2)
        for key in tables:
            if key[2] in ("cell_rise", "rise_transition", "rise_power"):
                for row in figs[key]:
                    assert row == sorted(row), (op, key, row)


def test_verilog_equals_regenerated(tpl, cell, committed_lib):
    assert views.verilog(tpl, cell, committed_lib) == views.verilog_path(tpl, cell).read_text()


def test_verilog_specify_reads_the_liberty(tpl, cell, committed_lib):
    figs = views.read_liberty(committed_lib, cell)
    t_pos = tpl["views"]["liberty"]["t_ns"].index(tpl["views"]["nominal_t_ns"])
    paths = views.read_specify(views.verilog_path(tpl, cell).read_text())
    assert len(paths) == 4
    for edge, related, out, delay in paths:
        table = "cell_rise" if edge == "posedge" else "cell_fall"
        assert delay == pytest.approx(views.table_value(figs, out, related, table, t_pos, 0), abs=0.0005)


@pytest.mark.parametrize("corner_op", [0, 1], ids=["nominal", "second"])
def test_chain_arc_matches_table(tpl, cell, liberty_chains, committed_libs, corner_op):
    """Arcs of the cell's inner stages in a real extracted chain (nominal T,
    between stages of the Liberty's load cell) against the corner's table at
    that T and one stage of load."""
    v = tpl["views"]
    chk = v["check"]
    corner, op = views.corners(tpl)[corner_op]
    figs = views.read_liberty(committed_libs[op], cell)
    t_pos = v["liberty"]["t_ns"].index(v["nominal_t_ns"])
    chains, stages = liberty_chains
    run = chains[(corner, v["nominal_t_ns"])]
    assert stages
    for k in stages:
        arcs = run["arcs"][k]
        assert len(arcs) == 4, (k, arcs)
        for name, measured in arcs.items():
            pin, edge = name.split()
            table = views.table_value(figs, pin, simulate.related_pin(edge), f"cell_{edge}", t_pos, 0)
            tol = max(chk["chain_rel_tol"] * table, chk["chain_abs_tol_ns"])
            assert measured is not None, (k, name)
            assert abs(measured["delay_ns"] - table) <= tol, (corner, k, name, measured["delay_ns"], table)


def test_lef_antenna_areas_agree_with_the_schematic(tpl, cell, cell_cdl, committed_lef):
    """Gate area drawn on each pin's net equals the hand CDL's W x L sum; a pin
    with diffusion in the CDL has diffusion area in the LEF, and no other."""
    sub = netlist.read(cell_cdl, cell, tpl["kit"]["grid_um"])
    rails = set(tpl["rails"]["nets"])
    for pin in set(sub.pins) - rails:
        block = re.search(rf"^  PIN {pin}\n(.*?)^    PORT", committed_lef, re.S | re.M).group(1)
        gate = re.search(r"ANTENNAGATEAREA ([0-9.]+)", block)
        diff = re.search(r"ANTENNADIFFAREA ([0-9.]+)", block)
        want = sum(d.w_um * d.l_um for d in sub.devices if d.g == pin)
        assert (float(gate.group(1)) if gate else 0.0) == pytest.approx(want, abs=1e-4), pin
        touches = any(pin in (d.d, d.s) for d in sub.devices)
        assert (diff is not None and float(diff.group(1)) > 0) == touches, pin


@pytest.mark.parametrize("corner_op", [0, 1], ids=["nominal", "second"])
def test_liberty_energy_matches_chain(tpl, cell, liberty_chains, committed_libs, corner_op):
    """The rise_power table at one stage of load is the energy per cycle the
    cell's inner stages take in a real extracted chain (between stages of the
    Liberty's load cell), at each T the chain runs."""
    v = tpl["views"]
    corner, op = views.corners(tpl)[corner_op]
    figs = views.read_liberty(committed_libs[op], cell)
    chains, stages = liberty_chains
    inner = simulate.inner_stages(tpl["sim"], tpl["sim"]["n_stages"])
    for t_ns in tpl["sim"]["t_ns"]:
        t_pos = v["liberty"]["t_ns"].index(t_ns)
        per_stage = chains[(corner, t_ns)]["energy_fj_stage"]
        chain_fj = sum(per_stage[inner.index(k)] for k in stages) / len(stages)
        for pin in tpl["cells"][cell]["outputs"]:
            table_fj = views.table_value(figs, pin, simulate.related_pin("rise"), "rise_power", t_pos, 0) \
                / views.PF_PER_FF
            assert table_fj == pytest.approx(chain_fj, rel=v["check"]["chain_rel_tol"]), (corner, t_ns, pin)
