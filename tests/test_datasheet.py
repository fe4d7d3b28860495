"""Datasheets against their sources, for every cell: each number the page
prints is the Liberty's or the JSON's it came from (the page parsed back and
each table re-derived here from the sources), the plot's points map back to
the JSON dissipation, a damaged Liberty or JSON is caught, and the committed
pages are a fresh generation."""
import copy
import json
import math
import re
import xml.etree.ElementTree as ET

import pytest
import yaml

from nrerl import datasheet as ds
from nrerl import template as tmpl
from nrerl import views

IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[-+]?[0-9]+(?:\.[0-9]+)?")
SVG_NS = {"s": "http://www.w3.org/2000/svg"}
# a plotted coordinate and the ticks it is read against are each rounded to
# half a unit of the last decimal written: the position is known to twice that
SVG_TOL_PX = 2 * 0.5 * 10 ** -ds.COORD_DECIMALS


def numbers(text):
    """The numbers of a text; identifiers (nrerl_buf_x1, index_1, 1p15V in a file name) are not numbers."""
    return [float(x) for x in NUMBER.findall(IDENT.sub(" ", text))]


def printed_as(printed, exact, sig=ds.SIG):
    """printed is exact to sig significant digits: within half a unit of the last."""
    if exact == 0:
        return printed == 0
    half = 0.5 * 10 ** (math.floor(math.log10(abs(exact))) - sig + 1)
    return abs(printed - exact) <= half * (1 + 1e-9)


# ---------------------------------------------------------------- the page parsed back

def parse_md(md):
    """([(section, subsection, header, rows)] of every table, [every other line])."""
    tables, prose = [], []
    h2 = h3 = None
    lines = md.splitlines()
    fenced = False
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("```"):
            fenced = not fenced
        if not fenced and line.startswith("|"):
            block = []
            while i < len(lines) and lines[i].startswith("|"):
                block.append([c.strip() for c in lines[i].strip().strip("|").split("|")])
                i += 1
            tables.append((h2, h3, block[0], block[2:]))
            continue
        if not fenced and line.startswith("## "):
            h2, h3 = line[3:], None
        elif not fenced and line.startswith("### "):
            h3 = line[4:]
        prose.append(line)
        i += 1
    return tables, prose


# ---------------------------------------------------------------- each table from the sources
# A cell expected is a text (equal), ("prefix", text) (starts so, no number),
# or a list of the numbers it holds, each within SIG digits.

def one_table(lib, pin, name):
    hits = [v for k, v in lib.items() if isinstance(k, tuple) and len(k) == 3 and k[0] == pin and k[2] == name]
    assert len(hits) == 1, (pin, name)
    return hits[0]


def want_pins(tpl, cell, srcs):
    entry = tmpl.cell(tpl, cell)
    rows = [[pin, "input" if pin in entry["inputs"] else "input, clock" if pin in entry["phases"] else "output",
             ("prefix", "")] + [[s.lib[("cap", pin)] * 1e3] if ("cap", pin) in s.lib else [] for s in srcs]
            for pin in [*entry["inputs"], *entry["phases"], *entry["outputs"]]]
    return ("Symbol and pins", None, ["pin", "direction", "role", *(f"C {s.pvt['name']} (fF)" for s in srcs)], rows)


def want_phases(tpl, cell):
    ph = tpl["phases"]
    offs = ph["pin_offsets"]
    return [("Phases", None, ["pin", "phase", "edges in the Liberty"],
             [[pin, [offs[pin]] if offs[pin] else [], ("prefix", "")] for pin in tmpl.cell(tpl, cell)["phases"]]),
            ("Phases", None, ["rise", "high", "fall", "low", "period"],
             [[[ph["rise_t"]], [ph["high_t"]], [ph["fall_t"]], [ph["low_t"]], [ph["count"]]]])]


