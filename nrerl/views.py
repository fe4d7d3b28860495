"""Cell views: LEF from the drawn GDS, Liberty from our ngspice runs on the
extracted cell, Verilog = hand functional model + specify read from the Liberty.

  python -m nrerl.views [cells ...] [--only lef|liberty|verilog]

LEF: the template's SITE, each pin's RECTs = its pin shapes (the .pin layer
under its label), OBS = the rest of each routing metal.
Liberty: one library per claimed corner holding every cell of the template;
arcs PHI_FL rising -> Y/YB rising and PHI_BI falling -> Y/YB falling (see
simulate.related_pin) over input transition x total output capacitance; pin
capacitances measured in the same benches (simulate.arcs).
Nothing is written until every view asked for has been made: a run that fails
leaves the committed views as they were.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from . import build, extract, kit, simulate
from . import template as tmpl

PF_PER_FF = 1e-3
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


def corners(tpl):
    """(ngspice corner, Liberty operating condition) of each Liberty; nominal first."""
    return [tuple(c) for c in tpl["views"]["corners"]]


def liberty_name(tpl, op_cond=None):
    """Library name: corner, phase amplitude and temperature, as the kit names its own."""
    v = tpl["views"]
    volts = f"{tpl['phases']['vphi_v']:.2f}".replace(".", "p")
    return f"nrerl_{op_cond or corners(tpl)[0][1]}_{volts}V_{v['temperature_c']}C"


def liberty_path(tpl, op_cond=None):
    """The Liberty of one operating condition (default: the nominal one)."""
    return views_dir(tpl) / f"{liberty_name(tpl, op_cond)}.lib"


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

def _grid(tpl):
    lib, ph, th = tpl["views"]["liberty"], tpl["phases"], tpl["sim"]["liberty"]
    slew_per_t = (th["slew_upper_frac"] - th["slew_lower_frac"]) * ph["rise_t"]
    return list(lib["t_ns"]), [slew_per_t * t for t in lib["t_ns"]], list(lib["extra_load_ff"])


def characterize(tpl, p, load, workroot, corner):
    """Run simulate.arcs of Part p, loaded by Part `load`, over the template
    grid: {(t_ns, extra_ff): result}."""
    v = tpl["views"]
    t_list, _, extra = _grid(tpl)
    jobs = [(t, x) for t in t_list for x in extra]

    def one(job):
        t, x = job
        return simulate.arcs(p, corner, t, tpl["phases"]["vphi_v"], x,
                             Path(workroot) / f"{corner}_t{t:g}_x{x:g}", tpl=tpl, load=load)

    with ThreadPoolExecutor(max_workers=v["max_parallel"]) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def _loads_pf(tpl, results):
    """index_2: the load stage's input capacitance as measured (A or AB, the
    larger) plus the template's extra loads."""
    v = tpl["views"]
    extra = list(v["liberty"]["extra_load_ff"])
    c_in = max(results[(v["nominal_t_ns"], extra[0])]["load_ff"].values())
    return [(c_in + x) * PF_PER_FF for x in extra]


def liberty(tpl, results, op_cond):
    """Liberty text of one operating condition: {cell: characterize() results}."""
    v, th = tpl["views"], tpl["sim"]["liberty"]
    digits = v["liberty"]["digits"]
    t_list, slews, extra = _grid(tpl)
    n = lambda x: _num(x, digits)  # noqa: E731
    row = lambda vals: '"' + ", ".join(n(x) for x in vals) + '"'  # noqa: E731
    pct = lambda frac: n(100 * frac)  # noqa: E731
    name = liberty_name(tpl, op_cond)
    vphi = tpl["phases"]["vphi_v"]
    out = [f"library ({name}) {{",
           '  comment : "nRERL cells, post-layout (Magic RC), ngspice; generated by nrerl.views";',
           "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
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
           f"  nom_process : {n(v['process'])};", f"  nom_voltage : {n(vphi)};",
           f"  nom_temperature : {n(v['temperature_c'])};",
           f"  operating_conditions ({op_cond}) {{",
           f"    process : {n(v['process'])};", f"    voltage : {n(vphi)};",
           f"    temperature : {n(v['temperature_c'])};", "  }",
           f"  default_operating_conditions : {op_cond};"]
    # a table template per cell: each cell's load index starts at its own input
    for cell in sorted(results):
        out += [f"  lu_table_template ({table_template(cell)}) {{",
                "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
                f"    index_1 ({row(slews)});", f"    index_2 ({row(_loads_pf(tpl, results[cell]))});", "  }"]
    for cell in sorted(results):
        out += _liberty_cell(tpl, cell, results[cell], n, row)
    out += ["}", ""]
    return "\n".join(out)


