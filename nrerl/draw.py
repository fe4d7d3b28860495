"""Drawing: placement + routing + template -> one GDS cell (klayout.db).

Each function returns boxes in um for one kind of object; `draw` collects them
per layer. Nothing here decides where things go: that is place and route.
"""
import klayout.db as db

from .place import col_x, row_y
from .template import TemplateError


def _box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _centred(x, y, size_um):
    w, h = size_um
    return _box(x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def rails(tpl, width_um):
    half = tpl["rails"]["width_um"] / 2
    return [(net, _box(0, y - half, width_um, y + half))
            for net, y in zip(tpl["rails"]["nets"], tpl["rails"]["y_um"])]


def taps(tpl, width_um):
    """pSD-PWell tie under every VSS rail, one Cont per site."""
    t, r, site = tpl["tap"], tpl["rules"], tpl["site"]["width_um"]
    if t["psd_half_height_um"] > tpl["neighbour"]["n_activ_y_um"]:
        raise TemplateError(f"tap.psd_half_height_um {t['psd_half_height_um']:g} passes neighbour.n_activ_y_um "
                            f"{tpl['neighbour']['n_activ_y_um']:g}: pSD.d beside kit fill cells")
    out = {"Activ": [], "pSD": [], "Cont": []}
    for net, y in zip(tpl["rails"]["nets"], tpl["rails"]["y_um"]):
        if net != "VSS":
            continue
        out["Activ"].append(_box(0, y - t["activ_half_height_um"], width_um, y + t["activ_half_height_um"]))
        out["pSD"].append(_box(-t["psd_overhang_um"], y - t["psd_half_height_um"],
                               width_um + t["psd_overhang_um"], y + t["psd_half_height_um"]))
        n_sites = round(width_um / site)
        out["Cont"] += [_centred(site * (k + 0.5), y, (r["Cnt.a"], r["Cnt.a"])) for k in range(n_sites)]
    return out


def neighbour_keepout(tpl, width_um):
    """Where our N+ Activ may not be: NW.d from the NWell a kit neighbour
    draws past its side edge (neighbour.nwell_overhang_um) over its NWell
    band, at both side edges (the cell may stand mirrored)."""
    nb, r = tpl["neighbour"], tpl["rules"]
    reach = nb["nwell_overhang_um"] + r["NW.d"]
    y0, y1 = nb["nwell_band_y_um"][0] - r["NW.d"], nb["nwell_band_y_um"][1] + r["NW.d"]
    return [_box(0, y0, reach, y1), _box(width_um - reach, y0, width_um, y1)]


def _activ_span(tpl, gate):
    y0, h = tpl["devices"]["activ_y0_um"], tpl["site"]["height_um"]
    if gate.half == "lower":
        return y0, y0 + gate.w_um
    return h - y0 - gate.w_um, h - y0


def gates(tpl, placement):
    """Poly line over Activ with its end cap, run on to a contacted poly pad."""
    r, pads = tpl["rules"], tpl["pads"]
    out = {"GatPoly": [], "Cont": [], "Metal1": []}
    for g in placement.gates:
        x, y = col_x(tpl, g.col), row_y(tpl, g.row)
        lo, hi = _activ_span(tpl, g)
        far = lo - r["Gat.c"] if g.half == "lower" else hi + r["Gat.c"]
        out["GatPoly"].append(_box(x - r["Gat.a"] / 2, far, x + r["Gat.a"] / 2, y))
        out["GatPoly"].append(_centred(x, y, pads["gate_poly_um"]))
        out["Cont"].append(_centred(x, y, (r["Cnt.a"], r["Cnt.a"])))
        out["Metal1"].append(_centred(x, y, pads["cont_m1_um"]))
    return out


def diffusion_contacts(tpl, placement):
    """Cont on each contact row, joined by a Metal1 strap; supply ones strapped to the rail."""
    r, pads = tpl["rules"], tpl["pads"]
    rail_y = dict(zip(tpl["rails"]["nets"], tpl["rails"]["y_um"]))
    out = {"Cont": [], "Metal1": []}
    w = pads["wire_m1_um"]
    for c in placement.contacts:
        x = col_x(tpl, c.col)
        ys = [row_y(tpl, row) for row in c.rows]
        for y in ys:
            out["Cont"].append(_centred(x, y, (r["Cnt.a"], r["Cnt.a"])))
            out["Metal1"].append(_centred(x, y, pads["cont_m1_um"]))
        out["Metal1"].append(_box(x - w / 2, min(ys), x + w / 2, max(ys)))
        if c.net in rail_y:
            rails_here = [y for n, y in zip(tpl["rails"]["nets"], tpl["rails"]["y_um"]) if n == c.net]
            near = min(rails_here, key=lambda y: abs(y - ys[0]))
            out["Metal1"].append(_box(x - w / 2, near, x + w / 2, ys[0]))
    return out


def wires(tpl, routing):
    """Metal1 segments, ends carried half a width past the node so corners close."""
    w = tpl["pads"]["wire_m1_um"]
    out = []
    for net, segs in routing.edges.items():
        for a, b in segs:
            xa, ya, xb, yb = col_x(tpl, a[0]), row_y(tpl, a[1]), col_x(tpl, b[0]), row_y(tpl, b[1])
            out.append((net, _box(xa - w / 2, ya - w / 2, xb + w / 2, yb + w / 2)))
    return out


def vias(tpl, routing):
    r, pads = tpl["rules"], tpl["pads"]
    out = {"Via1": [], "Metal1": [], "Metal2": []}
    for net, nodes in routing.vias.items():
        for col, row in nodes:
            x, y = col_x(tpl, col), row_y(tpl, row)
            out["Via1"].append(_centred(x, y, (r["V1.a"], r["V1.a"])))
            out["Metal1"].append(_centred(x, y, pads["via1_m1_um"]))
            out["Metal2"].append(_centred(x, y, pads["via1_m2_um"]))
    return out


def bars(tpl, routing):
    """Metal2 bar of each routed net over its rows; a pin net's pin shape is the whole bar."""
    pads = tpl["pads"]
    end = pads["via1_m2_um"][1] / 2
    w = pads["wire_m2_um"]
    return {net: _box(col_x(tpl, col) - w / 2, row_y(tpl, lo) - end,
                      col_x(tpl, col) + w / 2, row_y(tpl, hi) + end)
            for net, (col, lo, hi) in routing.bars.items()}


def draw(tpl, placement, routing, layout=None):
    """Return (layout, cell) holding the drawn cell."""
    ly = layout or db.Layout()
    ly.dbu = tpl["kit"]["dbu_um"]
    cell = ly.create_cell(placement.cell)
    layer = {name: ly.layer(*ld) for name, ld in tpl["layers"].items()}

    def put(name, boxes):
        shapes = cell.shapes(layer[name])
        for b in boxes:
            shapes.insert(b)

    width = placement.width_um
    put("prBoundary", [_box(0, 0, width, placement.height_um)])
    # the devices' Activ notched where a kit neighbour's NWell may reach
    devices = db.Region([_box(*a).to_itype(ly.dbu) for a in placement.activ])
    keepout = db.Region([b.to_itype(ly.dbu) for b in neighbour_keepout(tpl, width)])
    cell.shapes(layer["Activ"]).insert(devices - keepout)
    for part in (taps(tpl, width), gates(tpl, placement), diffusion_contacts(tpl, placement),
                 vias(tpl, routing)):
        for name, boxes in part.items():
            put(name, boxes)
    put("Metal1", [b for _, b in wires(tpl, routing)])
    for net, b in rails(tpl, width):
        put("Metal1", [b])
        put("Metal1.pin", [b])
        cell.shapes(layer["Metal1.text"]).insert(db.DText(net, b.center().x, b.center().y))
    for net, b in bars(tpl, routing).items():
        put("Metal2", [b])
        if net not in routing.pins:
            continue
        put("Metal2.pin", [b])
        # label at the bar's top node, clear of the rail labels
        top = row_y(tpl, routing.bars[net][2])
        cell.shapes(layer["Metal2.text"]).insert(db.DText(net, b.center().x, top))
    # merge per layer so abutting boxes become single polygons
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "pSD"):
        merged = db.Region(cell.shapes(layer[name])).merged()
        cell.shapes(layer[name]).clear()
        cell.shapes(layer[name]).insert(merged)
    return ly, cell
