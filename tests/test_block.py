"""The test block: a user's ORFS design (tests/cases/block/) that includes the
library (views/nrerl.mk) and nothing else of ours, placed and routed by the
flow's own placers on ihp-sg13g2, then signed off by block/Makefile: the
placement and net checks, the kit's DRC and LVS, STA with the phases as
clocks at every claimed PVT point, the constraints against the template.

Each run of block.runs is made once per test run, whichever worker asks
first, in its own folder (conftest.block_run); each test reads the result file of its own step,
so a run that stopped early fails the tests of the steps it never reached.
The stripe test makes two more runs of a short chain (block.stripe_run):
one stage moved onto a VDD stripe before detailed placement, with our rows
cut (views/flow/cut_rows.tcl) and with them made whole again.
"""
import importlib.util
import json
import math
import os
import re
import subprocess

import klayout.db as kdb
import pytest

from bench2 import chain as bench2_chain
from nrerl import template as tmpl
from nrerl import views

import patches
from conftest import RUNS, block_run, shared, shared_dir

TPL = tmpl.load()
BLOCK = tmpl.ROOT / "block"
CASES = tmpl.ROOT / "tests" / "cases" / "block"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PVTS = [pvt["name"] for pvt, _, _ in tmpl.claimed_pvts(TPL)]
CLAIMED = {pvt["name"]: set(cells) for pvt, _, cells in tmpl.claimed_pvts(TPL)}
# report_power against a chain simulation where the point claims the whole chain
POWER_PVTS = [p for p in PVTS if set(TPL["block"]["cells"]) <= CLAIMED[p]]