def want_figures(tpl, cell, srcs):
    site, entry = tpl["site"], tmpl.cell(tpl, cell)
    area = srcs[0].lib["area"]
    out = [("Size", None, ["area (um²)", "width (um)", "height (um)", "sites"],
            [[[area], [area / site["height_um"]], [site["height_um"]], [area / site["height_um"] / site["width_um"]]]])]
    rows = []
    for s in srcs:
        for t in s.fig["t_ns"]:
            pats = s.fig["pattern_fj"][str(t)].values()
            rows.append([s.pvt["name"], [t], [s.fig["stage_fj"][str(t)]], [min(pats)], [max(pats)]])
    out.append(("Energy", None, ["PVT", "T (ns)", "dissipation (fJ)", "pattern min (fJ)", "pattern max (fJ)"], rows))
    delays = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for s in srcs:
        rows = []
        for rail in entry["outputs"]:
            slews, loads = s.lib[("index", rail)]
            for i, t in enumerate(s.fig["t_ns"]):
                for j, c_pf in enumerate(loads):
                    rows.append([rail, [t], [slews[i]], [c_pf * 1e3],
                                 *([one_table(s.lib, rail, n)[i][j]] for n in delays),
                                 [s.fig["tables"][rail]["energy_fj"][i][j]]])
        out.append(("Timing", s.pvt["name"], ["output", "T (ns)", "slew (ns)", "load (fF)",
                                              *(f"{n} (ns)" for n in delays), "dissipation (fJ)"], rows))
    rows = []
    for pin in [*entry["inputs"], *entry["phases"], *entry["outputs"]]:
        for attr, unit, scale in (("max_capacitance", "fF", 1e3), ("max_transition", "ns", 1),
                                  ("min_period", "ns", 1)):
            if any((pin, attr) in s.lib for s in srcs):
                rows.append([pin, f"{attr} ({unit})",
                             *([s.lib[(pin, attr)] * scale] if (pin, attr) in s.lib else [] for s in srcs)])
    out.append(("Limits", None, ["pin", "limit", *(s.pvt["name"] for s in srcs)], rows))
    checks = [(pin, kind) for pin in entry["inputs"] for kind in ("setup_rising", "hold_rising")]
    rows = [[s.pvt["name"], [t], [s.lib[("check_index",)][i]], *([one_table(s.lib, *c)[0][i]] for c in checks)]
            for s in srcs for i, t in enumerate(s.fig["check_t_ns"])]
    out.append(("Limits", None, ["PVT", "T (ns)", "slew (ns)",
                                 *(f"{k} {pin} (ns)" for pin in entry["inputs"] for k in ("setup", "hold"))], rows))
    out.append(("Leakage", None, ["PVT", "leakage (pW)"], [[s.pvt["name"], [s.lib["leakage"]]] for s in srcs]))
    return out


def want_corners(tpl, srcs):
    mine, claims = {s.pvt["name"]: s for s in srcs}, tmpl.claims(tpl)
    rows = []
    for pvt in tpl["views"]["pvt"]:
        s = mine.get(pvt["name"])
        if s:
            rows.append([pvt["name"], pvt["corner"], [s.head["nom_temperature"]], [s.head["nom_voltage"]],
                         f"`{views.liberty_path(tpl, pvt['name']).name}`", "claimed"])
        elif pvt["temp_c"] in claims:
            vphi = claims[pvt["temp_c"]][0]
            rows.append([pvt["name"], pvt["corner"], [pvt["temp_c"]], [vphi],
                         f"`{views.liberty_path(tpl, pvt['name']).name}`", ("prefix", "not claimed")])
        else:
            rows.append([pvt["name"], pvt["corner"], [pvt["temp_c"]], [], "—", ("prefix", "not claimed")])
    return ("Corners", None, ["PVT", "process", "temperature (C)", "amplitude (V)", "Liberty", "this cell"], rows)


def want_tables(tpl, cell, srcs):
    return [want_pins(tpl, cell, srcs), *want_phases(tpl, cell),
            *(want_figures(tpl, cell, srcs) if srcs else []), want_corners(tpl, srcs)]


def cell_problems(text, want, where):
    if isinstance(want, str):
        return [] if text == want else [f"{where}: {text!r}, expected {want!r}"]
    if isinstance(want, tuple):
        ok = text.startswith(want[1]) and not numbers(text)
        return [] if ok else [f"{where}: {text!r}, expected text starting {want[1]!r}"]
    got = numbers(text)
    if len(got) != len(want) or not all(printed_as(g, w) for g, w in zip(got, want)):
        return [f"{where}: printed {text!r}, source {want}"]
    return []


