"""The views in the outside tools, for every cell and every views/*.lib.

Verilator (--lint-only -Wall) and Icarus (-g2005, and -gspecify so the
specify paths are elaborated too) take views/<cell>.v; the only waiver a
model may carry is SPECIFYIGN (Verilator keeps no path delays). Yosys reads
each Liberty as it is (read_liberty without -lib: every output needs its
`function`) and gives one module per cell. Each cell's ff (IQ, IQN) takes A
on PHI_FL's rise and Y/YB are functions of IQ/IQN: simulated in Icarus, a
module holds after that edge what the Liberty's ff and functions give, and on
dual rail that is the template's function of the token. Each check also
fails on a damaged copy made here from the real file.
"""
import re
import shutil
import subprocess

import pytest

from nrerl import kit, simulate, views
from nrerl import template as tmpl

TPL = tmpl.load()
LIBS = sorted(views.views_dir(TPL).glob("*.lib"))
# Verilator has no path delays and only says so; any other waiver hides a finding
WAIVABLE = {"SPECIFYIGN"}


def run(cmd, cwd):
    """(exit code, stdout + stderr) of one tool run in cwd."""
    if not shutil.which(cmd[0]):
        raise kit.NoKit(f"nokit: {cmd[0]} not on PATH")
    res = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True)
    return res.returncode, res.stdout + res.stderr


# ------------------------------------------------------------------ Verilog

def waivers(text):
    """Warning rules a Verilog text switches off for Verilator ('*': all)."""
    return {m.group(1) or "*" for m in re.finditer(r"verilator\s+lint_off\b(?:\s+(\w+))?", text)}


def lint_problems(path, workdir):
    """Verilator -Wall findings on one file, and every waiver beyond WAIVABLE."""
    code, out = run(["verilator", "--lint-only", "-Wall", path], workdir)
    problems = [line for line in out.splitlines() if line.startswith("%")]
    if code and not problems:
        problems = [f"verilator exit {code}: {out.strip()}"]
    return problems + [f"lint_off {rule}" for rule in sorted(waivers(path.read_text()) - WAIVABLE)]


def icarus_problems(path, workdir):
    """Icarus's complaints (-Wall) on one file: as the Verilog twin compiles
    it (simulate.verilog_bits) and with the specify paths elaborated."""
    problems = []
    for flags in (["-g2005"], ["-g2005", "-gspecify"]):
        code, out = run(["iverilog", *flags, "-Wall", "-o", workdir / "model.vvp", path], workdir)
        if code or out.strip():
            problems.append(f"iverilog {' '.join(flags)}: exit {code}: {out.strip()}")
    return problems


def damaged_model(tmp_path, cell, text):
    """The text written where the linter expects the module (file name = module name)."""
    path = tmp_path / f"{cell}.v"
    path.write_text(text)
    return path


def before_endmodule(text, lines):
    assert text.count("endmodule") == 1
    return text.replace("endmodule", lines + "endmodule")


def test_verilog_lints_clean(tpl, cell, tmp_path):
    assert lint_problems(views.verilog_path(tpl, cell), tmp_path) == []


def test_damage_second_driver_fails_lint(tpl, cell, tmp_path):
    """Y driven from a second always block, as the models once were."""
    real = views.verilog_path(tpl, cell)
    text = before_endmodule(real.read_text(), "  always @(negedge PHI_BL) Y <= 1'b0;\n")
    problems = lint_problems(damaged_model(tmp_path, cell, text), tmp_path)
    assert not any("MULTIDRIVEN" in p for p in lint_problems(real, tmp_path))
    assert any(p.startswith("%Warning-MULTIDRIVEN") for p in problems), problems


def test_damage_waiver_is_refused(tpl, cell, tmp_path):
    """The same second driver with its warning switched off: Verilator is
    silent, the waiver is still reported."""
    text = before_endmodule(views.verilog_path(tpl, cell).read_text(), "  always @(negedge PHI_BL) Y <= 1'b0;\n")
    problems = lint_problems(damaged_model(tmp_path, cell, "// verilator lint_off MULTIDRIVEN\n" + text), tmp_path)
    assert "lint_off MULTIDRIVEN" in problems and not any("MULTIDRIVEN:" in p for p in problems), problems


