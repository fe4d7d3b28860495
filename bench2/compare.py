"""bench2's gates: every Liberty entry type against bench2's own measurement
at the corners of its tables, each with a stated relative tolerance. A
cell's check is split into parts, each measured and gated on its own (the
static entries, the tables at one T, setup or hold at one T, leakage,
max_capacitance); the searched limits are confirmed by a bracket.

    python -m bench2.compare <liberty> <cell> [--corner mos_tt] [--workdir DIR]

prints one line an entry and exits 1 if any gate fails (2: bad input).
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nrerl import kit
from nrerl import template as tmpl

from . import decks, liberty, measure
from .measure import ROUNDING

ARCS = {   # table kind -> (related pin, timing_type) the spec gives it
    "cell_rise": ("PHI_FL", "rising_edge"), "rise_transition": ("PHI_FL", "rising_edge"),
    "cell_fall": ("PHI_BI", "falling_edge"), "fall_transition": ("PHI_BI", "falling_edge"),
    "rise_power": ("PHI_FL", ""),
}
CONSTRAINTS = {"setup": ("rise_constraint", "setup_rising"), "hold": ("fall_constraint", "hold_rising")}
MISSING = ("missing", "present")


@dataclass
class Verdict:
    entry: str
    liberty: object
    bench: object
    tol: float
    ok: bool

    def line(self):
        mark = "ok  " if self.ok else "FAIL"
        if isinstance(self.bench, measure.Bracket):
            return f"{mark} {self.entry}: liberty {self.liberty:.6g}, bench2 {self.bench.describe()} " \
                   f"(window +-{self.bench.tol:.4g} {self.bench.unit})"
        if isinstance(self.liberty, float) and isinstance(self.bench, float):
            err = (self.liberty - self.bench) / abs(self.bench) if self.bench else float("inf")
            return (f"{mark} {self.entry}: liberty {self.liberty:.6g}, "
                    f"bench2 {self.bench:.6g}, {err:+.2%} (tol {self.tol:.2%})")
        return f"{mark} {self.entry}: liberty {self.liberty!r}, spec {self.bench!r}"


def gate(entry, lib_value, bench_value, tol):
    """Relative gate: Liberty within tol of bench2's value (its magnitude)."""
    ok = abs(lib_value - bench_value) <= tol * abs(bench_value) * (1 + ROUNDING)
    return Verdict(entry, float(lib_value), float(bench_value), tol, ok)


def same(entry, lib_value, spec_value):
    """Exact gate: a name or convention the spec fixes."""
    return Verdict(entry, lib_value, spec_value, 0.0, lib_value == spec_value)


def bracket_gate(entry, lib_value, b):
    """A searched limit: ok when its bracket is (undecided is a failure)."""
    return Verdict(entry, float(lib_value), b, b.tol, b.status == "ok")


PJ_PER_PW_NS = 1e-9


def energy_gate(entry, rise_power_pj, c_pf, vphi_v, dissipation_pj, tol, leakage_pw=0.0, period_ns=0.0):
    """rise_power = dissipation - C vphi^2 - leakage x bit period: gated on
    the dissipation it implies."""
    implied = rise_power_pj + c_pf * vphi_v ** 2 + leakage_pw * period_ns * PJ_PER_PW_NS
    return gate(entry, implied, dissipation_pj, tol)


def index_gate(entry, index, want, tol):
    ok = len(index) == len(want) and all(abs(a - b) <= tol * abs(b) * (1 + ROUNDING)
                                         for a, b in zip(index, want))
    return Verdict(entry, index, want, tol, ok)


# ---------------------------------------------------------------- plan

def slew_span(tpl):
    """index_1 / T: the 20-80 % part of a linear ramp of rise_t * T."""
    lib = tpl["sim"]["liberty"]
    return (lib["slew_upper_frac"] - lib["slew_lower_frac"]) * tpl["phases"]["rise_t"]


def t_of(index_1, span):
    """T (ns) of an index_1 value, rounded so every table names the same run."""
    return round(index_1 / span, 6)