def md_problems(tpl, cell, md, srcs):
    """Where the page is not its sources; [] when every number is."""
    tables, prose = parse_md(md)
    problems = [f"a number outside the tables: {line!r}" for line in prose if numbers(line)]
    want = want_tables(tpl, cell, srcs)
    if [t[:2] for t in tables] != [t[:2] for t in want]:
        return problems + [f"tables {[t[:2] for t in tables]}, expected {[t[:2] for t in want]}"]
    for (sec, sub, head, rows), (_, _, whead, wrows) in zip(tables, want):
        where = f"{sec}/{sub}" if sub else sec
        if head != whead:
            problems.append(f"{where}: header {head}, expected {whead}")
            continue
        if len(rows) != len(wrows) or any(len(r) != len(head) for r in rows):
            problems.append(f"{where}: {len(rows)} rows, expected {len(wrows)} of {len(head)} columns")
            continue
        for r, (row, wrow) in enumerate(zip(rows, wrows)):
            for text, w, col in zip(row, wrow, head):
                problems += cell_problems(text, w, f"{where} row {r} {col}")
    return problems


# ---------------------------------------------------------------- the plot read back

def axis_map(root, axis_id, attr):
    """Pixel -> value of one axis, from its ticks (line position, label), and
    the ticks that do not lie on that line."""
    ticks = [(float(g.find("s:line", SVG_NS).get(attr)), float(g.find("s:text", SVG_NS).text))
             for g in root.find(f".//s:g[@id='{axis_id}']", SVG_NS).findall("s:g[@class='tick']", SVG_NS)]
    (p0, v0), (p1, v1) = ticks[0], ticks[-1]
    slope = (v1 - v0) / (p1 - p0)
    off = [(p, v) for p, v in ticks if abs(v0 + (p - p0) * slope - v) > SVG_TOL_PX * abs(slope) * (1 + 1e-9)]
    return (lambda p: v0 + (p - p0) * slope), abs(slope), off


def want_points(srcs):
    """{pvt: [(T, dissipation, pattern min, pattern max)]} from the JSON."""
    return {s.pvt["name"]: [(t, s.fig["stage_fj"][str(t)], min(s.fig["pattern_fj"][str(t)].values()),
                             max(s.fig["pattern_fj"][str(t)].values())) for t in s.fig["t_ns"]] for s in srcs}


def svg_problems(svg, want):
    root = ET.fromstring(svg)
    fx, sx, off_x = axis_map(root, "x-axis", "x1")
    fy, sy, off_y = axis_map(root, "y-axis", "y1")
    problems = [f"tick off its axis: {t}" for t in off_x + off_y]
    near = lambda got, exact, scale: abs(got - exact) <= SVG_TOL_PX * scale * (1 + 1e-9)  # noqa: E731
    ticks = {id(t) for t in root.findall(".//s:g[@class='tick']/s:text", SVG_NS)}
    problems += [f"a number outside the ticks: {el.text!r}" for el in root.iter()
                 if el.tag.split("}")[-1] in ("text", "title") and id(el) not in ticks and numbers(el.text or "")]
    series = {g.get("id").removeprefix("series-"): g for g in root.findall("s:g[@class='series']", SVG_NS)}
    if set(series) != set(want):
        return problems + [f"series {sorted(series)}, expected {sorted(want)}"]
    for name, pts in want.items():
        g = series[name]
        circles = [(float(c.get("cx")), float(c.get("cy"))) for c in g.findall("s:circle", SVG_NS)]
        spreads = [(float(ln.get("x1")), float(ln.get("y1")), float(ln.get("y2")))
                   for ln in g.findall("s:line[@class='spread']", SVG_NS)]
        curve = [tuple(map(float, p.split(","))) for p in g.find("s:polyline", SVG_NS).get("points").split()]
        if not len(circles) == len(spreads) == len(curve) == len(pts):
            problems.append(f"{name}: {len(circles)} points, {len(spreads)} bars, expected {len(pts)}")
            continue
        for (cx, cy), (lx, ly), (bx, blo, bhi), (t, e, lo, hi) in zip(circles, curve, spreads, pts):
            got = {"T": (fx(cx), t, sx), "dissipation": (fy(cy), e, sy), "curve T": (fx(lx), t, sx),
                   "curve dissipation": (fy(ly), e, sy), "bar T": (fx(bx), t, sx), "bar min": (fy(blo), lo, sy),
                   "bar max": (fy(bhi), hi, sy)}
            problems += [f"{name} T={t}: {k} plotted {v:.6g}, JSON {x:.6g}" for k, (v, x, sc) in got.items()
                         if not near(v, x, sc)]
    return problems


