"""Sign-off checks: the kit's DRC and LVS runners, abutment layouts, kit XOR,
phase bars in the views.

Everything is judged from what the kit's tools write (result databases and
logs), never from their exit codes; a run that produced no verdict is an error.
"""
import ast
import random
import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from nrerl import kit, template, views

LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "ERROR : Netlists don't match"
LVS_DONE = "LVS Total Run time"            # last line of the kit LVS deck's log, either verdict
DRC_DECK_DONE = "completed in"             # last line of each rule deck's log
DRC_RUN_DONE = "Total DRC Run time"        # last line of run_drc.py's own log
DRC_PART_FAILED = "generated an exception"  # run_drc.py --mp: a deck crashed
DRC_MERGE_SKIPPED = "Skipping."            # run_drc.py's merge dropped a deck's database
DRC_CLEAN = "No DRC violations detected"   # run_drc.py's verdict: no item
DRC_VIOLATED = re.compile(r"Violated rules are : (.*)$", re.M)   # its verdict: the rules with items
DRC_EXTRA_DECK = "sg13g2_maximal"
LYRDB_SECTIONS = ("categories", "cells", "items")
BOUNDARY = "prBoundary"

# Orientations by (flip in x, flip in y): MY mirrors x, MX mirrors y.
_ORIENT = {(0, 0): kdb.Trans.R0, (1, 0): kdb.Trans.M90,
           (0, 1): kdb.Trans.M0, (1, 1): kdb.Trans.R180}
# Flip sequence whose consecutive pairs are 01, 11, 10, 00 (see template).
_FLIPS = (0, 1, 1, 0)


class CheckRunError(RuntimeError):
    """A kit DRC/LVS run ended without a verdict we can trust."""


# ---------------------------------------------------------------- results

