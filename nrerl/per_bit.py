"""Energy per bit of delay: our chain against the kit's flop shift register at
the same bit rate, the flop's clock pin included.

  python -m nrerl.per_bit [cells ...] [--report JSON] [--workdir DIR]

A token moves one nRERL stage per phase step T and a bit period is
phases.count * T, so one bit of delay costs phases.count stages; the kit's
register delays a bit by one flop per bit period. Ours: stage_fj {T: fJ} of
the nominal Liberty's JSON (views.report_path; the whole chain's dissipation
per stage per cycle) times phases.count. The kit's: simulate.kit_chain's
per_bit_fj (VDD energy plus what a CMOS driver at the kit's VDD spends on the
CLK pin) at the JSON's process corner and temperature and the same T. Prints
the README's Markdown table, one row per T of sim.t_ns and cell (default: every
cell of the JSON); ratio = kit / ours.
"""
import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, simulate, views
from . import template as tmpl

HEADING = "Energy per bit of delay"
COLUMNS = ("T (ns)", "nRERL cell", "nRERL fJ/bit", "kit flop fJ/bit", "ratio")
FF_PER_PF = 1e3


class PerBitError(ValueError):
    """A figure cannot be read or a table cannot be parsed."""


def per_bit_of_delay(stage_fj, phases_count):
    """nRERL energy per bit of delay: a bit period holds phases_count stages."""
    if isinstance(phases_count, bool) or not isinstance(phases_count, int) or phases_count < 1:
        raise PerBitError(f"phases_count = {phases_count!r} must be a positive integer")
    if not (isinstance(stage_fj, (int, float)) and math.isfinite(stage_fj) and stage_fj > 0):
        raise PerBitError(f"stage_fj = {stage_fj!r} must be a positive number")
    return stage_fj * phases_count


def within_rel(value, ref, rel_tol):
    """|value - ref| at most rel_tol of |ref|."""
    return abs(value - ref) <= rel_tol * abs(ref)


def clock_pin_ratio(clock_driver_fj, cap_ff, vdd_v):
    """What the clock driver spends on the pin over the Liberty's C * V^2."""
    return clock_driver_fj / (cap_ff * vdd_v ** 2)


def in_band(value, band):
    lo, hi = band
    return lo <= value <= hi


def kit_pin_cap_ff(liberty_text, cell, pin):
    """`capacitance` of one pin of one cell of a kit Liberty, in fF."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", liberty_text)
    if not unit or unit.group(2).lower() not in ("pf", "ff"):
        raise PerBitError("Liberty has no capacitive_load_unit in pf or ff")
    scale = float(unit.group(1)) * (FF_PER_PF if unit.group(2).lower() == "pf" else 1.0)
    body = re.search(rf"\n\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{(.*?)\n\s*cell\s*\(", liberty_text + "\ncell (",
                     re.S)
    if not body:
        raise PerBitError(f"Liberty has no cell {cell}")
    cap = re.search(rf"\n\s*pin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*\{{[^{{}}]*?\n\s*capacitance\s*:\s*([^;]+);",
                    body.group(1))
    if not cap:
        raise PerBitError(f"Liberty cell {cell} has no capacitance on pin {pin}")
    return float(cap.group(1)) * scale


# ---------------------------------------------------------------- figures

def read_report(path):
    """The nominal Liberty's JSON of figures: {cell: {...}}."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise PerBitError(f"cannot read the Liberty figures {path}: {err}") from None
    if not isinstance(data, dict) or not data:
        raise PerBitError(f"{path} holds no cell figures")
    return data


def report_pvt(report, cells):
    """(process corner, temp_c) the cells' figures were characterized at; one for all."""
    for cell in cells:
        if cell not in report:
            raise PerBitError(f"the Liberty figures have no cell {cell} (they hold {', '.join(sorted(report))})")
    pvts = {(report[c]["corner"], report[c]["temp_c"]) for c in cells}
    if len(pvts) != 1:
        raise PerBitError(f"cells characterized at different PVT points: {sorted(pvts)}")
    return pvts.pop()


def nrerl_per_bit(report, cell, t_ns, phases_count):
    stage = report[cell].get("stage_fj", {})
    if f"{t_ns:g}" not in stage:
        raise PerBitError(f"the Liberty figures of {cell} have no stage_fj at T = {t_ns:g} ns")
    return per_bit_of_delay(stage[f"{t_ns:g}"], phases_count)