# ---------------------------------------------------------------- fixtures

@pytest.fixture(scope="session")
def srcs(tpl, cell):
    return ds.sources(tpl, cell)


@pytest.fixture(scope="session")
def page(tpl, cell, srcs):
    return ds.datasheet(tpl, cell, srcs)


def damaged_liberty(text, cell, pattern, factor=1.01):
    """The Liberty with the first number after `pattern` inside the cell's block times factor."""
    start = text.index(f"\n  cell ({cell}) {{")
    m = re.compile(pattern + r"([-+0-9.eE]+)").search(text, start)
    assert m, pattern
    return text[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + text[m.end(1):]


def source_texts(tpl, src):
    name = src.pvt["name"]
    return views.liberty_path(tpl, name).read_text(), views.report_path(tpl, name).read_text()


def rebuilt(tpl, cell, src, lib_text, report_text):
    return ds.source_of(src.pvt, src.vphi_v, cell, lib_text, report_text, src.lib_file,
                        tpl["views"]["liberty"]["digits"])


# ---------------------------------------------------------------- the page and the plot equal their sources

def test_every_number_printed_is_its_source(tpl, cell, srcs, page):
    md, _ = page
    assert md_problems(tpl, cell, md, srcs) == []


def test_plot_points_are_the_json_dissipation(srcs, page):
    _, svg = page
    if not srcs:
        assert svg is None
        return
    assert svg_problems(svg, want_points(srcs)) == []


def test_each_claimed_pvt_has_a_source(tpl, cell, srcs):
    claimed = [p["name"] for p, _, cells in tmpl.claimed_pvts(tpl) if cell in cells]
    assert [s.pvt["name"] for s in srcs] == claimed


def test_liberty_energy_is_the_json_dissipation(tpl, srcs):
    """rise_power = dissipation less C V^2 at every T and load (the page prints the JSON's)."""
    for s in srcs:
        assert ds.disagreements(s, tpl["views"]["liberty"]["digits"]) == [], s.lib_file


# ---------------------------------------------------------------- damage is caught

DAMAGES = {
    "delay": r"cell_rise \(\w+_Y_delay\) \{\s*values \(\"",
    "transition": r"fall_transition \(\w+_YB_delay\) \{\s*values \(\"",
    "pin capacitance": r"pin \(PHI_FL\) \{[^}]*?capacitance : ",
    "area": r"area : ",
    "leakage": r"cell_leakage_power : ",
    "max_capacitance": r"max_capacitance : ",
    "setup": r"rise_constraint \(nrerl_token_check\) \{\s*values \(\"",
    "min_period": r"min_period : ",
}


@pytest.mark.parametrize("what", DAMAGES)
def test_damaged_liberty_is_caught(tpl, cell, srcs, page, what):
    assert srcs, f"{cell} is claimed nowhere: no Liberty to check (test_characterize holds every cell claimed)"
    lib_text, report_text = source_texts(tpl, srcs[0])
    bad = damaged_liberty(lib_text, cell, DAMAGES[what])
    assert bad != lib_text
    damaged = [rebuilt(tpl, cell, srcs[0], bad, report_text), *srcs[1:]]
    assert md_problems(tpl, cell, page[0], damaged), what


def test_damaged_liberty_energy_is_refused(tpl, cell, srcs):
    """A rise_power no longer the JSON's dissipation less C V^2: nothing is generated."""
    assert srcs, f"{cell} is claimed nowhere: no Liberty to check (test_characterize holds every cell claimed)"
    lib_text, report_text = source_texts(tpl, srcs[0])
    bad = damaged_liberty(lib_text, cell, r"rise_power \(\w+_Y_energy\) \{\s*values \(\"")
    with pytest.raises(ds.DatasheetError, match="Y rise_power"):
        rebuilt(tpl, cell, srcs[0], bad, report_text)


@pytest.mark.parametrize("key", ["stage_fj", "pattern_fj"])
def test_damaged_json_dissipation_is_caught(tpl, cell, srcs, page, key):
    assert srcs, f"{cell} is claimed nowhere: no Liberty to check (test_characterize holds every cell claimed)"
    lib_text, report_text = source_texts(tpl, srcs[0])
    report = json.loads(report_text)
    t = str(report[cell]["t_ns"][0])
    if key == "stage_fj":
        report[cell]["stage_fj"][t] *= 1.01
    else:
        pats = report[cell]["pattern_fj"][t]
        top = max(pats, key=pats.get)
        pats[top] *= 1.01
    damaged = [rebuilt(tpl, cell, srcs[0], lib_text, json.dumps(report)), *srcs[1:]]
    assert md_problems(tpl, cell, page[0], damaged)
    assert svg_problems(page[1], want_points(damaged))


# ---------------------------------------------------------------- gates at their limits

def test_printed_digits_gate():
    """A printed 4.979 stands for [4.9785, 4.9795] at four digits: each end
    passes, just past either fails."""
    assert ds.SIG == 4 and ds.fmt(4.97913) == "4.979"
    half = 0.5e-3
    assert cell_problems("4.979", [4.979 + half], "at") == []
    assert cell_problems("4.979", [4.979 - half], "at") == []
    assert cell_problems("4.979", [4.979 + half * (1 + 1e-6)], "past")
    assert cell_problems("4.979", [4.979 - half * (1 + 1e-6)], "past")


def test_liberty_json_agreement_gate():
    """The Liberty writes six significant digits: half a unit of the sixth either side passes, past it fails."""
    half = 0.5e-5
    assert ds.rounded_to(1.23456, 1.23456 + half, 6) and ds.rounded_to(1.23456, 1.23456 - half, 6)
    assert not ds.rounded_to(1.23456, 1.23456 + half * (1 + 1e-6), 6)
    assert not ds.rounded_to(1.23456, 1.23456 - half * (1 + 1e-6), 6)


def _gate_svg(cy, mid_tick_y="150.00"):
    """One series, one point at cy against y ticks 0 fJ at 200 px, 0.5 fJ at
    mid_tick_y and 1 fJ at 100 px."""
    tick = '<g class="tick"><line x1="{x}" y1="{y}" x2="{x}" y2="{y}"/><text>{v}</text></g>'
    return (f'<svg xmlns="{SVG_NS["s"]}"><g id="x-axis">{tick.format(x=10, y=0, v=0)}{tick.format(x=110, y=0, v=100)}'
            f'</g><g id="y-axis">{tick.format(x=0, y=200, v=0)}{tick.format(x=0, y=mid_tick_y, v=0.5)}'
            f'{tick.format(x=0, y=100, v=1)}</g>'
            f'<g class="series" id="series-typ"><polyline points="60,{cy}"/>'
            f'<line class="spread" x1="60" y1="{cy}" x2="60" y2="{cy}"/><circle cx="60" cy="{cy}"/></g></svg>')


def test_plot_position_gate():
    """A point at y = 150.00 px reads 0.5 fJ to within SVG_TOL_PX (0.01 fJ a px here):
    a JSON value that far either side passes, one just past fails."""
    tol = SVG_TOL_PX * 0.01
    svg = _gate_svg("150.00")
    for e, ok in ((0.5 + tol, True), (0.5 - tol, True), (0.5 + tol * (1 + 1e-6), False),
                  (0.5 - tol * (1 + 1e-6), False)):
        assert (svg_problems(svg, {"typ": [(50, e, e, e)]}) == []) == ok, e


def test_plot_tick_gate():
    """A tick SVG_TOL_PX off the line through the end ticks passes; just past, either side, fails."""
    want = {"typ": [(50, 0.5, 0.5, 0.5)]}
    for dy, ok in ((SVG_TOL_PX, True), (-SVG_TOL_PX, True), (SVG_TOL_PX * (1 + 1e-6), False),
                   (-SVG_TOL_PX * (1 + 1e-6), False)):
        found = svg_problems(_gate_svg("150.00", f"{150 + dy!r}"), want)
        assert (found == []) == ok and all("tick off its axis" in p for p in found), (dy, found)


# ---------------------------------------------------------------- files, claims, bad input

def test_committed_datasheet_is_fresh(tpl, cell):
    """docs/datasheets/ holds what a fresh generation writes (python -m nrerl.datasheet)."""
    assert ds.stale(ds.fresh(tpl, cell)) == []


def test_stale_datasheet_is_found(tpl, cell, tmp_path, capsys):
    texts = ds.fresh(tpl, cell, tmp_path)
    ds.write(texts)
    assert ds.stale(texts) == [] and ds.main([cell, "--out", str(tmp_path), "--check"]) == 0
    md_path = ds.paths(cell, tmp_path)[0]
    old = md_path.read_text()
    md_path.write_text(old.replace("## Corners", "## Corners\n\nstale line", 1))
    assert ds.stale(texts) == [md_path]
    assert ds.main([cell, "--out", str(tmp_path), "--check"]) == 1
    assert str(md_path) in capsys.readouterr().err


def test_cli_writes_the_pages(tpl, cell, tmp_path, capsys):
    assert ds.main([cell, "--out", str(tmp_path)]) == 0
    for path, text in ds.fresh(tpl, cell, tmp_path).items():
        assert (path.read_text() if path.is_file() else None) == text
    md_path, svg_path = ds.paths(cell, tmp_path)
    assert str(md_path) in capsys.readouterr().out


def _template_file(tmp_path, tpl):
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(tpl, sort_keys=False))
    return path