def _load_lyrdb(path, top_cell=None):
    """A whole KLayout result database: its XML complete, with rules, cells
    and items sections and at least one rule; of top_cell when given."""
    path = Path(path)
    if not path.is_file():
        raise CheckRunError(f"no result database {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as err:
        raise CheckRunError(f"result database {path} is not whole: {err}") from None
    missing = [name for name in LYRDB_SECTIONS if root.find(name) is None]
    if root.tag != "report-database" or missing:
        raise CheckRunError(f"result database {path} lacks its {', '.join(missing) or 'report-database'} section")
    if not len(root.find("categories")):
        raise CheckRunError(f"result database {path} lists no rule")
    db = krdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as err:
        raise CheckRunError(f"result database {path} cannot be read: {err}") from None
    if top_cell is not None and db.top_cell_name != top_cell:
        raise CheckRunError(f"result database {path} is of cell {db.top_cell_name!r}, not {top_cell!r}")
    return db


def count_lyrdb(path, top_cell=None):
    """Rule name -> number of items of one KLayout result database (of
    top_cell when given); CheckRunError when it is missing or not whole."""
    db = _load_lyrdb(path, top_cell)
    counts = Counter(db.category_by_id(item.category_id()).name()
                     for item in db.each_item())
    return dict(counts)


def lyrdb_markers(path):
    """(rule, bounding box in um) of every item, to say where a rule fails."""
    db = _load_lyrdb(path)
    markers = []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        for value in item.each_value():
            markers.append((rule, _value_bbox(value)))
    return markers


def _value_bbox(value):
    for test, get in (("is_box", "box"), ("is_polygon", "polygon"),
                      ("is_edge_pair", "edge_pair"), ("is_edge", "edge"),
                      ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, get)().bbox()
    return None


# ---------------------------------------------------------------- DRC

def _require_cell(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise FileNotFoundError(f"layout {gds_path} not found")
    layout = kdb.Layout()
    layout.read(str(gds_path))
    if not layout.has_cell(cell_name):
        raise ValueError(f"{gds_path} has no cell {cell_name!r}")
    return layout


def _clear_outputs(workdir, patterns):
    """Stale results of an earlier run must not be read as this run's."""
    for pattern in patterns:
        for old in workdir.glob(pattern):
            old.unlink()


def run_drc(gds_path, top_cell, workdir, mp=None, tpl=None):
    """Kit DRC, main and extra (maximal) rules, no density: rule -> item count.

    An empty dict means clean. Raises CheckRunError when the run cannot be
    judged (read_drc).
    """
    tpl = tpl or template.load()
    cfg = tpl["checks"]
    deck = kit.klayout_tech() / "drc" / "run_drc.py"
    if not deck.is_file():
        raise kit.NoKit(f"nokit: {deck} not found")
    _require_cell(gds_path, top_cell)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    _clear_outputs(workdir, ("*.lyrdb", "*.log"))
    cmd = [kit.python_exe(), str(deck), f"--path={Path(gds_path).resolve()}",
           f"--topcell={top_cell}", f"--run_dir={workdir}", "--no_density",
           f"--mp={mp or cfg['drc_mp']}", f"--density_thr={cfg['drc_threads']}"]
    out = workdir / "run_drc.out"
    with out.open("w") as stream:
        proc = subprocess.run(cmd, stdout=stream, stderr=subprocess.STDOUT,
                              cwd=workdir, check=False)
    return read_drc(workdir, top_cell, proc.returncode)


def read_drc(workdir, top_cell, returncode):
    """Rule -> item count of the kit DRC run of top_cell in workdir, exit code
    `returncode`: what its one result database holds, judged against
    run_drc.py's own log (finished, no deck crashed or dropped, its verdict
    naming exactly the rules that have items), each rule deck's log
    (finished) and the exit code (1 exactly when items exist). Raises
    CheckRunError, naming the run, when any of them is missing, cut short
    or disagrees: such a run has no verdict.
    """
    workdir = Path(workdir)
    out = workdir / "run_drc.out"
    dbs = sorted(workdir.glob("*.lyrdb"))
    if not dbs:
        raise CheckRunError(f"DRC of {top_cell} produced no .lyrdb "
                            f"(exit {returncode}); see {out}")
    if len(dbs) != 1:
        raise CheckRunError(f"DRC of {top_cell} left {len(dbs)} result databases, not one merged; see {out}")
    violated = _assert_drc_finished(workdir, out)
    counts = count_lyrdb(dbs[0], top_cell)
    if set(counts) != violated:
        raise CheckRunError(f"DRC of {top_cell}: {dbs[0].name} has items of {sorted(counts)}, "
                            f"its run log names {sorted(violated)}; see {workdir}")
    # run_drc.py exits 1 exactly when items exist; disagreement means a
    # crash that left a partial database behind.
    if returncode not in (0, 1) or (returncode == 1) != bool(counts):
        raise CheckRunError(f"DRC of {top_cell}: exit {returncode} with "
                            f"{sum(counts.values())} items; see {out}")
    return counts


def _assert_drc_finished(workdir, out):
    """Every log of the run finished; the run log's verdict: the set of rules
    it says have items (empty: it says clean)."""
    run_logs = list(workdir.glob("drc_run_*.log"))
    deck_logs = [p for p in workdir.glob("*.log") if p not in run_logs]
    if len(run_logs) != 1:
        raise CheckRunError(f"DRC left {len(run_logs)} run logs in {workdir}")
    run_text = run_logs[0].read_text(errors="replace")
    if DRC_RUN_DONE not in run_text or DRC_PART_FAILED in run_text or DRC_MERGE_SKIPPED in run_text:
        raise CheckRunError(f"DRC run did not finish cleanly; see {run_logs[0]}")
    if not any(p.stem.endswith(DRC_EXTRA_DECK) for p in deck_logs):
        raise CheckRunError(f"DRC extra rules ({DRC_EXTRA_DECK}) did not run; see {out}")
    if len(deck_logs) < 2:
        raise CheckRunError(f"DRC main rules did not run; see {out}")
    for log in deck_logs:
        if DRC_DECK_DONE not in log.read_text(errors="replace"):
            raise CheckRunError(f"DRC deck did not finish; see {log}")
    return _drc_verdict(run_text, run_logs[0])


def _drc_verdict(text, log):
    """The rules run_drc.py's log says have items: its one verdict line read."""
    named = DRC_VIOLATED.findall(text)
    clean = text.count(DRC_CLEAN)
    if len(named) + clean != 1:
        raise CheckRunError(f"DRC run log {log} states {len(named) + clean} verdicts, not one")
    if clean:
        return set()
    try:
        rules = ast.literal_eval(named[0].strip())
    except (ValueError, SyntaxError):
        rules = None
    if not isinstance(rules, set) or not rules or not all(isinstance(r, str) for r in rules):
        raise CheckRunError(f"DRC run log {log}: cannot read the violated rules {named[0].strip()!r}")
    return rules


# ---------------------------------------------------------------- LVS

def by_position_name(cell):
    """The name the CDL's own subcircuit of `cell` takes in by_position_netlist."""
    return f"{cell}_cdl"


def by_position_netlist(cdl_path, cell, pins, out_path):
    """Write a schematic of `cell` that wires its CDL by position, as SPICE
    decks and write_cdl do: the CDL with its .SUBCKT `cell` renamed
    by_position_name(cell), then a top .SUBCKT `cell` with the ports `pins`
    holding one instance X0 of it, connected in the order of `pins`. The
    kit deck's alignment flattens the renamed subcircuit (no layout cell
    bears its name), so its devices reach the top's pins through their
    positions: a .SUBCKT line listing the pins in another order wires them
    to other pins. Returns out_path."""
    cdl_path = Path(cdl_path)
    if not cdl_path.is_file():
        raise FileNotFoundError(f"netlist {cdl_path} not found")
    text = cdl_path.read_text()
    inner = by_position_name(cell)
    joined = re.sub(r"\n[ \t]*\+", " ", text)   # SPICE continuation lines
    heads = [line.split() for line in re.findall(r"(?im)^[ \t]*\.subckt[ \t]+(.*)$", joined)]
    ports = [h[1:] for h in heads if h[0].lower() == cell.lower()]
    if len(ports) != 1:
        raise ValueError(f"{cdl_path}: {len(ports)} .SUBCKT {cell}, expected one")
    if any(h[0].lower() == inner.lower() for h in heads):
        raise ValueError(f"{cdl_path} already has a subcircuit {inner}")
    # by position alone the CDL's port names would go unchecked: they must be the pins
    if sorted(p.upper() for p in ports[0]) != sorted(p.upper() for p in pins):
        raise ValueError(f"{cdl_path}: .SUBCKT {cell} ports {' '.join(ports[0])} "
                         f"are not the pins {' '.join(pins)}")
    for keyword in ("subckt", "ends"):
        text = re.sub(rf"(?im)^([ \t]*\.{keyword}[ \t]+){re.escape(cell)}(?=\s|$)",
                      lambda m: m.group(1) + inner, text)
    out_path = Path(out_path)
    out_path.write_text(
        f"* {cell}: {cdl_path} wired by position in the order {' '.join(pins)}\n"
        f"* (nrerl.checks.by_position_netlist)\n{text.rstrip()}\n\n"
        f".SUBCKT {cell} {' '.join(pins)}\nX0 {' '.join(pins)} {inner}\n.ENDS\n")
    return out_path


def run_lvs(gds_path, cdl_path, top_cell, workdir, run_mode=None, tpl=None):
    """Kit LVS of top_cell against cdl_path: (netlists match, layout log path).

    A template cell is compared against its CDL wired by position in the
    library's pin order (by_position_netlist, views.pin_order); any other
    top (a block) against cdl_path as it is. The verdict is the log's; the
    .lvsdb must agree with it (read_lvs).
    """
    tpl = tpl or template.load()
    run_mode = run_mode or tpl["checks"]["lvs_run_mode"]
    if run_mode not in ("flat", "deep"):
        raise ValueError(f"run_mode must be flat or deep, not {run_mode!r}")
    deck = kit.klayout_tech() / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise kit.NoKit(f"nokit: {deck} not found")
    layout = _require_cell(gds_path, top_cell)
    if not Path(cdl_path).is_file():
        raise FileNotFoundError(f"netlist {cdl_path} not found")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    _clear_outputs(workdir, ("*.lvsdb", "*.log", "*_extracted.cir"))
    by_position = top_cell in tpl["cells"]
    schematic = Path(cdl_path)
    if by_position:
        # a layout cell of that name would keep the wrapped CDL from being flattened
        if layout.has_cell(by_position_name(top_cell)):
            raise ValueError(f"{gds_path} has a cell {by_position_name(top_cell)}")
        schematic = by_position_netlist(cdl_path, top_cell, views.pin_order(tpl, top_cell),
                                        workdir / f"{top_cell}_by_position.cdl")
    cmd = [kit.python_exe(), str(deck), f"--layout={Path(gds_path).resolve()}",
           f"--netlist={schematic.resolve()}", f"--topcell={top_cell}",
           f"--run_dir={workdir}", f"--run_mode={run_mode}"]
    out = workdir / "run_lvs.out"
    with out.open("w") as stream:
        subprocess.run(cmd, stdout=stream, stderr=subprocess.STDOUT,
                       cwd=workdir, check=False)
    # run_lvs.py names its outputs after the layout file's stem.
    return read_lvs(workdir, Path(gds_path).name.split(".")[0], top_cell, by_position)


def read_lvs(workdir, stem, top_cell, by_position):
    """(netlists match, log path) of the kit LVS run of top_cell in workdir,
    its log and .lvsdb named after the layout file's `stem`. The verdict is
    the log's: finished (its last line written) with one verdict. The .lvsdb
    must agree: a match pairs top_cell with a matching circuit (by_position:
    and every pin with the pin of its name, every net and device with a
    matching one); a mismatch shows something not paired so
    (_lvsdb_unpaired). Raises CheckRunError, naming the run, when either is
    missing, cut short or unreadable, or they disagree: such a run has no
    verdict."""
    workdir = Path(workdir)
    out = workdir / "run_lvs.out"
    log = workdir / f"{stem}.log"
    if not log.is_file():
        raise CheckRunError(f"LVS of {top_cell} wrote no log; see {out}")
    text = log.read_text(errors="replace")
    match, mismatch = LVS_MATCH in text, LVS_MISMATCH in text
    if not match and not mismatch:
        raise CheckRunError(f"LVS of {top_cell} reached no verdict; see {log}")
    if match and mismatch:
        raise CheckRunError(f"LVS of {top_cell} states both verdicts; see {log}")
    if LVS_DONE not in text.split(LVS_MATCH if match else LVS_MISMATCH, 1)[1]:
        raise CheckRunError(f"LVS log {log} is cut short: no '{LVS_DONE}' after its verdict")
    lvsdb = workdir / f"{stem}.lvsdb"
    if not lvsdb.is_file():
        raise CheckRunError(f"LVS log says {'match' if match else 'mismatch'} but {lvsdb} is missing")
    unpaired = _lvsdb_unpaired(lvsdb, top_cell, by_position)
    # a block's match is judged on its top circuit alone, as it always was
    against = unpaired["circuit"] + (unpaired["pin"] + unpaired["element"] if by_position else [])
    if match and against:
        raise CheckRunError(f"LVS log says match but {lvsdb} pairs {against[0]}")
    if mismatch and not any(unpaired.values()):
        raise CheckRunError(f"LVS log says mismatch but {lvsdb} pairs {top_cell}, its pins "
                            f"{'and every net and device ' if by_position else ''}alike; see {log}")
    return match, str(log)


def _lvsdb_unpaired(lvsdb, top_cell, by_position):
    """What an .lvsdb does not pair as a match would, one line each, by
    kind: "circuit" top_cell with a circuit not matching it; "pin" a pin of
    top_cell with none or another name's; "element" (by_position: a
    template cell, flat, where every pair of a real match is a match) a
    pin, net, device or subcircuit pair of top_cell not matching.
    CheckRunError when it cannot be read, holds no pairing of top_cell, or
    a pair of it with no status (by_position: of any of its elements)."""
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as err:
        raise CheckRunError(f"{lvsdb} cannot be read: {err}") from None
    xref = lvs.xref()
    if xref is None:
        raise CheckRunError(f"{lvsdb} holds no cross-reference")
    good = (kdb.NetlistCrossReference.Match,
            kdb.NetlistCrossReference.MatchWithWarning)
    pairs = [cp for cp in xref.each_circuit_pair()
             if cp.first() and cp.first().name == top_cell]
    if not pairs:
        raise CheckRunError(f"{lvsdb} holds no pairing of {top_cell}")
    # KLayout reads a status it does not know as None_, which no compare writes
    unread = kdb.NetlistCrossReference.None_
    out = {"circuit": [], "pin": [], "element": []}
    for cp in pairs:
        if cp.status() == unread:
            raise CheckRunError(f"{lvsdb}: the pairing of {top_cell} has no status it can read")
        if cp.status() not in good:
            out["circuit"].append(f"{top_cell} with {cp.second().name if cp.second() else '-'} as {cp.status()}")
        for pp in xref.each_pin_pair(cp):
            a, b = pp.first(), pp.second()
            if not a or not b or a.name().upper() != b.name().upper():
                out["pin"].append(f"pin {a.name() if a else '-'} with {b.name() if b else '-'}")
        if by_position:
            for kind, each in (("pin", xref.each_pin_pair), ("net", xref.each_net_pair),
                               ("device", xref.each_device_pair), ("subcircuit", xref.each_subcircuit_pair)):
                pairs_of = list(each(cp))
                if any(p.status() == unread for p in pairs_of):
                    raise CheckRunError(f"{lvsdb}: a {kind} pair of {top_cell} has no status it can read")
                bad = [p for p in pairs_of if p.status() not in good]
                if bad:
                    out["element"].append(f"{len(bad)} {kind}s of {top_cell} as {bad[0].status()}")
    return out


def deviceless_pins(cdl_path, top_cell):
    """Pins of top_cell whose net touches no device or subcircuit.

    The kit LVS cannot verify such a pin: its net is dropped on both sides
    and the compare matches whether the layout has it or not.
    """
    netlist = kdb.Netlist()
    netlist.read(str(cdl_path), kdb.NetlistSpiceReader())
    circuit = netlist.circuit_by_name(top_cell.upper()) or netlist.circuit_by_name(top_cell)
    if circuit is None:
        raise ValueError(f"{cdl_path} has no subcircuit {top_cell!r}")
    pins = []
    for pin in circuit.each_pin():
        net = circuit.net_for_pin(pin)
        if net is None or net.terminal_count() + net.subcircuit_pin_count() == 0:
            pins.append(pin.name())
    return pins


# ---------------------------------------------------------------- assemblies

def _layer(layout, tpl, name):
    layer, datatype = tpl["layers"][name]
    return layout.layer(layer, datatype)


def _boundary(layout, cell, tpl):
    box = cell.dbbox_per_layer(_layer(layout, tpl, BOUNDARY))
    if box.empty():
        raise ValueError(f"cell {cell.name} has no {BOUNDARY} shape")
    return box


def _import_cell(target, gds_path, cell_name):
    """Copy cell_name (with its hierarchy) from gds_path into target."""
    source = _require_cell(gds_path, cell_name)
    if target.has_cell(cell_name):
        raise ValueError(f"assembly already has a cell named {cell_name!r}")
    if abs(source.dbu - target.dbu) > 1e-12:
        raise ValueError(f"{gds_path}: dbu {source.dbu} differs from {target.dbu}")
    cell = target.create_cell(cell_name)
    cell.copy_tree(source.cell(cell_name))
    return cell


def _place(top, cell, box, flip_x, flip_y, x_um, y_um):
    """Instance cell so its boundary box lands with lower-left at (x_um, y_um)."""
    turn = kdb.DCplxTrans(kdb.DTrans(_ORIENT[(flip_x, flip_y)]))
    moved = box.transformed(turn)
    shift = kdb.DCplxTrans(kdb.DVector(x_um - moved.left, y_um - moved.bottom))
    top.insert(kdb.DCellInstArray(cell.cell_index(), shift * turn))


def _check_cell_size(box, tpl, name):
    site = tpl["site"]
    dbu = tpl["kit"]["dbu_um"]
    sites = box.width() / site["width_um"]
    if abs(box.height() - site["height_um"]) > dbu / 2 or abs(sites - round(sites)) * site["width_um"] > dbu / 2:
        raise ValueError(f"{name}: boundary {box.width():g} x {box.height():g} um is not "
                         f"n x {site['width_um']} by {site['height_um']} um")


def _new_layout(tpl):
    layout = kdb.Layout()
    layout.dbu = tpl["kit"]["dbu_um"]
    return layout


def abutment_array(cell_gds, cell_name, out_gds, cols=None, rows=None, tpl=None):
    """cols x rows copies of the cell, abutting, flipped so that every
    neighbour pair (plain/flipped in x, in y) occurs. Returns the top name."""
    tpl = tpl or template.load()
    cfg = tpl["checks"]
    cols = cols or cfg["abutment_cols"]
    rows = rows or cfg["abutment_rows"]
    layout = _new_layout(tpl)
    cell = _import_cell(layout, cell_gds, cell_name)
    box = _boundary(layout, cell, tpl)
    _check_cell_size(box, tpl, cell_name)
    top = layout.create_cell(f"{cell_name}_abut_{cols}x{rows}")
    for row in range(rows):
        for col in range(cols):
            _place(top, cell, box, _FLIPS[col % len(_FLIPS)], _FLIPS[row % len(_FLIPS)],
                   col * box.width(), row * box.height())
    _write(layout, out_gds)
    return top.name


def kit_row(cell_gds, cell_name, out_gds, tpl=None):
    """The cell between kit cells in the two kit rows it spans, with full kit
    rows below and above; all rails continuous. Returns the top name."""
    tpl = tpl or template.load()
    cfg = tpl["checks"]
    kit_gds = kit.path(tpl["kit"]["stdcell_gds"])
    if not kit_gds.is_file():
        raise kit.NoKit(f"nokit: {kit_gds} not found")
    layout = _new_layout(tpl)
    cell = _import_cell(layout, cell_gds, cell_name)
    box = _boundary(layout, cell, tpl)
    _check_cell_size(box, tpl, cell_name)
    names = {cfg["kit_left"], cfg["kit_right"], *cfg["kit_row_cells"], *cfg["kit_fill_cells"]}
    kit_cells = {}
    for name in sorted(names):
        kc = _import_cell(layout, kit_gds, name)
        kit_cells[name] = (kc, _boundary(layout, kc, tpl))
    row_h = tpl["site"]["kit_row_height_um"]
    top = layout.create_cell(f"{cell_name}_kit_row")
    left, lbox = kit_cells[cfg["kit_left"]]
    right, rbox = kit_cells[cfg["kit_right"]]
    width = lbox.width() + box.width() + rbox.width()
    # Kit row r is R0 when even, MX when odd; ours spans kit rows 0 and 1.
    for kit_r in (0, 1):
        y = kit_r * row_h
        _place(top, left, lbox, 0, kit_r, 0.0, y)
        _place(top, right, rbox, 0, kit_r, lbox.width() + box.width(), y)
    _place(top, cell, box, 0, 0, lbox.width(), 0.0)
    _full_kit_rows(top, kit_cells, cfg, width, (-1, 2), tpl)
    _write(layout, out_gds)
    return top.name


def _full_kit_rows(top, kit_cells, cfg, width_um, kit_rows, tpl):
    """Whole kit rows (kit_row_cells, then fills) of width_um at the given kit row numbers."""
    row_h = tpl["site"]["kit_row_height_um"]
    for kit_r in kit_rows:
        x = 0.0
        for kc, kbox in _fill_row(kit_cells, cfg, width_um, tpl):
            _place(top, kc, kbox, 0, kit_r % 2, x, kit_r * row_h)
            x += kbox.width()


def _fill_row(kit_cells, cfg, width_um, tpl):
    """Kit cells spanning width_um: row cells in turn while they fit, then fillers."""
    dbu = tpl["kit"]["dbu_um"]
    left = width_um
    chosen = []
    for names in (cfg["kit_row_cells"], cfg["kit_fill_cells"]):
        placed = True
        while placed:
            placed = False
            for name in names:
                kc, kbox = kit_cells[name]
                if kbox.width() <= left + dbu / 2:
                    chosen.append((kc, kbox))
                    left -= kbox.width()
                    placed = True
                    if names is cfg["kit_fill_cells"]:
                        break
    if abs(left) > dbu / 2:
        raise ValueError(f"kit fillers cannot close a row of {width_um:g} um ({left:g} um left)")
    return chosen


def kit_cell_names(tpl):
    """Every cell of the kit's standard-cell GDS that stands in a kit row
    (a prBoundary one kit row high), by name."""
    kit_gds = kit.path(tpl["kit"]["stdcell_gds"])
    if not kit_gds.is_file():
        raise kit.NoKit(f"nokit: {kit_gds} not found")
    layout = kdb.Layout()
    layout.read(str(kit_gds))
    row_h = tpl["site"]["kit_row_height_um"]
    boundary = layout.find_layer(*tpl["layers"][BOUNDARY])
    if boundary is None:
        raise ValueError(f"{kit_gds} has no {BOUNDARY} layer")
    names = sorted(c.name for c in layout.each_cell()
                   if abs(c.dbbox_per_layer(boundary).height() - row_h) < layout.dbu / 2)
    if not names:
        raise ValueError(f"{kit_gds} holds no cell {row_h} um high")
    return names


def kit_neighbours(cell_gds, cell_name, out_gds, tpl=None, neighbours=None):
    """The cell beside every kit cell, no padding: per orientation of ours
    (R0, MX, MY, R180) one double row ours, K1, ours, K2, ..., ours, each
    neighbour K in both kit rows (R0 below, MX above), so both sides of every
    K touch ours in both kit rows; the four double rows stacked on shared VSS
    rails. neighbours: [(gds, cell name)] to stand there; by default every
    kit_cell_names cell of the kit's GDS. Returns the top name."""
    tpl = tpl or template.load()
    if neighbours is None:
        kit_gds = kit.path(tpl["kit"]["stdcell_gds"])
        neighbours = [(kit_gds, name) for name in kit_cell_names(tpl)]
    if not neighbours:
        raise ValueError("kit_neighbours needs at least one neighbour")
    layout = _new_layout(tpl)
    cell = _import_cell(layout, cell_gds, cell_name)
    box = _boundary(layout, cell, tpl)
    _check_cell_size(box, tpl, cell_name)
    others = []
    for gds, name in neighbours:
        kc = _import_cell(layout, gds, name)
        others.append((kc, _boundary(layout, kc, tpl)))
    row_h = tpl["site"]["kit_row_height_um"]
    top = layout.create_cell(f"{cell_name}_kit_neighbours")
    for k, flips in enumerate(sorted(_ORIENT)):
        y = k * box.height()
        x = 0.0
        for kc, kbox in others:
            _place(top, cell, box, *flips, x, y)
            x += box.width()
            for kit_r in (0, 1):
                _place(top, kc, kbox, 0, kit_r, x, y + kit_r * row_h)
            x += kbox.width()
        _place(top, cell, box, *flips, x, y)
    _write(layout, out_gds)
    return top.name


def mixed_rows(cell_gds, out_gds, tpl=None):
    """Our cells ({name: gds}), each in all four orientations once, spread over
    checks.mixed_rows.double_rows double rows in a seeded order, with a kit
    column (a kit cell in each of the two kit rows, padded with fills to equal
    width) between any two of ours and at the row ends; rows padded flush, full
    kit rows below and above. Returns the top name."""
    tpl = tpl or template.load()
    cfg = tpl["checks"]
    mix = cfg["mixed_rows"]
    if not cell_gds:
        raise ValueError("mixed_rows needs at least one cell")
    kit_gds = kit.path(tpl["kit"]["stdcell_gds"])
    if not kit_gds.is_file():
        raise kit.NoKit(f"nokit: {kit_gds} not found")
    layout = _new_layout(tpl)
    ours = {}
    for name in sorted(cell_gds):
        cell = _import_cell(layout, cell_gds[name], name)
        box = _boundary(layout, cell, tpl)
        _check_cell_size(box, tpl, name)
        ours[name] = (cell, box)
    kit_cells = {}
    for name in sorted({*mix["kit_cells"], *cfg["kit_row_cells"], *cfg["kit_fill_cells"]}):
        kc = _import_cell(layout, kit_gds, name)
        kit_cells[name] = (kc, _boundary(layout, kc, tpl))
    rng = random.Random(mix["seed"])
    order = [(ours[name], flips) for name in sorted(ours) for flips in sorted(_ORIENT)]
    rng.shuffle(order)
    draw = _deck(rng, mix["kit_cells"])
    n_rows = mix["double_rows"]
    rows = [_mixed_row(order[k::n_rows], kit_cells, draw, rng, cfg, tpl) for k in range(n_rows)]
    width = max(w for _, w in rows)
    row_h = tpl["site"]["kit_row_height_um"]
    top = layout.create_cell(f"nrerl_mixed_rows_seed{mix['seed']}")
    for k, (row, row_w) in enumerate(rows):
        # flush ends: every double row as wide as the widest, so rails run on
        ends = [p for kit_r in (0, 1)
                for p in _padded(kit_cells, cfg, 0, kit_r, row_w, width - row_w, tpl)]
        for cell, box, fx, fy, x, y in row + ends:
            _place(top, cell, box, fx, fy, x, y + 2 * k * row_h)
    _full_kit_rows(top, kit_cells, cfg, width, (-1, 2 * n_rows), tpl)
    _write(layout, out_gds)
    return top.name


def _deck(rng, names):
    """Endless draw of names: each shuffled round holds every name once, so
    every name appears as soon as there are as many draws as names."""
    while True:
        round_ = list(names)
        rng.shuffle(round_)
        yield from round_


def _mixed_row(ours, kit_cells, draw, rng, cfg, tpl):
    """One double row from x = 0: kit column, our cell, kit column, ...
    Returns ([(cell, box, flip_x, flip_y, x_um, y_um)], width_um)."""
    row = _kit_column(kit_cells, draw, rng, cfg, 0.0, tpl)
    x = _right(row)
    for (cell, box), (fx, fy) in ours:
        row.append((cell, box, fx, fy, x, 0.0))
        row += _kit_column(kit_cells, draw, rng, cfg, x + box.width(), tpl)
        x = _right(row)
    return row, x


def _right(placed):
    return max(x + box.width() for _, box, _, _, x, _ in placed)


def _kit_column(kit_cells, draw, rng, cfg, x_um, tpl):
    """A drawn kit cell in each kit row of a double row (row 0 R0 or MY, row 1
    MX or R180, the MY flip drawn too), the narrower padded with fills."""
    picks = [(kit_cells[next(draw)], rng.randrange(2)) for _ in (0, 1)]
    col_w = max(kbox.width() for (_, kbox), _ in picks)
    row_h = tpl["site"]["kit_row_height_um"]
    placed = []
    for kit_r, ((kc, kbox), fx) in enumerate(picks):
        placed.append((kc, kbox, fx, kit_r, x_um, kit_r * row_h))
        placed += _padded(kit_cells, cfg, fx, kit_r, x_um + kbox.width(),
                          col_w - kbox.width(), tpl)
    return placed


def _padded(kit_cells, cfg, flip_x, kit_r, x_um, width_um, tpl):
    """Kit fill cells (widest first) covering width_um of kit row kit_r from x_um."""
    row_h = tpl["site"]["kit_row_height_um"]
    dbu = tpl["kit"]["dbu_um"]
    fills = sorted((kit_cells[n] for n in cfg["kit_fill_cells"]),
                   key=lambda kb: (-kb[1].width(), kb[0].name))
    placed, left = [], width_um
    for kc, kbox in fills:
        while kbox.width() <= left + dbu / 2:
            placed.append((kc, kbox, flip_x, kit_r, x_um + width_um - left, kit_r * row_h))
            left -= kbox.width()
    if abs(left) > dbu / 2:
        raise ValueError(f"kit fillers cannot pad {width_um:g} um ({left:g} um left)")
    return placed


def _write(layout, out_gds):
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))