def test_verilog_compiles_in_icarus(tpl, cell, tmp_path):
    assert icarus_problems(views.verilog_path(tpl, cell), tmp_path) == []


def test_damage_icarus_refuses_model_without_endmodule(tpl, cell, tmp_path):
    text = views.verilog_path(tpl, cell).read_text()
    assert text.count("endmodule") == 1
    problems = icarus_problems(damaged_model(tmp_path, cell, text.replace("endmodule", "")), tmp_path)
    assert len(problems) == 2, problems


def test_damage_icarus_refuses_specify_to_unknown_pin(tpl, cell, tmp_path):
    """Only the -gspecify compile elaborates the paths: it alone fails."""
    text = views.verilog_path(tpl, cell).read_text()
    assert "(Y +:" in text and not re.search(r"\bQ\b", text)
    problems = icarus_problems(damaged_model(tmp_path, cell, text.replace("(Y +:", "(Q +:")), tmp_path)
    assert len(problems) == 1 and problems[0].startswith("iverilog -g2005 -gspecify:"), problems


# ------------------------------------------------------------------ Liberty

# the phase whose rise takes the token: the ff's clocked_on
CLOCK = simulate.related_pin("rise")
# what the testbench does after loading a token; only the first may move Y/YB
STEPS = ("edge", "inputs flip", "other phases pulse", "clock falls")
# a Liberty's comments and strings are skipped whole: braces in them do not count
_LIB_TOKEN = re.compile(r'/\*.*?\*/|(\w+)\s*\(([^)]*)\)\s*\{|(\w+)\s*:\s*"([^"]*)"|"[^"]*"|(\})', re.S)
_FF_GROUP = re.compile(r"\n[ \t]*ff\s*\([^)]*\)\s*\{[^{}]*\}")


def liberty_attrs(text):
    """(cell, (kind, name) of the group around it, attribute, (start, end) of
    its quoted value) of each quoted attribute inside a cell, and (cell, None,
    None, None) where each cell opens."""
    found, stack = [], []
    for m in _LIB_TOKEN.finditer(text):
        kind, name, attr, _, closed = m.groups()
        if kind:
            stack.append((kind, name.strip().strip('"')))
            if kind == "cell":
                found.append((stack[-1][1], None, None, None))
        elif closed:
            stack.pop()
        elif attr:
            cells = [n for k, n in stack if k == "cell"]
            if cells:
                found.append((cells[0], stack[-1], attr, m.span(4)))
    return found


def liberty_cells(text):
    """{cell: {"pins": {pin: function}, "ff": {"state": "IQ, IQN", attribute:
    value}}} of a Liberty; "ff" only in a cell that has one."""
    cells = {}
    for cell, group, attr, span in liberty_attrs(text):
        entry = cells.setdefault(cell, {"pins": {}})
        if group and group[0] == "pin" and attr == "function":
            entry["pins"][group[1]] = text[span[0]:span[1]]
        elif group and group[0] == "ff":
            entry.setdefault("ff", {"state": group[1]})[attr] = text[span[0]:span[1]]
    return cells


def liberty_value(expr, values):
    """0/1 of a Liberty boolean expression with pins from `values`: ! and '
    (not) bind first, then ^, then & * or a space (and), then | + (or)."""
    tokens = re.findall(r"\w+|\S", expr)
    pos = 0

    def take(*ops):
        nonlocal pos
        if pos < len(tokens) and tokens[pos] in ops:
            pos += 1
            return True
        return False

    def operand():
        nonlocal pos
        if take("!"):
            return 1 - operand()
        if take("("):
            v = either()
            if not take(")"):
                raise ValueError(f"function {expr!r}: unclosed (")
        elif pos < len(tokens) and re.fullmatch(r"\w+", tokens[pos]):
            name, pos = tokens[pos], pos + 1
            if name not in values and name not in ("0", "1"):
                raise ValueError(f"function {expr!r}: unknown pin {name}")
            v = values[name] if name in values else int(name)
        else:
            raise ValueError(f"function {expr!r}: operand expected at token {pos}")
        while take("'"):
            v = 1 - v
        return v

    def xor():
        v = operand()
        while take("^"):
            v ^= operand()
        return v

    def both():
        v = xor()
        while take("&", "*") or (pos < len(tokens) and tokens[pos] not in ("|", "+", ")")):
            v &= xor()
        return v

    def either():
        v = both()
        while take("|", "+"):
            v |= both()
        return v

    v = either()
    if pos != len(tokens):
        raise ValueError(f"function {expr!r}: unexpected {tokens[pos]!r}")
    return v


