"""OpenSTA (`sta`) reads our Liberty as it means, at every claimed PVT point.

Reading: read_liberty of ours after the kit's of the same PVT point prints no
Warning or Error; a copy whose rise_power names a missing template does.

Power: a chain as the characterization bench builds it (load cells, the cell
under test at views.liberty.dut_stage, more load cells, one more load cell as
terminator), each stage's Y/YB into the next one's A/AB, stage k on phases
k..k+3; Icarus runs it with the Verilog models views/<cell>.v on every 3-bit
neighbourhood (views.liberty.bits), read_vcd gives STA the activity, the
phases are clocks. report_power of the cell under test (internal + switching
+ leakage) times the bit period is its dissipation per cycle in the figures
beside the Liberty (stage_fj, the pattern average) within
views.check.sta_power_rel_tol, at every claimed T. The gate passes just inside
and fails just outside on both sides; a rise_power doubled, or one left
without the - C V^2 that switching power adds back, misses it.

Limits (report_check_types, every check listed: -violators leaves
max_capacitance out in OpenSTA 3.1.0): a chain meets every max_slew,
max_capacitance and min_period check at every claimed T; our Y on a kit input
violates that pin's max_transition; a phase period below the claim violates
min_period. Each limit (our inputs' max_transition, our outputs'
max_capacitance, the kit input's max_transition, the phase pins'
max_transition with propagated clocks) passes at the limit and fails just
past it; "at" and "past" are views.check.sta_limit_step apart (STA's single precision).
"""
import json
import os
import re
import shutil
import subprocess

import pytest

from nrerl import characterize, kit, views
from nrerl import template as tmpl

TPL = tmpl.load()
CASES = tmpl.ROOT / "tests" / "cases" / "sta"
KIT_LIB_DIR = "libs.ref/sg13g2_stdcell/lib"
# the kit input our outputs must not drive (its max_transition is a few ns)
KIT_LOAD = {"cell": "sg13g2_inv_1", "input": "A", "output": "Y"}
VCD_SCOPE = "chain_tb/dut"
PJ_PER_FJ = 1e-3
POINTS = [pvt["name"] for pvt, _, _ in tmpl.claimed_pvts(TPL)]
CLAIMED = [(pvt["name"], cell) for pvt, _, cells in tmpl.claimed_pvts(TPL) for cell in cells]
CLAIMED_T = [(point, cell, t) for point, cell in CLAIMED for t in TPL["sim"]["t_ns"]]


def ids(cases):
    return ["-".join(map(str, c)) for c in cases]


# ---------------------------------------------------------------- tools

def run(cmd, cwd, env=None):
    """(exit code, stdout + stderr) of one tool run in cwd."""
    if not shutil.which(cmd[0]):
        raise kit.NoKit(f"nokit: {cmd[0]} not on PATH")
    res = subprocess.run([str(c) for c in cmd], cwd=cwd, env={**os.environ, **(env or {})},
                         capture_output=True, text=True)
    return res.returncode, res.stdout + res.stderr


def sta(script, cwd, env):
    """Output of one OpenSTA run of a script of tests/cases/sta."""
    code, out = run(["sta", "-no_init", "-no_splash", "-exit", CASES / script], cwd, env)
    assert code == 0, f"sta {script}: exit {code}\n{out}"
    return out


def sta_problems(out):
    return [line for line in out.splitlines() if line.startswith(("Warning", "Error"))]


def point_of(name):
    """(pvt entry, vphi_v, cells) of a claimed PVT point."""
    for point in tmpl.claimed_pvts(TPL):
        if point[0]["name"] == name:
            return point
    raise AssertionError(f"no claimed PVT point {name!r}")