# ---------------------------------------------------------------- kit XOR

def _layer_regions(layout, cell, box, tpl, names):
    """Merged regions of cell per layer, origin moved to the boundary's lower-left."""
    shift = kdb.Vector(-round(box.left / layout.dbu), -round(box.bottom / layout.dbu))
    regions = {}
    for name in names:
        region = kdb.Region(cell.begin_shapes_rec(_layer(layout, tpl, name)))
        regions[name] = region.merged().moved(shift)
    return regions


def _size_dbu(box, layout):
    return round(box.width() / layout.dbu), round(box.height() / layout.dbu)


def kit_xor(cell_gds, cell_name, tpl=None):
    """Names of kit standard cells identical to ours on the XOR layers
    (same boundary size, boundary lower-left as origin). Expected: []."""
    tpl = tpl or template.load()
    names = tpl["checks"]["xor_layers"]
    kit_gds = kit.path(tpl["kit"]["stdcell_gds"])
    if not kit_gds.is_file():
        raise kit.NoKit(f"nokit: {kit_gds} not found")
    ours_layout = _require_cell(cell_gds, cell_name)
    ours = ours_layout.cell(cell_name)
    our_box = _boundary(ours_layout, ours, tpl)
    our_regions = _layer_regions(ours_layout, ours, our_box, tpl, names)
    kit_layout = kdb.Layout()
    kit_layout.read(str(kit_gds))
    if abs(kit_layout.dbu - ours_layout.dbu) > 1e-12:
        raise ValueError(f"dbu of {cell_gds} differs from the kit's")
    same = []
    for kc in kit_layout.each_cell():
        kbox = kc.dbbox_per_layer(_layer(kit_layout, tpl, BOUNDARY))
        if kbox.empty() or _size_dbu(kbox, kit_layout) != _size_dbu(our_box, ours_layout):
            continue
        theirs = _layer_regions(kit_layout, kc, kbox, tpl, names)
        if all((our_regions[n] ^ theirs[n]).is_empty() for n in names):
            same.append(kc.name)
    return same