def kit_runs(tpl, corner, temp_c, t_list, workdir):
    """simulate.kit_chain at each T, {t_ns: result}; the register must shift right."""
    sim = tpl["sim"]

    def one(t_ns):
        res = simulate.kit_chain(corner, t_ns, sim["bits"], sim["n_stages"],
                                 Path(workdir) / f"kit_{corner}_{temp_c:g}C_{t_ns:g}", tpl=tpl, temp_c=temp_c)
        if not res["logic_ok"]:
            raise PerBitError(f"kit flop chain {corner} {temp_c:g} C T={t_ns:g}: wrong bits {res['seqs']}")
        return res

    with ThreadPoolExecutor(max_workers=sim["kit_reference"]["max_parallel"]) as pool:
        return dict(zip(t_list, pool.map(one, t_list)))


def rows(report, cells, kit_fj, phases_count):
    """Table rows, T then cell: kit_fj {t_ns: kit per_bit_fj}."""
    out = []
    for t in kit_fj:
        for cell in cells:
            ours = nrerl_per_bit(report, cell, t, phases_count)
            out.append({"t_ns": t, "cell": cell, "nrerl_fj": ours, "kit_fj": kit_fj[t], "ratio": kit_fj[t] / ours})
    return out


# ---------------------------------------------------------------- README table

def markdown(table):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += [f"| {r['t_ns']:g} | {r['cell']} | {r['nrerl_fj']:.3g} | {r['kit_fj']:.3g} | {r['ratio']:.3g} |"
              for r in table]
    return "\n".join(lines)


def parse_table(readme_text):
    """Rows of the first table under the heading HEADING, as markdown() writes them."""
    head = re.search(rf"^#+\s*{re.escape(HEADING)}\s*$", readme_text, re.M | re.I)
    if not head:
        raise PerBitError(f"README has no section '{HEADING}'")
    lines = [line.strip() for line in readme_text[head.end():].splitlines()]
    start = next((i for i, line in enumerate(lines) if line.startswith(("|", "#"))), None)
    if start is None or lines[start].startswith("#"):
        raise PerBitError(f"README section '{HEADING}' has no table")
    body = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        body.append([c.strip() for c in line.strip("|").split("|")])
    if tuple(body[0]) != COLUMNS:
        raise PerBitError(f"README table header {body[0]} is not {list(COLUMNS)}")
    if len(body) < 2 or not all(re.fullmatch(r":?-+:?", c) for c in body[1]):
        raise PerBitError("README table has no |---| row under its header")
    out = []
    for cells in body[2:]:
        try:
            t, cell, ours, kit_fj, ratio = cells
            out.append({"t_ns": float(t), "cell": cell, "nrerl_fj": float(ours), "kit_fj": float(kit_fj),
                        "ratio": float(ratio)})
        except ValueError:
            raise PerBitError(f"README table row {'|'.join(cells)!r} is not T, cell and three numbers") from None
    if not out:
        raise PerBitError("README table has no rows")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--report", help="Liberty figures JSON (default: the nominal one, views.report_path)")
    ap.add_argument("--workdir", default=str(tmpl.BUILD / "per_bit"), help="run folder of the kit's benches")
    try:
        args, tpl, _ = tmpl.parse_cells(ap, argv)
        report = read_report(args.report or views.report_path(tpl))
        cells = args.cells or sorted(report)
        corner, temp_c = report_pvt(report, cells)
        kit_fj = {t: r["per_bit_fj"] for t, r in kit_runs(tpl, corner, temp_c, tpl["sim"]["t_ns"],
                                                            args.workdir).items()}
        print(f"{corner}, {temp_c:g} C; kit flop {tpl['sim']['kit_reference']['cell']} at "
              f"{tpl['sim']['kit_reference']['vdd_v']:g} V, its CLK pin driven from that VDD")
        print(markdown(rows(report, cells, kit_fj, tpl["phases"]["count"])))
    except kit.NoKit as err:
        print(err, file=sys.stderr)
        return 2
    except (tmpl.TemplateError, views.ViewError, simulate.SimError, PerBitError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