def kit_liberty(pvt):
    """The kit's stdcell Liberty of the PVT point (its name and temperature)
    at the supply nearest the kit's nominal (sim.kit_reference.vdd_v)."""
    temp = f"{pvt['temp_c']:g}C".replace("-", "m")
    pattern = re.compile(rf"sg13g2_stdcell_{pvt['name']}_(\d+)p(\d+)V_{temp}\.lib")
    found = {float(f"{m[1]}.{m[2]}"): p for p in kit.path(KIT_LIB_DIR).glob("*.lib")
             if (m := pattern.fullmatch(p.name))}
    if not found:
        raise kit.NoKit(f"nokit: no kit Liberty {pvt['name']} {temp} in {kit.path(KIT_LIB_DIR)}")
    vdd = TPL["sim"]["kit_reference"]["vdd_v"]
    return found[min(found, key=lambda v: abs(v - vdd))]


def kit_max_transition(text, cell, pin):
    """max_transition of a kit cell's pin (the library's default where the pin has none)."""
    cm = re.search(rf'\n\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    assert cm, f"kit Liberty has no cell {cell}"
    pm = re.compile(rf'\n\s*pin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{').search(text, cm.end())
    assert pm, f"kit Liberty: {cell} has no pin {pin}"
    end = re.compile(r"\n\s*(?:pin|cell)\s*\(").search(text, pm.end())
    own = re.search(r"\n\s*max_transition\s*:\s*([0-9.eE+-]+)\s*;", text[pm.end():end.start() if end else None])
    if own:
        return float(own[1])
    return float(re.search(r"default_max_transition\s*:\s*([0-9.eE+-]+)\s*;", text)[1])


def num(x):
    return f"{x:.9g}"


def phases(t_ns):
    """(period, [(rise, fall)] 50 % times of each phase, 20-80 % transition), ns,
    at phase step T: the trapezoids of the template, phase j delayed j T."""
    ph, th = TPL["phases"], TPL["sim"]["liberty"]
    period = (ph["rise_t"] + ph["high_t"] + ph["fall_t"] + ph["low_t"]) * t_ns
    rise = th["delay_frac"] * ph["rise_t"] * t_ns
    fall = (ph["rise_t"] + ph["high_t"] + th["delay_frac"] * ph["fall_t"]) * t_ns
    return period, [(j * t_ns + rise, j * t_ns + fall) for j in range(ph["count"])], views.slews_ns(TPL, [t_ns])[0]


def phase_env(t_ns):
    period, edges, slew = phases(t_ns)
    return {"NRERL_PHASE_PERIOD_NS": num(period), "NRERL_PHASE_SLEW_NS": num(slew),
            "NRERL_PHASE_EDGES_NS": " ".join(num(x) for edge in edges for x in edge)}


# ---------------------------------------------------------------- netlists

def stage(inst, cell, k, nets):
    """One instance at phase k: PHI_* on bus p by phases.pin_offsets, data pins on `nets`."""
    count = TPL["phases"]["count"]
    pins = {**nets, **{pin: f"p[{(k + off) % count}]" for pin, off in TPL["phases"]["pin_offsets"].items()}}
    return f"  {cell} {inst} (" + ", ".join(f".{pin}({net})" for pin, net in pins.items()) + ");"


def bench_cells(cell):
    """The characterization chain: load cells, the cell at dut_stage, after_stages
    load cells and one more as terminator; (cells, the cell's index)."""
    lib = TPL["views"]["liberty"]
    load = lib["load_cell"]
    return [load] * lib["dut_stage"] + [cell] + [load] * (lib["after_stages"] + 1), lib["dut_stage"]


def chain_netlist(cells):
    """nrerl_chain (p, a0, ab0): stage k = cells[k] on phases k.., its Y/YB into
    stage k+1's A/AB; the last stage's outputs drive nothing."""
    n, count = len(cells), TPL["phases"]["count"]
    lines = ["module nrerl_chain (p, a0, ab0);", f"  input [{count - 1}:0] p;", "  input a0, ab0;",
             "  wire " + ", ".join(f"a{k}, ab{k}" for k in range(1, n + 1)) + ";"]
    lines += [stage(f"u{k}", c, k, {"A": f"a{k}", "AB": f"ab{k}", "Y": f"a{k + 1}", "YB": f"ab{k + 1}"})
              for k, c in enumerate(cells)]
    return "\n".join(lines + ["endmodule", ""])


def limits_netlist(cell):
    """nrerl_limits: u0 (cell) with its data pins on ports a0, ab0, y, yb; k0 the
    kit cell on port ka; u1 (cell) whose Y drives the kit input k1 and whose YB
    drives the load cell u2's AB (u2 on the next phase)."""
    count = TPL["phases"]["count"]
    load = TPL["views"]["liberty"]["load_cell"]
    k = KIT_LOAD
    ports = ["a0", "ab0", "ka", "a1", "ab1", "a2"], ["y", "yb", "ky", "k1y", "y2", "yb2"]
    lines = [f"module nrerl_limits (p, {', '.join(ports[0] + ports[1])});", f"  input [{count - 1}:0] p;",
             f"  input {', '.join(ports[0])};", f"  output {', '.join(ports[1])};", "  wire n1, nb1;",
             stage("u0", cell, 0, {"A": "a0", "AB": "ab0", "Y": "y", "YB": "yb"}),
             f"  {k['cell']} k0 (.{k['input']}(ka), .{k['output']}(ky));",
             stage("u1", cell, 0, {"A": "a1", "AB": "ab1", "Y": "n1", "YB": "nb1"}),
             f"  {k['cell']} k1 (.{k['input']}(n1), .{k['output']}(k1y));",
             stage("u2", load, 1, {"A": "a2", "AB": "nb1", "Y": "y2", "YB": "yb2"}),
             "endmodule", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- power

def simulate_chain(cells, t_ns, work):
    """Icarus run of the chain (tests/cases/sta/chain_tb.v, the Verilog models):
    the netlist and the VCD of len(views.liberty.bits) cycles after the warm-up."""
    work.mkdir(parents=True, exist_ok=True)
    bits = TPL["views"]["liberty"]["bits"]
    netlist = work / "chain.v"
    netlist.write_text(chain_netlist(cells))
    period, edges, _ = phases(t_ns)
    params = {"PHASES": len(edges), "PERIOD_NS": num(period), "STEP_NS": num(t_ns),
              "RISE50_NS": num(edges[0][0]), "FALL50_NS": num(edges[0][1]), "NBITS": len(bits),
              "BITS": sum(b << i for i, b in enumerate(bits)), "WARMUP": TPL["sim"]["warmup_cycles"],
              "CYCLES": len(bits)}
    models = [views.verilog_path(TPL, c) for c in sorted(set(cells))]
    code, out = run(["iverilog", "-g2005", "-o", "chain.vvp", *[f"-Pchain_tb.{k}={v}" for k, v in params.items()],
                     CASES / "chain_tb.v", netlist, *models], work)
    assert code == 0, f"iverilog: exit {code}\n{out}"
    code, out = run(["vvp", "-n", "chain.vvp"], work)
    assert code == 0 and (work / "chain.vcd").is_file(), f"vvp: exit {code}\n{out}"
    return netlist, work / "chain.vcd"


def report_power(lib, netlist, vcd, t_ns, inst):
    """{internal, switching, leakage, total} (W) of one instance, and STA's
    complaints (Warning/Error lines, pins left without activity)."""
    out = sta("power.tcl", vcd.parent, {"NRERL_LIBS": str(lib), "NRERL_NETLIST": str(netlist),
                                        "NRERL_TOP": "nrerl_chain", "NRERL_VCD": str(vcd),
                                        "NRERL_VCD_SCOPE": VCD_SCOPE, "NRERL_INSTANCES": inst, **phase_env(t_ns)})
    problems = sta_problems(out)
    left = re.search(r"^unannotated\s+(\d+)$", out, re.M)
    if not left or int(left[1]):
        problems.append(f"pins without VCD activity: {left[1] if left else 'no annotation report'}")
    body = out.split("NRERL_POWER_BEGIN", 1)[1].split("NRERL_POWER_END", 1)[0]
    (power,) = [p for p in json.loads(body) if p["name"] == inst]
    return power, problems


def energy_fj_per_cycle(power_w, t_ns):
    return power_w * phases(t_ns)[0] * 1e6   # W * ns = 1e-9 J = 1e6 fJ


def off_by(measured, expected):
    """Relative miss of a measured energy, or None within views.check.sta_power_rel_tol."""
    miss = (measured - expected) / expected
    return None if abs(miss) <= TPL["views"]["check"]["sta_power_rel_tol"] else miss


def map_rise_power(text, cell, fn):
    """The Liberty text with every rise_power value e (pJ) of `cell` replaced by
    fn(e, C) (C = its total_output_net_capacitance, pF), written to 9 digits."""
    cm = re.search(rf"\n  cell \({re.escape(cell)}\) \{{.*?\n  \}}\n", text, re.S)
    assert cm, f"Liberty has no cell {cell}"

    def loads(template):
        m = re.search(rf"power_lut_template \({re.escape(template)}\) \{{[^}}]*index_2 \(\"([^\"]*)\"\)", text)
        return [float(x) for x in m[1].split(",")]

    def table(m):
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m[2])]
        new = ['"' + ", ".join(num(fn(e, c)) for e, c in zip(r, loads(m[1]))) + '"' for r in rows]
        return f"rise_power ({m[1]}) {{\n          values (" + ", \\\n            ".join(new) + ")"

    body, n = re.subn(r"rise_power \((\w+)\) \{\s*values \(([^)]*)\)", table, cm[0])
    assert n == len(TPL["cells"][cell]["outputs"]), f"{cell}: {n} rise_power tables"
    return text[:cm.start()] + body + text[cm.end():]


