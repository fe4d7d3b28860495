"""Deliberate test bugs: damaged copies of a cell layout, so tests can show
each check catches what it owns.

Targets are found from the layout's own nets (kit layer names from the
template, nets named by their pin labels), never from coordinates. Every
function returns a new layout and leaves the one it was given untouched.
"""
import klayout.db as kdb

from nrerl.views import _JOINS, LABELS, layout_nets as nets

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
    """Deliberate test bug: a copy without the shapes of layer_name that
    overlap Region `where`: (copy, count removed)."""
    out, cell = _copy(layout, cell_name)
    shapes = cell.shapes(_layer(out, tpl, layer_name))
    hit = [s for s in shapes.each() if not (kdb.Region(s.polygon) & where).is_empty()]
    for s in hit:
        shapes.erase(s)
    return out, len(hit)


def replace_under_label(layout, cell_name, tpl, metal, label, box):
    """Deliberate test bug: a copy where the shapes of `metal` under its text
    `label` are one box (dbu) instead, the label moved to the box's centre so
    it stays on it: (copy, count removed)."""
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
    """Deliberate test bug: a copy with the pin labels a and b exchanged on
    every label layer: (copy, count changed)."""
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
    """Deliberate test bug: a copy where the closest two nets on layer_name
    are left gap_um apart.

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


def gates_beside(layout, cell_name, tpl, net):
    """Channels (GatPoly over Activ, one Region each) whose source or drain
    is on `net`, lowest then leftmost first."""
    sd = nets(layout, cell_name, tpl).get(net, {}).get("SD", kdb.Region())
    channels = region(layout, cell_name, tpl, "GatPoly") & region(layout, cell_name, tpl, "Activ")
    found = sorted(channels.interacting(sd).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    return [kdb.Region(p) for p in found]


_SIDES = ((0, -1), (0, 1), (-1, 0), (1, 0))   # outward normals of a box's sides


def _side(box, normal):
    """The side of box facing `normal` as a degenerate box."""
    nx, ny = normal
    if nx:
        x = box.right if nx > 0 else box.left
        return kdb.Box(x, box.bottom, x, box.top)
    y = box.top if ny > 0 else box.bottom
    return kdb.Box(box.left, y, box.right, y)


def _swept(line, normal, depth):
    """A degenerate box `line` swept `depth` dbu along `normal` (back if depth < 0)."""
    dx, dy = normal[0] * depth, normal[1] * depth
    moved = line.moved(dx, dy)
    return kdb.Box(min(line.left, moved.left), min(line.bottom, moved.bottom),
                   max(line.right, moved.right), max(line.top, moved.top))


def _edge_through(region, side, normal):
    """The edge of merged `region` that holds the whole side (a degenerate
    box) with `normal` as the region's outward normal there, as a degenerate box."""
    for e in region.edges().each():
        line = kdb.Box(e.p1, e.p2)
        if line.contains(side.p1) and line.contains(side.p2) and \
                (line.width() == 0) == (normal[0] != 0):
            probe = _swept(side, normal, 1)
            if (region & kdb.Region(probe)).is_empty():
                return line
    raise DamageError(f"no edge holds {side}")


def _channel(gate):
    boxes = [p.bbox() for p in gate.each()]
    if len(boxes) != 1 or gate.area() != boxes[0].area():
        raise DamageError(f"gate {gate} is not one rectangle")
    return boxes[0]


def _clearance(box, others):
    """Distance (dbu) from box to the nearest shape of others; None if there is none."""
    if others.is_empty():
        return None
    reach = box.enlarged(1, 1) + others.bbox()
    pairs = kdb.Region(box).separation_check(others, reach.width() + reach.height())
    return min((p.distance() for p in pairs.each()), default=None)


def narrow_channel(layout, cell_name, tpl, gate, step_um):
    """Deliberate test bug: a copy where the channel `gate` (GatPoly over
    Activ, one rectangle) is step_um narrower: the Activ edge it ends on is
    moved step_um into it over the edge's whole length.

    Only an edge no other channel ends on is moved, so no other device
    changes; of two such ends the one farther from the diffusion contacts.
    Returns (copy, the moved Activ edge as a degenerate box in dbu).
    """
    step = round(step_um / layout.dbu)
    chan = _channel(gate)
    activ = region(layout, cell_name, tpl, "Activ")
    poly = region(layout, cell_name, tpl, "GatPoly")
    others = (poly & activ) - gate
    contacts = region(layout, cell_name, tpl, "Cont") & activ
    ends = []
    for normal in _SIDES:
        side = _side(chan, normal)
        if not (activ & kdb.Region(_swept(side, normal, 1))).is_empty():
            continue   # a source/drain side, not an end of the channel
        edge = _edge_through(activ, side, normal)
        cut = _swept(edge, normal, -step)
        if (others & kdb.Region(cut)).is_empty():
            far = _clearance(cut, contacts)
            ends.append((float("inf") if far is None else far, normal, edge, cut))
    if not ends:
        raise DamageError(f"every Activ edge the channel {chan} ends on is shared with another channel")
    _, _, edge, cut = max(ends, key=lambda e: e[0])
    out, cell = _copy(layout, cell_name)
    shapes = cell.shapes(_layer(out, tpl, "Activ"))
    hit = [s for s in shapes.each() if not (kdb.Region(s.polygon) & kdb.Region(cut)).is_empty()]
    rest = kdb.Region([s.polygon for s in hit]) - kdb.Region(cut)
    for s in hit:
        shapes.erase(s)
    shapes.insert(rest)
    return out, edge