def test_cell_claimed_nowhere_says_so(tpl, cell, tmp_path):
    unclaimed = copy.deepcopy(tpl)
    for claim in unclaimed["supply"]["claims"]:
        claim["cells"] = [c for c in claim["cells"] if c != cell]
    # a claim of this cell alone goes with it (a claim holds at least one cell)
    unclaimed["supply"]["claims"] = [c for c in unclaimed["supply"]["claims"] if c["cells"]]
    assert ds.sources(unclaimed, cell) == []
    md, svg = ds.datasheet(unclaimed, cell, [])
    assert svg is None and "claimed at no PVT point" in md
    assert md_problems(unclaimed, cell, md, []) == []
    # a plot left from an earlier claim goes
    md_path, svg_path = ds.paths(cell, tmp_path)
    svg_path.write_text("<svg/>\n")
    assert ds.main([cell, "--template", str(_template_file(tmp_path, unclaimed)), "--out", str(tmp_path)]) == 0
    assert md_path.read_text() == md and not svg_path.exists()


def test_corner_claimed_for_others_only(tpl, cell, srcs):
    """A PVT point whose claim leaves this cell out is listed as not claimed, with its Liberty."""
    md, _ = ds.datasheet(tpl, cell, srcs)
    corners = [t for t in parse_md(md)[0] if t[0] == "Corners"][0]
    mine = {s.pvt["name"] for s in srcs}
    for row in corners[3]:
        assert (row[-1] == "claimed") == (row[0] in mine), row