def x_of(c_pf, base_pf):
    """Extra load (fF) of an index_2 value over the table's base."""
    return round((c_pf - base_pf) * 1e3, 6)


def ends(values):
    return sorted({values[0], values[-1]})


def end_at(values, t_ns, span):
    """The position among a table's first and last index_1 whose T is t_ns, or None."""
    return next((i for i in (0, len(values) - 1) if t_of(values[i], span) == t_ns), None)


def plan_tables(tpl, cell):
    """T (ns) -> [(pin, x_ff)]: the corners of every Y / YB table, and the
    nominal T (pin capacitances, the index_2 base) with x = 0."""
    span, runs = slew_span(tpl), {tpl["views"]["nominal_t_ns"]: set()}
    for pin in ("Y", "YB"):
        for kind in ARCS:
            t = liberty.find_table(cell, kind, pin)
            if t is None:
                continue
            for i1 in ends(t.index_1):
                runs.setdefault(t_of(i1, span), set()).update(
                    (pin, x_of(c, t.index_2[0])) for c in ends(t.index_2))
    return {t: sorted(x) for t, x in runs.items()}


def inputs_of(tpl, cell):
    return tpl["cells"][cell.name]["inputs"]


def constraint_table(cell, name, pin):
    """The one setup or hold table of an input pin, or None."""
    kind, ttype = CONSTRAINTS[name]
    found = [t for t in cell.tables if t.kind == kind and t.timing_type == ttype and t.pin == pin]
    if len(found) > 1:
        raise liberty.LibertyError(f"{cell.name}/{pin}: {len(found)} {name} tables")
    return found[0] if found else None


def plan_constraints(tpl, cell):
    """{(setup|hold, T)} at the ends of every constraint table and of the
    claimed T (sim.t_ns), so a Liberty without them has parts that fail."""
    span, claimed = slew_span(tpl), ends(tpl["sim"]["t_ns"])
    return sorted({(n, t) for n in CONSTRAINTS for t in claimed}
                  | {(n, t_of(i1, span)) for n in CONSTRAINTS for p in inputs_of(tpl, cell)
                     if constraint_table(cell, n, p) for i1 in ends(constraint_table(cell, n, p).index_1)})


@dataclass(frozen=True)
class Part:
    """One part of a cell's check: static (no run), tables, setup or hold
    at one T, leakage, max_capacitance."""
    kind: str
    t_ns: float = None

    @property
    def name(self):
        return self.kind if self.t_ns is None else f"{self.kind}-T{self.t_ns:g}"


def parts(tpl, cell):
    """Every part of a cell's check; together they make each verdict once."""
    return ([Part("static")] + [Part("tables", t) for t in sorted(plan_tables(tpl, cell))]
            + [Part(n, t) for n, t in plan_constraints(tpl, cell)] + [Part("leakage"), Part("max_capacitance")])


# ---------------------------------------------------------------- limits

def search_steps_of(tpl):
    """Resolution of the Liberty's searches: setup / hold in T, max_capacitance in fF."""
    lk = tpl["views"]["liberty"]
    n = lk["search_coarse"] * 2 ** lk["search_steps"]
    lo, hi = lk["hold_range_t"]
    return {"setup": lk["setup_max_t"] / n, "hold": (hi - lo) / n, "max_capacitance": lk["max_cap_hi_ff"] / n}


def limit_tol(tpl, keys, kind, value, t_ns=None):
    """bench2's tolerance of a searched limit in its own unit (ns; pF):
    rel_tol of its magnitude plus search_steps_tol of the search's steps
    (two right benches may stop that far apart)."""
    step = search_steps_of(tpl)[kind] * (t_ns if kind in CONSTRAINTS else 1e-3)
    return keys["rel_tol"][kind] * abs(value) + keys["search_steps_tol"] * step