def nom_voltage(text):
    return float(re.search(r"\n  nom_voltage : ([^;]+);", text)[1])


@pytest.fixture(scope="session")
def chain_runs(tmp_path_factory):
    """(point, cell, T) -> (netlist, VCD, expected fJ, measured power): each chain simulated once a worker."""
    cache = {}

    def get(point, cell, t_ns):
        key = (point, cell, t_ns)
        if key not in cache:
            cells, dut = bench_cells(cell)
            netlist, vcd = simulate_chain(cells, t_ns, tmp_path_factory.mktemp(f"chain-{point}-{cell}-{t_ns}"))
            fig = json.loads(views.report_path(TPL, point).read_text())[cell]
            power, problems = report_power(views.liberty_path(TPL, point), netlist, vcd, t_ns, f"u{dut}")
            cache[key] = {"netlist": netlist, "vcd": vcd, "inst": f"u{dut}", "expected_fj": fig["stage_fj"][str(t_ns)],
                          "power": power, "problems": problems}
        return cache[key]
    return get


def damaged_energy(run, point, cell, t_ns, fn):
    """report_power's energy per cycle of the cell in its chain with its rise_power mapped by fn."""
    lib = run["vcd"].parent / "damaged.lib"
    lib.write_text(map_rise_power(views.liberty_path(TPL, point).read_text(), cell, fn))
    power, problems = report_power(lib, run["netlist"], run["vcd"], t_ns, run["inst"])
    assert problems == []
    return energy_fj_per_cycle(power["total"], t_ns)