def lengthen_gate(layout, cell_name, tpl, gate, step_um):
    """Deliberate test bug: a copy where the channel `gate` (GatPoly over
    Activ, one rectangle) is step_um longer: the GatPoly edge along one of
    its source/drain sides is moved step_um out over the edge's whole length.

    The side whose moved edge keeps farther from the diffusion contacts and
    the other gates is taken. Returns (copy, the added GatPoly box in dbu).
    """
    step = round(step_um / layout.dbu)
    chan = _channel(gate)
    activ = region(layout, cell_name, tpl, "Activ")
    poly = region(layout, cell_name, tpl, "GatPoly")
    own = poly.interacting(gate)
    if not ((own & activ) - gate).is_empty():
        raise DamageError(f"the GatPoly of channel {chan} crosses Activ elsewhere too")
    near = (region(layout, cell_name, tpl, "Cont") & activ) + (poly - own)
    sides = []
    for normal in _SIDES:
        side = _side(chan, normal)
        if (activ & kdb.Region(_swept(side, normal, 1))).is_empty():
            continue   # an end of the channel, not a source/drain side
        edge = _edge_through(own, side, normal)
        grow = _swept(edge, normal, step)
        far = _clearance(grow, near)
        sides.append((float("inf") if far is None else far, normal, grow))
    if not sides:
        raise DamageError(f"the channel {chan} has no source/drain side")
    _, _, grow = max(sides, key=lambda s: s[0])
    out, cell = _copy(layout, cell_name)
    cell.shapes(_layer(out, tpl, "GatPoly")).insert(grow)
    return out, grow


def short_pins(layout, cell_name, tpl, a, b):
    """Deliberate test bug: a copy where the nets of pins a and b are joined.

    One box fills the space between the closest facing edges of the two nets
    on Metal1, else Metal2, choosing the closest gap whose box touches no
    third net on that layer or a layer joined to it. Returns (copy, layer, box in dbu).
    """
    per_net = nets(layout, cell_name, tpl)
    for name in (a, b):
        if name not in per_net:
            raise DamageError(f"no net {name!r} in {cell_name}")
    box = _cell(layout, cell_name).bbox()
    reach = box.width() + box.height()   # every pair, however far apart
    for layer_name in ("Metal1", "Metal2"):
        ra, rb = per_net[a].get(layer_name), per_net[b].get(layer_name)
        if ra is None or rb is None:
            continue
        pairs = sorted(ra.separation_check(rb, reach, False, kdb.Metrics.Projection).each(),
                       key=lambda p: (p.distance(), -p.first.length()))
        for pair in pairs:
            bridge = _facing_box(pair, 0)
            if not _touches_third(per_net, (a, b), layer_name, bridge):
                out, cell = _copy(layout, cell_name)
                cell.shapes(_layer(out, tpl, layer_name)).insert(bridge)
                return out, layer_name, bridge
    raise DamageError(f"{a} and {b} face each other across no free gap on Metal1 or Metal2")


def _touches_third(per_net, pins, layer_name, box):
    """The box meets a shape of a net not in `pins` that it would join."""
    joined = {layer_name} | {name for pair in _JOINS if layer_name in pair for name in pair}
    spot = kdb.Region(box)
    return any(not shapes[name].interacting(spot).is_empty()
               for net, shapes in per_net.items() if net not in pins
               for name in joined if name in shapes)


def remove_label(layout, cell_name, tpl, pin):
    """Deliberate test bug: a copy without any label `pin` on the label
    layers: (copy, count removed)."""
    out, cell = _copy(layout, cell_name)
    removed = 0
    for _, text_layer in LABELS:
        shapes = cell.shapes(_layer(out, tpl, text_layer))
        for s in [s for s in shapes.each() if s.is_text() and s.text_string == pin]:
            shapes.erase(s)
            removed += 1
    if not removed:
        raise DamageError(f"no label {pin!r} in {cell_name}")
    return out, removed