def cap_limit(cell, pin):
    """(max_capacitance pF, its extra load fF over the tables' own load
    base index_2[0]), or None where the Liberty lacks either."""
    base = next((t.index_2[0] for kind in ARCS for t in [liberty.find_table(cell, kind, pin)]
                 if t is not None and t.index_2), None)
    limit = cell.pins.get(pin, {}).get("max_capacitance")
    return None if base is None or limit is None else (limit, (limit - base) * 1e3)


def token_limits(tpl, cell, name, t_ns):
    """The Liberty's setup or hold values (ns) at T over the input pins."""
    span, out = slew_span(tpl), set()
    for pin in inputs_of(tpl, cell):
        t = constraint_table(cell, name, pin)
        i = end_at(t.index_1, t_ns, span) if t else None
        if i is not None:
            out.add(t.at(i))
    return sorted(out)


def side_by_side(fn, items):
    """{item: fn(item)}, all at once."""
    items = list(items)
    if not items:
        return {}
    with ThreadPoolExecutor(max_workers=len(items)) as pool:
        return dict(zip(items, pool.map(fn, items)))


def token_bracket(tpl, keys, runs, name, t_ns, limit, tol):
    """The bracket of a setup or hold value (ns) at T, window +-tol."""
    return measure.bracket(lambda knobs: runs.gaps(name, t_ns, knobs, f"L{limit:g}"),
                           measure.ideal_gap(tpl, name, t_ns), limit, tol, +1, "ns",
                           keys["bracket_rounds"], keys["bracket_margin_frac"])


def cap_bracket(tpl, keys, runs, x_ff, tol_ff, tag):
    """The bracket of an extra load (fF) on Y and YB at max_cap_corner,
    every claimed T at once, window +-tol_ff."""
    return measure.bracket(lambda knobs: runs.loads(keys["max_cap_corner"], tpl["sim"]["t_ns"], knobs, tag),
                           (0.0, 1.0), x_ff, tol_ff, -1, "fF", keys["bracket_rounds"], keys["bracket_margin_frac"])


def token_brackets(tpl, keys, cell, runs, name, t_ns):
    """{Liberty value: its bracket} of setup or hold at T."""
    return side_by_side(lambda limit: token_bracket(tpl, keys, runs, name, t_ns, limit,
                                                    limit_tol(tpl, keys, name, limit, t_ns)),
                        token_limits(tpl, cell, name, t_ns))


def cap_brackets(tpl, keys, cell, runs):
    """{output: the bracket of its max_capacitance's extra load}."""
    def one(pin):
        lib_pf, x_ff = cap_limit(cell, pin)
        return cap_bracket(tpl, keys, runs, x_ff, limit_tol(tpl, keys, "max_capacitance", lib_pf) * 1e3, pin)
    return side_by_side(one, [p for p in ("Y", "YB") if cap_limit(cell, p)])


# ---------------------------------------------------------------- measure

def measure_part(tpl, keys, cell, runs, part):
    """What one part asks of bench2, measured anew (runs: measure.Runs or a
    stand-in); None where it needs no run."""
    if part.kind == "tables":
        return runs.tables(part.t_ns, plan_tables(tpl, cell)[part.t_ns])
    if part.kind in CONSTRAINTS:
        return token_brackets(tpl, keys, cell, runs, part.kind, part.t_ns)
    if part.kind == "leakage" and cell.leakage_pw is not None:
        return runs.leakage(tpl["views"]["nominal_t_ns"])
    if part.kind == "max_capacitance":
        return cap_brackets(tpl, keys, cell, runs)
    return None


# ---------------------------------------------------------------- judge

def header_checks(tpl, h):
    lib = tpl["sim"]["liberty"]
    want = {"input_threshold_pct": lib["delay_frac"], "output_threshold_pct": lib["delay_frac"],
            "slew_lower_threshold_pct": lib["slew_lower_frac"], "slew_upper_threshold_pct": lib["slew_upper_frac"]}
    return [same(f"header {k}_{s}", h.thresholds_pct.get(f"{k}_{s}"), round(v * 100, 6))
            for k, v in want.items() for s in ("rise", "fall")]