def liberty_outputs(entry, ins):
    """{pin: 0/1} of a Liberty cell's outputs once its ff has taken the
    inputs `ins`: the functions may name the ff's state (IQ, IQN) only."""
    ff = entry.get("ff")
    if not ff or "next_state" not in ff:
        raise ValueError("no ff with a next_state")
    names = [n.strip() for n in ff["state"].split(",")]
    if len(names) != 2:
        raise ValueError(f"ff ({ff['state']}) does not name a state and its complement")
    state = liberty_value(ff["next_state"], ins)
    values = dict(zip(names, (state, 1 - state)))
    return {pin: liberty_value(func, values) for pin, func in entry["pins"].items()}


def dual_rail_cases(entry):
    """(token, inputs, outputs) of a template cell on dual rail: a token v
    (first input rail v, second 1 - v) gives the template's function f(v) on
    the first output rail and its complement on the second."""
    a, ab = entry["inputs"]
    y, yb = entry["outputs"]
    cases = []
    for v in (0, 1):
        f = liberty_value(entry["function"], {a: v})
        cases.append((v, {a: v, ab: 1 - v}, {y: f, yb: 1 - f}))
    return cases


def template_problems(cells):
    """Where a Liberty's cells break the template on dual rail: each needs an
    ff taking the token on CLOCK's rise, after which its outputs carry the
    template's function of the token (first rail) and its complement."""
    problems = []
    for cell, lib_entry in cells.items():
        if cell not in TPL["cells"]:
            problems.append(f"{cell}: not a cell of the template")
            continue
        entry = TPL["cells"][cell]
        missing = [p for p in entry["outputs"] if p not in lib_entry["pins"]]
        ff = lib_entry.get("ff")
        if missing:
            problems.append(f"{cell}: no function on {missing}")
        elif not ff:
            problems.append(f"{cell}: no ff")
        elif ff.get("clocked_on") != CLOCK:
            problems.append(f"{cell}: ff clocked_on {ff.get('clocked_on')!r}, not {CLOCK!r}")
        else:
            for _, ins, outs in dual_rail_cases(entry):
                try:
                    got = liberty_outputs(lib_entry, ins)
                except ValueError as err:
                    problems.append(f"{cell}: {err}")
                    break
                got = {p: got[p] for p in outs}
                if got != outs:
                    problems.append(f"{cell} {ins}: functions give {got}, template {outs}")
    return problems


def yosys_read(lib, workdir):
    """Yosys reads `lib` (read_liberty, no -lib) and writes its modules as
    Verilog: (its errors and warnings, module names, the Verilog file)."""
    verilog = workdir / "liberty_modules.v"
    (workdir / "read.ys").write_text(f"read_liberty {lib}\nwrite_verilog -noattr {verilog}\n")
    code, out = run(["yosys", "-s", "read.ys"], workdir)
    problems = [line for line in out.splitlines() if line.startswith(("ERROR", "Warning"))]
    if code and not problems:
        problems = [f"yosys exit {code}"]
    if problems:
        return problems, set(), None
    return [], set(re.findall(r"^module (\w+)\(", verilog.read_text(), re.M)), verilog


