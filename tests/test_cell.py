"""Every template cell as drawn: size, rails, DRC alone and in rows, LVS, no kit cell."""
import klayout.db as kdb
import pytest

import neighbours
from nrerl import checks, kit, netlist, place, route


def _top(gds, cell):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def _shapes(ly, top, tpl, name):
    return kdb.Region(top.shapes(ly.layer(*tpl["layers"][name])))


def _texts(ly, top, tpl, name):
    return {t.text.string: t.text.trans.disp for t in top.shapes(ly.layer(*tpl["layers"][name])).each()}


def test_size_is_whole_sites_of_double_height(tpl, cell, cell_gds):
    ly, top = _top(cell_gds, cell)
    box = _shapes(ly, top, tpl, "prBoundary").bbox().to_dtype(ly.dbu)
    site = tpl["site"]
    assert box.height() == pytest.approx(site["height_um"])
    assert box.width() / site["width_um"] == pytest.approx(round(box.width() / site["width_um"]))


def test_rails_cross_the_whole_cell(tpl, cell, cell_gds):
    """VSS outside, the kit's VDD in the middle: each a Metal1 pin over the full width."""
    ly, top = _top(cell_gds, cell)
    width = _shapes(ly, top, tpl, "prBoundary").bbox().width()
    pins = _shapes(ly, top, tpl, "Metal1.pin")
    half = tpl["rails"]["width_um"] / 2
    for net, y in zip(tpl["rails"]["nets"], tpl["rails"]["y_um"]):
        rail = kdb.DBox(0, y - half, width * ly.dbu, y + half).to_itype(ly.dbu)
        assert (kdb.Region(rail) - pins).is_empty(), f"{net} rail at y={y} is not one full-width pin"
    assert set(_texts(ly, top, tpl, "Metal1.text")) == set(tpl["rails"]["nets"])


def test_every_pin_is_labelled(tpl, cell, cell_gds, cell_cdl):
    ly, top = _top(cell_gds, cell)
    labels = set(_texts(ly, top, tpl, "Metal1.text")) | set(_texts(ly, top, tpl, "Metal2.text"))
    assert labels == set(netlist.read(cell_cdl, cell, tpl["kit"]["grid_um"]).pins)


def test_n_activ_keeps_clear_of_neighbour_nwell(tpl, cell, cell_gds):
    """Kit neighbours reach into our cell with NWell; our N+ Activ stays NW.d clear."""
    ly, top = _top(cell_gds, cell)
    nb = tpl["neighbour"]
    width = _shapes(ly, top, tpl, "prBoundary").bbox().width() * ly.dbu
    y0, y1 = nb["nwell_band_y_um"]
    wells = kdb.Region()
    for x0 in (-nb["nwell_overhang_um"], width - nb["nwell_overhang_um"]):
        wells.insert(kdb.DBox(x0, y0, x0 + 2 * nb["nwell_overhang_um"], y1).to_itype(ly.dbu))
    n_activ = _shapes(ly, top, tpl, "Activ") - _shapes(ly, top, tpl, "pSD")
    too_close = n_activ.separation_check(wells, round(tpl["rules"]["NW.d"] / ly.dbu))
    assert too_close.is_empty()


def _kit_extremes(tpl):
    """Read off every kit row cell (checks.kit_cell_names): the farthest its
    NWell runs past a side edge, the NWell's y span over both kit rows of our
    cell (row 1 mirrored), and the lowest N+ Activ in PWell within our tie
    pSD's reach (psd_overhang_um + pSD.d) of a side edge (um)."""
    ly = kdb.Layout()
    ly.read(str(kit.path(tpl["kit"]["stdcell_gds"])))
    layer = {n: ly.layer(*tpl["layers"][n]) for n in ("prBoundary", "NWell", "pSD", "Activ")}
    reach = tpl["tap"]["psd_overhang_um"] + tpl["rules"]["pSD.d"]
    over, lo, hi, n_low = 0.0, float("inf"), float("-inf"), float("inf")
    for name in checks.kit_cell_names(tpl):
        c = ly.cell(name)
        box = c.dbbox_per_layer(layer["prBoundary"])
        region = {n: kdb.Region(c.begin_shapes_rec(layer[n])).merged() for n in ("NWell", "pSD", "Activ")}
        if not region["NWell"].is_empty():
            nw = region["NWell"].bbox().to_dtype(ly.dbu)
            over = max(over, box.left - nw.left, nw.right - box.right)
            lo, hi = min(lo, nw.bottom - box.bottom), max(hi, nw.top - box.bottom)
        for s in (region["Activ"] - region["pSD"] - region["NWell"]).each():
            a = s.bbox().to_dtype(ly.dbu)
            if a.left - box.left < reach or box.right - a.right < reach:
                n_low = min(n_low, a.bottom - box.bottom)
    row = tpl["site"]["kit_row_height_um"]
    return over, [min(lo, 2 * row - hi), max(hi, 2 * row - lo)], n_low


