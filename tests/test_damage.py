"""Deliberate test bugs: damaged copies of every template cell, each check
catching the damage it owns.

Every damage is made on a copy (tests/damage.py), checked to have really been
applied, and written into its own folder under this worker's run folder; the
built cell in build/cells is never touched. Targets come from the layout's
nets and the hand CDL, not from coordinates.
"""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import claim_of
from nrerl import checks, extract, netlist, simulate, views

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


# ------------------------------------------------------------------ LVS: the .lvsdb

def _lvsdb_pairs(log, cell):
    """From the .lvsdb beside an LVS log: (status of the cell's circuit pair,
    its device pairs that are not a plain Match, its pin pairs that pair two
    names or leave one unpaired). A device pair is (status, layout device,
    schematic device, layout {W, L}, schematic {W, L})."""
    lvsdb = Path(log).with_suffix(".lvsdb")
    assert lvsdb.is_file(), f"LVS left no {lvsdb}"
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    pairs = [cp for cp in xref.each_circuit_pair() if cp.first() and cp.first().name == cell]
    assert len(pairs) == 1, f"{lvsdb} pairs {len(pairs)} layout circuits {cell}"
    cp = pairs[0]

    def sizes(dev):
        return {p.name: dev.parameter(p.id()) for p in dev.device_class().parameter_definitions()
                if p.name in ("W", "L")}

    devices = [(dp.status(), dp.first(), dp.second(), sizes(dp.first()) if dp.first() else None,
                sizes(dp.second()) if dp.second() else None)
               for dp in xref.each_device_pair(cp) if dp.status() != kdb.NetlistCrossReference.Match]
    pins = {(pp.first().name() if pp.first() else None, pp.second().name() if pp.second() else None)
            for pp in xref.each_pin_pair(cp)}
    return cp.status(), devices, {p for p in pins if p[0] != p[1]}


# ------------------------------------------------------------------ LVS: a size step

def _forward_switch(layout, cell, tpl, cdl):
    """The channel of a forward logic switch (the CDL's devices drained by
    PHI_FL, M1 and M2 in every cell: the widest, where one grid step is the
    smallest relative change), the lower-left one first; and those CDL devices."""
    on = [d for d in cdl.devices if "PHI_FL" in (d.d, d.s)]
    gates = damage.gates_beside(layout, cell, tpl, "PHI_FL")
    assert on and len(gates) == len(on), f"{len(gates)} channels beside PHI_FL, the CDL has {len(on)}"
    return gates[0], on


def _channels(ly, cell, tpl):
    return damage.region(ly, cell, tpl, "GatPoly") & damage.region(ly, cell, tpl, "Activ")


def _size_stepped(layout, cell, tpl, cdl, size):
    """One forward switch's channel one manufacturing-grid step narrower (W)
    or longer (L), every other channel as drawn: (copy, old channel, CDL devices)."""
    gate, on = _forward_switch(layout, cell, tpl, cdl)
    grid = tpl["kit"]["grid_um"]
    change = {"W": damage.narrow_channel, "L": damage.lengthen_gate}[size]
    out, _ = change(layout, cell, tpl, gate, grid)
    before, after = _channels(layout, cell, tpl), _channels(out, cell, tpl)
    new = after.interacting(gate)
    assert new.count() == 1 and _same(after - new, before - gate), "another channel changed"
    step = round(grid / layout.dbu)
    old_box, new_box = gate.bbox(), new.bbox()
    grown = sorted((new_box.width() - old_box.width(), new_box.height() - old_box.height()))
    assert grown == ([-step, 0] if size == "W" else [0, step]), f"channel {old_box} became {new_box}"
    return out, gate, on