# ---------------------------------------------------------------- checks

KINDS = ("max slew", "max capacitance", "min period")
ROW = re.compile(r"(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((VIOLATED|MET)\)")
# report_check_types' other lines: blank, rules, column heads
HEAD = re.compile(r"|-+|Min|Pin\s+Limit\s+(?:Slew|Cap)\s+Slack")


class StaOutputError(RuntimeError):
    """report_check_types printed what checks() cannot read."""


def checks(out):
    """{(check, pin): met} of report_check_types, check = max slew | max
    capacitance | min period; a line of another form, a row before any
    header or a check with no row raises."""
    kind, got = None, {}
    for line in out.splitlines():
        s = line.strip()
        if s in KINDS[:2]:
            kind = s
        elif re.fullmatch(r"Pin\s+Period\s+Period\s+Slack", s):
            kind = KINDS[2]
        elif m := ROW.fullmatch(s):
            if not kind:
                raise StaOutputError(f"report_check_types: row before any header: {s!r}")
            got[(kind, m[1])] = m[5] == "MET"
        elif not HEAD.fullmatch(s):
            raise StaOutputError(f"report_check_types: unread line {s!r}")
    missing = [k for k in KINDS if k not in {kind for kind, _ in got}]
    if missing:
        raise StaOutputError(f"report_check_types: no {', '.join(missing)} row")
    return got