def _block_module(name):
    spec = importlib.util.spec_from_file_location(name, BLOCK / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sta_arc = _block_module("sta_arc")
spec = _block_module("spec")
sta_pairs = _block_module("sta_pairs")
signoff = _block_module("signoff")


def chain_cells(stages):
    """The block's stage k is block.cells[k % len] (block/netlist.tcl)."""
    cells = TPL["block"]["cells"]
    return [cells[k % len(cells)] for k in range(stages)]


def _signoff(run, name):
    work, code, tail, _ = run
    path = work / "signoff" / name
    assert path.is_file(), f"{name} missing: the run stopped before it (exit {code}):\n{tail}"
    return path.read_text()


def _field(text, prefix, key):
    m = re.search(rf"^{prefix} .*\b{key}=(\d+)", text, re.M)
    assert m, f"no '{prefix} ... {key}=' line in:\n{text}"
    return int(m.group(1))


def _results(run):
    return run[0] / "results" / "ihp-sg13g2" / "nrerl_block" / "base"


# ---------------------------------------------------------------- the flow

def test_one_command_passes(block):
    _, code, tail, _ = block
    assert code == 0, tail


def test_placed_by_the_flow(block, tpl):
    """After the flow's global and detailed placement (ORFS 3_place) every
    stage of ours is PLACED (nothing fixed by hand) and passes every
    placement check; after routing the same holds, with the stages locked
    by the phase-line hook."""
    placed = _signoff(block, "place_check_dp.txt")
    status = dict(re.findall(r"^(u_nrerl\d+) .*status=(\w+)$", placed, re.M))
    assert len(status) == tpl["block"]["stages"], placed
    assert set(status.values()) == {"PLACED"}, status
    for text in (placed, _signoff(block, "place_check.txt")):
        assert _field(text, "NRERL_PLACE_CHECK", "violations") == 0, text
        assert _field(text, "NRERL_PLACE_CHECK", "insts") == tpl["block"]["stages"]
        assert "NRERL_CHECK_PLACEMENT clean" in text


def _min_cell_width_um(tpl):
    sizes = [re.search(r"^MACRO .*?^  SIZE ([0-9.]+) BY", views.lef_path(tpl, c).read_text(), re.M | re.S)
             for c in tpl["cells"]]
    return min(float(m[1]) for m in sizes)


def test_cells_of_ours_beside_a_vdd_stripe(block, tpl):
    """The run is one the fix matters in: a VDD stripe crosses rows of ours
    and a stage sits beside it, nothing of ours between (closer than one
    cell width); none within spacing (the check above)."""
    text = _signoff(block, "place_check.txt")
    edges = {m[1]: float(m[2]) for m in re.finditer(r"^NRERL_STRIPE (\S+) metal=\S+ edge=([0-9.]+)$", text, re.M)}
    assert edges, text
    assert min(edges.values()) < _min_cell_width_um(tpl), edges


def test_net_check(block, tpl):
    """Phases and every dual-rail chain net reach only our pins and ports;
    the phases are special nets carrying their lines."""
    text = _signoff(block, "net_check.txt")
    assert _field(text, "NRERL_NET_CHECK", "violations") == 0, text
    count = tpl["phases"]["count"]
    assert _field(text, "NRERL_NET_CHECK", "nets") == count + 2 * (tpl["block"]["stages"] + 1)
    assert _field(text, "NRERL_NET_CHECK", "phases") == count


def _lines(text):
    """The phase nets' wires, vias and the stages' phase bars check_nets.tcl lists."""
    num = r"(-?[0-9.]+)"
    wires = [(m[1], m[2], float(m[3]), float(m[4]), float(m[5]), float(m[6]), float(m[7])) for m in re.finditer(
        rf"^NRERL_LINE (\S+) (\S+) y={num} x={num}\.\.{num} y0={num} y1={num}$", text, re.M)]
    vias = [(m[1], m[2], float(m[3]), float(m[4]))
            for m in re.finditer(rf"^NRERL_DROP (\S+) (\S+) x={num} y={num}$", text, re.M)]
    bars = [(m[1], m[2], m[3], float(m[4]), float(m[5]), float(m[6]), float(m[7])) for m in re.finditer(
        rf"^NRERL_BAR (\w+)/(\w+) (\S+) x={num} y={num}\.\.{num} row={num}$", text, re.M)]
    return wires, vias, bars


def test_phase_lines_on_their_tracks(block, tpl):
    """In the routed block, per double row that holds our stages, phase k has
    a Metal3 line line_width_um wide on track k (phases.track_y0_um + k
    track_pitch_um above the row) over every stage of the row; every phase
    pin of a stage takes the drop via where its bar crosses the track of the
    phase its pin offset names; every phase has a spine on the spine layer
    from the die's bottom edge (its port) through a spine via on each of its
    lines."""
    ph = tpl["phases"]
    wires, vias, bars = _lines(_signoff(block, "net_check.txt"))
    nets = spec.read_flow_vars((block[0] / "flow_vars.mk").read_text())["NRERL_PHASE_NETS"]
    assert len(nets) == ph["count"]
    track = [ph["track_y0_um"] + k * ph["track_pitch_um"] for k in range(ph["count"])]
    near = lambda a, b: abs(a - b) < 1e-6  # noqa: E731
    rows = sorted({row for *_, row in bars})
    assert rows and len(bars) == tpl["block"]["stages"] * len(ph["pin_offsets"])
    for inst, pin, net, x, y0, y1, row in bars:
        k = nets.index(net)
        assert k == (int(inst.removeprefix("u_nrerl")) + ph["pin_offsets"][pin]) % ph["count"], (inst, pin, net)
        y = row + track[k]
        assert y0 < y < y1
        assert [v for v in vias if v[0] == net and v[1] == ph["drop_via"] and near(v[2], x) and near(v[3], y)]
    for net in nets:
        k = nets.index(net)
        drops = [v for v in vias if v[0] == net and v[1] == ph["drop_via"]]
        assert len(drops) == len([b for b in bars if b[2] == net])
        (spine,) = [w for w in wires if w[0] == net and w[1] == ph["spine_layer"]]
        xs = (spine[3] + spine[4]) / 2
        assert near(spine[4] - spine[3], ph["spine_width_um"]) and spine[5] == 0
        for row in rows:
            y = row + track[k]
            line = [w for w in wires if w[0] == net and w[1] == ph["layer"] and near(w[2], y)]
            assert len(line) == 1, (net, row, line)
            _, _, _, lx0, lx1, ly0, ly1 = line[0]
            assert near(ly1 - ly0, ph["line_width_um"])
            stage_xs = [b[3] for b in bars if b[6] == row]
            assert lx0 < min(stage_xs + [xs]) and max(stage_xs + [xs]) < lx1
            assert [v for v in vias if v[0] == net and v[1] == ph["spine_via"] and near(v[2], xs) and near(v[3], y)]
            assert spine[6] > y


def test_drc_clean(block):
    counts = _signoff(block, "drc_count.txt").splitlines()
    assert counts[-1] == "total 0", "\n".join(counts)


def test_lvs_match(block, tpl):
    lines = _signoff(block, "lvs_result.txt").splitlines()
    assert lines[0] == "LVS match", "\n".join(lines)
    cells = chain_cells(tpl["block"]["stages"])
    for cell in tpl["block"]["cells"]:
        assert f"instances {cell} Match {cells.count(cell)}" in lines


def test_block_holds_chain_and_kit_counter(block, tpl):
    """Every cell of the library in the chain, the counter's flops, and kit
    cells right beside ours (fillers count: they share the rows)."""
    text = _signoff(block, "place_check.txt")
    masters = {m: int(n) for m, n in re.findall(r"^NRERL_MASTER (\S+) (\d+)$", text, re.M)}
    cells = chain_cells(tpl["block"]["stages"])
    assert set(tpl["block"]["cells"]) == set(tpl["cells"])
    for cell in tpl["cells"]:
        assert masters.get(cell) == cells.count(cell), masters
    flops = sum(n for m, n in masters.items() if re.match(r"sg13g2_df", m))
    assert flops == math.ceil(math.log2(tpl["block"]["counter_modulus"])), masters
    assert int(re.search(r"^NRERL_KIT_NEIGHBOURS (\d+)$", text, re.M)[1]) >= 1, text


# ---------------------------------------------------------------- sign-off STA

def _sta(block, pvt):
    return _signoff(block, f"sta_{pvt}.log")


@pytest.mark.parametrize("pvt", PVTS)
def test_sta_times_every_claimed_stage_pair(block, tpl, pvt):
    """With the phases as clocks, STA finds a setup and a hold path from each
    stage into the next wherever both cells are claimed at the point, every
    slack >= 0; a pair with a cell the point does not claim has no Liberty
    arc to time (GAPS.md: buft_x1 at 25 C), and only the stage behind such
    a cell has inputs left unconstrained."""
    log = _sta(block, pvt)
    cells = chain_cells(tpl["block"]["stages"])
    pairs = re.findall(r"^NRERL_PAIR (\d+) (\S+) (\S+) setup=(\S+) hold=(\S+)$", log, re.M)
    assert len(pairs) == len(cells) - 1, log
    for k, a, b, setup, hold in pairs:
        k = int(k)
        assert (a, b) == (cells[k], cells[k + 1])
        if {a, b} <= CLAIMED[pvt]:
            assert setup != "NONE" and hold != "NONE", (k, a, b)
            assert float(setup) >= 0 and float(hold) >= 0, (k, setup, hold)
        else:
            assert (setup, hold) == ("NONE", "NONE"), (k, a, b)
    loose = re.findall(r"^NRERL_UNCONSTRAINED u_nrerl(\d+)/(\S+)$", log, re.M)
    want = sorted((str(k), pin) for k in range(1, len(cells))
                  if cells[k] in CLAIMED[pvt] and cells[k - 1] not in CLAIMED[pvt] for pin in ("A", "AB"))
    assert sorted(loose) == want
    assert _field(log, "NRERL_STA_SUMMARY", "violated") == 0
    assert sta_pairs.problems(tpl, log, pvt, len(cells)) == []
    assert _signoff(block, f"sta_pairs_{pvt}.txt").splitlines()[-1] == "STA met"


@pytest.mark.parametrize("pvt", PVTS)
def test_sta_arc_is_our_liberty_table(block, tpl, pvt):
    """STA's delay of the arc is our table at STA's slew and load (past the
    table's last load STA, and this check, extend its last interval)."""
    log = _sta(block, pvt)
    arc = sta_arc.parse_dcalc(log)
    inst, from_pin, to_pin = tpl["block"]["sta_arc"]
    stage = chain_cells(tpl["block"]["stages"])[int(inst.removeprefix("u_nrerl"))]
    assert (arc["cell"], arc["from"], arc["to"]) == (stage, from_pin, to_pin)
    figs = views.read_liberty(views.liberty_path(tpl, pvt).read_text(), stage)
    th, ph = tpl["sim"]["liberty"], tpl["phases"]
    assert arc["slew_ns"] == pytest.approx((th["slew_upper_frac"] - th["slew_lower_frac"]) * ph["rise_t"]
                                           * min(tpl["sim"]["t_ns"]))
    index_1, index_2 = figs[("index", to_pin)]
    assert arc["load_pf"] > figs[("cap", "A")]
    table = figs[(to_pin, from_pin, sta_arc.TABLE_OF_EDGE[arc["to_edge"]])]
    want, _ = sta_arc.interpolate(index_1, index_2, table, arc["slew_ns"], arc["load_pf"])
    assert arc["delay_ns"] > 0
    assert arc["delay_ns"] == pytest.approx(want, rel=tpl["block"]["sta_rel_tol"])
    assert _signoff(block, f"sta_arc_{pvt}.txt").splitlines()[-1] == "STA arc match"


def _spec_inputs(block, pvt):
    work = block[0]
    return (_signoff(block, f"signoff_{pvt}.sdc"), _sta(block, pvt),
            (work / "logs" / "ihp-sg13g2" / "nrerl_block" / "base" / "6_report.log").read_text(),
            spec.read_flow_vars((work / "flow_vars.mk").read_text()))


@pytest.mark.parametrize("pvt", PVTS)
def test_signoff_constraints_are_the_template(block, tpl, pvt):
    """The SDC STA held (clocks, transitions, port delays, derates, the
    clock-path limit) and the corner/RC pair it read are the template's."""
    sdc, log, report, flow = _spec_inputs(block, pvt)
    assert spec.problems(tpl, sdc, log, report, pvt, flow) == []
    assert _signoff(block, f"spec_{pvt}.txt").splitlines()[-1] == "SPEC match"


def _one_digit_more(sdc, pattern):
    """Deliberate test bug: the SDC with the first number the pattern's group
    1 holds one printed digit (1e-4) larger: just past what the template says."""
    m = re.search(pattern, sdc, re.M)
    assert m, pattern
    value = float(m[1]) + 1e-4
    return sdc[:m.start(1)] + f"{value:.4f}" + sdc[m.end(1):]


SPEC_DAMAGES = {
    "phase period": r"^create_clock -name nrerl_phi3 -period ([0-9.]+)",
    "phase rise": r"^create_clock -name nrerl_phi2 .* -waveform \{([0-9.]+) ",
    "phase fall": r"^create_clock -name nrerl_phi5 .* -waveform \{[0-9.]+ ([0-9.]+)\}",
    "phase transition": r"^set_clock_transition ([0-9.]+) \[get_clocks \{nrerl_phi1\}\]",
    "clock-path limit": r"^set_max_transition -clock_path ([0-9.]+) \[get_clocks \{nrerl_phi4\}\]",
    "derate early": r"^set_timing_derate -early ([0-9.]+)",
    "derate late": r"^set_timing_derate -late ([0-9.]+)",
    "counter period": r"^create_clock -name clk -period ([0-9.]+)",
    "counter input delay": r"^set_input_delay ([0-9.]+) .*\{rst_n\}",
    "chain output delay": r"^set_output_delay ([0-9.]+) .*\{yb\}",
}


@pytest.mark.parametrize("damage", SPEC_DAMAGES)
def test_spec_catches_a_value_one_digit_off(block, tpl, damage):
    """Each kind of constraint one printed digit past the template's value is
    a problem; the SDC as STA held it is none (the test above)."""
    pvt = PVTS[0]
    sdc, log, report, flow = _spec_inputs(block, pvt)
    found = spec.problems(tpl, _one_digit_more(sdc, SPEC_DAMAGES[damage]), log, report, pvt, flow)
    assert len(found) == 1, found


def test_spec_catches_a_wrong_corner_rc_pair(block, tpl):
    """Another point's Liberty, another SPEF, another rules file: each a problem."""
    pvt, other = PVTS[0], PVTS[-1]
    sdc, log, report, flow = _spec_inputs(block, pvt)
    ours, theirs = views.liberty_path(tpl, pvt), views.liberty_path(tpl, other)
    assert ours != theirs
    assert spec.problems(tpl, sdc, log.replace(str(ours), str(theirs)), report, pvt, flow)
    assert spec.problems(tpl, sdc, log.replace("6_final.spef", "5_route.spef"), report, pvt, flow)
    rules = tpl["block"]["rc_rules"][pvt]
    assert spec.problems(tpl, sdc, log, report.replace(rules, "nokit_" + rules), pvt, flow)


# ---------------------------------------------------------------- power

def sta_energies_fj(log, t_ns, stages):
    """{stage: report_power total x the phase period (fJ per cycle)} of the
    given stages; a missing section, JSON STA did not print whole or a
    stage it left out raises."""
    m = re.search(r"^NRERL_POWER_BEGIN\n(.*?)^NRERL_POWER_END$", log, re.M | re.S)
    if not m:
        raise sta_pairs.StaLogError("STA log: no NRERL_POWER section")
    try:
        got = {int(p["name"].removeprefix("u_nrerl")): float(p["total"]) for p in json.loads(m[1])}
    except (ValueError, KeyError, TypeError) as err:
        raise sta_pairs.StaLogError(f"STA log: report_power JSON not read: {err}") from None
    missing = sorted(set(stages) - set(got))
    if missing:
        raise sta_pairs.StaLogError(f"STA log: report_power lacks stages {missing}")
    period_ns = t_ns * sum(TPL["phases"][k] for k in ("rise_t", "high_t", "fall_t", "low_t"))
    return {k: got[k] * period_ns * 1e6 for k in stages}


NET = re.compile(r"^NRERL_NET_BEGIN u_nrerl(\d+)/(\w+)\n(.*?)^NRERL_NET_END$", re.M | re.S)
WIRE_CAP = re.compile(r"^ Wire capacitance: ([0-9]+\.[0-9]+(?:e[-+]?[0-9]+)?)$", re.M)


def wire_loads_ff(log, cells):
    """{stage: {"Y": fF, "YB": fF}}: the routed wire capacitance STA read
    (SPEF) on every output of every stage of cells; one missing, or a
    section without exactly one number on its Wire capacitance line, raises."""
    out = {}
    for m in NET.finditer(log):
        wire = WIRE_CAP.findall(m[3])
        if len(wire) != 1:
            raise sta_pairs.StaLogError(f"STA log: report_net of u_nrerl{m[1]}/{m[2]}: {len(wire)} wire capacitances")
        if m[2] in out.get(int(m[1]), {}):
            raise sta_pairs.StaLogError(f"STA log: two report_net sections of u_nrerl{m[1]}/{m[2]}")
        out.setdefault(int(m[1]), {})[m[2]] = float(wire[0]) * 1e3
    missing = [f"u_nrerl{k}/{pin}" for k, cell in enumerate(cells) for pin in TPL["cells"][cell]["outputs"]
               if pin not in out.get(k, {})]
    if missing:
        raise sta_pairs.StaLogError(f"STA log: no wire capacitance of {', '.join(missing)}")
    return out


def power_miss(sta_fj, bench_fj, rel_tol):
    """Relative miss of STA's energy against the bench's, or None within rel_tol."""
    return None if abs(sta_fj - bench_fj) <= rel_tol * bench_fj else (sta_fj - bench_fj) / bench_fj


@pytest.mark.parametrize("pvt", POWER_PVTS)
def test_block_power_against_the_chain(request, block, tpl, pvt):
    """report_power of the inner stages (the Liberty's energy at the routed
    loads, the Verilog models' activity over sim.bits) summed, against the
    second bench (bench2.chain, no code shared with the Liberty's writer):
    the block's own chain of extracted cells with each net's routed wire
    capacitance, at the point's process corner, temperature and amplitude,
    at the sign-off T, the energy each inner stage takes from its phases."""
    log = _sta(block, pvt)
    t_ns = min(tpl["sim"]["t_ns"])
    stages = tpl["block"]["stages"]
    cells = chain_cells(stages + 1)          # the last one the terminator
    pvt_entry, vphi, _ = next(p for p in tmpl.claimed_pvts(tpl) if p[0]["name"] == pvt)
    key = f"block-chain-{block[3]}-{pvt}"

    def run():
        return bench2_chain.stage_energies(tpl, cells, wire_loads_ff(log, cells[:stages]), pvt_entry["corner"],
                                           pvt_entry["temp_c"], t_ns, vphi, tpl["sim"]["bits"],
                                           shared_dir(request.config, key))
    bench = shared(request.config, key, run)
    assert bench["logic_ok"]
    edge = tpl["sim"]["edge_stages"]
    inner = range(edge, stages - edge)
    sta = sta_energies_fj(log, t_ns, inner)
    got, want = sum(sta[k] for k in inner), sum(bench["stage_fj"][k] for k in inner)
    assert power_miss(got, want, tpl["block"]["power_rel_tol"]) is None, (got, want)


def test_power_gate_bites(tpl):
    """The comparison passes at its tolerance on each side and fails a step
    past it, and on a factor of two either way."""
    tol, e = tpl["block"]["power_rel_tol"], 20.0   # e * tol exact in binary
    step = 1e-9
    assert power_miss(e * (1 + tol), e, tol) is None and power_miss(e * (1 - tol), e, tol) is None
    assert power_miss(e * (1 + tol + step), e, tol) and power_miss(e * (1 - tol - step), e, tol)
    assert power_miss(2 * e, e, tol) and power_miss(e / 2, e, tol)


# ---------------------------------------------------------------- tool output garbled

# Each reader of the sign-off on the tool output the first run made, with the
# part it reads removed, cut short, or one line of it changed: each raises,
# never a verdict. Every edit below is a deliberate test bug on a copy.

def cut_in(text, marker):
    """The text cut short halfway into the first occurrence of marker."""
    at = text.index(marker)
    return text[:at + len(marker) // 2]


def without(text, pattern):
    """The text without the (multi-line) matches of pattern."""
    out, n = re.subn(pattern, "", text, flags=re.M | re.S)
    assert n, pattern
    return out


def changed(text, pattern, new):
    """The text with the first match of pattern's group 1 replaced by new."""
    m = re.search(pattern, text, re.M)
    assert m, pattern
    return text[:m.start(1)] + new + text[m.end(1):]


def _timed_nothing(log):
    """The log as a run that found no path would print it: every slack NONE, the summary's counts 0."""
    log = re.sub(r"^(NRERL_PAIR .*) setup=\S+ hold=\S+$", r"\1 setup=NONE hold=NONE", log, flags=re.M)
    return re.sub(r"^(NRERL_STA_SUMMARY .*) timed=\d+ violated=\d+ worst_setup=\S* worst_hold=\S*",
                  r"\1 timed=0 violated=0 worst_setup= worst_hold=", log, flags=re.M)


STA_LOG_GARBLES = {
    "summary removed": lambda log: without(log, r"^NRERL_STA_SUMMARY .*?\n"),
    "cut short in the summary": lambda log: cut_in(log, "NRERL_STA_SUMMARY"),
    "a pair's slack changed": lambda log: changed(log, r"^NRERL_PAIR .* setup=-?(\d)", "O"),
    "a pair line removed": lambda log: without(log, r"^NRERL_PAIR 0 .*?\n"),
    "the summary's count changed": lambda log: changed(log, r"^NRERL_STA_SUMMARY .* timed=(\d+)", "0"),
    "nothing timed (timed=0 violated=0)": _timed_nothing,
}


@pytest.mark.parametrize("garble", STA_LOG_GARBLES)
def test_sta_pairs_garbled_log_raises(first_block, tpl, garble):
    log = _sta(first_block, PVTS[0])
    assert sta_pairs.problems(tpl, log, PVTS[0], tpl["block"]["stages"]) == []
    with pytest.raises(sta_pairs.StaLogError):
        sta_pairs.problems(tpl, STA_LOG_GARBLES[garble](log), PVTS[0], tpl["block"]["stages"])


def test_sta_pairs_tells_a_violation_from_an_error(first_block, tpl):
    """One claimed pair's setup slack made negative, the summary counting it:
    a problem (the gate fails), not an error."""
    log = _sta(first_block, PVTS[0])
    log = changed(log, r"^NRERL_PAIR \d+ .* setup=(\d[0-9.]*) ", "-0.0010")
    log = changed(log, r"^NRERL_STA_SUMMARY .* violated=(0) ", "1")
    found = sta_pairs.problems(tpl, log, PVTS[0], tpl["block"]["stages"])
    assert len(found) == 1 and "setup slack -0.001 ns" in found[0], found


WIRE_GARBLES = {
    "a stage's report_net removed": lambda log: without(log, r"^NRERL_NET_BEGIN u_nrerl5/YB\n.*?^NRERL_NET_END\n"),
    "cut short in the report_net sections": lambda log: cut_in(log, "NRERL_NET_BEGIN u_nrerl6/Y\n"),
    "a wire capacitance changed": lambda log: changed(log, r"^ Wire capacitance: \d+\.\d(\d)", "x"),
}


@pytest.mark.parametrize("garble", WIRE_GARBLES)
def test_wire_loads_garbled_log_raises(first_block, tpl, garble):
    cells = chain_cells(tpl["block"]["stages"])
    log = _sta(first_block, PVTS[0])
    assert len(wire_loads_ff(log, cells)) == len(cells)
    with pytest.raises(sta_pairs.StaLogError):
        wire_loads_ff(WIRE_GARBLES[garble](log), cells)


POWER_GARBLES = {
    "the report_power section removed": lambda log: without(log, r"^NRERL_POWER_BEGIN\n.*?^NRERL_POWER_END\n"),
    "cut short in the JSON": lambda log: cut_in(log, '"total"'),
    "a total changed": lambda log: changed(log, r'^  "total": \d(\.)', ","),
}


@pytest.mark.parametrize("garble", POWER_GARBLES)
def test_sta_energies_garbled_log_raises(first_block, tpl, garble):
    pvt, stages = POWER_PVTS[0], range(tpl["block"]["stages"])
    log = _sta(first_block, pvt)
    assert len(sta_energies_fj(log, min(tpl["sim"]["t_ns"]), stages)) == len(stages)
    with pytest.raises(sta_pairs.StaLogError):
        sta_energies_fj(POWER_GARBLES[garble](log), min(tpl["sim"]["t_ns"]), stages)


DCALC_GARBLES = {
    "the report_dcalc section removed": lambda log: without(log, r"^NRERL_STA_ARC_BEGIN .*?^NRERL_STA_ARC_END\n"),
    "cut short in the delay table": lambda log: cut_in(log, "Delay ="),
    "a table row changed": lambda log: changed(log, r"^\S+ \| \S+\s+\d+\.\d+(\d)$", "O"),
    "the delay's last digit changed": lambda log: changed(log, r"^Delay = \S*(\d)$", "?"),
}


@pytest.mark.parametrize("garble", DCALC_GARBLES)
def test_sta_arc_garbled_log_raises(first_block, garble):
    log = _sta(first_block, PVTS[0])
    assert sta_arc.parse_dcalc(log)["delay_ns"] > 0
    with pytest.raises(sta_arc.StaArcError):
        sta_arc.parse_dcalc(DCALC_GARBLES[garble](log))


# spec.problems' inputs: (which of sdc, STA log, the flow's report log, flow_vars.mk, its garble)
SPEC_GARBLES = {
    "SDC removed": (0, lambda sdc: ""),
    "SDC cut short": (0, lambda sdc: cut_in(sdc, "set_timing_derate -late")),
    "an SDC line changed": (0, lambda sdc: changed(sdc, r"^create_clock -name nrerl_phi3 (-period)", "-perod")),
    "STA log's reads removed": (1, lambda log: without(log, r"^NRERL_READ .*?\n")),
    "STA log cut short in its reads": (1, lambda log: cut_in(log, "NRERL_READ spef")),
    "an STA log read changed": (1, lambda log: changed(log, r"^NRERL_READ (spef)", "sp3f")),
    "the report log's RC line removed": (2, lambda rep: without(rep, r"^[^\n]*Reading extraction model file[^\n]*\n")),
    "the report log cut short": (2, lambda rep: cut_in(rep, "Reading extraction model file")),
    "the report log's RC line changed": (2, lambda rep: changed(rep, r"extraction (model) file", "modle")),
    "flow_vars.mk removed": (3, lambda fv: ""),
    "flow_vars.mk cut short": (3, lambda fv: cut_in(fv, "FLOW_TYP_LIB_FILES")),
    "a flow_vars.mk line changed": (3, lambda fv: changed(fv, r"^FLOW_NRERL_PHASE_NETS (:=)", "=")),
}


@pytest.mark.parametrize("garble", SPEC_GARBLES)
def test_spec_garbled_input_raises(first_block, tpl, garble):
    pvt = PVTS[0]
    work = first_block[0]
    texts = [_signoff(first_block, f"signoff_{pvt}.sdc"), _sta(first_block, pvt),
             (work / "logs" / "ihp-sg13g2" / "nrerl_block" / "base" / "6_report.log").read_text(),
             (work / "flow_vars.mk").read_text()]

    def check(sdc, log, report, flow_vars):
        return spec.problems(tpl, sdc, log, report, pvt, spec.read_flow_vars(flow_vars))
    assert check(*texts) == []
    which, edit = SPEC_GARBLES[garble]
    texts[which] = edit(texts[which])
    with pytest.raises(spec.SpecError):
        check(*texts)


KIT_PIN_DT = TPL["layers"]["Metal1.pin"][1]


def _gds_pins(src, out):
    """(exit code, output) of block/gds_pins.py as the Makefile runs it."""
    res = subprocess.run(["klayout", "-zz", "-r", str(BLOCK / "gds_pins.py"), "-rd", f"in_gds={src}",
                          "-rd", f"out_gds={out}", "-rd", f"flow_dt={TPL['block']['flow_pin_datatype']}",
                          "-rd", f"kit_dt={KIT_PIN_DT}"], capture_output=True, text=True, check=False)
    return res.returncode, res.stdout + res.stderr


def _without_pins(src, dst, datatypes):
    """Deliberate test bug: a copy of the GDS with its top cell's shapes on these datatypes removed."""
    layout = kdb.Layout()
    layout.read(str(src))
    for i in layout.layer_indexes():
        if layout.get_info(i).datatype in datatypes:
            layout.top_cell().shapes(i).clear()
    layout.write(str(dst))


GDS_GARBLES = {
    "the GDS removed": lambda src, dst: None,
    "the GDS cut short": lambda src, dst: dst.write_bytes(src.read_bytes()[:src.stat().st_size // 2]),
    "its pins removed": lambda src, dst: _without_pins(src, dst, {KIT_PIN_DT, TPL["block"]["flow_pin_datatype"]}),
}


@pytest.mark.parametrize("garble", GDS_GARBLES)
def test_gds_pins_garbled_gds_fails(first_block, tmp_path, garble):
    """The routed GDS as the kit's LVS reads it: pins there, or the step fails."""
    src = _results(first_block) / "6_final.gds"
    code, out = _gds_pins(src, tmp_path / "good.gds")
    assert code == 0 and re.search(r"^NRERL_GDS_PINS copied=\d+ top_pins=[1-9]\d*$", out, re.M), out
    bad = tmp_path / "bad_in.gds"
    GDS_GARBLES[garble](src, bad)
    code, out = _gds_pins(bad, tmp_path / "bad.gds")
    assert code != 0 and not (tmp_path / "bad.gds").exists(), out


def _sta_run(run, pvt, vcd, folder):
    """(exit code, output) of block/sta.tcl at pvt on the run's routed block
    with the VCD given: the run's template.mk exports, the files the log
    says it read, the flow's variables, as block/Makefile hands them."""
    reads = spec.reads_of(_sta(run, pvt))
    flow = spec.read_flow_vars((run[0] / "flow_vars.mk").read_text())
    exports = dict(re.findall(r"^export (\w+) = (.*)$", (run[0] / "template.mk").read_text(), re.M))
    env = dict(os.environ, **exports, ODB=str(_results(run) / "6_final.odb"), CORNER=pvt,
               LIBS=" ".join(f for k, f in reads if k == "liberty"), SPEF=next(f for k, f in reads if k == "spef"),
               SDCS=" ".join(f for k, f in reads if k == "sdc"), VCD=str(vcd), VCD_SCOPE="block_tb/dut",
               VCD_END_NS=exports["NRERL_VCD_END_NS"], SDC_OUT=str(folder / "out.sdc"),
               STA_ARC=exports["NRERL_STA_ARC"], NRERL_CELLS=" ".join(flow["NRERL_CELLS"]),
               NRERL_PHASE_NETS=" ".join(flow["NRERL_PHASE_NETS"]), NRERL_SITE=flow["NRERL_SITE"][0])
    res = subprocess.run(["openroad", "-no_init", "-exit", str(BLOCK / "sta.tcl")], env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    return res.returncode, res.stdout


VCD_GARBLES = {
    "the VCD removed": (lambda text: None, "couldn't open"),
    "the VCD cut short": (lambda text: text[:len(text) // 2], "ends at"),
    "a $var line changed": (lambda text: changed(text, r"^\$var wire 1 \S+ (y) \$end$", "y_nokit"),
                            "pins without activity"),
}


@pytest.mark.parametrize("garble", VCD_GARBLES)
def test_sta_garbled_vcd_stops(first_block, tmp_path, garble):
    """report_power's activity: the VCD the run wrote is read whole (every
    pin annotated, up to its end); removed, cut short or with a signal
    renamed, the STA step stops."""
    pvt = PVTS[0]
    vcd = first_block[0] / "signoff" / "block.vcd"
    code, out = _sta_run(first_block, pvt, vcd, tmp_path)
    assert code == 0 and re.search(r"^unannotated\s+0$", out, re.M) and "NRERL_POWER_BEGIN" in out, out
    edit, message = VCD_GARBLES[garble]
    text = edit(vcd.read_text())
    bad = tmp_path / "bad.vcd"
    if text is not None:
        bad.write_text(text)
    code, out = _sta_run(first_block, pvt, bad, tmp_path)
    assert code != 0 and message in out and "NRERL_POWER_BEGIN" not in out, out


# ---------------------------------------------------------------- odd rows

def test_the_flow_cannot_put_a_cell_on_an_odd_row(block, tmp_path):
    """A stage moved onto the odd kit row above its own (VDD at its bottom):
    dpl's check_placement and ours refuse it, and detailed placement takes
    it back to a row of our site, whose rows start on even kit rows only."""
    odb = tmp_path / "odd.odb"
    env = dict(os.environ, ODB=str(_results(block) / "3_place.odb"), ODD_ODB=str(odb), NRERL_ODD_INST="u_nrerl0")
    out = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "odd_row.tcl")], env=env,
                         capture_output=True, text=True, check=False).stdout
    assert re.search(r"^NRERL_ODD_MOVED \S+ y=\S+ kit_row=MX$", out, re.M), out
    assert "NRERL_ODD_CHECK failed" in out, out
    assert re.search(r"^NRERL_ODD_AFTER \S+ y=\S+ kit_row=R0 site=" + TPL["site"]["name"] + "$", out, re.M), out
    env = dict(os.environ, ODB=str(odb), NRERL_CELLS=" ".join(sorted(TPL["cells"])), NRERL_SITE=TPL["site"]["name"])
    out = subprocess.run(["openroad", "-no_init", "-exit", str(BLOCK / "check_place.tcl")], env=env,
                         capture_output=True, text=True, check=False).stdout
    assert "an odd kit row" in out and "NRERL_CHECK_PLACEMENT failed" in out, out


# ---------------------------------------------------------------- the stripe test

@pytest.fixture(scope="session")
def stripe_fixed(request):
    run = TPL["block"]["stripe_run"]["name"]
    return block_run(request.config, "block-stripe-fixed", run, f"PRE_DETAIL_PLACE_TCL={CASES / 'under_stripe.tcl'}",
                     targets=("checks", "drc", "lvs"))


@pytest.fixture(scope="session")
def stripe_unfixed(request):
    run = TPL["block"]["stripe_run"]["name"]
    return block_run(request.config, "block-stripe-unfixed", run, f"PRE_DETAIL_PLACE_TCL={CASES / 'uncut_rows.tcl'}",
                     targets=("checks", "lvs"))


def _moved(run):
    log = (run[0] / "logs" / "ihp-sg13g2" / "nrerl_block" / "base" / "3_5_place_dp.log").read_text()
    return re.search(r"under_stripe: (\S+) moved to x=(\S+) under the VDD stripe at (\S+)", log)


def test_stripe_cell_kept_out_with_the_fix(stripe_fixed, tpl):
    """Moved onto a VDD stripe before detailed placement, the stage is taken
    off it (our rows are cut there); the block signs off."""
    inst = tpl["block"]["stripe_inst"]
    moved = _moved(stripe_fixed)
    assert moved and moved[1] == inst
    text = _signoff(stripe_fixed, "place_check.txt")
    assert _field(text, "NRERL_PLACE_CHECK", "violations") == 0, text
    x = float(re.search(rf"^{inst} \S+ x=(\S+) ", text, re.M)[1])
    assert x != float(moved[2])
    edge = float(re.search(rf"^NRERL_STRIPE {inst} metal=\S+ edge=(\S+)$", text, re.M)[1])
    assert 0 < edge < _min_cell_width_um(tpl)   # beside the stripe, not on it
    assert _signoff(stripe_fixed, "drc_count.txt").splitlines()[-1] == "total 0"
    assert _signoff(stripe_fixed, "lvs_result.txt").splitlines()[0] == "LVS match"


def test_stripe_cell_shorts_without_the_fix(stripe_unfixed, tpl):
    """The same with our rows whole: detailed placement leaves the stage on
    the stripe, the via stack lands on its phase bars, LVS fails (the router
    and the kit DRC are not enough), and our placement check says why."""
    inst = tpl["block"]["stripe_inst"]
    moved = _moved(stripe_unfixed)
    assert moved and moved[1] == inst
    text = _signoff(stripe_unfixed, "place_check.txt")
    assert re.search(rf"^VIOLATION {inst}: VDD's Metal2 shape", text, re.M), text
    assert float(re.search(rf"^{inst} \S+ x=(\S+) ", text, re.M)[1]) == float(moved[2])
    lines = _signoff(stripe_unfixed, "lvs_result.txt").splitlines()
    assert lines[0] == "LVS mismatch", "\n".join(lines)


# ---------------------------------------------------------------- damage

def test_lvs_catches_swapped_pins(block, tpl):
    """Damage (a deliberate test bug, patches.swap_device_pins): PHI_FL and
    PHI_BL swapped on the device lines of one cell in a copy of the block's
    own LVS schematic (the CDL the lvs step wrote) -> the lvs step's own
    command (signoff.py lvs, the run's LVS_RUN_MODE) on the routed GDS and
    that copy says mismatch on that cell's stages."""
    work = block[0]
    top = spec.read_flow_vars((work / "flow_vars.mk").read_text())["DESIGN_NAME"][0]
    gds, cdl = work / "signoff" / f"{top}.gds", work / "signoff" / f"{top}.cdl"
    for path in (gds, cdl):
        assert path.is_file(), f"{path.name} missing: the run stopped before it (exit {block[1]}):\n{block[2]}"
    run_mode = re.search(r"^export LVS_RUN_MODE = (\S+)$", (work / "template.mk").read_text(), re.M)
    assert run_mode, "template.mk sets no LVS_RUN_MODE"
    cell = tpl["block"]["cells"][0]
    good = cdl.read_text()
    bad = patches.swap_device_pins(good, cell, "PHI_FL", "PHI_BL")
    assert bad.startswith("* DELIBERATE TEST BUG") and "hand-written" not in bad.lower()
    damage = work / "damage"
    damage.mkdir(parents=True, exist_ok=True)
    (damage / f"{top}.cdl").write_text(bad)
    result = damage / "lvs_result.txt"
    signoff.lvs(gds, damage / f"{top}.cdl", top, damage / "lvs", run_mode[1], result)
    lines = result.read_text().splitlines()
    assert lines[0] == "LVS mismatch", "\n".join(lines)
    assert f"instances {cell} Mismatch {chain_cells(tpl['block']['stages']).count(cell)}" in lines


# ---------------------------------------------------------------- the include

@pytest.mark.parametrize("override, message", [
    ("NRERL_PHASE_NETS=", "set NRERL_PHASE_NETS to the 6 phase ports"),
    ("NRERL_PHASE_NETS=phi[0] phi[1]", "NRERL_PHASE_NETS names 2 nets, not 6"),
    ("POST_PDN_TCL=/tmp/nokit_hook.tcl", "POST_PDN_TCL is set to /tmp/nokit_hook.tcl; source"),
])
def test_include_refuses_bad_settings(tmp_path, override, message):
    """views/nrerl.mk stops the flow with one line naming the setting."""
    (tmp_path / "template.mk").write_text("")
    res = subprocess.run(["make", "--no-print-directory", "-C", FLOW_HOME, f"DESIGN_CONFIG={CASES / 'config.mk'}",
                          f"WORK_HOME={tmp_path}", override, "print-DESIGN_NAME"],
                         capture_output=True, text=True, check=False)
    assert res.returncode != 0
    errors = [line for line in res.stderr.splitlines() if "nrerl.mk" in line]
    assert len(errors) == 1 and message in errors[0], res.stderr