def bench_verilog(cell, entry):
    """Verilog testbench of one cell's module: for each token v, A = v and
    AB = 1 - v, then CLOCK rises; then the inputs flip, the other phases
    pulse and CLOCK falls. After each step (STEPS) a line `step|v|Y YB`."""
    a, ab = entry["inputs"]
    y, yb = entry["outputs"]
    others = [p for p in entry["phases"] if p != CLOCK]
    regs = [a, ab, *entry["phases"]]
    show = [f'    $display("{step}|%0d|%b %b", v, {y}, {yb});' for step in STEPS]
    body = [f"    {a} = v; {ab} = !v; #1 {CLOCK} = 1; #1", show[0],
            f"    {a} = !v; {ab} = v; #1", show[1],
            "    " + " ".join(f"{p} = 1;" for p in others) + " #1 "
            + " ".join(f"{p} = 0;" for p in others) + " #1",
            show[2], f"    {CLOCK} = 0; #1", show[3]]
    return "\n".join([
        "module tb;", f"  reg {', '.join(regs)};", f"  wire {y}, {yb};", "  integer v;",
        f"  {cell} dut({', '.join(f'.{p}({p})' for p in [*regs, y, yb])});",
        "  initial begin", "    " + " ".join(f"{p} = 0;" for p in entry["phases"]),
        "    for (v = 0; v < 2; v = v + 1) begin", *body, "    end", "    $finish;", "  end", "endmodule", ""])


def simulated_outputs(cell, verilog, workdir):
    """Icarus runs bench_verilog() on the module Yosys made of `cell`: (problems,
    {(step, token): {pin: '0'|'1'|'x'|'z'}})."""
    entry = TPL["cells"][cell]
    bench, vvp = workdir / f"tb_{cell}.v", workdir / f"tb_{cell}.vvp"
    bench.write_text(bench_verilog(cell, entry))
    code, out = run(["iverilog", "-g2005", "-Wall", "-s", "tb", "-o", vvp, bench, verilog], workdir)
    if code or out.strip():
        return [f"{cell}: iverilog exit {code}: {out.strip()}"], {}
    code, out = run(["vvp", "-n", vvp], workdir)
    got = {(step, int(v)): dict(zip(entry["outputs"], bits.split()))
           for step, v, bits in re.findall(r"^([\w ]+)\|(\d)\|([01xz] [01xz])$", out, re.M)}
    if code or len(got) != 2 * len(STEPS):
        return [f"{cell}: vvp exit {code}, {len(got)} of {2 * len(STEPS)} steps: {out.strip()}"], got
    return [], got


def behaviour_problems(cell, got, want):
    """Where simulated outputs differ, at any step, from want {token: {pin: 0/1}}."""
    return [f"{cell} token {v} after {step}: {pins}, want {want[v]}" for (step, v), pins in got.items()
            if pins != {p: str(b) for p, b in want[v].items()}]


def template_want(cell):
    return {v: outs for v, _, outs in dual_rail_cases(TPL["cells"][cell])}


def liberty_want(cell, lib_entry):
    """{token: outputs} the Liberty's own ff and functions give on dual rail."""
    return {v: liberty_outputs(lib_entry, ins) for v, ins, _ in dual_rail_cases(TPL["cells"][cell])}


def module_problems(lib, workdir, want_of):
    """Yosys reads `lib`; each template cell's module, simulated, against
    want_of(cell, Liberty entry): {cell: problems}."""
    cells = liberty_cells(lib.read_text())
    problems, _, verilog = yosys_read(lib, workdir)
    assert problems == []
    out = {}
    for cell in sorted(c for c in cells if c in TPL["cells"]):
        sim_problems, got = simulated_outputs(cell, verilog, workdir)
        out[cell] = sim_problems or behaviour_problems(cell, got, want_of(cell, cells[cell]))
    return out


def failing(problems):
    return {cell for cell, p in problems.items() if p}


def damaged_liberty(tmp_path, lib, text):
    path = tmp_path / lib.name
    path.write_text(text)
    return path


def replace_values(text, new_value):
    """The Liberty with each quoted attribute value inside a cell replaced by
    new_value(cell, group, attribute, value) where that is not None."""
    for cell, group, attr, span in reversed(liberty_attrs(text)):
        new = new_value(cell, group, attr, text[span[0]:span[1]]) if attr else None
        if new is not None:
            text = text[:span[0]] + new + text[span[1]:]
    return text