# ---------------------------------------------------------------- phase bars

BAR_METAL = "Metal2"   # the drop via's bottom metal: every phase pin's bar is on it


def phase_bar_problems(tpl, cell, lef_text, gds_path):
    """Where a phase pin's bar cannot hold the Metal2 a drop via needs
    (phases.drop_pad_um) on some phase track: in a block a line on any track
    drops onto the bar of its phase. Read from the LEF text (the pin's
    Metal2 RECTs) and the GDS (the Metal2 under the pin's label), tracks
    measured from the cell's bottom. One line per pin, view and track;
    empty means every bar takes the pad on every track."""
    dbu = tpl["kit"]["dbu_um"]
    pins = tpl["cells"][cell]["phases"]
    lef_pins = views.read_lef_pins(lef_text, cell)
    lef_bottom = _lef_bottom(lef_text, cell, dbu)
    gds_bottom, gds_bars = _gds_bars(tpl, gds_path, cell, pins)
    problems = []
    for pin in pins:
        lef_bar = kdb.Region([kdb.DBox(*r).to_itype(dbu) for metal, r in lef_pins.get(pin, []) if metal == BAR_METAL])
        for view, bar, bottom in (("LEF", lef_bar, lef_bottom), ("GDS", gds_bars[pin], gds_bottom)):
            problems += [f"{pin}: {view} {p}" for p in bar_misses(bar.merged(), bottom, tpl)]
    return problems