def table_template(cell):
    return f"{cell}_phase_load"


def _liberty_cell(tpl, cell, results, n, row):
    v = tpl["views"]
    t_list, _, extra = _grid(tpl)
    cap_ff = results[(v["nominal_t_ns"], extra[0])]["cap_ff"]
    entry = tmpl.cell(tpl, cell)
    loads_pf = _loads_pf(tpl, results)
    out = [f"  cell ({cell}) {{",
           f"    area : {n(_cell_area(tpl, cell))};",
           "    dont_use : true;",       # adiabatic: never picked by synthesis or resizing
           "    dont_touch : true;"]
    for pin in entry["inputs"]:
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {n(cap_ff[pin] * PF_PER_FF)};", "    }"]
    for pin in entry["phases"]:
        out += [f"    pin ({pin}) {{", "      direction : input;", "      clock : true;",
                f"      capacitance : {n(cap_ff[pin] * PF_PER_FF)};", "    }"]
    for pin in entry["outputs"]:
        out += [f"    pin ({pin}) {{", "      direction : output;",
                f"      max_capacitance : {n(loads_pf[-1])};"]
        for edge in ("rise", "fall"):
            related = simulate.related_pin(edge)
            kind = "rising_edge" if edge == "rise" else "falling_edge"
            out += ["      timing () {", f'        related_pin : "{related}";',
                    f"        timing_type : {kind};"]
            for table, key in ((f"cell_{edge}", "delay_ns"), (f"{edge}_transition", "transition_ns")):
                out += _table(cell, table, [[results[(t, x)]["arcs"][(pin, edge)][key] for x in extra]
                                            for t in t_list], row)
            out.append("      }")
        # every cycle exactly one of Y/YB rises on PHI_FL: the cycle's energy
        # goes on that arc, so a toggle count gives the phases' energy
        out += ["      internal_power () {", f'        related_pin : "{simulate.related_pin("rise")}";']
        out += _table(cell, "rise_power", [[results[(t, x)]["energy_fj"] * PF_PER_FF for x in extra]
                                           for t in t_list], row)
        out += ["      }", "    }"]
    out.append("  }")
    return out


def _table(cell, name, rows, row):
    return [f"        {name} ({table_template(cell)}) {{",
            "          values (" + ", \\\n            ".join(row(r) for r in rows) + ");", "        }"]


def _cell_area(tpl, cell):
    ly = kdb.Layout()
    ly.read(str(build.cell_gds(cell)))
    box = kdb.Region(ly.cell(cell).shapes(ly.layer(*tpl["layers"]["prBoundary"]))).bbox().to_dtype(ly.dbu)
    return box.width() * box.height()


