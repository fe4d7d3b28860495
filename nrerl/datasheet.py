"""Datasheets: one Markdown page and one energy plot (SVG) per cell, read from
the claimed Liberty files and the figures (JSON) nrerl.views writes beside them.

  python -m nrerl.datasheet [cells ...] [--out DIR] [--check]

docs/datasheets/<cell>.md and <cell>_energy.svg. Every figure printed is the
Liberty's, rounded to SIG significant digits, except the dissipation per token
and its spread over the data patterns: the Liberty holds dissipation less the
output's C V^2, so those come from the JSON, and the two are checked to agree
before anything is written. A cell claimed at no PVT point gets a page that
says so and no plot. --check compares the files on disk with a fresh
generation and writes nothing.
"""
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import template as tmpl
from . import views

_TPL = tmpl.load()
_LOOK = _TPL["views"]["datasheet"]
PHASES = _TPL["phases"]["count"]   # phase steps T in a bit period
SIG = _LOOK["digits"]       # significant digits printed
OUT = tmpl.ROOT / "docs" / "datasheets"
FF_PER_PF = 1 / views.PF_PER_FF
NONE = "—"

# What each clocked pin switches (the hand CDLs' pin lists)
PHASE_ROLES = {"PHI_FI": "forward isolation gate", "PHI_FL": "forward logic drain",
               "PHI_BL": "backward logic drain", "PHI_BI": "backward isolation gate"}
# Liberty table -> what the edge of its related pin does to the pin
EDGE_WORDS = {"cell_rise": "rise", "cell_fall": "fall", "setup_rising": "setup", "hold_rising": "hold",
              "rise_power": "energy"}
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
LIMITS = (("max_capacitance", "fF"), ("max_transition", "ns"), ("min_period", "ns"))
RAILS = ("Y", "YB")         # the outputs every Liberty characterizes (views.liberty)
FIG_KEYS = ("temp_c", "vphi_v", "t_ns", "slew_ns", "load_ff", "extra_ff", "tables", "stage_fj", "pattern_fj",
            "check_t_ns")

# Energy plot drawing (pixels); colours follow views.pvt order so a PVT keeps its colour
PLOT_W, PLOT_H = _LOOK["plot_px"]
MARGIN = {"left": 64, "right": 150, "top": 34, "bottom": 46}
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#8c564b")
PAD_FRAC = 0.08             # x-axis room beyond the first and last T
Y_TICKS = 4                 # about this many y intervals
COORD_DECIMALS = 2          # SVG coordinates written to 0.01 px


class DatasheetError(ValueError):
    """A Liberty or its figures are missing, unreadable or disagree."""


@dataclass(frozen=True)
class Source:
    """One claimed PVT point holding the cell: its Liberty's figures of the
    cell (views.read_liberty), header and file name, and its JSON figures."""
    pvt: dict
    vphi_v: float
    lib_file: str
    lib: dict
    head: dict
    fig: dict


# ---------------------------------------------------------------- inputs

def liberty_header(text, where):
    """nom_voltage and nom_temperature of a Liberty."""
    out = {}
    for key in ("nom_voltage", "nom_temperature"):
        m = re.search(rf"^\s*{key} : ([^;]+);", text, re.M)
        if not m:
            raise DatasheetError(f"{where}: no {key}")
        out[key] = float(m.group(1))
    return out


def missing(lib, fig):
    """What a page needs and the Liberty's cell or its JSON figures lack."""
    need_lib = ["area", "leakage", ("check_index",), *(("index", rail) for rail in RAILS)]
    need_fig = [k for k in FIG_KEYS if k not in fig]
    if not need_fig:
        need_fig = [f"{k}[{t_key(t)}]" for t in fig["t_ns"] for k in ("stage_fj", "pattern_fj")
                    if t_key(t) not in fig[k]]
        need_fig += [f"tables[{rail}]" for rail in RAILS if "energy_fj" not in fig["tables"].get(rail, {})]
    return [f"Liberty {k}" for k in need_lib if k not in lib] + [f"JSON {k}" for k in need_fig]