def bar_misses(bar, bottom_dbu, tpl):
    """One line per phase track where the merged Region `bar` (dbu) does not
    hold the drop via's Metal2 (the pad): too short to cover its height, or
    narrower than its width over all of it. Tracks are above bottom_dbu."""
    dbu = tpl["kit"]["dbu_um"]
    pad_w, pad_h = (round(v / dbu) for v in tpl["phases"]["drop_pad_um"])
    um = lambda v: f"{round((v - bottom_dbu) * dbu, 6):g}"  # noqa: E731
    spans = f"spans y {um(bar.bbox().bottom)}..{um(bar.bbox().top)} um" if not bar.is_empty() else "is absent"
    out = []
    for k, y_um in enumerate(views.phase_tracks_um(tpl)):
        lo = bottom_dbu + round(y_um / dbu) - pad_h // 2
        width = full_width(bar, lo, lo + pad_h)
        track = f"track {k} (y = {y_um:g} um)"
        if width == 0:
            out.append(f"{BAR_METAL} bar misses {track}: the drop pad needs y {um(lo)}..{um(lo + pad_h)} um, "
                       f"the bar {spans}")
        elif width < pad_w:
            out.append(f"{BAR_METAL} bar is {width * dbu:g} um wide at {track}, the drop pad needs {pad_w * dbu:g} um")
    return out