def move_label_off(layout, cell_name, tpl, pin):
    """Deliberate test bug: a copy where the lowest (then leftmost) label
    `pin` stands on empty space, on no Metal1 or Metal2 shape, drawn or pin:
    the centre of free_rect. Returns (copy, the label's new point in dbu, its metal)."""
    out, _ = _copy(layout, cell_name)
    shape, metal = _lowest_label(out, cell_name, tpl, pin)
    spot = free_rect(out, cell_name, tpl).center()
    shape.text = kdb.Text(pin, kdb.Trans(spot - kdb.Point()))
    return out, spot, metal


def _lowest_label(layout, cell_name, tpl, pin):
    """(text shape, its metal) of the lowest, then leftmost, label `pin`."""
    cell = _cell(layout, cell_name)
    texts = sorted(((s, metal) for metal, text_layer in LABELS
                    for s in cell.shapes(_layer(layout, tpl, text_layer)).each()
                    if s.is_text() and s.text_string == pin),
                   key=lambda sm: (sm[0].text.trans.disp.y, sm[0].text.trans.disp.x))
    if not texts:
        raise DamageError(f"no label {pin!r} in {cell_name}")
    return texts[0]


def label_beside(layout, cell_name, tpl, pin, text):
    """Deliberate test bug: a copy with one more label `text` on the point of
    the lowest label `pin`, on the same layer: (copy, point in dbu)."""
    out, cell = _copy(layout, cell_name)
    shape, metal = _lowest_label(out, cell_name, tpl, pin)
    at = shape.text.trans.disp
    cell.shapes(_layer(out, tpl, f"{metal}.text")).insert(kdb.Text(text, kdb.Trans(at)))
    return out, kdb.Point() + at


def label_open(layout, cell_name, tpl, pin):
    """Deliberate test bug: a copy where pin `pin` has a second, unjoined
    piece: a box of its label's metal, pin shape and label on it, the middle
    third of the largest rectangle free of Metal1 and Metal2 (free_rect).
    Returns (copy, the box in dbu)."""
    _, metal = _lowest_label(layout, cell_name, tpl, pin)
    free = free_rect(layout, cell_name, tpl)
    box = free.enlarged(-min(free.width(), free.height()) // 3)
    out, cell = _copy(layout, cell_name)
    for name in (metal, f"{metal}.pin"):
        cell.shapes(_layer(out, tpl, name)).insert(box)
    cell.shapes(_layer(out, tpl, f"{metal}.text")).insert(kdb.Text(pin, kdb.Trans(box.center() - kdb.Point())))
    return out, box


def grow_pin_shape(layout, cell_name, tpl, pin):
    """Deliberate test bug: a copy where the pin shapes under the lowest label
    `pin` are grown by one grid step (kit.grid_um) on every side, past its
    net's metal: (copy, the label's point in dbu, its metal)."""
    return _redo_pin_shape(layout, cell_name, tpl, pin, round(tpl["kit"]["grid_um"] / layout.dbu))


def remove_pin_shape(layout, cell_name, tpl, pin):
    """Deliberate test bug: a copy without the pin shapes under the lowest
    label `pin`, its metal kept: (copy, the label's point in dbu, its metal)."""
    return _redo_pin_shape(layout, cell_name, tpl, pin, None)


def _redo_pin_shape(layout, cell_name, tpl, pin, grow):
    """Copy where each pin shape under the lowest label `pin` is grown by
    `grow` dbu, or removed for None: (copy, the label's point, its metal)."""
    shape, metal = _lowest_label(layout, cell_name, tpl, pin)
    at = kdb.Point() + shape.text.trans.disp
    spot = kdb.Region(kdb.Box(at - kdb.Vector(1, 1), at + kdb.Vector(1, 1)))
    out, cell = _copy(layout, cell_name)
    shapes = cell.shapes(_layer(out, tpl, f"{metal}.pin"))
    hit = [s for s in shapes.each() if not (kdb.Region(s.polygon) & spot).is_empty()]
    if not hit:
        raise DamageError(f"no {metal}.pin shape under label {pin!r}")
    for s in hit:
        if grow is not None:
            shapes.insert(kdb.Region(s.polygon).sized(grow))
        shapes.erase(s)
    return out, at, metal


def free_rect(layout, cell_name, tpl):
    """The largest rectangle (dbu; lowest, then leftmost, on a tie) of the
    cell's boundary with no Metal1 or Metal2 shape, drawn or pin."""
    free = region(layout, cell_name, tpl, "prBoundary")
    for name in ("Metal1", "Metal2", "Metal1.pin", "Metal2.pin"):
        free -= region(layout, cell_name, tpl, name)
    rects = [t.bbox() for p in free.each() for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)
             if t.area() == t.bbox().area()]
    if not rects:
        raise DamageError(f"{cell_name} has no rectangle free of Metal1 and Metal2")
    return max(rects, key=lambda r: (r.area(), -r.bottom, -r.left))