@pytest.mark.parametrize("size", ["W", "L"])
def test_size_step_found_by_lvs_alone(tpl, cell, layout, cdl, cell_cdl, workdir, size):
    """A forward logic switch drawn one grid step narrower (W) or longer (L):
    kit DRC finds nothing, kit LVS says mismatch, and its .lvsdb holds
    exactly one device pair off a plain match: that switch, its drawn
    size one grid step from the CDL's, the other size equal. The kit deck
    compares W and L at KLayout's default tolerance, far below a step."""
    out, gate, on = _size_stepped(layout, cell, tpl, cdl, size)
    run = workdir / "damage" / cell / f"size_{size}"
    gds = _write(out, cell, run)
    items = checks.run_drc(gds, cell, run / "drc", tpl=tpl)
    assert items == {}, f"DRC items {items} on a {size} step alone"
    match, log = checks.run_lvs(gds, cell_cdl, cell, run / "lvs", tpl=tpl)
    assert not match, f"LVS matched a {size} one grid step off, see {log}"
    status, devices, pins = _lvsdb_pairs(log, cell)
    assert status == kdb.NetlistCrossReference.NoMatch and not pins, (status, pins)
    assert len(devices) == 1, f"device pairs off a match: {devices}"
    _, lay, sch, lay_size, sch_size = devices[0]
    cdl_dev = {d.name[1:]: d for d in on}.get(sch.name.split(".")[-1])   # SPICE drops the M
    assert cdl_dev, f"schematic device {sch.name} is not one of {[d.name for d in on]}"
    where = kdb.DPoint(lay.trans.disp.x, lay.trans.disp.y)
    assert gate.bbox().to_dtype(layout.dbu).contains(where), f"layout device {lay.expanded_name()} at {where}"
    step = tpl["kit"]["grid_um"] * (-1 if size == "W" else 1)
    want = {"W": cdl_dev.w_um, "L": cdl_dev.l_um}
    assert sch_size == pytest.approx(want), (sch_size, want)
    want[size] += step
    assert lay_size == pytest.approx(want), f"layout {lay_size}, expected {want}"


# ------------------------------------------------------------------ LVS: the port order

def _ports_swapped(tpl, cdl_path, cell, a, b, run):
    """Deliberate test bug: a copy of the CDL in `run` with ports a and b
    exchanged on its .SUBCKT line, the devices unchanged; the original's
    comments dropped (they describe the undamaged schematic)."""
    text = "".join(l for l in Path(cdl_path).read_text().splitlines(keepends=True) if not l.startswith("*"))
    head = re.compile(rf"(?im)^(\.SUBCKT[ \t]+{re.escape(cell)}[ \t])(.*)$")
    swap = {a: b, b: a}
    bad = head.sub(lambda m: m.group(1) + " ".join(swap.get(w, w) for w in m.group(2).split()), text)
    run.mkdir(parents=True, exist_ok=True)
    path = run / f"{cell}.cdl"
    path.write_text(f"* deliberate test bug: ports {a} and {b} exchanged on the .SUBCKT line; "
                    f"the devices are as in {Path(cdl_path).name}\n" + bad)
    grid = tpl["kit"]["grid_um"]
    good, damaged = netlist.read(cdl_path, cell, grid), netlist.read(path, cell, grid)
    assert damaged.pins == tuple(swap.get(p, p) for p in good.pins) != good.pins
    assert damaged.devices == good.devices
    return path


@pytest.mark.parametrize("swap", [None, ("Y", "YB"), ("PHI_FL", "PHI_BL")],
                         ids=["library", "Y-YB", "PHI_FL-PHI_BL"])
def test_port_order_found_by_lvs(tpl, cell, cell_gds, workdir, swap):
    """LVS wires the cell's CDL by position in the library's pin order, as
    every deck that instantiates it does: the library's own CDL (the view)
    matches, and a copy with two ports exchanged on its .SUBCKT line alone
    gives a mismatch that the .lvsdb shows: the two pins paired crosswise,
    or the circuit not matched with devices off a match."""
    run = workdir / "damage" / cell / f"ports_{'_'.join(swap or ['none'])}"
    cdl = views.cdl_path(tpl, cell)
    if swap:
        cdl = _ports_swapped(tpl, cdl, cell, *swap, run)
    match, log = checks.run_lvs(cell_gds, cdl, cell, run / "lvs", tpl=tpl)
    status, devices, pins = _lvsdb_pairs(log, cell)
    if not swap:
        assert match and status == kdb.NetlistCrossReference.Match and not devices and not pins, \
            f"the library's CDL: {status}, {devices}, {pins}; see {log}"
        return
    assert not match, f"LVS matched ports {swap} swapped, see {log}"
    a, b = swap
    crossed = pins == {(a, b), (b, a)}
    unmatched = status == kdb.NetlistCrossReference.NoMatch and devices
    assert crossed or unmatched, f"LVS says mismatch but its .lvsdb shows {status}, {devices}, {pins}"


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