def read_liberty(text, cell):
    """Figures of one cell: {"index_1": [...], "index_2": [...], "area": x,
    ("cap", pin): x, (pin, related, table): [[row], ...]} from our Liberty."""
    def floats(s):
        return [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]

    figs = {}
    name = re.escape(table_template(cell))
    tm = re.search(rf"lu_table_template \({name}\) \{{(.*?)\n  \}}", text, re.S)
    cm = re.search(rf"\n  cell \({re.escape(cell)}\) \{{(.*?)\n  \}}\n(?=  cell \(|\}})", text, re.S)
    if not tm or not cm:
        raise ViewError(f"Liberty has no table template or no cell {cell}")
    for key in ("index_1", "index_2"):
        figs[key] = floats(re.search(rf"{key} \(\"([^\"]*)\"\)", tm.group(1)).group(1))
    body = cm.group(1)
    figs["area"] = float(re.search(r"area : ([^;]+);", body).group(1))
    for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
        pin, pbody = pm.groups()
        cap = re.search(r"\n      capacitance : ([^;]+);", pbody)
        if cap:
            figs[("cap", pin)] = float(cap.group(1))
        for tmatch in re.finditer(r"(?:timing|internal_power) \(\) \{(.*?)\n      \}", pbody, re.S):
            related = re.search(r'related_pin : "(\w+)"', tmatch.group(1)).group(1)
            for tab in re.finditer(rf"(\w+) \({name}\) \{{\s*values \((.*?)\);", tmatch.group(1), re.S):
                rows = [floats(r) for r in re.findall(r'"([^"]*)"', tab.group(2))]
                figs[(pin, related, tab.group(1))] = rows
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
    for key in a:
        table = isinstance(key, tuple) and len(key) == 3
        timing = table and not key[2].endswith("_power")
        xs = [x for r in a[key] for x in r] if table else (a[key] if isinstance(a[key], list) else [a[key]])
        ys = [y for r in b[key] for y in r] if table else (b[key] if isinstance(b[key], list) else [b[key]])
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
             f"{tpl['views']['nominal_t_ns']} ns, load = one stage; written by nrerl.views", "  specify"]
    for pin in entry["outputs"]:
        rise = table_value(figs, pin, simulate.related_pin("rise"), "cell_rise", t_pos, 0)
        fall = table_value(figs, pin, simulate.related_pin("fall"), "cell_fall", t_pos, 0)
        src = entry["inputs"][entry["outputs"].index(pin)]
        lines.append(f"    (posedge {simulate.related_pin('rise')} => ({pin} +: {src})) = {rise:.3f};")
        lines.append(f"    (negedge {simulate.related_pin('fall')} => ({pin} +: 1'b0)) = {fall:.3f};")
    lines.append("  endspecify")
    head = f"// {cell}: generated by nrerl.views from {entry['func_v']} and the Liberty; do not edit\n"
    return head + func.replace("endmodule", "\n".join(lines) + "\nendmodule")


def read_specify(text):
    """[(edge, related, out, delay_ns)] of a specify block."""
    return [(m.group(1), m.group(2), m.group(3), float(m.group(4))) for m in
            re.finditer(r"\((posedge|negedge) (\w+) => \((\w+) [^)]*\)\) = ([0-9.]+);", text)]


# ---------------------------------------------------------------- main

def make_views(tpl, names, only=None, workroot=None):
    """{path: text} of the asked views of the named cells; nothing is written.
    The Liberty is the library's: it always holds every cell of the template."""
    workroot = Path(workroot or tmpl.BUILD / "views")
    if only in (None, "liberty"):
        kit.root()   # the Liberty runs the kit's models: say so before any work
    texts = {}
    for cell in sorted(tpl["cells"]) if only in (None, "liberty") else names:
        if not build.cell_gds(cell).is_file():
            raise ViewError(f"no layout {build.cell_gds(cell)}: build the cell first (python -m nrerl.build {cell})")
    if only in (None, "lef"):
        for cell in names:
            texts[lef_path(tpl, cell)] = lef(tpl, cell, build.cell_gds(cell))
    if only in (None, "liberty"):
        results = {op: {} for _, op in corners(tpl)}
        parts = {}
        for cell in sorted(tpl["cells"]):
            spice, internal = build.extracted(tpl, cell, workroot / cell / "extract")
            parts[cell] = simulate.part(tpl, cell, spice, internal)
        load = parts[tpl["views"]["liberty"]["load_cell"]]
        for cell in sorted(tpl["cells"]):
            for corner, op in corners(tpl):
                results[op][cell] = characterize(tpl, parts[cell], load, workroot / cell / "arcs", corner)
        for _, op in corners(tpl):
            texts[liberty_path(tpl, op)] = liberty(tpl, results[op], op)
    if only in (None, "verilog"):
        nominal = liberty_path(tpl)
        if nominal not in texts and not nominal.is_file():
            raise ViewError(f"no Liberty {nominal}: write it first (--only liberty)")
        lib = texts.get(nominal) or nominal.read_text()
        for cell in names:
            texts[verilog_path(tpl, cell)] = verilog(tpl, cell, lib)
    return texts


def write_views(tpl, texts):
    """Write what make_views made; a new Liberty replaces those of another
    amplitude (their names carry it)."""
    d = views_dir(tpl)
    d.mkdir(parents=True, exist_ok=True)
    libs = {p for p in texts if p.suffix == ".lib"}
    if libs:
        for old in d.glob("nrerl_*.lib"):
            if old not in libs:
                old.unlink()
    for path, text in texts.items():
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return sorted(texts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--only", choices=("lef", "liberty", "verilog"))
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
