"""Routing: CP-SAT on the cell's grid, Metal1 both ways, one Metal2 bar per pin net
and per internal net that has terminals in both halves.

Every such net owns one Metal2 bar on a column of its own: the bar is its only
way across the VDD rail, and a pin net's bar is its pin. Metal1 joins each
terminal to the bar through Via1. The grid pitch is chosen in the template so that nodes of
different nets keep the Metal1, Via1 and Metal2 spacings; the one local rule
left to the model is Metal1 area (M1.d): a Via1 or a lone contact always gets
a Metal1 segment.

Two stages: bar columns first (an assignment close to each net's terminals),
then each half routed on its own with the bars fixed. A half that cannot be
routed forbids that assignment and the next one is tried, up to a count.
"""
import math
from dataclasses import dataclass

from ortools.sat.python import cp_model


class RouteError(RuntimeError):
    """No routing found within the template's budgets."""


@dataclass(frozen=True)
class Routing:
    bars: dict     # net -> (column, lowest row, highest row) of its Metal2 bar
    edges: dict    # net -> tuple of ((col, row), (col, row)) Metal1 segments
    vias: dict     # net -> tuple of (col, row) Via1 positions
    pins: frozenset  # nets whose bar is a pin (the others cross the rail only)


def _grid(tpl, n_cols):
    g = tpl["grid"]
    nodes, edges = [], []
    for rows in (g["lower_rows"], g["upper_rows"]):
        for c in range(n_cols):
            for r in rows:
                nodes.append((c, r))
                if c + 1 < n_cols:
                    edges.append(((c, r), (c + 1, r)))
            for r0, r1 in zip(rows, rows[1:]):
                edges.append(((c, r0), (c, r1)))
    return nodes, edges


def _half_of(tpl, row):
    return "lower" if row in tpl["grid"]["lower_rows"] else "upper"


def _solver(tpl):
    rp = tpl["router"]
    solver = cp_model.CpSolver()
    solver.parameters.random_seed = rp["seed"]
    solver.parameters.num_workers = rp["workers"]
    solver.parameters.max_number_of_conflicts = rp["max_conflicts"]
    return solver


def _bar_columns(tpl, placement, nets, forbidden):
    """Columns for the bars, each near its net's terminals; none of `forbidden`."""
    m = cp_model.CpModel()
    cols = range(placement.n_cols)
    bar = {(n, c): m.NewBoolVar("") for n in nets for c in cols}
    for n in nets:
        m.AddExactlyOne(bar[n, c] for c in cols)
    for c in cols:
        m.AddAtMostOne(bar[n, c] for n in nets)
    for assignment in forbidden:
        m.AddBoolOr([bar[n, c].Not() for n, c in assignment.items()])
    cost = []
    for n in nets:
        for c in cols:
            d = sum(min(abs(c - v[0]) for v in g) for g in placement.terminals[n])
            cost.append(d * bar[n, c])
    m.Minimize(sum(cost))
    solver = _solver(tpl)
    if solver.Solve(m) not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None
    return {n: next(c for c in cols if solver.Value(bar[n, c])) for n in nets}


def _bar_cost(tpl, half, v, crossing):
    """Bar length a Via1 adds: a net crossing the rail pays the rows between the
    via and the half's inner edge, where its bar must reach anyway."""
    if not crossing:
        return 0
    rows = tpl["grid"]["lower_rows" if half == "lower" else "upper_rows"]
    inner = max(rows) if half == "lower" else min(rows)
    return abs(inner - v[1])


def _route_half(tpl, placement, half, nets, bars, fixed, weight, crossing):
    """Metal1 and Via1 of one half with the bar columns fixed; None if it cannot."""
    nodes, edges = _grid(tpl, placement.n_cols)
    nodes = [v for v in nodes if _half_of(tpl, v[1]) == half]
    edges = [e for e in edges if _half_of(tpl, e[0][1]) == half]
    nets = [n for n in nets if any(_half_of(tpl, v[1]) == half
                                   for g in placement.terminals[n] for v in g)]
    mine = {n: [v for v in nodes if fixed.get(v, n) == n] for n in nets}

    m = cp_model.CpModel()
    occ = {(n, v): m.NewBoolVar("") for n in nets for v in mine[n]}
    for (n, v), x in occ.items():
        if fixed.get(v) == n:
            m.Add(x == 1)
    for v in nodes:
        here = [occ[n, v] for n in nets if (n, v) in occ]
        if len(here) > 1:
            m.AddAtMostOne(here)
    use = {(n, e): m.NewBoolVar("") for n in nets for e in edges
           if (n, e[0]) in occ and (n, e[1]) in occ}
    via = {(n, v): m.NewBoolVar("") for n in nets for v in mine[n] if v[0] == bars[n]}

    for n in nets:
        inc = {v: [] for v in mine[n]}
        for (net, e), u in use.items():
            if net == n:
                m.AddImplication(u, occ[n, e[0]])
                m.AddImplication(u, occ[n, e[1]])
                inc[e[0]].append(u)
                inc[e[1]].append(u)
        groups = [g for g in placement.terminals[n] if _half_of(tpl, g[0][1]) == half]
        multi = {v for g in groups if len(g) > 1 for v in g}
        for v in mine[n]:
            if (n, v) in via:
                m.AddImplication(via[n, v], occ[n, v])
                if v not in multi:  # M1.d: a Via1 never sits on a bare pad
                    m.AddBoolOr(inc[v] + [via[n, v].Not()])
        for g in groups:
            if len(g) == 1:  # M1.d: a lone contact gets a Metal1 segment
                m.AddBoolOr(inc[g[0]])
            _path(m, n, g, mine[n], use, via)

    m.Minimize(sum(weight(n) * u for (n, _), u in use.items())
               + sum(weight(n) * (2 + _bar_cost(tpl, half, v, n in crossing)) * x
                     for (n, v), x in via.items()))
    solver = _solver(tpl)
    if solver.Solve(m) not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None
    return ({n: [e for (net, e), u in use.items() if net == n and solver.Value(u)] for n in nets},
            {n: [v for (net, v), x in via.items() if net == n and solver.Value(x)] for n in nets})