def check_output(libs, netlist_text, top, t_ns, work, **env):
    """What STA printed for tests/cases/sta/checks.tcl, with no Warning or Error."""
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{top}.v"
    netlist.write_text(netlist_text)
    out = sta("checks.tcl", work, {"NRERL_LIBS": " ".join(map(str, libs)), "NRERL_NETLIST": str(netlist),
                                   "NRERL_TOP": top, **phase_env(t_ns), **env})
    assert sta_problems(out) == []
    return out


def run_checks(libs, netlist_text, top, t_ns, work, **env):
    return checks(check_output(libs, netlist_text, top, t_ns, work, **env))


def violated(got):
    return {key for key, met in got.items() if not met}


def limit_cases(point, cell):
    """{name: (the checks, their pins, limit, STA settings at a given value)} of each limit."""
    pvt = point_of(point)[0]
    figs = views.read_liberty(views.liberty_path(TPL, point).read_text(), cell)
    entry = TPL["cells"][cell]
    kit_lim = kit_max_transition(kit_liberty(pvt).read_text(), KIT_LOAD["cell"], KIT_LOAD["input"])
    t_max = max(TPL["sim"]["t_ns"])
    out = {}
    for pin, port in zip(entry["inputs"], ("a0", "ab0")):
        out[f"max_transition {pin}"] = (("max slew", f"u0/{pin}"), figs[(pin, "max_transition")],
                                        lambda x, port=port: {"NRERL_INPUT_TRANSITIONS": f"{port} {num(x)}"}, None)
    for pin, port in zip(entry["outputs"], ("y", "yb")):
        out[f"max_capacitance {pin}"] = (("max capacitance", f"u0/{pin}"), figs[(pin, "max_capacitance")],
                                         lambda x, port=port: {"NRERL_LOADS": f"{port} {num(x)}"}, None)
    out["kit max_transition"] = (("max slew", f"k0/{KIT_LOAD['input']}"), kit_lim,
                                 lambda x: {"NRERL_INPUT_TRANSITIONS": f"ka {num(x)}"}, None)
    # the phase transition is 0.6 T: T moves with it; only propagated clocks check it
    slew_max = views.slews_ns(TPL, [t_max])[0]
    for pin in entry["phases"]:
        out[f"max_transition {pin}"] = (("max slew", f"u0/{pin}"), figs[(pin, "max_transition")],
                                        lambda x: {"NRERL_PROPAGATED": "1"}, lambda x: t_max * x / slew_max)
    return out


# ---------------------------------------------------------------- reading

@pytest.mark.parametrize("point", POINTS)
def test_sta_reads_our_liberty_after_the_kits_without_warning(point, tmp_path):
    pvt, vphi, cells = point_of(point)
    out = sta("read_libs.tcl", tmp_path, {"NRERL_LIBS": f"{kit_liberty(pvt)} {views.liberty_path(TPL, point)}",
                                          "NRERL_LIB_NAME": views.liberty_name(pvt, vphi)})
    assert sta_problems(out) == []
    assert sorted(re.findall(r"^NRERL_CELL (\w+)$", out, re.M)) == sorted(cells)


@pytest.mark.parametrize("point", POINTS)
def test_damage_power_template_missing_warns(point, tmp_path):
    pvt, vphi, _ = point_of(point)
    text = views.liberty_path(TPL, point).read_text()
    name = re.search(r"power_lut_template \((\w+)\)", text)[1]
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(text.replace(f"power_lut_template ({name})", f"power_lut_template ({name}_renamed)", 1))
    out = sta("read_libs.tcl", tmp_path, {"NRERL_LIBS": str(damaged), "NRERL_LIB_NAME": views.liberty_name(pvt, vphi)})
    problems = sta_problems(out)
    assert len(problems) == 1 and f"table template {name} not found" in problems[0], problems


