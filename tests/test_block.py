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

import pytest

from bench2 import chain as bench2_chain
from nrerl import template as tmpl
from nrerl import views

from conftest import RUNS, block_make, block_run, shared, shared_dir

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
    """The SDC with the first number the pattern's group 1 holds one printed
    digit (1e-4) larger: just past what the template says."""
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

def sta_energies_fj(log, t_ns):
    """{stage: report_power total x the phase period (fJ per cycle)} of our stages."""
    body = log.split("NRERL_POWER_BEGIN", 1)[1].split("NRERL_POWER_END", 1)[0]
    period_ns = t_ns * sum(TPL["phases"][k] for k in ("rise_t", "high_t", "fall_t", "low_t"))
    return {int(p["name"].removeprefix("u_nrerl")): p["total"] * period_ns * 1e6 for p in json.loads(body)}


def wire_loads_ff(log):
    """{stage: {"Y": fF, "YB": fF}}: the routed wire capacitance STA read (SPEF) on each output."""
    out = {}
    for m in re.finditer(r"^NRERL_NET_BEGIN u_nrerl(\d+)/(\w+)\n.*?^ Wire capacitance: ([0-9.eE+-]+)$", log,
                         re.M | re.S):
        out.setdefault(int(m[1]), {})[m[2]] = float(m[3]) * 1e3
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
        return bench2_chain.stage_energies(tpl, cells, wire_loads_ff(log), pvt_entry["corner"], pvt_entry["temp_c"],
                                           t_ns, vphi, tpl["sim"]["bits"], shared_dir(request.config, key))
    bench = shared(request.config, key, run)
    assert bench["logic_ok"]
    sta = sta_energies_fj(log, t_ns)
    edge = tpl["sim"]["edge_stages"]
    inner = range(edge, stages - edge)
    assert set(inner) <= set(sta)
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

def _swap_pins_in_devices(cdl_text, a, b):
    """The hand CDL with pins a and b exchanged on every device line of the
    cell (its .SUBCKT line unchanged): two pins wired the wrong way round."""
    out = []
    for line in cdl_text.splitlines():
        if re.match(r"^M\w*\s", line):
            line = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, line)
        out.append(line)
    return "\n".join(out) + "\n"


def test_lvs_catches_swapped_pins(block, tpl):
    """Damage: PHI_FL and PHI_BL swapped in one cell's CDL -> the block's LVS
    says mismatch on that cell's stages. (Swapping them on the .SUBCKT line
    alone is no damage: write_cdl takes the pin order from the same CDL.)
    Reuses the routed block; the flow must not rerun."""
    work = block[0]
    final_gds = _results(block) / "6_final.gds"
    assert final_gds.is_file(), "the block run left no routed GDS"
    stamp = final_gds.stat().st_mtime_ns
    cell = tpl["block"]["cells"][0]
    good = views.cdl_path(tpl, cell).read_text()
    bad = _swap_pins_in_devices(good, "PHI_FL", "PHI_BL")
    assert bad != good and bad.count("PHI_FL") == good.count("PHI_FL")
    damaged = work / "damage" / f"{cell}.cdl"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(bad)
    flow = spec.read_flow_vars((work / "flow_vars.mk").read_text())
    masters = [str(damaged) if os.path.basename(f) == damaged.name else f for f in flow["CDL_FILE"]]
    assert str(damaged) in masters
    signoff = work / "damage" / "signoff"
    run = block_make(work, f"NRERL_RUN={block[3]}", f"NRERL_CDL_FILES={' '.join(masters)}",
                f"NRERL_SIGNOFF={signoff}", "lvs")
    assert final_gds.stat().st_mtime_ns == stamp, "the damage run rebuilt the block"
    result = signoff / "lvs_result.txt"
    assert result.is_file(), run.stdout[-3000:]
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
