"""Cell views: LEF from the drawn GDS, CDL = the hand schematic, Liberty from
our ngspice runs on the extracted cell, Verilog = hand functional model +
specify read from the Liberty.

  python -m nrerl.views [cells ...] [--only lef|cdl|liberty|verilog]

LEF: the template's SITE, each pin's RECTs = its pin shapes (the .pin layer
under its label), OBS = the rest of each routing metal.
Liberty: one library per claimed kit PVT point (views.pvt, supply.claims)
holding the cells claimed there, named as the kit names its files; arcs
PHI_FL rising -> Y/YB rising and PHI_BI falling -> Y/YB falling (see
simulate.related_pin) over input transition x total output capacitance,
energy as dissipation, leakage, limits, setup/hold (characterize_pvt; the
conventions are written into each file, CONVENTION). Beside each Liberty a
JSON of its figures (pattern spread, raw setup/hold) for the datasheets.
Nothing is written until every view asked for has been made: a run that fails
leaves the committed views as they were.
"""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import numpy as np

from . import build, extract, kit, simulate
from . import template as tmpl

PF_PER_FF = 1e-3
FJ_PER_PW_NS = 1e-6
# Conducting layers of a cell in the order a net climbs them; source/drain is
# Activ outside GatPoly, so a transistor does not join its source and drain.
CONDUCTORS = ("SD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
_JOINS = (("SD", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
          ("Via1", "Metal2"))
LABELS = (("Metal1", "Metal1.text"), ("Metal2", "Metal2.text"))


class ViewError(ValueError):
    """A view cannot be written or read, or disagrees with the layout."""


def views_dir(tpl):
    return tmpl.ROOT / tpl["views"]["dir"]


def lef_path(tpl, cell):
    return views_dir(tpl) / f"{cell}.lef"


def verilog_path(tpl, cell):
    return views_dir(tpl) / f"{cell}.v"


def liberty_name(pvt, vphi_v):
    """Library name of one PVT point, as the kit names its own: nrerl_typ_1p15V_25C."""
    volts = f"{vphi_v:.2f}".replace(".", "p")
    return f"nrerl_{pvt['name']}_{volts}V_{pvt['temp_c']:g}C".replace("-", "m")


def liberty_path(tpl, pvt_name=None):
    """The Liberty of one claimed PVT point (default: the nominal one)."""
    for pvt, vphi, _ in tmpl.claimed_pvts(tpl):
        if pvt_name in (None, pvt["name"]):
            return views_dir(tpl) / f"{liberty_name(pvt, vphi)}.lib"
    raise ViewError(f"no claimed PVT point {pvt_name!r}: supply.claims has no temperature for it")


def report_path(tpl, pvt_name=None):
    """Figures behind one Liberty that it cannot hold (pattern spread, raw checks)."""
    return liberty_path(tpl, pvt_name).with_suffix(".json")


def cdl_path(tpl, cell):
    return views_dir(tpl) / f"{cell}.cdl"


def _num(x, digits=6):
    return f"{x:.{digits}g}"


# ---------------------------------------------------------------- LEF

def pin_shapes(tpl, gds_path, cell):
    """net -> {metal: Region} of the pin shapes under each label, and the cell."""
    ly = kdb.Layout()
    ly.read(str(gds_path))
    if not ly.has_cell(cell):
        raise ViewError(f"{gds_path} has no cell {cell!r}")
    top = ly.cell(cell)
    layer = {name: ly.layer(*ld) for name, ld in tpl["layers"].items()}
    pins = {}
    for metal in tpl["views"]["lef"]["layers"]:
        shapes = kdb.Region(top.shapes(layer[f"{metal}.pin"])).merged()
        for text in top.shapes(layer[f"{metal}.text"]).each():
            label = text.text
            at = kdb.Region(kdb.Box(label.trans.disp - kdb.Vector(1, 1), label.trans.disp + kdb.Vector(1, 1)))
            under = shapes.interacting(at)
            if under.is_empty():
                raise ViewError(f"{cell}: label {label.string} on {metal} has no pin shape under it")
            pins.setdefault(label.string, {}).setdefault(metal, kdb.Region())
            pins[label.string][metal] += under
    return ly, top, layer, pins


def layout_nets(layout, cell_name, tpl):
    """Net name -> {layer name: merged Region} over CONDUCTORS, from the layout.

    Nets carry their pin label; unlabelled ones KLayout's '$n' names.
    """
    if not layout.has_cell(cell_name):
        raise ViewError(f"layout has no cell {cell_name!r}")
    cell = layout.cell(cell_name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    lay = {n: l2n.make_layer(layout.layer(*tpl["layers"][n]), n) for n in ("Activ", *CONDUCTORS[1:])}
    lay["SD"] = lay["Activ"] - lay["GatPoly"]
    l2n.register(lay["SD"], "SD")
    for name in CONDUCTORS:
        l2n.connect(lay[name])
    for a, b in _JOINS:
        l2n.connect(lay[a], lay[b])
    for metal, text in LABELS:
        l2n.connect(lay[metal], l2n.make_text_layer(layout.layer(*tpl["layers"][text]), text))
    l2n.extract_netlist()
    out = {}
    for net in l2n.netlist().circuit_by_name(cell_name).each_net():
        # one label on two pieces (the outer VSS rails) is one net to its pins
        mine = out.setdefault(net.expanded_name(), {})
        for n in CONDUCTORS:
            shapes = l2n.shapes_of_net(net, lay[n], True)
            if not shapes.is_empty():
                mine[n] = (mine.get(n, kdb.Region()) + shapes).merged()
    return out


def antenna_areas(tpl, layout, cell_name):
    """pin -> (gate area, diffusion area) in um2 on the pin's net, from the layout."""
    activ = kdb.Region(layout.cell(cell_name).begin_shapes_rec(layout.layer(*tpl["layers"]["Activ"])))
    um2 = layout.dbu ** 2
    return {name: ((shapes.get("GatPoly", kdb.Region()) & activ).area() * um2,
                   shapes.get("SD", kdb.Region()).area() * um2)
            for name, shapes in layout_nets(layout, cell_name, tpl).items()}


def _rects(region, dbu):
    """Non-overlapping rectangles (um) covering a Manhattan region."""
    out = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.area() != box.area():
                raise ViewError(f"non-Manhattan shape {poly} cannot be written as LEF RECTs")
            out.append(tuple(round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _pin_roles(tpl, cell):
    entry = tmpl.cell(tpl, cell)
    roles = {p: ("INPUT", "SIGNAL") for p in entry["inputs"]}
    roles.update({p: ("OUTPUT", "SIGNAL") for p in entry["outputs"]})
    roles.update({p: ("INPUT", "CLOCK") for p in entry["phases"]})
    roles.update({n: ("INOUT", use) for n, use in tpl["rails"]["use"].items()})
    return roles


def lef(tpl, cell, gds_path):
    """LEF text of the SITE and the cell's MACRO, read from its GDS."""
    ly, top, layer, pins = pin_shapes(tpl, gds_path, cell)
    site, lcfg = tpl["site"], tpl["views"]["lef"]
    box = kdb.Region(top.shapes(layer["prBoundary"])).bbox().to_dtype(ly.dbu)
    if box.empty() or box.left != 0 or box.bottom != 0:
        raise ViewError(f"{cell}: prBoundary must start at the origin, got {box}")
    roles = _pin_roles(tpl, cell)
    unknown = sorted(set(pins) - set(roles))
    missing = sorted(set(roles) - set(pins))
    if unknown or missing:
        raise ViewError(f"{cell}: labelled pins without a role {unknown}, roles without a pin {missing}")
    lines = [f'VERSION {lcfg["version"]} ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS",
             f"  DATABASE MICRONS {round(1 / ly.dbu)} ;", "END UNITS", "",
             f"SITE {site['name']}", "  CLASS CORE ;", f"  SYMMETRY {lcfg['site_symmetry']} ;",
             f"  SIZE {_num(site['width_um'])} BY {_num(site['height_um'])} ;", f"END {site['name']}", "",
             f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {_num(box.width())} BY {_num(box.height())} ;",
             f"  SYMMETRY {lcfg['macro_symmetry']} ;", f"  SITE {site['name']} ;"]
    antenna = antenna_areas(tpl, ly, cell)
    for name in sorted(pins):
        direction, use = roles[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gate, diff = antenna[name]
            metal = next(iter(pins[name]))
            if gate:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_num(gate, 4)} LAYER {metal} ;"]
            if diff:
                lines.append(f"    ANTENNADIFFAREA {_num(diff, 4)} LAYER {metal} ;")
        lines.append("    PORT")
        for metal, region in pins[name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {' '.join(_num(v) for v in r)} ;" for r in _rects(region, ly.dbu)]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal in lcfg["layers"]:
        pin_region = kdb.Region()
        for shapes in pins.values():
            pin_region += shapes.get(metal, kdb.Region())
        rest = kdb.Region(top.shapes(layer[metal])).merged() - pin_region
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      RECT {' '.join(_num(v) for v in r)} ;" for r in _rects(rest, ly.dbu)]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_lef_pins(text, cell):
    """pin -> [(layer, (x0, y0, x1, y1))] of MACRO `cell` in a LEF text."""
    m = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", text, re.S | re.M)
    if not m:
        raise ViewError(f"LEF has no MACRO {cell}")
    pins = {}
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", m.group(1), re.S | re.M):
        layer, rects = None, []
        for line in pm.group(2).splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, tuple(float(v) for v in words[1:5])))
        pins[pm.group(1)] = rects
    return pins


def check_lef_pins(tpl, text, cell, gds_path):
    """Problems (list of str) where a LEF pin RECT is not on its own pin shape
    in the GDS, or a GDS pin shape is not in the LEF. Empty means agreed."""
    ly, _, _, shapes = pin_shapes(tpl, gds_path, cell)
    problems = []
    lef_pins = read_lef_pins(text, cell)
    for name in sorted(set(lef_pins) | set(shapes)):
        drawn = shapes.get(name, {})
        written = {}
        for metal, r in lef_pins.get(name, []):
            box = kdb.DBox(*r).to_itype(ly.dbu)
            written.setdefault(metal, kdb.Region())
            written[metal].insert(box)
        for metal in sorted(set(drawn) | set(written)):
            a, b = drawn.get(metal, kdb.Region()), written.get(metal, kdb.Region())
            if not (b - a).is_empty():
                problems.append(f"{name}: LEF {metal} RECTs leave the pin shape by {(b - a).area() * ly.dbu ** 2:.4f} um2")
            if not (a - b).is_empty():
                problems.append(f"{name}: pin shape on {metal} not covered by the LEF")
    return problems


# ---------------------------------------------------------------- Liberty

def slews_ns(tpl, t_list):
    """A phase's 20-80 % transition at each T: a linear ramp over rise_t * T."""
    th, ph = tpl["sim"]["liberty"], tpl["phases"]
    return [(th["slew_upper_frac"] - th["slew_lower_frac"]) * ph["rise_t"] * t for t in t_list]


def _search(passes, start, end, coarse, steps):
    """The last passing value walking from `start` (must pass) toward `end`:
    the first of `coarse` even steps that fails, then `steps` halvings
    between it and the step before: the limit is the first failure met from
    the passing side, where a bisection of the whole range could jump past a
    failing stretch. Returns (value, its result); `end` when nothing fails."""
    ok, res_good = passes(start)
    if not ok:
        raise ViewError(f"search: the passing end {start:g} fails: {res_good}")
    good = start
    for i in range(1, coarse + 1):
        x = start + (end - start) * i / coarse
        ok, res = passes(x)
        if not ok:
            bad = x
            break
        good, res_good = x, res
    else:
        return good, res_good
    for _ in range(steps):
        mid = 0.5 * (good + bad)
        ok, res = passes(mid)
        if ok:
            good, res_good = mid, res
        else:
            bad = mid
    return good, res_good


class _Characterizer:
    """Every ngspice run of one PVT point's Liberty (see characterize_pvt)."""

    def __init__(self, tpl, parts, pvt, vphi_v, workroot):
        self.tpl, self.parts, self.pvt, self.vphi = tpl, parts, pvt, vphi_v
        self.work = Path(workroot)
        self.load = parts[tpl["views"]["liberty"]["load_cell"]]

    def run_dir(self, *names):
        return self.work / "_".join(str(n) for n in names)

    def stage(self, cell, t_ns, loads=None, corner=None):
        tag = "_".join(f"{k}{v:g}" for k, v in sorted((loads or {}).items())) or "base"
        return simulate.stage_bench(self.parts[cell], self.load, corner or self.pvt["corner"], self.pvt["temp_c"],
                                    t_ns, self.vphi, self.run_dir(cell, corner or "", t_ns, tag), self.tpl,
                                    loads=loads)

    def reference(self, t_ns):
        return simulate.reference_bench(self.load, self.pvt["corner"], self.pvt["temp_c"], t_ns, self.vphi,
                                        self.run_dir("reference", t_ns), self.tpl)

    def max_extra_ff(self, cell):
        """The largest extra load on Y and YB at which the cell still meets
        its stated full swing at the slow corner, every claimed T."""
        lib = self.tpl["views"]["liberty"]

        def passes(x):
            bad = []
            for t_ns in self.tpl["sim"]["t_ns"]:
                res, k = self.stage(cell, t_ns, {"Y": x, "YB": x}, corner="mos_ss")
                bad += simulate.stage_meets(res, k, self.vphi, self.tpl)
            return not bad, bad
        return _search(passes, 0.0, lib["max_cap_hi_ff"], lib["search_coarse"], lib["search_steps"])[0]

    def token(self, cell, t_ns, kind):
        """(setup or hold in ns, the bench's shift_t or pulldown_t there) of
        the token at A/AB against PHI_FL's rise."""
        lib = self.tpl["views"]["liberty"]

        def passes(x):
            opts = {"shift_t": x} if kind == "setup" else {"pulldown_t": x}
            res, bad = simulate.token_bench(self.parts[cell], self.load, self.pvt["corner"], self.pvt["temp_c"],
                                            t_ns, self.vphi, self.run_dir(cell, kind, t_ns, f"{x:.5f}"), self.tpl,
                                            **opts)
            return not bad, res
        if kind == "setup":
            at, res = _search(passes, 0.0, lib["setup_max_t"], lib["search_coarse"], lib["search_steps"])
        else:
            lo, hi = lib["hold_range_t"]
            at, res = _search(passes, hi, lo, lib["search_coarse"], lib["search_steps"])
        return self.token_gap_ns(cell, t_ns, kind, res), at

    def token_gap_ns(self, cell, t_ns, kind, res):
        """setup or hold (ns) a token_bench result at the bisection's limit
        says: the largest gap any token needed."""
        clock = simulate.Clock(self.tpl["phases"], t_ns, self.vphi)
        tap = res["tap"][0]
        warm = self.tpl["sim"]["warmup_cycles"]
        fl50 = [clock.rise_start(clock.offsets["PHI_FL"], warm + i) + 0.5 * clock.rise
                for i in range(len(tap["token"]))]
        edge = tap["a_rise_50"] if kind == "setup" else tap["a_fall_50"]
        if None in edge:
            raise ViewError(f"{cell}: {kind} bench at T={t_ns} ns: the input token has no 50 % crossing")
        gaps = [(f - e) if kind == "setup" else (e - f) for f, e in zip(fl50, edge)]
        # the constraint must hold for every token: the largest gap any needed
        return max(gaps) / simulate.NS

    def leakage_pw(self, cell):
        return simulate.leakage(self.parts[cell], self.load, self.pvt["corner"], self.pvt["temp_c"],
                                self.tpl["views"]["nominal_t_ns"], self.vphi, self.run_dir(cell, "leakage"),
                                self.tpl) * 1e12


def _mean_arc(tap, pin, edge, key, where):
    vals = tap["arcs"][f"{pin} {edge}"]
    if not vals or any(v is None for v in vals):
        raise ViewError(f"{where}: {pin} {edge} does not cross every threshold in every token")
    return float(np.mean([v[key] for v in vals]))


def neighbourhoods(tokens):
    """{'prev cur next' bits: [window index]} of a cyclic token list."""
    n = len(tokens)
    out = {}
    for i in range(n):
        key = "".join(str(tokens[(i + d) % n]) for d in (-1, 0, 1))
        out.setdefault(key, []).append(i)
    return out


def characterize_pvt(tpl, parts, pvt, vphi_v, cells, workroot):
    """Every figure of the PVT point's Liberty for `cells`: {cell: figures}.

    Bench (simulate.stage_bench): the cell as a steady inner stage of a chain
    of views.liberty.load_cell on every 3-bit neighbourhood. Energy is
    dissipation by whole-chain differences: the stage's own is the chain's
    energy less the chain's without it (simulate.reference_bench); a load x on
    one rail adds what the chain dissipates more with x there, per token of
    that rail. Arcs and capacitances are means over the window's tokens;
    max_capacitance, setup and hold come from bisections, leakage from a
    stopped clock."""
    lib, sim = tpl["views"]["liberty"], tpl["sim"]
    ch = _Characterizer(tpl, parts, pvt, vphi_v, workroot)
    t_list = list(lib["t_ns"])
    with ThreadPoolExecutor(max_workers=tpl["views"]["max_parallel"]) as pool:
        first = {("ref", t): pool.submit(ch.reference, t) for t in t_list}
        for cell in cells:
            first[(cell, "x_max")] = pool.submit(ch.max_extra_ff, cell)
            first[(cell, "leak")] = pool.submit(ch.leakage_pw, cell)
            for t in sim["t_ns"]:
                for kind in ("setup", "hold"):
                    first[(cell, kind, t)] = pool.submit(ch.token, cell, t, kind)
        x_max = {cell: first[(cell, "x_max")].result() for cell in cells}
        for cell, x in x_max.items():
            if x <= 0:
                raise ViewError(f"{cell}: at mos_ss {pvt['temp_c']:g} C no extra load above 0 keeps the full "
                                f"swing within a search step of {lib['max_cap_hi_ff']:g} fF")
        runs = {}
        for cell in cells:
            for t in t_list:
                runs[(cell, t, None, 0.0)] = pool.submit(ch.stage, cell, t)
                for f in lib["load_fracs"]:
                    if f > 0:
                        for rail in ("Y", "YB"):
                            runs[(cell, t, rail, f)] = pool.submit(ch.stage, cell, t, {rail: f * x_max[cell]})
        got = {key: fut.result() for key, fut in {**first, **runs}.items()}

    out = {}
    for cell in cells:
        base = {t: got[(cell, t, None, 0.0)] for t in t_list}
        nominal, k = base[tpl["views"]["nominal_t_ns"]]
        tap, load_tap = nominal["tap"][k], nominal["tap"][k + 1]
        cap_ff = {pin: float(np.mean(v)) for pin, v in tap["cap_ff"].items()}
        c_in = {"Y": float(np.mean(load_tap["cap_ff"]["A"])), "YB": float(np.mean(load_tap["cap_ff"]["AB"]))}
        extras = [f * x_max[cell] for f in lib["load_fracs"]]
        stage_fj, patterns = {}, {}
        for t in t_list:
            res, _ = base[t]
            if not res["logic_ok"]:
                raise ViewError(f"{cell} {pvt['name']} T={t}: wrong bits in the characterization chain")
            stage_fj[t] = res["energy_fj_bench"] - got[("ref", t)]
            tk = res["tap"][k]
            patterns[t] = {key: float(np.mean([tk["energy_fj"][i] for i in idx]))
                           for key, idx in sorted(neighbourhoods(tk["token"]).items())}
        tables = {}
        for rail in ("Y", "YB"):
            rows = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                          "energy_fj")}
            for t in t_list:
                cols = {name: [] for name in rows}
                for f in lib["load_fracs"]:
                    res, _ = got[(cell, t, rail, f)] if f > 0 else base[t]
                    tk = res["tap"][k]
                    where = f"{cell} {pvt['name']} T={t} {rail}+{f:g}"
                    cols["cell_rise"].append(_mean_arc(tk, rail, "rise", "delay_ns", where))
                    cols["rise_transition"].append(_mean_arc(tk, rail, "rise", "transition_ns", where))
                    cols["cell_fall"].append(_mean_arc(tk, rail, "fall", "delay_ns", where))
                    cols["fall_transition"].append(_mean_arc(tk, rail, "fall", "transition_ns", where))
                    tokens = sum(1 for b in tk["token"] if (b == 1) == (rail == "Y"))
                    extra = (res["energy_fj_bench"] - base[t][0]["energy_fj_bench"]) * len(tk["token"]) / tokens
                    cols["energy_fj"].append(stage_fj[t] + (extra if f > 0 else 0.0))
                for name in rows:
                    rows[name].append(cols[name])
            tables[rail] = rows
        out[cell] = {
            "corner": pvt["corner"], "temp_c": pvt["temp_c"], "vphi_v": vphi_v,
            "t_ns": t_list, "slew_ns": slews_ns(tpl, t_list),
            "cap_ff": cap_ff, "load_ff": c_in, "extra_ff": extras, "max_extra_ff": x_max[cell],
            "tables": tables, "stage_fj": {str(t): v for t, v in stage_fj.items()},
            "pattern_fj": {str(t): v for t, v in patterns.items()},
            "leakage_pw": got[(cell, "leak")],
            "check_t_ns": list(sim["t_ns"]),
            "setup_ns": [got[(cell, "setup", t)][0] for t in sim["t_ns"]],
            "hold_ns": [got[(cell, "hold", t)][0] for t in sim["t_ns"]],
            # where the bisections stopped: the gates' tests start from them
            "setup_shift_t": [got[(cell, "setup", t)][1] for t in sim["t_ns"]],
            "hold_pulldown_t": [got[(cell, "hold", t)][1] for t in sim["t_ns"]],
        }
    return out


def _loads_pf(fig, rail):
    return [(fig["load_ff"][rail] + x) * PF_PER_FF for x in fig["extra_ff"]]


def function_of(tpl, cell, pin):
    """The input rail whose token an output rail carries one phase later (buf
    Y = A, inv Y = AB): the Liberty writes IQ (ff of A) for A, IQN for AB."""
    entry = tmpl.cell(tpl, cell)
    same = {"A": True, "!A": False}.get(entry["function"])
    if same is None:
        raise ViewError(f"{cell}: function {entry['function']!r} is not A or !A")
    y_from = "A" if same else "AB"
    return y_from if pin == "Y" else ("AB" if y_from == "A" else "A")


CONVENTION = (
    "Energy: rise_power of Y (YB) is what the whole chain dissipates per token on that rail "
    "because this stage is there (chain differences, the stage a steady inner one on every 3-bit "
    "data neighbourhood, the pattern average), less C * V^2 (C = total_output_net_capacitance, "
    "V = nom_voltage) and less cell_leakage_power times the bit period (6 T, one token a period): "
    "a power tool adds 1/2 C V^2 per output transition, two per token, as switching power and the "
    "leakage on top, so internal plus switching plus leakage power is the dissipation. Negative "
    "values: the load's charge is recovered by the phases.",
    "Function: ff (IQ, IQN) takes A on PHI_FL's rise; Y/YB are IQ/IQN, rail level (buf Y = IQ, "
    "inv Y = IQN). The token returns to null on PHI_BI's fall (the Verilog models); the arcs say when.",
    "Timing: arcs are means over the window's tokens. Y/YB rise with PHI_FL, fall with PHI_BI "
    "(falling, each level's last crossing before PHI_BI's fall ends). "
    "setup_rising on A/AB: the latest token arrival (50 %) before PHI_FL's 50 % rise; hold_rising: "
    "the earliest token removal after it; both with the right bit and full swing.",
    "Limits: max_capacitance keeps the stated full swing at mos_ss; Y/YB may drive only A/AB of "
    "nrerl cells (their transitions are tens of ns; a kit input takes default_max_transition of "
    "its library). Phase pins: min_period and max_transition bound the claimed T range.",
)


def liberty(tpl, figures, pvt, vphi_v):
    """Liberty text of one PVT point: {cell: characterize_pvt figures}."""
    v, th, sim = tpl["views"], tpl["sim"]["liberty"], tpl["sim"]
    digits = v["liberty"]["digits"]
    n = lambda x: _num(x, digits)  # noqa: E731
    row = lambda vals: '"' + ", ".join(n(x) for x in vals) + '"'  # noqa: E731
    pct = lambda frac: n(100 * frac)  # noqa: E731
    name = liberty_name(pvt, vphi_v)
    temp = pvt["temp_c"]
    out = [f"library ({name}) {{",
           f'  comment : "nRERL cells, post-layout (Magic RC), ngspice {pvt["corner"]} {temp:g} C, '
           f'phase amplitude {vphi_v:g} V, claimed T {min(sim["t_ns"]):g}-{max(sim["t_ns"]):g} ns; '
           'generated by nrerl.views";']
    out += [f"  /* {line} */" for line in CONVENTION]
    out += ["  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
            '  current_unit : "1uA";', "  capacitive_load_unit (1,pf);",
            '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
            f"  input_threshold_pct_rise : {pct(th['delay_frac'])};",
            f"  input_threshold_pct_fall : {pct(th['delay_frac'])};",
            f"  output_threshold_pct_rise : {pct(th['delay_frac'])};",
            f"  output_threshold_pct_fall : {pct(th['delay_frac'])};",
            f"  slew_lower_threshold_pct_rise : {pct(th['slew_lower_frac'])};",
            f"  slew_lower_threshold_pct_fall : {pct(th['slew_lower_frac'])};",
            f"  slew_upper_threshold_pct_rise : {pct(th['slew_upper_frac'])};",
            f"  slew_upper_threshold_pct_fall : {pct(th['slew_upper_frac'])};",
            f"  slew_derate_from_library : {n(th['slew_derate'])};",
            f"  nom_process : {n(v['process'])};", f"  nom_voltage : {n(vphi_v)};",
            f"  nom_temperature : {n(temp)};",
            f"  operating_conditions ({pvt['name']}) {{",
            f"    process : {n(v['process'])};", f"    voltage : {n(vphi_v)};",
            f"    temperature : {n(temp)};", "  }",
            f"  default_operating_conditions : {pvt['name']};",
            f"  lu_table_template ({CHECK_TEMPLATE}) {{", "    variable_1 : related_pin_transition;",
            f"    index_1 ({row(slews_ns(tpl, sim['t_ns']))});", "  }"]
    for cell in sorted(figures):
        fig = figures[cell]
        for rail in ("Y", "YB"):
            for kind, var1 in (("delay", "input_net_transition"), ("energy", "input_transition_time")):
                group = "lu_table_template" if kind == "delay" else "power_lut_template"
                out += [f"  {group} ({table_template(cell, rail, kind)}) {{",
                        f"    variable_1 : {var1};", "    variable_2 : total_output_net_capacitance;",
                        f"    index_1 ({row(fig['slew_ns'])});", f"    index_2 ({row(_loads_pf(fig, rail))});",
                        "  }"]
    for cell in sorted(figures):
        out += _liberty_cell(tpl, cell, figures[cell], vphi_v, n, row)
    out += ["}", ""]
    return "\n".join(out)


CHECK_TEMPLATE = "nrerl_token_check"


def table_template(cell, rail, kind):
    return f"{cell}_{rail}_{kind}"


def _liberty_cell(tpl, cell, fig, vphi_v, n, row):
    entry = tmpl.cell(tpl, cell)
    sim = tpl["sim"]
    cap_ff = fig["cap_ff"]
    out = [f"  cell ({cell}) {{",
           f"    area : {n(_cell_area(tpl, cell))};",
           "    dont_use : true;",       # adiabatic: never picked by synthesis or resizing
           "    dont_touch : true;",
           f"    cell_leakage_power : {n(fig['leakage_pw'])};",
           # the token PHI_FL's rise takes from A: a state that lets power
           # tools carry the inputs' activity (VCD or propagated) to Y/YB
           "    ff (IQ, IQN) {", f'      clocked_on : "{simulate.related_pin("rise")}";',
           '      next_state : "A";', "    }"]
    for pin in entry["inputs"]:
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {n(cap_ff[pin] * PF_PER_FF)};",
                f"      max_transition : {n(_max_output_transition(fig))};"]
        for kind, table in (("setup", "rise_constraint"), ("hold", "fall_constraint")):
            out += ["      timing () {", '        related_pin : "PHI_FL";', f"        timing_type : {kind}_rising;",
                    f"        {table} ({CHECK_TEMPLATE}) {{", f"          values ({row(fig[f'{kind}_ns'])});",
                    "        }", "      }"]
        out.append("    }")
    period = tpl["phases"]["count"] * min(sim["t_ns"])
    for pin in entry["phases"]:
        out += [f"    pin ({pin}) {{", "      direction : input;", "      clock : true;",
                f"      capacitance : {n(cap_ff[pin] * PF_PER_FF)};",
                f"      max_transition : {n(slews_ns(tpl, [max(sim['t_ns'])])[0])};",
                f"      min_period : {n(period)};", "    }"]
    for rail in entry["outputs"]:
        tabs = fig["tables"][rail]
        loads = _loads_pf(fig, rail)
        out += [f"    pin ({rail}) {{", "      direction : output;",
                f'      function : "{"IQ" if function_of(tpl, cell, rail) == "A" else "IQN"}";',
                f"      max_capacitance : {n((fig['load_ff'][rail] + fig['max_extra_ff']) * PF_PER_FF)};",
                f"      max_transition : {n(_max_output_transition(fig, rail))};"]
        for edge in ("rise", "fall"):
            related = simulate.related_pin(edge)
            kind = "rising_edge" if edge == "rise" else "falling_edge"
            out += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
            for table in (f"cell_{edge}", f"{edge}_transition"):
                out += _table(table_template(cell, rail, "delay"), table, tabs[table], row)
            out.append("      }")
        # the token's energy goes on its rise: a toggle count gives it once per token
        period_ns = [tpl["phases"]["count"] * t for t in fig["t_ns"]]
        energy = [[(e - c / PF_PER_FF * vphi_v ** 2 - fig["leakage_pw"] * p_ns * FJ_PER_PW_NS) * PF_PER_FF
                   for e, c in zip(r, loads)] for r, p_ns in zip(tabs["energy_fj"], period_ns)]
        out += ["      internal_power () {", f'        related_pin : "{simulate.related_pin("rise")}";']
        out += _table(table_template(cell, rail, "energy"), "rise_power", energy, row)
        out += ["      }", "    }"]
    out.append("  }")
    return out


def _max_output_transition(fig, rail=None):
    """The largest output transition in the tables (of one rail, or all)."""
    rails = [rail] if rail else ("Y", "YB")
    return max(x for r in rails for name in ("rise_transition", "fall_transition")
               for row in fig["tables"][r][name] for x in row)


def _table(template, name, rows, row):
    return [f"        {name} ({template}) {{",
            "          values (" + ", \\\n            ".join(row(r) for r in rows) + ");", "        }"]


def _cell_area(tpl, cell):
    ly = kdb.Layout()
    ly.read(str(build.cell_gds(cell)))
    box = kdb.Region(ly.cell(cell).shapes(ly.layer(*tpl["layers"]["prBoundary"]))).bbox().to_dtype(ly.dbu)
    return box.width() * box.height()


def read_liberty(text, cell):
    """Figures of one cell from our Liberty: {"area", "leakage", ("cap", pin),
    ("index", rail): (index_1, index_2), ("check_index",): index_1,
    (pin, related, table): [[row], ...], (pin, attr): value of max_capacitance,
    max_transition, min_period, function}."""
    def floats(s):
        return [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]

    figs = {}
    cm = re.search(rf"\n  cell \({re.escape(cell)}\) \{{(.*?)\n  \}}\n(?=  cell \(|\}})", text, re.S)
    if not cm:
        raise ViewError(f"Liberty has no cell {cell}")
    for rail in ("Y", "YB"):
        tm = re.search(rf"lu_table_template \({re.escape(table_template(cell, rail, 'delay'))}\) \{{(.*?)\n  \}}",
                       text, re.S)
        if tm:
            figs[("index", rail)] = tuple(floats(re.search(rf"{k} \(\"([^\"]*)\"\)", tm.group(1)).group(1))
                                          for k in ("index_1", "index_2"))
    ck = re.search(rf"lu_table_template \({CHECK_TEMPLATE}\) \{{(.*?)\n  \}}", text, re.S)
    if ck:
        figs[("check_index",)] = floats(re.search(r"index_1 \(\"([^\"]*)\"\)", ck.group(1)).group(1))
    body = cm.group(1)
    figs["area"] = float(re.search(r"area : ([^;]+);", body).group(1))
    leak = re.search(r"cell_leakage_power : ([^;]+);", body)
    if leak:
        figs["leakage"] = float(leak.group(1))
    for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
        pin, pbody = pm.groups()
        cap = re.search(r"\n      capacitance : ([^;]+);", pbody)
        if cap:
            figs[("cap", pin)] = float(cap.group(1))
        for attr in ("max_capacitance", "max_transition", "min_period"):
            m = re.search(rf"\n      {attr} : ([^;]+);", pbody)
            if m:
                figs[(pin, attr)] = float(m.group(1))
        fm = re.search(r'\n      function : "([^"]*)";', pbody)
        if fm:
            figs[(pin, "function")] = fm.group(1)
        for tmatch in re.finditer(r"(?:timing|internal_power) \(\) \{(.*?)\n      \}", pbody, re.S):
            related = re.search(r'related_pin : "(\w+)"', tmatch.group(1)).group(1)
            kind = re.search(r"timing_type : (\w+);", tmatch.group(1))
            for tab in re.finditer(r"(\w+) \(\w+\) \{\s*values \((.*?)\);", tmatch.group(1), re.S):
                rows = [floats(r) for r in re.findall(r'"([^"]*)"', tab.group(2))]
                name = tab.group(1) if not kind or "_rising" not in kind.group(1) else kind.group(1)
                figs[(pin, related, name)] = rows
    return figs


def compare_liberty(tpl, committed, fresh, cell):
    """Figures of `committed` that differ from `fresh` beyond the template's
    tolerance (times: rel or abs, whichever is larger; the rest: rel)."""
    chk = tpl["views"]["check"]
    a, b = read_liberty(committed, cell), read_liberty(fresh, cell)
    problems = []
    if set(a) != set(b):
        return [f"figures differ: only committed {sorted(map(str, set(a) - set(b)))}, "
                f"only fresh {sorted(map(str, set(b) - set(a)))}"]

    def flat(x):
        if isinstance(x, (list, tuple)):
            return [y for item in x for y in flat(item)]
        return [x]

    for key in a:
        if isinstance(a[key], str):
            if a[key] != b[key]:
                problems.append(f"{key}: committed {a[key]!r}, fresh {b[key]!r}")
            continue
        timing = isinstance(key, tuple) and len(key) == 3 and not key[2].endswith("_power")
        xs, ys = flat(a[key]), flat(b[key])
        if len(xs) != len(ys):
            problems.append(f"{key}: {len(xs)} values against {len(ys)}")
            continue
        for i, (x, y) in enumerate(zip(xs, ys)):
            tol = max(chk["rel_tol"] * abs(y), chk["abs_tol_ns"] if timing else 0.0)
            if abs(x - y) > tol:
                problems.append(f"{key}[{i}]: committed {x:g}, fresh {y:g}")
    return problems


def table_value(figs, pin, related, table, t_pos, load_pos):
    return figs[(pin, related, table)][t_pos][load_pos]


# ---------------------------------------------------------------- Verilog

def verilog(tpl, cell, liberty_text):
    """Functional model with a specify block; delays are the Liberty's at the
    nominal T and the smallest load (one nrerl stage)."""
    entry = tmpl.cell(tpl, cell)
    func = (tmpl.ROOT / entry["func_v"]).read_text()
    if func.count("endmodule") != 1:
        raise ViewError(f"{entry['func_v']}: expected exactly one module")
    figs = read_liberty(liberty_text, cell)
    t_pos = tpl["views"]["liberty"]["t_ns"].index(tpl["views"]["nominal_t_ns"])
    lines = ["  // delays (ns): Liberty cell_rise/cell_fall at T = "
             f"{tpl['views']['nominal_t_ns']} ns, load = one stage; written by nrerl.views",
             "  // path delays for event simulators; Verilator keeps none and says only that (SPECIFYIGN)",
             "  // verilator lint_off SPECIFYIGN", "  specify"]
    for pin in entry["outputs"]:
        rise = table_value(figs, pin, simulate.related_pin("rise"), "cell_rise", t_pos, 0)
        fall = table_value(figs, pin, simulate.related_pin("fall"), "cell_fall", t_pos, 0)
        src = function_of(tpl, cell, pin)
        lines.append(f"    (posedge {simulate.related_pin('rise')} => ({pin} +: {src})) = {rise:.3f};")
        lines.append(f"    (negedge {simulate.related_pin('fall')} => ({pin} +: 1'b0)) = {fall:.3f};")
    lines += ["  endspecify", "  // verilator lint_on SPECIFYIGN"]
    head = f"// {cell}: generated by nrerl.views from {entry['func_v']} and the Liberty; do not edit\n"
    return head + func.replace("endmodule", "\n".join(lines) + "\nendmodule")


def read_specify(text):
    """[(edge, related, out, delay_ns)] of a specify block."""
    return [(m.group(1), m.group(2), m.group(3), float(m.group(4))) for m in
            re.finditer(r"\((posedge|negedge) (\w+) => \((\w+) [^)]*\)\) = ([0-9.]+);", text)]


# ---------------------------------------------------------------- main

def liberty_of(tpl, cell, texts=None):
    """The text of the first claimed Liberty that holds `cell` (the nominal one
    where it is claimed): the Verilog delays come from it."""
    for pvt, _, cells in tmpl.claimed_pvts(tpl):
        if cell in cells:
            path = liberty_path(tpl, pvt["name"])
            if path in (texts or {}):
                return texts[path]
            if not path.is_file():
                raise ViewError(f"no Liberty {path}: write it first (--only liberty)")
            return path.read_text()
    raise ViewError(f"{cell} is claimed at no temperature (supply.claims): no delays for its Verilog")


def make_views(tpl, names, only=None, workroot=None, pvt_names=None):
    """{path: text} of the asked views of the named cells; nothing is written.
    A Liberty is the library's at one PVT point: it holds every cell claimed
    there. pvt_names: only those claimed PVT points' Liberty files (default all)."""
    workroot = Path(workroot or tmpl.BUILD / "views")
    if only in (None, "liberty"):
        kit.root()   # the Liberty runs the kit's models: say so before any work
    texts = {}
    for cell in sorted(tpl["cells"]) if only in (None, "liberty") else names if only == "lef" else []:
        if not build.cell_gds(cell).is_file():
            raise ViewError(f"no layout {build.cell_gds(cell)}: build the cell first (python -m nrerl.build {cell})")
    if only in (None, "lef"):
        for cell in names:
            texts[lef_path(tpl, cell)] = lef(tpl, cell, build.cell_gds(cell))
    if only in (None, "cdl"):
        for cell in names:
            src = tmpl.cell(tpl, cell)["cdl"]
            texts[cdl_path(tpl, cell)] = (f"* {cell}: the hand schematic {src}, copied by nrerl.views\n"
                                          + (tmpl.ROOT / src).read_text())
    if only in (None, "liberty"):
        pvts = [p for p in tmpl.claimed_pvts(tpl) if pvt_names is None or p[0]["name"] in pvt_names]
        if not pvts:
            raise ViewError("supply.claims holds no temperature of views.pvt: no Liberty to write")
        parts = {}
        for cell in sorted(tpl["cells"]):
            spice, internal = build.extracted(tpl, cell, workroot / cell / "extract")
            parts[cell] = simulate.part(tpl, cell, spice, internal)

        def one(point):
            pvt, vphi, cells = point
            return characterize_pvt(tpl, parts, pvt, vphi, cells, workroot / pvt["name"])
        with ThreadPoolExecutor(max_workers=len(pvts)) as pool:
            figures = list(pool.map(one, pvts))
        for (pvt, vphi, _), fig in zip(pvts, figures):
            texts[liberty_path(tpl, pvt["name"])] = liberty(tpl, fig, pvt, vphi)
            texts[report_path(tpl, pvt["name"])] = json.dumps(fig, indent=1, sort_keys=True) + "\n"
    if only == "liberty-text":
        # the Liberty written again from its committed figures, no simulation:
        # a change of how the file says things, not of what was measured
        for pvt, vphi, cells in tmpl.claimed_pvts(tpl):
            figures = json.loads(report_path(tpl, pvt["name"]).read_text())
            if sorted(figures) != sorted(cells):
                raise ViewError(f"{report_path(tpl, pvt['name'])} holds {sorted(figures)}, the claim {sorted(cells)}")
            texts[liberty_path(tpl, pvt["name"])] = liberty(tpl, figures, pvt, vphi)
    if only in (None, "verilog"):
        for cell in names:
            texts[verilog_path(tpl, cell)] = verilog(tpl, cell, liberty_of(tpl, cell, texts))
    return texts


def write_views(tpl, texts):
    """Write what make_views made; a new Liberty (and its figures) replaces
    those of another amplitude or PVT point (their names carry it)."""
    d = views_dir(tpl)
    d.mkdir(parents=True, exist_ok=True)
    libs = {p for p in texts if p.suffix in (".lib", ".json")}
    if any(p.suffix == ".json" for p in libs):   # a characterization: it replaces every Liberty
        for old in [*d.glob("nrerl_*.lib"), *d.glob("nrerl_*.json")]:
            if old not in libs:
                old.unlink()
    for path, text in texts.items():
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return sorted(texts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--only", choices=("lef", "cdl", "liberty", "liberty-text", "verilog"),
                    help="liberty-text: rewrite each Liberty from the figures (.json) beside it, no simulation")
    try:
        args, tpl, names = tmpl.parse_cells(ap, argv)
        for path in write_views(tpl, make_views(tpl, names, args.only)):
            print(path)
    except kit.NoKit as err:
        print(err, file=sys.stderr)
        return 2
    except (tmpl.TemplateError, ViewError, simulate.SimError, extract.ExtractError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