def static_checks(tpl, keys, cell, h):
    """No run: the header's thresholds; every table's related pin, timing
    type and index_1 (or its absence)."""
    out, t_want = header_checks(tpl, h), [t * slew_span(tpl) for t in tpl["views"]["liberty"]["t_ns"]]
    for pin in ("Y", "YB"):
        for kind, (related, ttype) in ARCS.items():
            t = liberty.find_table(cell, kind, pin)
            if t is None:
                out.append(same(f"{pin} {kind}", *MISSING))
                continue
            out.append(same(f"{pin} {kind} related_pin", t.related_pin, related))
            if ttype:
                out.append(same(f"{pin} {kind} timing_type", t.timing_type, ttype))
            out.append(index_gate(f"{pin} {kind} index_1", t.index_1, t_want, keys["index_rel_tol"]))
    for name in CONSTRAINTS:
        for pin in inputs_of(tpl, cell):
            t = constraint_table(cell, name, pin)
            out.append(same(f"{pin} {name} related_pin", t.related_pin if t else "missing", "PHI_FL"))
    return out


def corner_checks(tpl, keys, cell, h, t_ns, got, pin, kind, t):
    """A table's corners at T against that T's run."""
    tol, out, i = keys["rel_tol"], [], end_at(t.index_1, t_ns, slew_span(tpl))
    for j in (() if i is None else (0, len(t.index_2) - 1)):
        x_ff = x_of(t.index_2[j], t.index_2[0])
        point = f"{pin} {kind} [T {t_ns:g} ns, C {t.index_2[j]:g} pF]"
        if kind != "rise_power":
            out.append(gate(point, t.at(i, j), got["arcs"][(pin, x_ff)][kind], tol[kind]))
        elif cell.leakage_pw is None:     # rise_power holds the dissipation less the leakage
            out.append(same(point + " dissipation", "no cell_leakage_power", "present"))
        else:
            out.append(energy_gate(point + " dissipation", t.at(i, j), t.index_2[j], h.vphi_v,
                                   got["energy"][(pin, x_ff)], tol["energy"], cell.leakage_pw,
                                   tpl["phases"]["count"] * t_ns))
    return out


def tables_checks(tpl, keys, cell, h, t_ns, got):
    """One T's run: the tables' corners there; at the nominal T the index_2
    base and the pin capacitances; at the largest T max_transition."""
    tol, out = keys["rel_tol"], []
    nominal = t_ns == tpl["views"]["nominal_t_ns"]
    for pin in ("Y", "YB"):
        for kind in ARCS:
            t = liberty.find_table(cell, kind, pin)
            if t is None:
                out.append(same(f"{pin} {kind} [T {t_ns:g} ns]", *MISSING))
                continue
            if nominal:
                out.append(gate(f"{pin} {kind} index_2[0] (load C_in)", t.index_2[0], got["caps"][pin],
                                tol["capacitance"]))
            out += corner_checks(tpl, keys, cell, h, t_ns, got, pin, kind, t)
    if nominal:
        for pin in (*inputs_of(tpl, cell), *tpl["cells"][cell.name]["phases"]):
            lib_c = cell.pins.get(pin, {}).get("capacitance")
            out.append(gate(f"{pin} capacitance", lib_c, got["caps"][pin], tol["capacitance"])
                       if lib_c is not None else same(f"{pin} capacitance", *MISSING))
    if t_ns == max(plan_tables(tpl, cell)):
        out += max_transition_checks(keys, cell, got)
    return out


def max_transition_checks(keys, cell, got):
    """Y/YB max_transition: the largest transition at the largest load of the largest T."""
    out = []
    for pin in ("Y", "YB"):
        if "max_transition" not in cell.pins.get(pin, {}):
            out.append(same(f"{pin} max_transition", *MISSING))
            continue
        x_max = max(x for p, x in got["arcs"] if p == pin)
        arcs = got["arcs"][(pin, x_max)]
        out.append(gate(f"{pin} max_transition", cell.pins[pin]["max_transition"],
                        max(arcs["rise_transition"], arcs["fall_transition"]), keys["rel_tol"]["max_transition"]))
    return out