def swap_functions(text, a, b):
    """The Liberty with the functions of pins a and b exchanged in every cell."""
    cells = liberty_cells(text)
    other = {a: b, b: a}
    return replace_values(text, lambda cell, group, attr, _: cells[cell]["pins"][other[group[1]]]
                          if group[0] == "pin" and attr == "function" and group[1] in other else None)


def lib_ids(libs):
    return [p.name for p in libs]


@pytest.mark.parametrize("expr, values, want", [
    ("A", {"A": 1}, 1), ("!A", {"A": 1}, 0), ("A'", {"A": 0}, 1), ("A B", {"A": 1, "B": 0}, 0),
    ("A*B+C", {"A": 0, "B": 1, "C": 1}, 1), ("!(A|B)", {"A": 0, "B": 1}, 0),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0), ("(A^B)&C", {"A": 1, "B": 0, "C": 1}, 1), ("1 & !0", {}, 1)])
def test_liberty_value_reads_the_operators(expr, values, want):
    assert liberty_value(expr, values) == want


@pytest.mark.parametrize("expr", ["A &", "(A", "A B)", "Q"])
def test_liberty_value_refuses_bad_function(expr):
    with pytest.raises(ValueError, match="function"):
        liberty_value(expr, {"A": 1, "B": 0})


@pytest.mark.parametrize("ff, pins, ins, want", [
    ({"state": "IQ, IQN", "next_state": "A"}, {"Y": "IQ", "YB": "IQN"}, {"A": 1, "AB": 0}, {"Y": 1, "YB": 0}),
    ({"state": "IQ, IQN", "next_state": "A"}, {"Y": "IQN", "YB": "IQ"}, {"A": 1, "AB": 0}, {"Y": 0, "YB": 1}),
    ({"state": "S,SN", "next_state": "!AB"}, {"Y": "SN"}, {"A": 0, "AB": 1}, {"Y": 1})])
def test_liberty_outputs_go_through_the_ff(ff, pins, ins, want):
    assert liberty_outputs({"pins": pins, "ff": ff}, ins) == want


@pytest.mark.parametrize("entry, match", [
    ({"pins": {"Y": "IQ"}}, "no ff"), ({"pins": {"Y": "IQ"}, "ff": {"state": "IQ"}}, "no ff"),
    ({"pins": {"Y": "IQ"}, "ff": {"state": "IQ", "next_state": "A"}}, "complement"),
    ({"pins": {"Y": "A"}, "ff": {"state": "IQ, IQN", "next_state": "A"}}, "unknown pin A")])
def test_liberty_outputs_refuse_cell_without_state(entry, match):
    with pytest.raises(ValueError, match=match):
        liberty_outputs(entry, {"A": 1, "AB": 0})


