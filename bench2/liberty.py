"""bench2's own Liberty reader: groups, attributes, and what the gates need
(header, per-cell pins, tables with their index_1/index_2, constraints,
leakage, limits), converted to the spec's units: ns, pF, pJ, pW, V.

Grammar: `name (args) { ... }` groups, `name : value ;` simple and
`name (args) ;` complex attributes, /* */ comments, backslash continuations.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """An unreadable or incomplete Liberty file; the message names file and line."""


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attrs: dict = field(default_factory=dict)     # name -> value (simple) or list (complex)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind, arg=None):
        found = [g for g in self.all(kind) if arg is None or (g.args and g.args[0] == arg)]
        return found[0] if found else None


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text, where):
    pos, line = 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{where}:{line}: unreadable text {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith("/*") or tok == "\\\n"):
            yield tok, line
        line += tok.count("\n")
        pos = m.end()


def _unquote(tok):
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text, where="<text>"):
    """The top group of a Liberty text."""
    toks = list(_tokens(text, where))
    pos = 0

    def expect(want):
        nonlocal pos
        if pos >= len(toks):
            raise LibertyError(f"{where}: ends early, expected {want!r}")
        tok, line = toks[pos]
        if tok != want:
            raise LibertyError(f"{where}:{line}: expected {want!r}, found {tok!r}")
        pos += 1

    def statement(parent):
        nonlocal pos
        name, line = toks[pos]
        pos += 1
        if pos >= len(toks):
            raise LibertyError(f"{where}:{line}: {name} ends the file")
        tok = toks[pos][0]
        if tok == ":":
            pos += 1
            value = []
            while pos < len(toks) and toks[pos][0] not in (";", "}"):
                value.append(_unquote(toks[pos][0]))
                pos += 1
            if not value:
                raise LibertyError(f"{where}:{line}: attribute {name} has no value")
            if pos < len(toks) and toks[pos][0] == ";":
                pos += 1
            parent.attrs[name] = " ".join(value)
            return
        expect("(")
        args = []
        while pos < len(toks) and toks[pos][0] != ")":
            if toks[pos][0] != ",":
                args.append(_unquote(toks[pos][0]))
            pos += 1
        expect(")")
        if pos < len(toks) and toks[pos][0] == "{":
            pos += 1
            group = Group(name, args, line)
            while pos < len(toks) and toks[pos][0] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if pos < len(toks) and toks[pos][0] == ";":
                pos += 1
            parent.attrs[name] = args

    root = Group("<file>", [], 0)
    while pos < len(toks):
        statement(root)
    libs = root.all("library")
    if len(libs) != 1 or root.attrs:
        raise LibertyError(f"{where}: holds no single library group")
    return libs[0]


# ---------------------------------------------------------------- units

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text, base, where):
    m = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumk]?){base}\s*", text, re.I)
    if not m:
        raise LibertyError(f"{where}: unit {text!r} is not a multiple of {base}")
    return float(m.group(1)) * PREFIX[m.group(2).lower()]


def _number(value, what, where):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {what} = {value!r} is not a number") from None


def _numbers(text, what, where):
    return [_number(v, what, where) for v in text.replace(",", " ").split()]


@dataclass
class Header:
    name: str
    vphi_v: float
    temp_c: float
    op_cond: str
    thresholds_pct: dict     # attribute -> percent
    to_ns: float             # Liberty time unit in ns
    to_pf: float
    to_pj: float             # energy unit (cap unit * voltage unit^2) in pJ
    to_pw: float


def header(lib, where):
    a = lib.attrs

    def need(key):
        if key not in a:
            raise LibertyError(f"{where}: library lacks {key}")
        return a[key]

    cap = need("capacitive_load_unit")
    if not isinstance(cap, list) or len(cap) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit must be (number, unit)")
    to_pf = _number(cap[0], "capacitive_load_unit", where) * _unit("1" + cap[1], "f", where) / 1e-12
    volt = _unit(need("voltage_unit"), "v", where)
    op = need("default_operating_conditions")
    if lib.one("operating_conditions", op) is None:
        raise LibertyError(f"{where}: default_operating_conditions {op} has no operating_conditions group")
    pct = {k: _number(v, k, where) for k, v in a.items() if k.endswith(("_pct_rise", "_pct_fall"))}
    return Header(lib.args[0] if lib.args else "", _number(need("nom_voltage"), "nom_voltage", where),
                  _number(need("nom_temperature"), "nom_temperature", where), op, pct,
                  _unit(need("time_unit"), "s", where) / 1e-9, to_pf, to_pf * volt ** 2,
                  _unit(need("leakage_power_unit"), "w", where) / 1e-12)


# ---------------------------------------------------------------- tables

@dataclass
class Table:
    kind: str            # cell_rise, rise_transition, rise_power, rise_constraint, ...
    pin: str
    related_pin: str
    timing_type: str     # rising_edge, setup_rising, ... ("" for internal_power)
    index_1: list
    index_2: list        # [] for a one-index table
    values: list         # rows along index_1

    def at(self, i, j=0):
        return self.values[i][j]


def _table(group, pin, related, timing_type, templates, scale, h, where):
    tpl = templates.get(group.args[0] if group.args else "")
    if tpl is None:
        raise LibertyError(f"{where}:{group.line}: {group.kind} of {pin} uses unknown template "
                           f"{group.args[:1]}")
    idx = {}
    for key in ("index_1", "index_2"):
        raw = group.attrs.get(key, tpl.attrs.get(key))
        idx[key] = _numbers(raw[0], key, where) if raw else []
    variables = {tpl.attrs.get(f"variable_{n}") for n in (1, 2)}
    if not idx["index_1"] or "values" not in group.attrs:
        raise LibertyError(f"{where}:{group.line}: {group.kind} of {pin} lacks index_1 or values")
    # time indices in ns; a capacitance index in pF
    i1 = [v * h.to_ns for v in idx["index_1"]]
    i2 = [v * h.to_pf for v in idx["index_2"]] if "total_output_net_capacitance" in variables else idx["index_2"]
    rows = [_numbers(r, f"{group.kind} values", where) for r in group.attrs["values"]]
    if not i2 and len(rows) == 1:
        rows = [[v] for v in rows[0]]      # a one-index table: one string along index_1
    if len(rows) != len(i1) or any(len(r) != max(len(i2), 1) for r in rows):
        raise LibertyError(f"{where}:{group.line}: {group.kind} of {pin}: values are not "
                           f"{len(i1)} x {max(len(i2), 1)}")
    return Table(group.kind, pin, related, timing_type, i1, i2, [[v * scale for v in r] for r in rows])


TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_constraint", "fall_constraint")


@dataclass
class Cell:
    name: str
    area: float
    leakage_pw: object
    pins: dict           # pin -> {direction, capacitance, max_capacitance, max_transition, ...}
    tables: list


def cell(lib, name, h, where):
    found = lib.one("cell", name)
    if found is None:
        names = ", ".join(g.args[0] for g in lib.all("cell"))
        raise LibertyError(f"{where}: no cell {name} (it holds {names})")
    templates = {g.args[0]: g for kind in ("lu_table_template", "power_lut_template")
                 for g in lib.all(kind) if g.args}
    scale = {**{k: h.to_ns for k in TIMING_KINDS}, "rise_power": h.to_pj, "fall_power": h.to_pj}
    pins, tables = {}, []
    for p in found.all("pin"):
        name_p = p.args[0]
        info = {"direction": p.attrs.get("direction"), "clock": p.attrs.get("clock") == "true",
                "function": p.attrs.get("function", "").strip('"')}
        for key, to in (("capacitance", h.to_pf), ("max_capacitance", h.to_pf),
                        ("max_transition", h.to_ns), ("min_period", h.to_ns)):
            if key in p.attrs:
                info[key] = _number(p.attrs[key], f"{name}/{name_p} {key}", where) * to
        pins[name_p] = info
        for t in p.all("timing"):
            related = t.attrs.get("related_pin", "").strip('"')
            for g in t.groups:
                if g.kind in TIMING_KINDS:
                    tables.append(_table(g, name_p, related, t.attrs.get("timing_type", ""),
                                         templates, scale[g.kind], h, where))
        for ip in p.all("internal_power"):
            related = ip.attrs.get("related_pin", "").strip('"')
            for g in ip.groups:
                if g.kind in ("rise_power", "fall_power"):
                    tables.append(_table(g, name_p, related, "", templates, scale[g.kind], h, where))
    leak = found.attrs.get("cell_leakage_power")
    return Cell(name, _number(found.attrs.get("area"), f"{name} area", where),
                None if leak is None else _number(leak, f"{name} cell_leakage_power", where) * h.to_pw,
                pins, tables)


def read(path):
    """(Header, parsed library group) of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise LibertyError(f"cannot read Liberty {path}: {err.strerror}") from None
    lib = parse(text, str(path))
    return header(lib, str(path)), lib


def find_table(cell_, kind, pin):
    """The one table of a kind on a pin, or None."""
    found = [t for t in cell_.tables if t.kind == kind and t.pin == pin]
    if len(found) > 1:
        raise LibertyError(f"{cell_.name}/{pin}: {len(found)} {kind} tables")
    return found[0] if found else None