# ---------------------------------------------------------------- power

def test_chain_bits_hold_every_neighbourhood_once():
    """stage_fj is the average over every 3-bit neighbourhood: the chain must feed each once."""
    assert {k: len(v) for k, v in characterize.neighbourhoods(TPL["views"]["liberty"]["bits"]).items()} \
        == {f"{i:03b}": 1 for i in range(8)}


@pytest.mark.parametrize("point, cell, t_ns", CLAIMED_T, ids=ids(CLAIMED_T))
def test_report_power_is_the_stage_dissipation(chain_runs, point, cell, t_ns):
    run = chain_runs(point, cell, t_ns)
    assert run["problems"] == []
    power = run["power"]
    measured = energy_fj_per_cycle(power["total"], t_ns)
    parts = {k: energy_fj_per_cycle(power[k], t_ns) for k in ("internal", "switching", "leakage")}
    assert off_by(measured, run["expected_fj"]) is None, \
        f"report_power {measured:.4f} fJ/cycle ({parts}) against stage_fj {run['expected_fj']:.4f} fJ"


@pytest.mark.parametrize("point, cell", CLAIMED, ids=ids(CLAIMED))
def test_power_gate_at_its_limits(chain_runs, point, cell):
    """rise_power shifted so that report_power lands just inside, then just
    outside, the tolerance on each side (one token a cycle, on Y or YB)."""
    t_ns = TPL["views"]["nominal_t_ns"]
    run = chain_runs(point, cell, t_ns)
    base = energy_fj_per_cycle(run["power"]["total"], t_ns)
    expected = run["expected_fj"]
    tol, eps = TPL["views"]["check"]["sta_power_rel_tol"], TPL["views"]["check"]["sta_limit_step"]
    for side in (1, -1):
        for past, want_pass in ((-eps, True), (eps, False)):
            target = expected * (1 + side * (tol + past))
            shift_pj = (target - base) * PJ_PER_FJ
            got = damaged_energy(run, point, cell, t_ns, lambda e, c, s=shift_pj: e + s)
            # linear in the shift to well within the gap between the two cases
            assert got == pytest.approx(target, rel=eps / 2), (side, past)
            assert (off_by(got, expected) is None) == want_pass, (side, past, got, expected)


@pytest.mark.parametrize("point, cell", CLAIMED, ids=ids(CLAIMED))
def test_damage_rise_power_doubled_misses(chain_runs, point, cell):
    t_ns = TPL["views"]["nominal_t_ns"]
    run = chain_runs(point, cell, t_ns)
    assert off_by(energy_fj_per_cycle(run["power"]["total"], t_ns), run["expected_fj"]) is None, \
        "the undamaged Liberty misses already: no damage can be told from it"
    assert off_by(damaged_energy(run, point, cell, t_ns, lambda e, c: 2 * e), run["expected_fj"]) is not None


@pytest.mark.parametrize("point, cell", CLAIMED, ids=ids(CLAIMED))
def test_damage_switching_correction_missing_misses(chain_runs, point, cell):
    """rise_power = the dissipation itself: switching power counts C V^2 twice."""
    t_ns = TPL["views"]["nominal_t_ns"]
    run = chain_runs(point, cell, t_ns)
    v = nom_voltage(views.liberty_path(TPL, point).read_text())
    assert off_by(energy_fj_per_cycle(run["power"]["total"], t_ns), run["expected_fj"]) is None, \
        "the undamaged Liberty misses already: no damage can be told from it"
    got = damaged_energy(run, point, cell, t_ns, lambda e, c: e + c * v ** 2)
    assert off_by(got, run["expected_fj"]) is not None


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("point, cell, t_ns", CLAIMED_T, ids=ids(CLAIMED_T))
def test_chain_meets_every_limit_at_claimed_t(point, cell, t_ns, tmp_path):
    cells, _ = bench_cells(cell)
    got = run_checks([views.liberty_path(TPL, point)], chain_netlist(cells), "nrerl_chain", t_ns, tmp_path)
    assert violated(got) == set()
    phase_pins = {("min period", f"u{k}/{pin}") for k, c in enumerate(cells) for pin in TPL["cells"][c]["phases"]}
    assert phase_pins <= set(got)   # the period was checked on every phase pin
    assert {("max slew", f"u{k}/{pin}") for k in range(1, len(cells)) for pin in ("A", "AB")} <= set(got)


