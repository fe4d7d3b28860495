"""Damaged copies of every template cell: each check catches the damage it owns.

Every damage is made on a copy (tests/damage.py), checked to have really been
applied, and written into its own folder under this worker's run folder; the
built cell in build/cells is never touched. Targets come from the layout's
nets and the hand CDL, not from coordinates.
"""
import klayout.db as kdb
import pytest

from conftest import claim_of
from nrerl import checks, extract, netlist, simulate

import damage


@pytest.fixture(scope="session")
def layout(cell_gds):
    ly = kdb.Layout()
    ly.read(str(cell_gds))
    return ly


@pytest.fixture(scope="session")
def cdl(tpl, cell, cell_cdl):
    return netlist.read(cell_cdl, cell, tpl["kit"]["grid_um"])


def _count(ly, cell, tpl, name):
    return ly.cell(cell).shapes(ly.layer(*tpl["layers"][name])).size()


def _write(ly, cell, run):
    run.mkdir(parents=True, exist_ok=True)
    path = run / f"{cell}.gds"
    ly.write(str(path))
    return path


def _same(a, b):
    return (a ^ b).is_empty()


# ------------------------------------------------------------------ damages

def _squeezed(layout, cell, tpl):
    """The closest two Metal1 nets left one manufacturing-grid step under M1.b apart."""
    rule_um, dbu, grid = tpl["rules"]["M1.b"], tpl["kit"]["dbu_um"], tpl["kit"]["grid_um"]
    na, nb, pair = damage.closest_pair(layout, cell, tpl, "Metal1")
    assert pair.distance() * dbu >= rule_um - dbu / 2, "the built cell already breaks M1.b"
    out, na, nb, box = damage.squeeze(layout, cell, tpl, "Metal1", rule_um - grid)
    assert _count(out, cell, tpl, "Metal1") == _count(layout, cell, tpl, "Metal1") + 1
    after = damage.nets(out, cell, tpl)   # still two nets (no short), now too close
    close = after[na]["Metal1"].separation_check(after[nb]["Metal1"], round(rule_um / dbu))
    assert not close.is_empty(), f"{na}-{nb} Metal1 space not cut below M1.b"
    return out, box.to_dtype(dbu)


def _m3_gate(layout, cell, tpl, cdl):
    """M3's gate poly (M3: the backward switch that lets PHI_BL take the
    input charge back; its gate is an output pin in every cell)."""
    m3 = cdl.device("M3")
    return m3.g, damage.gate_over(layout, cell, tpl, m3.g, upper="M3" in tpl["cells"][cell]["upper"])


def _uncontacted(layout, cell, tpl, cdl):
    """The single Cont of M3's gate pad removed: the gate poly floats."""
    net, gate = _m3_gate(layout, cell, tpl, cdl)
    out, removed = damage.remove_overlapping(layout, cell, tpl, "Cont", gate)
    assert removed == 1 and _count(out, cell, tpl, "Cont") == _count(layout, cell, tpl, "Cont") - 1
    assert (damage.nets(out, cell, tpl)[net].get("GatPoly", kdb.Region()) & gate).is_empty(), \
        f"M3's gate still reaches {net}"
    return out


def _swapped(layout, cell, tpl):
    """Pin labels A and AB exchanged."""
    out, changed = damage.swap_labels(layout, cell, tpl, "A", "AB")
    assert changed == 2
    before, after = damage.nets(layout, cell, tpl), damage.nets(out, cell, tpl)
    for a, b in (("A", "AB"), ("AB", "A")):
        assert set(after[a]) == set(before[b]) and all(_same(after[a][k], before[b][k]) for k in after[a])
    return out


def _gate_cut(layout, cell, tpl, cdl):
    """M3's gate pad cut off its net (the Via1 on the pad's Metal1 goes): M3's gate floats."""
    net_name, gate = _m3_gate(layout, cell, tpl, cdl)
    net = damage.nets(layout, cell, tpl)[net_name]
    pad = net["Metal1"].interacting(net["Cont"] & gate)
    out, removed = damage.remove_overlapping(layout, cell, tpl, "Via1", pad)
    assert removed >= 1 and _count(out, cell, tpl, "Via1") == _count(layout, cell, tpl, "Via1") - removed
    assert (damage.nets(out, cell, tpl)[net_name]["GatPoly"] & gate).is_empty(), \
        f"M3's gate is still on {net_name}"
    return out


# ------------------------------------------------------------------ DRC