def test_neighbour_numbers_are_the_kits_extremes(tpl):
    """neighbour.nwell_overhang_um, nwell_band_y_um and n_activ_y_um are the
    kit's own extremes (not a chosen few cells): so the kit cell standing at
    each limit is in the neighbour DRC test below, which is then also the
    case at the limit that must pass."""
    over, band, n_low = _kit_extremes(tpl)
    nb, dbu = tpl["neighbour"], tpl["kit"]["dbu_um"]
    assert over == pytest.approx(nb["nwell_overhang_um"], abs=dbu / 2)
    assert band == pytest.approx(nb["nwell_band_y_um"], abs=dbu / 2)
    assert n_low == pytest.approx(nb["n_activ_y_um"], abs=dbu / 2)


def test_tie_psd_stops_where_kit_n_activ_starts(tpl, cell, cell_gds):
    """Our tie's pSD edge is at most neighbour.n_activ_y_um from each VSS rail's centre."""
    ly, top = _top(cell_gds, cell)
    edge = tpl["neighbour"]["n_activ_y_um"]
    width = _shapes(ly, top, tpl, "prBoundary").bbox().to_dtype(ly.dbu).width()
    bands = kdb.Region([kdb.DBox(-width, y - edge, 2 * width, y + edge).to_itype(ly.dbu)
                        for net, y in zip(tpl["rails"]["nets"], tpl["rails"]["y_um"]) if net == "VSS"])
    past = _shapes(ly, top, tpl, "pSD") - bands
    assert past.is_empty(), f"pSD past {edge} um of a VSS rail's centre: {past}"


def test_drc_clean_beside_every_kit_cell(tpl, cell, cell_gds, workdir):
    """Every kit row cell directly left and right of ours, in both kit rows,
    ours in R0, MY, MX and R180, no padding (checks.kit_neighbours): kit DRC
    --no_density finds nothing."""
    run = workdir / f"drc_neighbours_{cell}"
    top = checks.kit_neighbours(cell_gds, cell, run / "neighbours.gds", tpl=tpl)
    assert checks.run_drc(run / "neighbours.gds", top, run / "drc", tpl=tpl) == {}


PLANTED = {"at_limit": set(), "nwell_past": {"NW.d"}, "tie_past": {"pSD.d"}}


@pytest.mark.parametrize("case", PLANTED)
def test_planted_neighbour_at_and_past_the_limit(tpl, cell, cell_gds, workdir, case):
    """Deliberate test bugs beside our cell (tests/neighbours.py): a kit-like
    neighbour (sg13g2_inv_1 with its NWell carried further past its right
    edge) and our tie's pSD raised, each at the template's limit (clean) and
    one grid step past it (only the owner rule fires), beside a kit fill."""
    step = tpl["kit"]["grid_um"]
    nb, kit_gds = tpl["neighbour"], kit.path(tpl["kit"]["stdcell_gds"])
    run = workdir / f"planted_{case}_{cell}"
    run.mkdir(parents=True, exist_ok=True)
    over = nb["nwell_overhang_um"] + (step if case == "nwell_past" else 0.0)
    edge = nb["n_activ_y_um"] + (step if case == "tie_past" else 0.0)
    kitlike = neighbours.kitlike_nwell(tpl, kit_gds, "sg13g2_inv_1", over, run / "kitlike.gds")
    ours = neighbours.raised_tie(tpl, cell_gds, cell, edge, run / "ours.gds")
    top = checks.kit_neighbours(run / "ours.gds", ours, run / "planted.gds", tpl=tpl,
                                neighbours=[(run / "kitlike.gds", kitlike), (kit_gds, "sg13g2_fill_1")])
    items = checks.run_drc(run / "planted.gds", top, run / "drc", tpl=tpl)
    assert set(items) == PLANTED[case], items