def test_views_hold_a_liberty():
    assert LIBS, f"no Liberty in {views.views_dir(TPL)}"


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_yosys_reads_liberty_a_module_per_cell(lib, tmp_path):
    cells = liberty_cells(lib.read_text())
    problems, modules, _ = yosys_read(lib, tmp_path)
    assert problems == []
    assert cells and modules == set(cells) <= set(TPL["cells"])


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_yosys_modules_hold_the_template_token(lib, tmp_path):
    """After CLOCK's rise with token v, each module's Y/YB are the template's
    f(v) and its complement, and stay so while the inputs flip, the other
    phases pulse and CLOCK falls."""
    problems = module_problems(lib, tmp_path, lambda cell, _: template_want(cell))
    assert problems and failing(problems) == set(), problems


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_yosys_modules_follow_liberty_ff_and_function(lib, tmp_path):
    problems = module_problems(lib, tmp_path, liberty_want)
    assert problems and failing(problems) == set(), problems


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_liberty_function_is_template_function(lib):
    cells = liberty_cells(lib.read_text())
    assert cells and template_problems(cells) == []


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_damage_liberty_without_function_is_refused(lib, tmp_path):
    text = lib.read_text()
    bare = re.sub(r'\n\s*function\s*:\s*"[^"]*"\s*;', "", text)
    assert bare != text
    problems, _, _ = yosys_read(damaged_liberty(tmp_path, lib, bare), tmp_path)
    assert len(problems) == 1 and problems[0].startswith("ERROR") and "function" in problems[0], problems


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_damage_liberty_rails_swapped_is_caught(lib, tmp_path):
    """Y and YB's functions exchanged: Yosys follows it, so every module
    breaks the template, and so do the functions."""
    text = lib.read_text()
    cells = liberty_cells(text)
    assert template_problems(cells) == []
    swapped = swap_functions(text, "Y", "YB")
    damaged = liberty_cells(swapped)
    assert all(damaged[c]["pins"]["Y"] == cells[c]["pins"]["YB"] != cells[c]["pins"]["Y"]
               == damaged[c]["pins"]["YB"] for c in cells)
    path = damaged_liberty(tmp_path, lib, swapped)
    assert failing(module_problems(path, tmp_path, liberty_want)) == set()
    assert failing(module_problems(path, tmp_path, lambda cell, _: template_want(cell))) == set(cells)
    assert {m.split(" ")[0] for m in template_problems(damaged)} == set(cells)


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_damage_liberty_next_state_ab_is_caught(lib, tmp_path):
    """The ff takes AB instead of A: Yosys follows it, every module and the
    functions break the template."""
    text = lib.read_text()
    damaged_text = replace_values(text, lambda cell, group, attr, _: "AB"
                                  if group[0] == "ff" and attr == "next_state" else None)
    cells, damaged = liberty_cells(text), liberty_cells(damaged_text)
    assert all(cells[c]["ff"]["next_state"] != "AB" == damaged[c]["ff"]["next_state"] for c in cells)
    path = damaged_liberty(tmp_path, lib, damaged_text)
    assert failing(module_problems(path, tmp_path, liberty_want)) == set()
    assert failing(module_problems(path, tmp_path, lambda cell, _: template_want(cell))) == set(cells)
    assert {m.split(" ")[0] for m in template_problems(damaged)} == set(cells)


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_damage_liberty_without_ff_is_caught(lib, tmp_path):
    """The ff group removed: Yosys refuses the functions' unknown state, or
    else its modules break the template; the functions break it too."""
    text = lib.read_text()
    cells = liberty_cells(text)
    bare, n = _FF_GROUP.subn("", text)
    damaged = liberty_cells(bare)
    assert n == len(cells) and not any("ff" in e for e in damaged.values())
    path = damaged_liberty(tmp_path, lib, bare)
    problems, _, _ = yosys_read(path, tmp_path)
    assert problems or failing(module_problems(path, tmp_path, lambda cell, _: template_want(cell))) == set(cells)
    assert template_problems(damaged) == [f"{c}: no ff" for c in cells]


@pytest.mark.parametrize("lib", LIBS, ids=lib_ids(LIBS))
def test_damage_liberty_combinational_is_caught(lib, tmp_path):
    """The earlier format: no ff, Y/YB functions of A. The token is right
    right after the edge, but the outputs follow the inputs when they flip:
    the steps after the edge catch it; the functions break the template."""
    text = lib.read_text()
    cells = liberty_cells(text)
    comb = {c: {"IQ": e["ff"]["next_state"], "IQN": f"!({e['ff']['next_state']})"} for c, e in cells.items()}
    old = _FF_GROUP.sub("", replace_values(text, lambda cell, group, attr, value: comb[cell][value]
                                           if group[0] == "pin" and attr == "function" else None))
    damaged = liberty_cells(old)
    assert all(damaged[c]["pins"][p] in comb[c].values() and "ff" not in damaged[c]
               for c in cells for p in cells[c]["pins"])
    problems = module_problems(damaged_liberty(tmp_path, lib, old), tmp_path, lambda cell, _: template_want(cell))
    assert failing(problems) == set(cells)
    assert not any(" after edge:" in p for ps in problems.values() for p in ps), problems
    assert template_problems(damaged) == [f"{c}: no ff" for c in cells]
