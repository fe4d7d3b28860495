"""bench2's gates: every Liberty entry type against bench2's own measurement
at the corners of its tables, each with a stated relative tolerance.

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

ROUNDING = 1e-9     # a value exactly at the limit passes despite float rounding

ARCS = {   # table kind -> (related pin, timing_type) the spec gives it
    "cell_rise": ("PHI_FL", "rising_edge"), "rise_transition": ("PHI_FL", "rising_edge"),
    "cell_fall": ("PHI_BI", "falling_edge"), "fall_transition": ("PHI_BI", "falling_edge"),
    "rise_power": ("PHI_FL", ""),
}
CONSTRAINTS = {"setup": ("rise_constraint", "setup_rising"), "hold": ("fall_constraint", "hold_rising")}


@dataclass
class Verdict:
    entry: str
    liberty: object
    bench: object
    tol: float
    ok: bool
    slack: float = 0.0

    def line(self):
        if isinstance(self.liberty, float) and isinstance(self.bench, float):
            err = (self.liberty - self.bench) / abs(self.bench) if self.bench else float("inf")
            extra = f" + {self.slack:.4g}" if self.slack else ""
            return (f"{'ok  ' if self.ok else 'FAIL'} {self.entry}: liberty {self.liberty:.6g}, "
                    f"bench2 {self.bench:.6g}, {err:+.2%} (tol {self.tol:.2%}{extra})")
        return f"{'ok  ' if self.ok else 'FAIL'} {self.entry}: liberty {self.liberty!r}, spec {self.bench!r}"


def gate(entry, lib_value, bench_value, tol, slack=0.0):
    """Relative gate: Liberty within tol of bench2's value (its magnitude),
    plus `slack` in the value's unit (a searched value's grid steps)."""
    limit = tol * abs(bench_value) + slack
    ok = abs(lib_value - bench_value) <= limit * (1 + ROUNDING)
    return Verdict(entry, float(lib_value), float(bench_value), tol, ok, slack)


def same(entry, lib_value, spec_value):
    """Exact gate: a name or convention the spec fixes."""
    return Verdict(entry, lib_value, spec_value, 0.0, lib_value == spec_value)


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


def plan_tables(tpl, cell):
    """T (ns) -> [(pin, x_ff)]: the corners of every Y / YB table, and the
    nominal T (pin capacitances, leakage) with x = 0."""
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


def constraint_tables(cell, name):
    kind, ttype = CONSTRAINTS[name]
    return [t for t in cell.tables if t.kind == kind and t.timing_type == ttype]


def plan_constraints(tpl, cell):
    """{(setup|hold, T)} at the ends of every constraint table."""
    span = slew_span(tpl)
    return sorted({(n, t_of(i1, span)) for n in CONSTRAINTS for t in constraint_tables(cell, n)
                   for i1 in ends(t.index_1)})


def outputs_with_max_cap(cell):
    return [p for p in ("Y", "YB") if "max_capacitance" in cell.pins.get(p, {})]


# ---------------------------------------------------------------- measure

def measure_cell(tpl, cell, pt):
    """Everything the cell's Liberty entries ask of bench2, measured anew:
    {"tables": {T: measure.tables()}, "caps", "setup"/"hold": {T: ns},
    "leakage": pW or None, "max_capacitance": {pin: pF} or None}."""
    nominal, runs = tpl["views"]["nominal_t_ns"], plan_tables(tpl, cell)
    checks = plan_constraints(tpl, cell)
    outputs = outputs_with_max_cap(cell)
    with ThreadPoolExecutor(max_workers=len(runs) + len(checks) + 2) as pool:
        tab_f = {t: pool.submit(measure.tables, pt, cell.name, t, x) for t, x in runs.items()}
        con_f = {k: pool.submit(getattr(measure, k[0]), pt, cell.name, k[1]) for k in checks}
        leak_f = pool.submit(measure.leakage, pt, cell.name, nominal) if cell.leakage_pw is not None else None
        tabs = {t: f.result() for t, f in tab_f.items()}
        caps = tabs[nominal]["caps"]
        cap_f = (pool.submit(measure.max_capacitance, pt, cell.name, pt.keys["max_cap_corner"],
                             tpl["sim"]["t_ns"], {p: caps[p] for p in outputs}) if outputs else None)
        return {"tables": tabs, "caps": caps,
                "setup": {t: f.result() for (n, t), f in con_f.items() if n == "setup"},
                "hold": {t: f.result() for (n, t), f in con_f.items() if n == "hold"},
                "leakage": leak_f.result() if leak_f else None,
                "max_capacitance": cap_f.result() if cap_f else None}


# ---------------------------------------------------------------- judge

def header_checks(tpl, h):
    lib = tpl["sim"]["liberty"]
    want = {"input_threshold_pct": lib["delay_frac"], "output_threshold_pct": lib["delay_frac"],
            "slew_lower_threshold_pct": lib["slew_lower_frac"], "slew_upper_threshold_pct": lib["slew_upper_frac"]}
    return [same(f"header {k}_{s}", h.thresholds_pct.get(f"{k}_{s}"), round(v * 100, 6))
            for k, v in want.items() for s in ("rise", "fall")]


def table_checks(tpl, keys, cell, h, got):
    """Arcs, transitions and energies at the tables' corners; their
    related pins, timing types and indices."""
    tol, span, out = keys["rel_tol"], slew_span(tpl), []
    t_want = [t * span for t in tpl["views"]["liberty"]["t_ns"]]
    for pin in ("Y", "YB"):
        for kind, (related, ttype) in ARCS.items():
            t = liberty.find_table(cell, kind, pin)
            if t is None:
                out.append(same(f"{pin} {kind}", "missing", "present"))
                continue
            out.append(same(f"{pin} {kind} related_pin", t.related_pin, related))
            if ttype:
                out.append(same(f"{pin} {kind} timing_type", t.timing_type, ttype))
            out.append(index_gate(f"{pin} {kind} index_1", t.index_1, t_want, keys["index_rel_tol"]))
            out.append(gate(f"{pin} {kind} index_2[0] (load C_in)", t.index_2[0], got["caps"][pin],
                            tol["capacitance"]))
            for i in (0, len(t.index_1) - 1):
                t_ns = t_of(t.index_1[i], span)
                for j in (0, len(t.index_2) - 1):
                    x_ff = x_of(t.index_2[j], t.index_2[0])
                    point = f"{pin} {kind} [T {t_ns:g} ns, C {t.index_2[j]:g} pF]"
                    run = got["tables"][t_ns]
                    if kind == "rise_power":
                        out.append(energy_gate(point + " dissipation", t.at(i, j), t.index_2[j], h.vphi_v,
                                               run["energy"][(pin, x_ff)], tol["energy"], cell.leakage_pw,
                                               tpl["phases"]["count"] * t_ns))
                    else:
                        out.append(gate(point, t.at(i, j), run["arcs"][(pin, x_ff)][kind], tol[kind]))
    return out


def judge(tpl, keys, cell, h, got):
    """Every gate of a cell's Liberty entries against bench2's measurement."""
    tol, span = keys["rel_tol"], slew_span(tpl)
    steps = measure.search_steps_of(tpl)
    out = header_checks(tpl, h) + table_checks(tpl, keys, cell, h, got)
    for pin in ("A", "AB", *tpl["cells"][cell.name]["phases"]):
        lib_c = cell.pins.get(pin, {}).get("capacitance")
        out.append(gate(f"{pin} capacitance", lib_c, got["caps"][pin], tol["capacitance"])
                   if lib_c is not None else same(f"{pin} capacitance", "missing", "present"))
    for name in CONSTRAINTS:
        for t in constraint_tables(cell, name):
            out.append(same(f"{t.pin} {name} related_pin", t.related_pin, "PHI_FL"))
            for i in (0, len(t.index_1) - 1):
                t_ns = t_of(t.index_1[i], span)
                out.append(gate(f"{t.pin} {name} [T {t_ns:g} ns]", t.at(i), got[name][t_ns], tol[name],
                                keys["search_steps_tol"] * steps[name] * t_ns))
    if cell.leakage_pw is not None:
        out.append(gate("cell_leakage_power", cell.leakage_pw, got["leakage"], tol["cell_leakage_power"]))
    for pin in outputs_with_max_cap(cell):
        out.append(gate(f"{pin} max_capacitance", cell.pins[pin]["max_capacitance"],
                        got["max_capacitance"][pin], tol["max_capacitance"],
                        keys["search_steps_tol"] * steps["max_capacitance"] * 1e-3))
    t_max = max(got["tables"])
    for pin in ("Y", "YB"):
        if "max_transition" in cell.pins.get(pin, {}):
            arcs = got["tables"][t_max]["arcs"]
            x_max = max(x for p, x in arcs if p == pin)
            out.append(gate(f"{pin} max_transition", cell.pins[pin]["max_transition"],
                            max(arcs[(pin, x_max)]["rise_transition"], arcs[(pin, x_max)]["fall_transition"]),
                            tol["max_transition"]))
    return out


# ---------------------------------------------------------------- check

def corner_of(tpl, op_cond):
    """The ngspice corner of a Liberty's operating_conditions (views.pvt)."""
    for entry in tpl["views"]["pvt"]:
        if entry["name"] == op_cond:
            return entry["corner"]
    raise tmpl.TemplateError(f"template views.pvt has no entry {op_cond!r} (give --corner)")


def check(tpl, lib_path, cell_name, workroot, corner=None, keys=None):
    """Every gate of one cell of one Liberty, bench2 measuring anew; keys:
    the template's views.bench2 unless given."""
    keys = keys or tpl["views"]["bench2"]
    h, lib = liberty.read(lib_path)
    cell = liberty.cell(lib, cell_name, h, str(lib_path))
    decks.stage_of(tpl, cell_name)
    pt = measure.Point(tpl, keys, corner or corner_of(tpl, h.op_cond), h.temp_c, h.vphi_v,
                       workroot, [cell_name])
    return judge(tpl, keys, cell, h, measure_cell(tpl, cell, pt))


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
