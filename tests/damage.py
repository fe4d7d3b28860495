"""Damaged copies of a cell layout, so tests can show each check catches what it owns.

Targets are found from the layout's own nets (kit layer names from the
template, nets named by their pin labels), never from coordinates. Every
function returns a new layout and leaves the one it was given untouched.
"""
import klayout.db as kdb

from nrerl.views import LABELS, layout_nets as nets

class DamageError(ValueError):
    """The layout has no target for the asked damage."""


def _layer(layout, tpl, name):
    return layout.layer(*tpl["layers"][name])


def _cell(layout, cell_name):
    if not layout.has_cell(cell_name):
        raise DamageError(f"layout has no cell {cell_name!r}")
    return layout.cell(cell_name)


def _copy(layout, cell_name):
    out = layout.dup()
    return out, _cell(out, cell_name)


def region(layout, cell_name, tpl, name):
    """Merged shapes of one layer of the cell."""
    cell = _cell(layout, cell_name)
    return kdb.Region(cell.begin_shapes_rec(_layer(layout, tpl, name))).merged()


def remove_overlapping(layout, cell_name, tpl, layer_name, where):
    """Copy without the shapes of layer_name that overlap Region `where`: (copy, count removed)."""
    out, cell = _copy(layout, cell_name)
    shapes = cell.shapes(_layer(out, tpl, layer_name))
    hit = [s for s in shapes.each() if not (kdb.Region(s.polygon) & where).is_empty()]
    for s in hit:
        shapes.erase(s)
    return out, len(hit)


def replace_under_label(layout, cell_name, tpl, metal, label, box):
    """Copy where the shapes of `metal` under its text `label` are one box
    (dbu) instead, the label moved to the box's centre so it stays on it:
    (copy, count removed)."""
    def only_label(ly):
        texts = [s for s in _cell(ly, cell_name).shapes(_layer(ly, tpl, f"{metal}.text")).each()
                 if s.is_text() and s.text_string == label]
        if len(texts) != 1:
            raise DamageError(f"{len(texts)} labels {label!r} on {metal}, expected one")
        return texts[0]
    at = only_label(layout).text.trans.disp
    out, removed = remove_overlapping(layout, cell_name, tpl, metal,
                                      kdb.Region(kdb.Box(at - kdb.Vector(1, 1), at + kdb.Vector(1, 1))))
    _cell(out, cell_name).shapes(_layer(out, tpl, metal)).insert(box)
    only_label(out).text = kdb.Text(label, kdb.Trans(box.center() - kdb.Point()))
    return out, removed


def swap_labels(layout, cell_name, tpl, a, b):
    """Copy with the pin labels a and b exchanged on every label layer: (copy, count changed)."""
    out, cell = _copy(layout, cell_name)
    other = {a: b, b: a}
    changed = 0
    for _, text_layer in LABELS:
        for s in list(cell.shapes(_layer(out, tpl, text_layer)).each()):
            if s.is_text() and s.text_string in other:
                s.text_string = other[s.text_string]
                changed += 1
    return out, changed


def _facing_box(pair, gap_dbu):
    """Box grown from the first edge of a facing pair until gap_dbu remains."""
    e1, e2 = pair.first, pair.second
    depth = round(pair.distance()) - gap_dbu
    if e1.dy() == 0 and e2.dy() == 0:
        lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
        hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
        step = depth if e2.y1 > e1.y1 else -depth
        return kdb.Box(lo, e1.y1, hi, e1.y1 + step)
    if e1.dx() == 0 and e2.dx() == 0:
        lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
        hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
        step = depth if e2.x1 > e1.x1 else -depth
        return kdb.Box(e1.x1, lo, e1.x1 + step, hi)
    raise DamageError(f"edges {e1} and {e2} are not Manhattan and parallel")


def closest_pair(layout, cell_name, tpl, layer_name):
    """(net a, net b, edge pair) of the closest facing edges of two nets on a layer.

    Closest first, longest facing run on a tie; projection metrics, so the
    edges face each other over a run and do not merely meet at corners.
    """
    per_net = [(name, shapes[layer_name]) for name, shapes in
               sorted(nets(layout, cell_name, tpl).items()) if layer_name in shapes]
    box = _cell(layout, cell_name).bbox()
    reach = box.width() + box.height()   # every pair, however far apart
    best = None
    for i, (na, ra) in enumerate(per_net):
        for nb, rb in per_net[i + 1:]:
            for pair in ra.separation_check(rb, reach, False, kdb.Metrics.Projection).each():
                key = (pair.distance(), -pair.first.length())
                if best is None or key < best[0]:
                    best = (key, na, nb, pair)
    if best is None:
        raise DamageError(f"no two nets face each other on {layer_name}")
    return best[1:]


def squeeze(layout, cell_name, tpl, layer_name, gap_um):
    """Copy where the closest two nets on layer_name are left gap_um apart.

    A box is added to the first net's shape, grown across the space towards
    the second. Returns (copy, net a, net b, added box in dbu).
    """
    na, nb, pair = closest_pair(layout, cell_name, tpl, layer_name)
    gap_dbu = round(gap_um / layout.dbu)
    if not 0 < gap_dbu < pair.distance():
        raise DamageError(f"{layer_name}: {na}-{nb} space is {pair.distance() * layout.dbu:g} um; "
                          f"cannot squeeze it to {gap_um:g} um")
    box = _facing_box(pair, gap_dbu)
    out, cell = _copy(layout, cell_name)
    cell.shapes(_layer(out, tpl, layer_name)).insert(box)
    return out, na, nb, box


def gate_over(layout, cell_name, tpl, net, upper):
    """GatPoly of `net` that crosses Activ in the upper (or lower) half of the cell."""
    cell = _cell(layout, cell_name)
    mid = cell.bbox_per_layer(_layer(layout, tpl, "prBoundary")).center().y
    activ = region(layout, cell_name, tpl, "Activ")
    shapes = nets(layout, cell_name, tpl).get(net, {})
    gates = [p for p in shapes.get("GatPoly", kdb.Region()).each()
             if not (kdb.Region(p) & activ).is_empty() and (p.bbox().center().y > mid) == upper]
    if len(gates) != 1:
        raise DamageError(f"{len(gates)} gates of {net} in the {'upper' if upper else 'lower'} "
                          f"half, expected one")
    return kdb.Region(gates[0])