def source_of(pvt, vphi_v, cell, lib_text, report_text, lib_file, digits):
    """Source from the texts of one Liberty and its JSON, checked to agree to
    the Liberty's `digits` significant digits; bad input is one line."""
    report_file = Path(lib_file).with_suffix(".json")
    try:
        lib = views.read_liberty(lib_text, cell)
    except (views.ViewError, AttributeError, ValueError) as err:
        raise DatasheetError(f"{lib_file}: cannot read cell {cell}: {err}") from None
    try:
        report = json.loads(report_text)
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{report_file}: not JSON: {err}") from None
    if not isinstance(report, dict) or not isinstance(report.get(cell), dict):
        raise DatasheetError(f"{report_file}: no figures of {cell}")
    lacks = missing(lib, report[cell])
    if lacks:
        raise DatasheetError(f"{lib_file} / {report_file}: {cell} has no {', '.join(map(str, lacks))}")
    src = Source(pvt, vphi_v, lib_file, lib, liberty_header(lib_text, lib_file), report[cell])
    bad = disagreements(src, digits)
    if bad:
        raise DatasheetError(f"{lib_file} and its JSON disagree on {cell}: {bad[0]}"
                             + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    return src


def sources(tpl, cell):
    """[Source] of every claimed PVT point whose claim holds `cell`, in views.pvt order."""
    tmpl.cell(tpl, cell)
    out = []
    for pvt, vphi, cells in tmpl.claimed_pvts(tpl):
        if cell not in cells:
            continue
        lib_path, rep_path = views.liberty_path(tpl, pvt["name"]), views.report_path(tpl, pvt["name"])
        for path, stage in ((lib_path, "nrerl.views --only liberty"), (rep_path, "nrerl.characterize")):
            if not path.is_file():
                raise DatasheetError(f"no {path}: write it first (python -m {stage})")
        out.append(source_of(pvt, vphi, cell, lib_path.read_text(), rep_path.read_text(), lib_path.name,
                             tpl["views"]["liberty"]["digits"]))
    return out


def rounded_to(value, exact, digits):
    """value is `exact` written to `digits` significant digits (as the Liberty writes)."""
    if exact == 0:
        return value == 0
    half = 0.5 * 10 ** (math.floor(math.log10(abs(exact))) - digits + 1)
    return abs(value - exact) <= half * (1 + 1e-9)


def table(lib, pin, name):
    """(related pin, rows) of the one Liberty table `name` of `pin`."""
    hits = [(k[1], v) for k, v in lib.items() if isinstance(k, tuple) and len(k) == 3
            and k[0] == pin and k[2] == name]
    if len(hits) != 1:
        raise DatasheetError(f"pin {pin}: {len(hits)} tables {name} in the Liberty, expected one")
    return hits[0]


def disagreements(src, digits):
    """Where the Liberty is not the JSON written to `digits` significant digits
    (views.liberty.digits): indexes, loads, energy (rise_power = dissipation
    less C V^2 and the leakage over a bit period), amplitude, temperature."""
    fig, lib, out = src.fig, src.lib, []

    def same(what, value, exact):
        if not rounded_to(value, exact, digits):
            out.append(f"{what}: Liberty {value:g}, JSON {exact:g}")

    same("nom_voltage", src.head["nom_voltage"], fig["vphi_v"])
    same("nom_temperature", src.head["nom_temperature"], fig["temp_c"])
    if abs(fig["vphi_v"] - src.vphi_v) > 1e-9 or fig["temp_c"] != src.pvt["temp_c"]:
        out.append(f"JSON at {fig['vphi_v']:g} V, {fig['temp_c']:g} C; the claim is "
                   f"{src.vphi_v:g} V, {src.pvt['temp_c']:g} C")
    for rail in RAILS:
        slews, loads = lib[("index", rail)]
        loads_ff = [fig["load_ff"][rail] + x for x in fig["extra_ff"]]
        if len(slews) != len(fig["t_ns"]) or len(loads) != len(loads_ff):
            out.append(f"{rail} index: {len(slews)} x {len(loads)} in the Liberty, "
                       f"{len(fig['t_ns'])} x {len(loads_ff)} in the JSON")
            continue
        for s, t in zip(slews, fig["slew_ns"]):
            same(f"{rail} index_1", s, t)
        for c, c_ff in zip(loads, loads_ff):
            same(f"{rail} index_2", c, c_ff / FF_PER_PF)
        _, power = table(lib, rail, "rise_power")
        for i, row in enumerate(fig["tables"][rail]["energy_fj"]):
            for j, e_fj in enumerate(row):
                period_ns = PHASES * fig["t_ns"][i]
                same(f"{rail} rise_power[{i}][{j}]", power[i][j],
                     (e_fj - loads_ff[j] * fig["vphi_v"] ** 2
                      - fig["leakage_pw"] * period_ns * views.FJ_PER_PW_NS) / FF_PER_PF)
    return out


# ---------------------------------------------------------------- formatting

def fmt(x, sig=SIG):
    """x to `sig` significant digits, trailing zeros dropped, never in exponent form."""
    if x == 0:
        return "0"
    decimals = max(0, sig - 1 - math.floor(math.log10(abs(x))))
    text = f"{x:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def md_table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(r) + " |" for r in rows), ""]


def describe(tpl, cell):
    """One line from the template's function (and input isolation)."""
    entry = tmpl.cell(tpl, cell)
    kind = {"A": "buffer, Y = A", "!A": "inverter, Y = not A"}.get(entry["function"])
    if kind is None:
        raise DatasheetError(f"{cell}: function {entry['function']!r} is not A or !A")
    iso = entry["input_isolation"]
    extra = f", with input isolation switches {', '.join(iso)} before its logic switches' gates" if iso else ""
    return (f"nRERL adiabatic {kind} (dual rail: YB = not Y){extra}. nMOS only, "
            "IHP SG13G2, powered by its clocked phase pins.")


def symbol(tpl, cell):
    """An ASCII symbol: data in on the left, out on the right, phases on top."""
    entry = tmpl.cell(tpl, cell)
    ins, outs, phases = entry["inputs"], entry["outputs"], entry["phases"]
    col_w = max(len(p) for p in phases) + 2
    inner = max(len(cell) + 6, col_w * len(phases) + 2)
    edge = max(len(p) for p in ins) + 7          # column of the box's left side
    centres = [edge + 2 + col_w * k + col_w // 2 for k in range(len(phases))]

    def line(fill, marks=()):
        chars = list(" " * edge + "+" + fill * inner + "+") if fill else list(" " * (edge + inner + 2))
        for x, text in marks:
            chars[x - len(text) // 2:x - len(text) // 2 + len(text)] = text
        return "".join(chars).rstrip()

    n = max(len(ins), len(outs))
    body = []
    for k in range(2 * n - 1):
        mid = cell.center(inner) if k == n - 1 else " " * inner
        i, o = (ins[k // 2] if k // 2 < len(ins) else "", outs[k // 2] if k // 2 < len(outs) else "")
        if k % 2:
            i = o = ""
        left = f" {i:<{edge - 7}} ---->" if i else " " * edge
        body.append(f"{left}|{mid}|" + (f"----> {o}" if o else ""))
    lines = [line(None, [(x, p) for x, p in zip(centres, phases)]), line(None, [(x, "|") for x in centres]),
             line("-", [(x, "+") for x in centres]), *body, line("-")]
    return ["```text", *lines, "```", ""]


# ---------------------------------------------------------------- sections

def pins_section(tpl, cell, srcs):
    entry = tmpl.cell(tpl, cell)
    fn = srcs[0].lib if srcs else {}
    rows = []
    for k, pin in enumerate(entry["inputs"]):
        rows.append([pin, "input", "data, " + ("true" if k == 0 else "complement") + " rail"])
    for pin in entry["phases"]:
        rows.append([pin, "input, clock", "clocked power: " + PHASE_ROLES.get(pin, "phase")])
    for k, pin in enumerate(entry["outputs"]):
        rail = "true" if k == 0 else "complement"
        carries = f", function `{fn[(pin, 'function')]}`" if (pin, "function") in fn else ""
        rows.append([pin, "output", f"data, {rail} rail{carries}"])
    for row in rows:
        row += [fmt(s.lib[("cap", row[0])] * FF_PER_PF) if ("cap", row[0]) in s.lib else NONE for s in srcs]
    header = ["pin", "direction", "role", *(f"C {s.pvt['name']} (fF)" for s in srcs)]
    return ["## Symbol and pins", "", *symbol(tpl, cell), *md_table(header, rows)]


def phase_label(offset):
    return "i" if offset == 0 else f"i+{offset}"


def edges_in(lib, pin):
    """What the Liberty times against `pin`: 'rise: Y, YB; setup: A, AB'."""
    got = {}
    for key in lib:
        if isinstance(key, tuple) and len(key) == 3 and key[1] == pin and key[2] in EDGE_WORDS:
            got.setdefault(EDGE_WORDS[key[2]], []).append(key[0])
    return "; ".join(f"{w}: {', '.join(got[w])}" for w in EDGE_WORDS.values() if w in got) or NONE


def phases_section(tpl, cell, srcs):
    entry, ph = tmpl.cell(tpl, cell), tpl["phases"]
    offsets = ph["pin_offsets"]
    lib = srcs[0].lib if srcs else {}
    rows = [[pin, phase_label(offsets[pin]), edges_in(lib, pin) if srcs else NONE] for pin in entry["phases"]]
    # period: one T a phase (simulate.Clock)
    shape = [[fmt(ph[k]) + " T" for k in ("rise_t", "high_t", "fall_t", "low_t", "count")]]
    return ["## Phases", "",
            "A stage placed at phase i takes each clocked pin from the phase below; the edges are "
            "those the Liberty times against the pin.", "",
            *md_table(["pin", "phase", "edges in the Liberty"], rows),
            "Each phase is a trapezoid; T is the step from one phase to the next.", "",
            *md_table(["rise", "high", "fall", "low", "period"], shape)]


def size_section(tpl, srcs):
    areas = {s.lib["area"] for s in srcs}
    if len(areas) != 1:
        raise DatasheetError(f"the Liberty files give different areas: {sorted(areas)}")
    area = areas.pop()
    site = tpl["site"]
    width = area / site["height_um"]
    return ["## Size", "",
            f"Width from the Liberty's area over the height of `{site['name']}`.", "",
            *md_table(["area (um²)", "width (um)", "height (um)", "sites"],
                      [[fmt(area), fmt(width), fmt(site["height_um"]), fmt(width / site["width_um"])]])]


def pattern_range(fig, t):
    vals = fig["pattern_fj"][t_key(t)].values()
    return min(vals), max(vals)


def t_key(t):
    """JSON key of a T (characterize_pvt writes str(t))."""
    return str(t)


def energy_section(cell, srcs):
    rows = []
    for s in srcs:
        for t in s.fig["t_ns"]:
            lo, hi = pattern_range(s.fig, t)
            rows.append([s.pvt["name"], fmt(t), fmt(s.fig["stage_fj"][t_key(t)]), fmt(lo), fmt(hi)])
    return ["## Energy", "",
            f"![dissipation per token against T]({cell}_energy.svg)", "",
            "Dissipation per token (one token a cycle, on Y or YB) at the smallest load: what the whole "
            "chain dissipates because this stage is in it. Min and max: the spread over the data "
            "patterns (previous, current and next bit), the bars of the plot.", "",
            *md_table(["PVT", "T (ns)", "dissipation (fJ)", "pattern min (fJ)", "pattern max (fJ)"], rows)]


def timing_section(tpl, cell, srcs):
    out = ["## Timing", "",
           "Slew: the related phase pin's transition (the Liberty's index_1); load: the total output "
           "net capacitance (index_2), the next stage's input and an extra load. Delays are those of the "
           "edges in Phases; dissipation per token is at that load.", ""]
    for s in srcs:
        rows = []
        for rail in tmpl.cell(tpl, cell)["outputs"]:
            slews, loads = s.lib[("index", rail)]
            tabs = {name: table(s.lib, rail, name)[1] for name in DELAY_TABLES}
            for i, t in enumerate(s.fig["t_ns"]):
                for j, c_pf in enumerate(loads):
                    rows.append([rail, fmt(t), fmt(slews[i]), fmt(c_pf * FF_PER_PF),
                                 *(fmt(tabs[name][i][j]) for name in DELAY_TABLES),
                                 fmt(s.fig["tables"][rail]["energy_fj"][i][j])])
        out += [f"### {s.pvt['name']}", "",
                *md_table(["output", "T (ns)", "slew (ns)", "load (fF)", *(f"{n} (ns)" for n in DELAY_TABLES),
                           "dissipation (fJ)"], rows)]
    return out


def limits_section(tpl, cell, srcs):
    entry = tmpl.cell(tpl, cell)
    rows = []
    for pin in [*entry["inputs"], *entry["phases"], *entry["outputs"]]:
        for attr, unit in LIMITS:
            if not any((pin, attr) in s.lib for s in srcs):
                continue
            scale = FF_PER_PF if unit == "fF" else 1.0
            rows.append([pin, f"{attr} ({unit})",
                         *(fmt(s.lib[(pin, attr)] * scale) if (pin, attr) in s.lib else NONE for s in srcs)])
    checks = []
    related = set()
    for s in srcs:
        for i, t in enumerate(s.fig["check_t_ns"]):
            row = [s.pvt["name"], fmt(t), fmt(s.lib[("check_index",)][i])]
            for pin in entry["inputs"]:
                for kind in ("setup_rising", "hold_rising"):
                    rel, vals = table(s.lib, pin, kind)
                    related.add(rel)
                    row.append(fmt(vals[0][i]))
            checks.append(row)
    head = ["PVT", "T (ns)", "slew (ns)", *(f"{k} {pin} (ns)" for pin in entry["inputs"] for k in ("setup", "hold"))]
    return ["## Limits", "",
            *md_table(["pin", "limit", *(s.pvt["name"] for s in srcs)], rows),
            f"Setup and hold of the data token against the rise of {', '.join(sorted(related))}: the latest "
            "arrival before it and the earliest removal after it that still give the right bit at full swing.", "",
            *md_table(head, checks)]


def leakage_section(srcs):
    return ["## Leakage", "",
            "Power into the phase pins with the clock stopped at the end of PHI_FL's rise, a token held.", "",
            *md_table(["PVT", "leakage (pW)"], [[s.pvt["name"], fmt(s.lib["leakage"])] for s in srcs])]


def corners_section(tpl, cell, srcs):
    by_name = {s.pvt["name"]: s for s in srcs}
    claims = tmpl.claims(tpl)
    rows = []
    for pvt in tpl["views"]["pvt"]:
        s = by_name.get(pvt["name"])
        if s:
            rows.append([pvt["name"], pvt["corner"], fmt(s.head["nom_temperature"]), fmt(s.head["nom_voltage"]),
                         f"`{s.lib_file}`", "claimed"])
        elif pvt["temp_c"] in claims:
            vphi = claims[pvt["temp_c"]][0]
            rows.append([pvt["name"], pvt["corner"], fmt(pvt["temp_c"]), fmt(vphi),
                         f"`{views.liberty_name(pvt, vphi)}.lib`",
                         "not claimed: the amplitude chosen at this temperature does not serve this cell"])
        else:
            rows.append([pvt["name"], pvt["corner"], fmt(pvt["temp_c"]), NONE, NONE,
                         "not claimed: no amplitude at this temperature"])
    return ["## Corners", "",
            "The kit's PVT points (`views.pvt`) and the claims of `supply.claims`: a cell is claimed where "
            "one phase amplitude makes it meet every stated figure at every process corner.", "",
            *md_table(["PVT", "process", "temperature (C)", "amplitude (V)", "Liberty", "this cell"], rows)]


def markdown(tpl, cell, srcs):
    out = [f"# `{cell}`", "", describe(tpl, cell), "",
           "Generated by `nrerl.datasheet` from the Liberty files in `views/` and the figures (`.json`) beside "
           "them; do not edit. Figures are the Liberty's, rounded; dissipation and its pattern spread are the "
           "JSON's (the Liberty holds dissipation less the output's switching energy).", ""]
    out += pins_section(tpl, cell, srcs) + phases_section(tpl, cell, srcs)
    if srcs:
        out += (size_section(tpl, srcs) + energy_section(cell, srcs) + timing_section(tpl, cell, srcs)
                + limits_section(tpl, cell, srcs) + leakage_section(srcs))
    else:
        out += ["## Figures", "",
                "This cell is claimed at no PVT point (`supply.claims`): no Liberty holds it, so it has no "
                "size, energy, timing, limits or leakage here.", ""]
    out += corners_section(tpl, cell, srcs)
    return "\n".join(out).rstrip("\n") + "\n"


# ---------------------------------------------------------------- energy plot

def nice_step(span, n=Y_TICKS):
    """A 1, 2, 2.5 or 5 times a power of ten near span / n."""
    raw = span / n
    mag = 10 ** math.floor(math.log10(raw))
    return min((m * mag for m in (1, 2, 2.5, 5, 10) if m * mag >= raw), default=10 * mag)


def tick_text(v, step):
    """Shortest decimal that writes every multiple of step exactly."""
    decimals = next(d for d in range(12) if abs(round(step, d) - step) <= 1e-9 * step)
    return f"{v:.{decimals}f}"


def axes(srcs):
    """(x ticks, x range, y ticks, y range, y step) of the plot."""
    ts = sorted({t for s in srcs for t in s.fig["t_ns"]})
    pad = PAD_FRAC * (ts[-1] - ts[0]) if ts[-1] > ts[0] else 1.0
    ys = [v for s in srcs for t in s.fig["t_ns"]
          for v in (s.fig["stage_fj"][t_key(t)], *pattern_range(s.fig, t))]
    lo, hi = min(ys), max(ys)
    step = nice_step(hi - lo if hi > lo else abs(hi) or 1.0)
    y0, y1 = math.floor(lo / step) * step, math.ceil(hi / step) * step
    if y1 <= y0:
        y1 = y0 + step
    yt = [y0 + k * step for k in range(round((y1 - y0) / step) + 1)]
    return ts, (ts[0] - pad, ts[-1] + pad), yt, (y0, y1), step


def energy_svg(tpl, cell, srcs):
    ts, (x0, x1), yt, (y0, y1), step = axes(srcs)
    left, top = MARGIN["left"], MARGIN["top"]
    w, h = PLOT_W - left - MARGIN["right"], PLOT_H - top - MARGIN["bottom"]
    c = lambda v: f"{v:.{COORD_DECIMALS}f}"  # noqa: E731
    px = lambda t: left + (t - x0) / (x1 - x0) * w  # noqa: E731
    py = lambda e: top + h - (e - y0) / (y1 - y0) * h  # noqa: E731
    names = [p["name"] for p in tpl["views"]["pvt"]]
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{PLOT_W}" height="{PLOT_H}" '
           f'viewBox="0 0 {PLOT_W} {PLOT_H}" font-family="sans-serif" font-size="11">',
           f"<title>{cell}: dissipation per token against T</title>",
           f'<rect width="{PLOT_W}" height="{PLOT_H}" fill="white"/>',
           f'<text class="title" x="{left}" y="{top - 14}">{cell}: dissipation per token, smallest load; '
           "bars: pattern min to max</text>",
           f'<rect class="frame" x="{left}" y="{top}" width="{w}" height="{h}" fill="none" stroke="black"/>',
           '<g id="x-axis">']
    for t in ts:
        out.append(f'<g class="tick"><line x1="{c(px(t))}" y1="{top + h}" x2="{c(px(t))}" y2="{top + h + 5}" '
                   f'stroke="black"/><text x="{c(px(t))}" y="{top + h + 17}" text-anchor="middle">{fmt(t)}'
                   "</text></g>")
    out += [f'<text class="axis-title" x="{left + w / 2:g}" y="{PLOT_H - 8}" text-anchor="middle">T (ns)</text>',
            "</g>", '<g id="y-axis">']
    for v in yt:
        out.append(f'<g class="tick"><line x1="{left - 5}" y1="{c(py(v))}" x2="{left + w}" y2="{c(py(v))}" '
                   f'stroke="#cccccc"/><text x="{left - 8}" y="{c(py(v) + 4)}" text-anchor="end">'
                   f"{tick_text(v, step)}</text></g>")
    out += [f'<text class="axis-title" transform="translate(16,{top + h / 2:g}) rotate(-90)" '
            'text-anchor="middle">dissipation per token (fJ)</text>', "</g>"]
    for k, s in enumerate(srcs):
        name = s.pvt["name"]
        colour = COLOURS[names.index(name) % len(COLOURS)]
        pts = [(t, s.fig["stage_fj"][t_key(t)], *pattern_range(s.fig, t)) for t in s.fig["t_ns"]]
        ink = f'stroke="{colour}" stroke-width="1.5"'
        out += [f'<g class="series" id="series-{name}">',
                f'<polyline class="curve" fill="none" {ink} points="'
                + " ".join(f"{c(px(t))},{c(py(e))}" for t, e, _, _ in pts) + '"/>']
        for t, e, lo, hi in pts:
            x = c(px(t))
            out += [f'<line class="spread" x1="{x}" y1="{c(py(lo))}" x2="{x}" y2="{c(py(hi))}" {ink}/>',
                    *(f'<line class="cap" x1="{c(px(t) - 4)}" y1="{c(py(v))}" x2="{c(px(t) + 4)}" y2="{c(py(v))}" '
                      f"{ink}/>" for v in (lo, hi)),
                    f'<circle class="point" cx="{x}" cy="{c(py(e))}" r="3" fill="{colour}"/>']
        ly = top + 10 + 18 * k
        out += ["</g>",
                f'<g class="legend"><line x1="{left + w + 12}" y1="{ly}" x2="{left + w + 32}" y2="{ly}" {ink}/>'
                f'<text x="{left + w + 38}" y="{ly + 4}">{name} ({s.pvt["corner"]})</text></g>']
    out.append("</svg>")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- files

def datasheet(tpl, cell, srcs):
    """(Markdown, SVG or None when the cell is claimed nowhere)."""
    return markdown(tpl, cell, srcs), (energy_svg(tpl, cell, srcs) if srcs else None)


def paths(cell, out=None):
    out = Path(out or OUT)
    return out / f"{cell}.md", out / f"{cell}_energy.svg"


def fresh(tpl, cell, out=None):
    """{path: text, or None where no file belongs} of one cell."""
    md, svg = datasheet(tpl, cell, sources(tpl, cell))
    md_path, svg_path = paths(cell, out)
    return {md_path: md, svg_path: svg}


def stale(texts):
    """The paths of `texts` whose file on disk is not that text (or exists where none belongs)."""
    bad = []
    for path, text in texts.items():
        have = path.read_text() if path.is_file() else None
        if have != text:
            bad.append(path)
    return bad


def write(texts):
    for path, text in texts.items():
        if text is None:
            path.unlink(missing_ok=True)
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", help="folder of the datasheets (default docs/datasheets)")
    ap.add_argument("--check", action="store_true", help="report stale datasheets, write nothing")
    try:
        args, tpl, names = tmpl.parse_cells(ap, argv)
        texts = {}
        for cell in names:
            texts.update(fresh(tpl, cell, args.out))
    except (tmpl.TemplateError, views.ViewError, DatasheetError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    if args.check:
        bad = stale(texts)
        for path in bad:
            print(f"stale: {path}", file=sys.stderr)
        return 1 if bad else 0
    write(texts)
    for path, text in texts.items():
        if text is not None:
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