def test_unknown_cell_is_one_line(capsys):
    assert ds.main(["nrerl_nosuch_x1"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "nrerl_nosuch_x1" in err


def test_missing_liberty_is_one_line(tpl, cell, tmp_path, capsys):
    empty = copy.deepcopy(tpl)
    empty["views"]["dir"] = str(tmp_path)
    for claim in empty["supply"]["claims"]:
        claim["cells"] = sorted(set(claim["cells"]) | {cell})
    with pytest.raises(ds.DatasheetError, match=r"no .*\.lib: write it first"):
        ds.sources(empty, cell)
    assert ds.main([cell, "--template", str(_template_file(tmp_path, empty)), "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and ".lib" in err


def test_broken_json_and_foreign_liberty_are_refused(tpl, cell, srcs):
    assert srcs, f"{cell} is claimed nowhere: no Liberty to check (test_characterize holds every cell claimed)"
    lib_text, report_text = source_texts(tpl, srcs[0])
    with pytest.raises(ds.DatasheetError, match="not JSON"):
        rebuilt(tpl, cell, srcs[0], lib_text, report_text[:-10])
    with pytest.raises(ds.DatasheetError, match=f"no figures of {cell}"):
        rebuilt(tpl, cell, srcs[0], lib_text, json.dumps({"nrerl_other_x1": {}}))
    lacking = json.loads(report_text)
    del lacking[cell]["stage_fj"]
    with pytest.raises(ds.DatasheetError, match=f"{cell} has no JSON stage_fj"):
        rebuilt(tpl, cell, srcs[0], lib_text, json.dumps(lacking))
    with pytest.raises(ds.DatasheetError, match=f"{cell} has no Liberty leakage"):
        rebuilt(tpl, cell, srcs[0], re.sub(r"cell_leakage_power : [^;]+;", "", lib_text), report_text)
    with pytest.raises(ds.DatasheetError, match=f"cannot read cell {cell}"):
        rebuilt(tpl, cell, srcs[0], lib_text.replace(f"cell ({cell})", "cell (nrerl_other_x1)"), report_text)