def phase_track_rows(tpl):
    """Lowest and highest grid row of a bar that crosses every phase track."""
    ph, pitch = tpl["phases"], tpl["grid"]["row_pitch_um"]
    top = ph["track_y0_um"] + (ph["count"] - 1) * ph["track_pitch_um"]
    return math.floor(ph["track_y0_um"] / pitch + 1e-9), math.ceil(top / pitch - 1e-9)


def _span(tpl, net, vias, phase_nets):
    """Rows a bar covers: a phase pin's bar crosses all six phase tracks, so
    whichever line feeds it lands a Via2 on it; any other bar runs from its
    lowest to its highest Via1, grown towards the cell's middle row until it
    has the Metal2 area M2.d asks (a net in one half may have a single Via1)."""
    rows = [v[1] for v in vias]
    if net in phase_nets:
        rows += phase_track_rows(tpl)
    lo, hi = min(rows), max(rows)
    pads, pitch = tpl["pads"], tpl["grid"]["row_pitch_um"]
    min_len = tpl["rules"]["M2.d"] / pads["wire_m2_um"] - pads["via1_m2_um"][1]
    middle = round(tpl["site"]["height_um"] / 2 / pitch)
    while (hi - lo) * pitch < min_len - 1e-9:
        if hi < middle:
            hi += 1
        else:
            lo -= 1
    return lo, hi


def route(tpl, placement, pins, boot_nets=(), phase_nets=()):
    halves_of = {n: {_half_of(tpl, v[1]) for g in groups for v in g}
                 for n, groups in placement.terminals.items()}
    nets = sorted(n for n in placement.terminals if n in pins or len(halves_of[n]) == 2)
    unrouted = sorted(set(placement.terminals) - set(nets))
    if unrouted:
        raise RouteError(f"{placement.cell}: internal nets within one half are not routed yet: {unrouted}")
    fixed = dict(placement.supply)
    for net, groups in placement.terminals.items():
        for group in groups:
            for node in group:
                if node in fixed:
                    raise RouteError(f"node {node} claimed by {fixed[node]} and {net}")
                fixed[node] = net
    rp = tpl["router"]
    weight = lambda n: rp["boot_weight"] if n in boot_nets else 1  # noqa: E731

    crossing = {n for n in nets if len(halves_of[n]) == 2}
    forbidden = []
    for _ in range(rp["bar_attempts"]):
        bars = _bar_columns(tpl, placement, nets, forbidden)
        if bars is None:
            break
        halves = [_route_half(tpl, placement, h, nets, bars, fixed, weight, crossing)
                  for h in ("lower", "upper")]
        if all(halves):
            edges = {n: tuple(e for h in halves for e in h[0].get(n, ())) for n in nets}
            vias = {n: tuple(v for h in halves for v in h[1].get(n, ())) for n in nets}
            spans = {n: (bars[n],) + _span(tpl, n, vias[n], phase_nets) for n in nets}
            return Routing(spans, edges, vias, frozenset(n for n in nets if n in pins))
        forbidden.append(bars)
    raise RouteError(f"{placement.cell}: no routing after {len(forbidden)} bar assignments")


def _path(m, net, group, nodes, use, via):
    """One unit of flow from some Via1 on the pin bar to the terminal group."""
    flow = {}
    for (n, (a, b)), u in use.items():
        if n != net:
            continue
        for arc in ((a, b), (b, a)):
            flow[arc] = m.NewBoolVar("")
            m.AddImplication(flow[arc], u)
    inject = {v: m.NewBoolVar("") for v in nodes if (net, v) in via}
    for v, f in inject.items():
        m.AddImplication(f, via[net, v])
    m.AddExactlyOne(inject.values())
    sink = {v: m.NewBoolVar("") for v in group}
    m.AddExactlyOne(sink.values())
    out = {v: [] for v in nodes}
    inn = {v: [] for v in nodes}
    for (a, b), f in flow.items():
        out[a].append(f)
        inn[b].append(f)
    for v in nodes:
        m.Add(sum(inn[v]) + inject.get(v, 0) == sum(out[v]) + sink.get(v, 0))