def full_width(region, lo, hi):
    """Widest x-run (dbu) over which `region` covers every y from lo to hi; 0 if none."""
    if region.is_empty():
        return 0
    box = region.bbox()
    full = kdb.Region(kdb.Box(box.left, lo, box.right, hi))
    # a gap anywhere in a column between lo and hi takes the whole column out
    for gap in (full - region).each():
        full -= kdb.Region(kdb.Box(gap.bbox().left, lo, gap.bbox().right, hi))
    return max((p.bbox().width() for p in full.merged().each()), default=0)


def _lef_bottom(text, cell, dbu):
    """y (dbu) of the macro's bottom in its RECTs' frame: minus its ORIGIN's y."""
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", text, re.S | re.M)
    origin = macro and re.search(r"^  ORIGIN (\S+) (\S+) ;", macro.group(1), re.M)
    if not origin:
        raise views.ViewError(f"LEF MACRO {cell} has no ORIGIN")
    return -round(float(origin.group(2)) / dbu)


def _gds_bars(tpl, gds_path, cell, pins):
    """(y of the prBoundary's bottom, pin -> merged Metal2 under its label), dbu."""
    layout = _require_cell(gds_path, cell)
    top = layout.cell(cell)
    bottom = round(_boundary(layout, top, tpl).bottom / layout.dbu)
    metal = kdb.Region(top.begin_shapes_rec(_layer(layout, tpl, BAR_METAL))).merged()
    labels = kdb.Texts(top.begin_shapes_rec(_layer(layout, tpl, f"{BAR_METAL}.text")))
    return bottom, {pin: metal.interacting(labels.with_text(pin, False)) for pin in pins}