@pytest.mark.parametrize("point, cell", CLAIMED, ids=ids(CLAIMED))
def test_phase_period_below_the_claim_violates_min_period(point, cell, tmp_path):
    cells, _ = bench_cells(cell)
    t_ns = min(TPL["sim"]["t_ns"]) * (1 - TPL["views"]["check"]["sta_limit_step"])
    got = run_checks([views.liberty_path(TPL, point)], chain_netlist(cells), "nrerl_chain", t_ns, tmp_path)
    assert violated(got) == {("min period", f"u{k}/{pin}") for k, c in enumerate(cells)
                             for pin in TPL["cells"][c]["phases"]}


@pytest.mark.parametrize("point, cell", CLAIMED, ids=ids(CLAIMED))
def test_our_output_on_a_kit_input_violates_its_max_transition(point, cell, tmp_path):
    """At the nominal T: k1's input (our u1's Y) is violated; every pin of ours,
    u1's YB into our u2's AB among them, meets its limits."""
    pvt = point_of(point)[0]
    got = run_checks([kit_liberty(pvt), views.liberty_path(TPL, point)], limits_netlist(cell), "nrerl_limits",
                     TPL["views"]["nominal_t_ns"], tmp_path)
    assert ("max slew", f"k1/{KIT_LOAD['input']}") in violated(got)
    assert {key for key in violated(got) if key[1].startswith("u")} == set()
    assert got[("max slew", "u2/AB")]


# report_check_types' output as STA printed it, garbled on a copy (deliberate test bugs)
CHECK_GARBLES = {
    "removed": lambda out: "",
    "cut short": lambda out: out[:len(out) // 2],
    "a row changed": lambda out: out.replace(" (MET)", " (MET", 1),
    "a title changed": lambda out: out.replace("max capacitance\n", "max capacitence\n", 1),
}


@pytest.mark.parametrize("garble", CHECK_GARBLES)
def test_checks_of_garbled_output_raise(tmp_path, garble):
    """The load cell's chain at the nominal point and T: its output read
    whole gives every check; garbled it raises, never fewer checks."""
    cells, _ = bench_cells(TPL["views"]["liberty"]["load_cell"])
    out = check_output([views.liberty_path(TPL, POINTS[0])], chain_netlist(cells), "nrerl_chain",
                       TPL["views"]["nominal_t_ns"], tmp_path)
    assert {kind for kind, _ in checks(out)} == set(KINDS)
    bad = CHECK_GARBLES[garble](out)
    assert bad != out
    with pytest.raises(StaOutputError):
        checks(bad)


LIMITS = [(point, cell, name) for point, cell in CLAIMED
          for name in [f"max_transition {p}" for p in TPL["cells"][cell]["inputs"] + TPL["cells"][cell]["phases"]]
          + [f"max_capacitance {p}" for p in TPL["cells"][cell]["outputs"]] + ["kit max_transition"]]


@pytest.mark.parametrize("point, cell, name", LIMITS, ids=ids(LIMITS))
def test_limit_passes_at_and_fails_just_past(point, cell, name, tmp_path):
    pvt = point_of(point)[0]
    key, limit, settings, t_of = limit_cases(point, cell)[name]
    eps = TPL["views"]["check"]["sta_limit_step"]
    libs = [kit_liberty(pvt), views.liberty_path(TPL, point)]
    for frac, want_met in ((1 - eps, True), (1 + eps, False)):
        value = limit * frac
        t_ns = t_of(value) if t_of else TPL["views"]["nominal_t_ns"]
        got = run_checks(libs, limits_netlist(cell), "nrerl_limits", t_ns, tmp_path / f"{frac:g}", **settings(value))
        assert key in got and got[key] == want_met, (name, value, limit)