def constraint_checks(tpl, cell, name, t_ns, got):
    """Each input's setup or hold at T against the bracket of its value."""
    out, span = [], slew_span(tpl)
    for pin in inputs_of(tpl, cell):
        t, entry = constraint_table(cell, name, pin), f"{pin} {name} [T {t_ns:g} ns]"
        i = end_at(t.index_1, t_ns, span) if t else None
        out.append(same(entry, *MISSING) if i is None else bracket_gate(entry, t.at(i), got[t.at(i)]))
    return out


def cap_checks(cell, got):
    out = []
    for pin in ("Y", "YB"):
        limit = cap_limit(cell, pin)
        out.append(same(f"{pin} max_capacitance", "missing (or no load base)", "present") if limit is None
                   else bracket_gate(f"{pin} max_capacitance", limit[0], got[pin]))
    return out


def judge_part(tpl, keys, cell, h, part, got):
    """Every gate of one part against its measurement (measure_part)."""
    if part.kind == "static":
        return static_checks(tpl, keys, cell, h)
    if part.kind == "tables":
        return tables_checks(tpl, keys, cell, h, part.t_ns, got)
    if part.kind in CONSTRAINTS:
        return constraint_checks(tpl, cell, part.kind, part.t_ns, got)
    if part.kind == "max_capacitance":
        return cap_checks(cell, got)
    if cell.leakage_pw is None:
        return [same("cell_leakage_power", *MISSING)]
    return [gate("cell_leakage_power", cell.leakage_pw, got, keys["rel_tol"]["cell_leakage_power"])]


# ---------------------------------------------------------------- check

def corner_of(tpl, op_cond):
    """The ngspice corner of a Liberty's operating_conditions (views.pvt)."""
    for entry in tpl["views"]["pvt"]:
        if entry["name"] == op_cond:
            return entry["corner"]
    raise tmpl.TemplateError(f"template views.pvt has no entry {op_cond!r} (give --corner)")


def check(tpl, lib_path, cell_name, workroot, corner=None, only=None):
    """Every gate of one cell of one Liberty, bench2 measuring anew, the
    parts side by side (only: the names of the parts to run, default all)."""
    keys = tpl["views"]["bench2"]
    h, lib = liberty.read(lib_path)
    cell = liberty.cell(lib, cell_name, h, str(lib_path))
    decks.stage_of(tpl, cell_name)
    todo = [p for p in parts(tpl, cell) if only is None or p.name in only]
    if only is not None and len(todo) != len(set(only)):
        raise tmpl.TemplateError(f"{cell_name}: no part {sorted(set(only) - {p.name for p in todo})} "
                                 f"(it has {', '.join(p.name for p in parts(tpl, cell))})")
    runs = None
    if any(p.kind != "static" for p in todo):
        runs = measure.Runs(measure.Point(tpl, keys, corner or corner_of(tpl, h.op_cond), h.temp_c, h.vphi_v,
                                          workroot, [cell_name]), cell_name)
    got = side_by_side(lambda p: measure_part(tpl, keys, cell, runs, p), todo)
    return [v for p in todo for v in judge_part(tpl, keys, cell, h, p, got[p])]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("liberty")
    ap.add_argument("cell")
    ap.add_argument("--corner", help="ngspice corner (default: the template's views.pvt entry)")
    ap.add_argument("--workdir", default=str(tmpl.BUILD / "bench2"))
    ap.add_argument("--template", default=str(tmpl.DEFAULT))
    args = ap.parse_args(argv)
    try:
        tpl = tmpl.load(args.template)
        verdicts = check(tpl, args.liberty, args.cell, Path(args.workdir) / Path(args.liberty).stem, args.corner)
    except (liberty.LibertyError, decks.DeckError, measure.MeasureError, tmpl.TemplateError, kit.NoKit) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for v in verdicts:
        print(v.line())
    return 0 if all(v.ok for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