def test_metal1_space_cut_fails_m1b(tpl, cell, layout, workdir):
    out, box = _squeezed(layout, cell, tpl)
    run = workdir / "damage" / cell / "m1_space"
    items = checks.run_drc(_write(out, cell, run), cell, run / "drc", tpl=tpl)
    assert set(items) == {"M1.b"}, f"DRC items {items}"
    where = [bbox for db in sorted((run / "drc").glob("*.lyrdb"))
             for rule, bbox in checks.lyrdb_markers(db) if rule == "M1.b"]
    assert any(b is not None and b.touches(box) for b in where), f"M1.b at {where}, damage at {box}"


# ------------------------------------------------------------------ LVS

def test_undamaged_copy_passes_lvs(tpl, cell, layout, cell_cdl, workdir):
    """The copy-and-write path alone changes nothing LVS sees."""
    run = workdir / "damage" / cell / "none"
    match, log = checks.run_lvs(_write(layout.dup(), cell, run), cell_cdl, cell, run / "lvs", tpl=tpl)
    assert match, f"undamaged copy mismatches, see {log}"


@pytest.mark.parametrize("kind", ["uncontacted", "swapped", "gate_cut"])
def test_damage_fails_lvs(tpl, cell, layout, cdl, cell_cdl, workdir, kind):
    out = {"uncontacted": lambda: _uncontacted(layout, cell, tpl, cdl),
           "swapped": lambda: _swapped(layout, cell, tpl),
           "gate_cut": lambda: _gate_cut(layout, cell, tpl, cdl)}[kind]()
    run = workdir / "damage" / cell / kind
    match, log = checks.run_lvs(_write(out, cell, run), cell_cdl, cell, run / "lvs", tpl=tpl)
    assert not match, f"LVS matched a {kind} cell, see {log}"


# ------------------------------------------------------------------ simulation

def _extract_damaged(out, cell, run, cdl, cell_cdl, tpl, refused_by):
    """Magic extraction of a damaged copy. Mapping the hand CDL onto it (as
    build.extracted does) must refuse; the message names the device."""
    spice = extract.extract(_write(out, cell, run), cell, cdl.pins, run / "extract", tpl=tpl)
    with pytest.raises(extract.ExtractError, match=refused_by):
        extract.internal_nets(spice, cell, cell_cdl, tpl)
    return spice


def _probes_exist(spice, internal):
    """The built cell's internal nodes, probed in the damaged copy: same
    geometry there, so Magic gives them the same names."""
    tokens = set(spice.read_text().split())
    missing = [n for n in internal.values() if n not in tokens]
    assert not missing, f"{spice} lacks the built cell's nodes {missing}"


def _chain(tpl, cell, spice, internal, run):
    """The damaged netlist in a chain the intact cell's `chains` ran too
    (its claim's PVT corner and temperature, the fastest claimed T)."""
    sim = tpl["sim"]
    pvt, vphi = claim_of(tpl, [cell])
    return simulate.chain([simulate.part(tpl, cell, spice, internal)], pvt["corner"], min(sim["t_ns"]),
                          vphi, sim["bits"], sim["n_stages"], run, tpl=tpl, temp_c=pvt["temp_c"])


def test_swapped_inputs_invert_the_chain(tpl, cell, layout, cdl, cell_cdl, extracted, workdir):
    run = workdir / "damage" / cell / "swapped_sim"
    spice = _extract_damaged(_swapped(layout, cell, tpl), cell, run, cdl, cell_cdl, tpl,
                             refused_by="no extracted device fits")
    _probes_exist(spice, extracted[1])
    res = _chain(tpl, cell, spice, extracted[1], run / "chain")
    assert not res["logic_ok"], res["seqs"]
    # A and AB exchanged: the first stage returns the complement of what
    # the cell's function gives
    assert res["seqs"][0] == [1 - b for b in res["expected"][0]], res["seqs"]


def test_cut_backward_gate_loses_recovery(tpl, cell, layout, cdl, cell_cdl, extracted, chains, workdir):
    """Without M3 the input charge is not taken back adiabatically: every
    inner stage dissipates more than any inner stage of the intact cell."""
    run = workdir / "damage" / cell / "gate_cut_sim"
    spice = _extract_damaged(_gate_cut(layout, cell, tpl, cdl), cell, run, cdl, cell_cdl, tpl,
                             refused_by="no extracted device fits M3")
    _probes_exist(spice, extracted[1])
    pvt, _ = claim_of(tpl, [cell])
    intact = chains[pvt["corner"], pvt["temp_c"], min(tpl["sim"]["t_ns"])]
    cut = _chain(tpl, cell, spice, extracted[1], run / "chain_cut")
    assert intact["logic_ok"], intact["seqs"]
    assert min(cut["energy_fj_stage"]) > max(intact["energy_fj_stage"]), \
        (f"energy per stage: intact {intact['energy_fj_stage']}, cut {cut['energy_fj_stage']}; "
         f"cut logic_ok {cut['logic_ok']}, full swing {cut['full_swing']}")