@pytest.mark.parametrize("context", ["alone", "abutment", "kit_row"])
def test_drc_clean(tpl, cell, cell_gds, workdir, context):
    run = workdir / f"drc_{context}_{cell}"
    run.mkdir(parents=True, exist_ok=True)
    if context == "alone":
        gds, top = cell_gds, cell
    elif context == "abutment":
        gds = run / "abutment.gds"
        top = checks.abutment_array(cell_gds, cell, gds, tpl=tpl)
    else:
        gds = run / "kit_row.gds"
        top = checks.kit_row(cell_gds, cell, gds, tpl=tpl)
    assert checks.run_drc(gds, top, run / "drc", tpl=tpl) == {}


def test_lvs_matches_hand_schematic(tpl, cell, cell_gds, cell_cdl, workdir):
    match, log = checks.run_lvs(cell_gds, cell_cdl, cell, workdir / f"lvs_{cell}", tpl=tpl)
    assert match, f"LVS mismatch, see {log}"


def test_only_vdd_escapes_cell_lvs(cell, cell_cdl):
    """LVS cannot see a pin no device touches; VDD is checked by the rail test
    above and in context by the block's LVS, nothing else may hide this way."""
    assert checks.deviceless_pins(cell_cdl, cell) == ["VDD"]


def test_no_kit_cell_inside(tpl, cell, cell_gds):
    assert checks.kit_xor(cell_gds, cell, tpl=tpl) == []


def test_placement_rejects_unchainable_order(tpl, cell, cell_cdl):
    """The lower chain with its 2nd and 3rd devices exchanged: neighbours
    that share no diffusion net are refused, not drawn."""
    sub = netlist.read(cell_cdl, cell, tpl["kit"]["grid_um"])
    order = list(tpl["cells"][cell]["lower"])
    order[1], order[2] = order[2], order[1]
    first, second = sub.device(order[0]), sub.device(order[1])
    assert not {first.d, first.s} & {second.d, second.s}, "the exchanged order still chains"
    bad = {**tpl, "cells": {**tpl["cells"], cell: {**tpl["cells"][cell], "lower": order}}}
    with pytest.raises(place.PlaceError, match="share no diffusion"):
        place.place(bad, sub)


def test_phase_bars_cross_every_phase_track(tpl, cell, cell_gds):
    """Any of the six Metal3 phase lines can drop a Via2 onto any phase bar."""
    ly, top = _top(cell_gds, cell)
    ph = tpl["phases"]
    bars = _shapes(ly, top, tpl, "Metal2.pin")
    texts = _texts(ly, top, tpl, "Metal2.text")
    for pin in tpl["cells"][cell]["phases"]:
        at = texts[pin]
        bar = bars.interacting(kdb.Region(kdb.Box(at - kdb.Vector(1, 1), at + kdb.Vector(1, 1))))
        assert bar.count() == 1, pin
        for k in range(ph["count"]):
            y = round((ph["track_y0_um"] + k * ph["track_pitch_um"]) / ly.dbu)
            probe = kdb.Region(kdb.Box(at.x - 1, y - 1, at.x + 1, y + 1))
            assert not (bar & probe).is_empty(), f"{pin} bar misses phase track {k}"


def test_nwell_policy(tpl, cell, cell_gds):
    """nMOS only: the template says no NWell, and none is drawn."""
    assert tpl["neighbour"]["nwell_policy"] == "none"
    ly, top = _top(cell_gds, cell)
    assert _shapes(ly, top, tpl, "NWell").is_empty()


def test_single_via_bar_grows_to_m2d_and_no_further(tpl):
    """A net in one half may have one Via1: its bar grows to the Metal2 area
    M2.d asks, and one row shorter would not meet it."""
    pads, pitch, rule = tpl["pads"], tpl["grid"]["row_pitch_um"], tpl["rules"]["M2.d"]
    row = tpl["grid"]["upper_rows"][-1]
    lo, hi = route._span(tpl, "A", [(0, row)], ())
    area = lambda rows: pads["wire_m2_um"] * (rows * pitch + pads["via1_m2_um"][1])  # noqa: E731
    assert area(hi - lo) >= rule
    assert area(hi - lo - 1) < rule
    assert lo < row == hi, "grown towards the cell's middle"
