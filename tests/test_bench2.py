"""bench2, the Liberty's second bench: its Liberty reader, its decks, its
gates (each at and past its limit, and the damages it must catch), its
measurement, and every claimed Liberty against it."""
import copy
import os
import re
from pathlib import Path

import pytest

from bench2 import compare, decks, liberty, measure
from conftest import cell_gds_of, count_entries, shared, shared_dir
from nrerl import build
from nrerl import template as tmpl

CASE = Path(__file__).parent / "cases" / "bench2_buf.lib"
TOL = tmpl.load()["views"]["bench2"]["rel_tol"]
PAST = 1 + 1e-6          # a hair past a limit


def case_text():
    return CASE.read_text()


def read_text(text, tmp_path, name="case.lib"):
    path = tmp_path / name
    path.write_text(text)
    h, lib = liberty.read(path)
    return h, liberty.cell(lib, "nrerl_buf_x1", h, str(path))


@pytest.fixture(scope="module")
def case_tpl(tpl):
    """The template with the case file's two T points and the search it
    says its setup and hold come from."""
    out = copy.deepcopy(tpl)
    out["views"]["liberty"]["t_ns"] = [50, 100]
    out["views"]["nominal_t_ns"] = 100
    out["views"]["liberty"]["search_coarse"] = 8
    out["views"]["liberty"]["search_steps"] = 7
    return out


# ---------------------------------------------------------------- reader

def test_reader_header(tmp_path):
    h, cell = read_text(case_text(), tmp_path)
    assert (h.name, h.vphi_v, h.temp_c, h.op_cond) == ("nrerl_typ_1p15V_25C", 1.15, 25.0, "typ")
    assert h.thresholds_pct["slew_upper_threshold_pct_fall"] == 80
    assert (h.to_ns, h.to_pf, h.to_pj, h.to_pw) == (1.0, 1.0, 1.0, 1.0)
    assert cell.area == 47.1744 and cell.leakage_pw == 392.55


def test_reader_tables_constraints_limits(tmp_path):
    _, cell = read_text(case_text(), tmp_path)
    rise = liberty.find_table(cell, "cell_rise", "Y")
    assert (rise.related_pin, rise.timing_type) == ("PHI_FL", "rising_edge")
    assert rise.index_1 == [30, 60] and rise.index_2 == [0.0045, 0.0055]
    assert rise.at(1, 0) == 0.964 and rise.at(0, 1) == 1.07          # rows follow index_1
    assert liberty.find_table(cell, "cell_fall", "YB").index_2 == [0.0035, 0.0045]   # YB's own template
    energy = liberty.find_table(cell, "rise_power", "Y")
    assert (energy.related_pin, energy.at(0, 0)) == ("PHI_FL", -0.00514925)
    setups = [compare.constraint_table(cell, "setup", pin) for pin in ("A", "AB")]
    assert [t.pin for t in setups] == ["A", "AB"] and setups[0].values == [[13.1415], [13.5285]]
    assert compare.constraint_table(cell, "hold", "A").index_2 == []
    assert cell.pins["Y"]["max_capacitance"] == 0.0055 and cell.pins["YB"]["max_transition"] == 115.9
    assert cell.pins["PHI_FL"] == {"direction": "input", "clock": True, "function": "", "capacitance": 0.01366,
                                   "max_transition": 60.0, "min_period": 300.0}


def test_reader_converts_units(tmp_path):
    text = case_text().replace("(1,pf)", "(1,ff)").replace('"1ns"', '"1ps"').replace('"1pW"', '"1nW"')
    h, cell = read_text(text, tmp_path)
    assert cell.pins["A"]["capacitance"] == pytest.approx(0.0045e-3)
    assert liberty.find_table(cell, "cell_rise", "Y").index_1 == pytest.approx([0.03, 0.06])
    assert liberty.find_table(cell, "rise_power", "Y").at(0, 0) == pytest.approx(-0.00514925e-3)
    assert cell.leakage_pw == pytest.approx(392.55e3)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t[: t.rindex("}")], "ends early"),
    (lambda t: t.replace("cell_rise (nrerl_buf_x1_Y_delay)", "cell_rise (nokit_delay)"), "unknown template"),
    (lambda t: t.replace('"0.964, 1.01"', '"0.964, one"'), "is not a number"),
    (lambda t: t.replace('"0.964, 1.01"', '"0.964"'), "values are not 2 x 2"),
    (lambda t: t.replace("nom_voltage : 1.15;", ""), "lacks nom_voltage"),
    (lambda t: t.replace('"1ns"', '"1 parsec"'), "is not a multiple of s"),
    (lambda t: t.replace("cell (nrerl_buf_x1)", "cell (nrerl_nand2_x1)"), "no cell nrerl_buf_x1"),
])
def test_reader_bad_file_is_one_line_naming_it(tmp_path, edit, message):
    with pytest.raises(liberty.LibertyError) as err:
        read_text(edit(case_text()), tmp_path, "bad.lib")
    assert message in str(err.value) and "bad.lib" in str(err.value) and "\n" not in str(err.value)


def test_reader_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read Liberty .*missing.lib"):
        liberty.read(tmp_path / "missing.lib")


# ---------------------------------------------------------------- decks

def value_at(points, t_ns):
    """A PWL's value at t (held past its last corner)."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t_ns <= t1:
            return v0 + (v1 - v0) * (t_ns - t0) / (t1 - t0)
    return points[-1][1]


@pytest.fixture(scope="module")
def chain_bench(tpl):
    stages, dut = measure.chain_d(tpl, "nrerl_inv_x1")
    return measure.base_bench(tpl, stages, dut, 50.0, 1.15, "mos_tt", 25, tpl["views"]["bench2"])


def cdl_ports(tpl, cell):
    return decks.subckt_ports(build.cell_cdl(tpl, cell).read_text(), cell)


def test_phases_are_the_spec_trapezoids(chain_bench):
    src = {name: points for name, _, points in decks.sources(chain_bench)}
    t, v = 50.0, 1.15
    for j in range(6):
        for c in (0, 3):
            start = c * 6 * t + j * t
            got = [value_at(src[f"vphi{j}"], start + dt * t) for dt in (-0.01, 0.5, 1.5, 2.5, 3.01)]
            assert got == pytest.approx([0, v / 2, v, v / 2, 0], abs=1e-9)


def test_driver_follows_phase0_in_its_bit_cycles_gated_by_phase5(chain_bench):
    src = {name: points for name, _, points in decks.sources(chain_bench)}
    t, bits = 50.0, chain_bench.bits
    for c in range(chain_bench.cycles):
        mid = c * 6 * t + 1.5 * t
        assert value_at(src["vdrv_a"], mid) == pytest.approx(1.15 * bits[c % len(bits)])
        assert value_at(src["vdrv_ab"], mid) == pytest.approx(1.15 * (1 - bits[c % len(bits)]))
    for k in range(400):
        assert value_at(src["vdrv_g"], k * 1.3) == value_at(src["vphi5"], k * 1.3)


def test_driver_delay_moves_sources_and_gate(chain_bench):
    late = copy.copy(chain_bench)
    late.driver_delay_ns = 7.0
    src0 = {n: p for n, _, p in decks.sources(chain_bench)}
    src1 = {n: p for n, _, p in decks.sources(late)}
    for name in ("vdrv_a", "vdrv_ab", "vdrv_g"):
        for k in range(300):
            assert value_at(src1[name], k * 1.7 + 7.0) == pytest.approx(value_at(src0[name], k * 1.7))
    assert src1["vphi0"] == src0["vphi0"]


def test_recovery_mirrors_the_driver_after_the_terminator(tpl, chain_bench):
    src = {name: points for name, _, points in decks.sources(chain_bench)}
    m, t = len(chain_bench.stages) - 1, 50.0
    for c in range(chain_bench.cycles - 1):
        level = decks.out_level(chain_bench.stages, m, chain_bench.bits[c % 8])   # inv at stage 2 flips it
        mid = c * 6 * t + (m + 3 + 1.5) * t
        assert value_at(src["vrec_a"], mid) == pytest.approx(1.15 * level)
        assert value_at(src["vrec_ab"], mid) == pytest.approx(1.15 * (1 - level))
    text = decks.deck(chain_bench, [], {"nrerl_buf_x1": cdl_ports(tpl, "nrerl_buf_x1"),
                                        "nrerl_inv_x1": cdl_ports(tpl, "nrerl_inv_x1")}, decks.Probes())
    assert f"xrec_a rec_a phi{(m + 4) % 6} a{m + 1} 0 sg13_lv_nmos w=0.3u l=0.13u" in text


def test_stages_take_their_phases_and_the_dut_is_metered(tpl, chain_bench):
    ports = {c: cdl_ports(tpl, c) for c in ("nrerl_buf_x1", "nrerl_inv_x1")}
    text = decks.deck(chain_bench, ["x.spice"], ports, decks.Probes())
    assert "xs0 a0 ab0 a1 ab1 phi0 phi1 phi2 phi3 vdd 0 nrerl_buf_x1" in text
    assert "xs4 a4 ab4 a5 ab5 phi4 phi5 phi0 phi1 vdd 0 nrerl_buf_x1" in text
    assert "xs2 s2_a s2_ab a3 ab3 s2_phi_fi s2_phi_fl s2_phi_bl s2_phi_bi vdd 0 nrerl_inv_x1" in text
    assert "vam_s2_phi_fl phi3 s2_phi_fl 0" in text and "vam_s3_ab ab3 s3_ab 0" in text
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".temp 25" in text and "set num_threads=1" in text
    # every energy source is in the bench's power, no ammeter is
    power = re.search(r"let p_bench = (.*)", text).group(1)
    assert power.count("*i(v") == 6 + 3 + 2 + 1 and "vam_" not in power


def test_clock_stop_holds_every_source(chain_bench):
    stopped = copy.copy(chain_bench)
    stopped.stop_ns = 462.5          # a quarter into phase 3's second rise
    for _, _, points in decks.sources(stopped):
        assert points[-1][0] <= 462.5
    src = {n: p for n, _, p in decks.sources(stopped)}
    assert value_at(src["vphi3"], 900) == value_at(src["vphi3"], 462.5) == pytest.approx(1.15 * 0.25)


def test_measures_are_control_mode_meas_lines(chain_bench):
    probes = decks.Probes()
    decks.probe_arcs(chain_bench, probes, decks.window(2, 8), (0.5, 0.2, 0.8))
    text = "\n".join(probes.lines)
    # buf, buf, inv: Y carries the token where the bit is 0; c = 2 has bit 0
    assert "meas tran r50_y_c2 when v(a3)=0.575 rise=1 from=7.5e-07 to=9e-07" in text
    assert "meas tran f20_y_c2 when v(a3)=0.23 fall=LAST from=$&pk_y_c2 to=1e-06" in text
    assert "fl50_c2 when v(phi3)=0.575 rise=1" in text and "bi50_c2 when v(phi5)=0.575 fall=1" in text


def test_extracted_m_devices_become_subckt_calls():
    text = ".subckt c A Y\nM1 Y A 0 0 sg13_lv_nmos w=1u l=0.13u\nmx2 Y A 0 0 sg13_lv_nmos\nR1 A Y 1\n.ends\n"
    out = decks.as_subckt_devices(text)
    assert "XM1 Y A 0 0 sg13_lv_nmos" in out and "Xmx2 Y A" in out and "R1 A Y 1" in out
    assert decks.subckt_ports(out, "c") == ["A", "Y"]


@pytest.mark.parametrize("make, message", [
    (lambda tpl, b: decks.stage_of(tpl, "nokit_cell"), "unknown cell 'nokit_cell'"),
    (lambda tpl, b: decks.deck(b, [], {"nrerl_buf_x1": ["A", "NOKIT"], "nrerl_inv_x1": ["A"]},
                               decks.Probes()), "ports ['NOKIT'] have no net"),
    (lambda tpl, b: decks.trapezoids([0, 1], 1, 1, 1, 1.0), "pulses overlap"),
    (lambda tpl, b: decks.subckt_ports("* empty\n", "nrerl_buf_x1"), "no .subckt nrerl_buf_x1"),
])
def test_bad_bench_is_one_line(tpl, chain_bench, make, message):
    with pytest.raises(decks.DeckError) as err:
        make(tpl, chain_bench)
    assert message in str(err.value) and "\n" not in str(err.value)


def test_unknown_function_is_refused(tpl):
    odd = copy.deepcopy(tpl)
    odd["cells"]["nrerl_buf_x1"]["function"] = "A & B"
    with pytest.raises(decks.DeckError, match="knows functions A and !A"):
        decks.stage_of(odd, "nrerl_buf_x1")


# ---------------------------------------------------------------- running

def test_log_results_and_missing_ones():
    log = ("r50_y_c3            =  2.150963e-06\nE_BENCH = -3.3e-14 from= 1e-06 to= 2e-06\n"
           "Error: measure  r20_y_c3  when(WHEN) : out of interval\n")
    res = measure.Results(measure.parse_log(log), "run/ngspice.log")
    assert res["r50_y_c3"] == 2.150963e-06 and res["e_bench"] == -3.3e-14
    with pytest.raises(measure.MeasureError, match="measurement r20_y_c3 missing in run/ngspice.log"):
        res["r20_y_c3"]


def test_detuned_scales_only_the_steps():
    assert measure.detuned("x\ntran 5e-10 6.3e-06 0 5e-10\n", 0.97) == "x\ntran 4.85e-10 6.3e-06 0 4.85e-10\n"


# ---------------------------------------------------------------- gates

LIMITS = ("setup", "hold", "max_capacitance")     # checked by brackets, the rest by gate()


@pytest.mark.parametrize("kind", sorted(set(TOL) - set(LIMITS)))
@pytest.mark.parametrize("bench", [1.7, -0.0052])
def test_gate_limits(kind, bench):
    limit = TOL[kind] * abs(bench)
    for side in (+1, -1):
        assert compare.gate(kind, bench + side * limit, bench, TOL[kind]).ok
        assert not compare.gate(kind, bench + side * limit * PAST, bench, TOL[kind]).ok


def test_energy_gate_limits():
    tol, c_pf, vphi, diss = TOL["energy"], 0.0045, 1.15, 0.00069
    for side in (+1, -1):
        at = diss * (1 + side * tol) - c_pf * vphi ** 2
        past = diss * (1 + side * tol * PAST) - c_pf * vphi ** 2
        assert compare.energy_gate("e", at, c_pf, vphi, diss, tol).ok
        assert not compare.energy_gate("e", past, c_pf, vphi, diss, tol).ok


def test_index_gate_limits(tpl):
    tol = tpl["views"]["bench2"]["index_rel_tol"]
    assert compare.index_gate("i", [30 * (1 + tol), 60 * (1 - tol)], [30, 60], tol).ok
    assert not compare.index_gate("i", [30 * (1 + tol * 1.01), 60], [30, 60], tol).ok
    assert not compare.index_gate("i", [30, 60 * (1 - tol * 1.01)], [30, 60], tol).ok
    assert not compare.index_gate("i", [30], [30, 60], tol).ok


def test_limit_tolerance_is_rel_tol_plus_search_steps(tpl):
    keys, lk = tpl["views"]["bench2"], tpl["views"]["liberty"]
    n, grid = keys["search_steps_tol"], lk["search_coarse"] * 2 ** lk["search_steps"]
    hold_span = lk["hold_range_t"][1] - lk["hold_range_t"][0]
    assert compare.limit_tol(tpl, keys, "setup", -13.0, 50) == pytest.approx(
        TOL["setup"] * 13.0 + n * lk["setup_max_t"] / grid * 50)
    assert compare.limit_tol(tpl, keys, "hold", 10.0, 100) == pytest.approx(TOL["hold"] * 10.0 + n * hold_span / grid * 100)
    assert compare.limit_tol(tpl, keys, "max_capacitance", 0.005) == pytest.approx(
        TOL["max_capacitance"] * 0.005 + n * lk["max_cap_hi_ff"] / grid * 1e-3)


# ---------------------------------------------------------------- brackets (a fake bench)

# kind -> (limit, tol, the fake's offset from the ideal map as measured on the
# load cell, sign: +1 where larger values are safer): dyadic numbers, so a run
# aimed at a window's end through an exact map lands on it exactly
BRACKETS = {"setup": (13.25, 0.5, -0.140625, +1), "hold": (10.5, 0.5, 0.078125, +1),
            "max_capacitance": (0.75, 0.125, 0.0, -1)}


def fake_run(tpl, kind, boundary, at_boundary, offset, sign, calls):
    """Stands in for ngspice: a knob gives the ideal map's value plus
    `offset`; the run passes on the safe side of `boundary` and, when
    at_boundary, on it."""
    v0, slope = (0.0, 1.0) if kind == "max_capacitance" else measure.ideal_gap(tpl, kind, 50.0)

    def run(knobs):
        calls.append(len(knobs))
        out = []
        for k in knobs:
            v = max(k, 0.0) if kind == "max_capacitance" else v0 + slope * k + offset
            side = sign * (v - boundary)
            out.append((v, side > 0 or (side == 0 and at_boundary)))
        return out
    return run, (v0, slope)


def fake_bracket(tpl, kind, boundary, at_boundary, offset=0.0):
    limit, tol, _, sign = BRACKETS[kind]
    keys, calls = tpl["views"]["bench2"], []
    run, ideal = fake_run(tpl, kind, boundary, at_boundary, offset, sign, calls)
    b = measure.bracket(run, ideal, limit, tol, sign, "u", keys["bracket_rounds"], keys["bracket_margin_frac"])
    return b, calls


@pytest.mark.parametrize("kind", sorted(BRACKETS))
@pytest.mark.parametrize("end", ["safe", "unsafe"])
def test_bracket_at_its_window_passes_a_hair_past_fails(tpl, kind, end):
    """Runs that land where they are aimed: the fresh limit on the window's
    safe end (a run there passes) or on its unsafe end (a run there fails)
    is ok; a hair past either fails, each in one round."""
    limit, tol, _, sign = BRACKETS[kind]
    out = sign * (1 if end == "safe" else -1)      # the direction past this end
    at = limit + out * tol
    b, _ = fake_bracket(tpl, kind, at, end == "safe")
    assert b.status == "ok" and b.rounds == 1, b.describe()
    assert compare.bracket_gate("x", limit, b).ok
    past, _ = fake_bracket(tpl, kind, at + out * tol * (PAST - 1), end == "safe")
    assert past.status == "fail" and past.rounds == 1, past.describe()
    assert not compare.bracket_gate("x", limit, past).ok


@pytest.mark.parametrize("kind", sorted(BRACKETS))
def test_bracket_of_a_right_limit_takes_at_most_two_rounds(tpl, kind):
    """The usual case, runs off the ideal map as on the load cell (setup's
    gap 0.14 ns short, hold's 0.07-0.11 ns over): the fresh limit near the
    Liberty's is ok in two rounds, four runs."""
    limit, _, offset, _ = BRACKETS[kind]
    b, calls = fake_bracket(tpl, kind, limit, True, offset)
    assert b.status == "ok" and b.rounds <= 2 and sum(calls) <= 4, b.describe()


@pytest.mark.parametrize("kind", sorted(BRACKETS))
@pytest.mark.parametrize("end", ["safe", "unsafe"])
def test_bracket_off_the_map_fails_a_limit_past_its_window(tpl, kind, end):
    """Runs off the ideal map: a fresh limit twice the margin past either
    end is a decided failure."""
    limit, tol, offset, sign = BRACKETS[kind]
    out = sign * (1 if end == "safe" else -1)
    margin = tpl["views"]["bench2"]["bracket_margin_frac"] * tol
    b, _ = fake_bracket(tpl, kind, limit + out * (tol + 2 * margin), True, offset)
    assert b.status == "fail", b.describe()


def test_bracket_undecided_is_a_failure(tpl):
    """A run that never lands where it is aimed: undecided after
    bracket_rounds rounds, which fails the gate."""
    keys, limit, tol = tpl["views"]["bench2"], 13.25, 0.5
    n = []

    def run(knobs):     # every run passes 2 tol beyond the safe end, whatever its knob
        n.append(len(knobs))
        return [(limit + 3 * tol, True) for _ in knobs]
    b = measure.bracket(run, (50.0, -1.0), limit, tol, +1, "ns", keys["bracket_rounds"], keys["bracket_margin_frac"])
    assert b.status == "undecided" and b.rounds == len(n) == keys["bracket_rounds"]
    assert not compare.bracket_gate("A setup", limit, b).ok


def test_bracket_run_that_cannot_be_made_raises(tpl):
    keys = tpl["views"]["bench2"]

    def run(knobs):
        raise measure.MeasureError("ngspice failed")
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        measure.bracket(run, (0.0, 1.0), 13.25, 0.5, +1, "ns", keys["bracket_rounds"], keys["bracket_margin_frac"])
    with pytest.raises(measure.MeasureError, match="1 results for 2 runs"):
        measure.bracket(lambda knobs: [(13.25, True)], (0.0, 1.0), 13.25, 0.5, +1, "ns", 3, 0.5)


# ---------------------------------------------------------------- parts (a fake bench)

class FakeRuns:
    """Stands in for ngspice (measure.Runs): what a right bench measures for
    the Liberty `truth`: its own table values, capacitances and leakage; a
    token run passes where truth's setup or hold says and measures the
    ideal map's gap plus `offset`; a load run passes up to truth's extra
    load."""

    def __init__(self, tpl, truth, h, offset=0.1):
        self.tpl, self.cell, self.h, self.offset = tpl, truth, h, offset

    def tables(self, t_ns, extras):
        span, cell, out = compare.slew_span(self.tpl), self.cell, {"arcs": {}, "energy": {}}
        for t in cell.tables:
            i = compare.end_at(t.index_1, t_ns, span) if t.kind in compare.ARCS else None
            for j, c in enumerate(t.index_2 if i is not None else []):
                key = (t.pin, compare.x_of(c, t.index_2[0]))
                if t.kind == "rise_power":
                    out["energy"][key] = (t.at(i, j) + c * self.h.vphi_v ** 2 + cell.leakage_pw
                                          * self.tpl["phases"]["count"] * t_ns * compare.PJ_PER_PW_NS)
                else:
                    out["arcs"].setdefault(key, {})[t.kind] = t.at(i, j)
        out["caps"] = {p: info["capacitance"] for p, info in cell.pins.items() if "capacitance" in info}
        out["caps"].update({p: liberty.find_table(cell, "cell_rise", p).index_2[0] for p in ("Y", "YB")})
        return out

    def leakage(self, t_ns):
        return self.cell.leakage_pw

    def gaps(self, kind, t_ns, knobs, tag):
        limit = compare.token_limits(self.tpl, self.cell, kind, t_ns)[0]
        v0, slope = measure.ideal_gap(self.tpl, kind, t_ns)
        return [(v0 + slope * k + self.offset, v0 + slope * k + self.offset >= limit) for k in knobs]

    def loads(self, corner, t_list_ns, knobs, tag):
        x_max = min(compare.cap_limit(self.cell, p)[1] for p in ("Y", "YB"))
        return [(max(k, 0.0), max(k, 0.0) <= x_max) for k in knobs]


def verdicts_of(tpl, cell, h, runs):
    """{part name: its verdicts} of every part of a cell's check."""
    keys = tpl["views"]["bench2"]
    return {p.name: compare.judge_part(tpl, keys, cell, h, p, compare.measure_part(tpl, keys, cell, runs, p))
            for p in compare.parts(tpl, cell)}


def failing_parts(case_tpl, text, tmp_path):
    """{part: its failing entries} of a (damaged) case file against a bench
    that measures the clean one."""
    h, clean = read_text(case_text(), tmp_path, "clean.lib")
    _, cell = read_text(text, tmp_path, "damaged.lib")
    made = verdicts_of(case_tpl, cell, h, FakeRuns(case_tpl, clean, h))
    return {part: [v.entry for v in vs if not v.ok] for part, vs in made.items() if any(not v.ok for v in vs)}


def failing(case_tpl, text, tmp_path):
    return [e for entries in failing_parts(case_tpl, text, tmp_path).values() for e in entries]


def test_parts_pass_the_right_values(case_tpl, tmp_path):
    assert failing(case_tpl, case_text(), tmp_path) == []


def test_parts_of_the_case_file(case_tpl, tmp_path):
    _, cell = read_text(case_text(), tmp_path)
    assert [p.name for p in compare.parts(case_tpl, cell)] == [
        "static", "tables-T50", "tables-T100", "hold-T50", "hold-T100", "setup-T50", "setup-T100",
        "leakage", "max_capacitance"]


def swap(text, a, b):
    assert a in text and b in text
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


Y_RISE = '"1.0145, 1.07", \\\n            "0.964, 1.01"'
Y_FALL = '"1.78, 1.9", \\\n            "1.613, 1.75"'
DAMAGES = {
    "Y cell_rise replaced by its cell_fall": (lambda t: t.replace(Y_RISE, Y_FALL), r"Y cell_rise \["),
    "Y cell_fall measured from PHI_FL's rise (+4 T)":
        (lambda t: t.replace(Y_FALL, '"201.78, 201.9", \\\n            "401.613, 401.75"'), r"Y cell_fall \["),
    "Y cell_fall related to PHI_FL": (lambda t: t.replace(
        'related_pin : "PHI_BI";\n        timing_type : falling_edge;\n        cell_fall (nrerl_buf_x1_Y_delay)',
        'related_pin : "PHI_FL";\n        timing_type : falling_edge;\n        cell_fall (nrerl_buf_x1_Y_delay)'),
        r"Y (cell_fall|fall_transition) related_pin"),
    "YB rise and fall transitions swapped": (lambda t: swap(
        t, '"53.33, 54.9", \\\n            "103.31, 105.9"', '"58.28, 60.1", \\\n            "112.81, 115.9"'),
        r"YB (rise|fall)_transition \["),
    "a rise_power doubled": (lambda t: t.replace("-0.00514925", "-0.0102985"),
                             r"Y rise_power \[T 50 ns, C 0.0045 pF\] dissipation"),
    "setup and hold swapped": (lambda t: swap(t, '"13.1415, 13.5285"', '"10.4251, 14.174"'),
                               r"A?B? (setup|hold) \["),
    "PHI_FL capacitance doubled": (lambda t: t.replace("0.01366", "0.02732"), "PHI_FL capacitance"),
    # max_capacitance is checked as the extra load over the tables' own base
    "YB's index_2 based on A": (lambda t: t.replace('index_2 ("0.0035, 0.0045")', 'index_2 ("0.0045, 0.0055")'),
                                r"YB (\w+ index_2\[0\]|rise_power|max_capacitance)"),
    # rise_power holds the dissipation less the leakage over a bit period: a
    # wrong leakage shows there too
    "leakage doubled": (lambda t: t.replace("392.55", "785.1"), r"(cell_leakage_power|YB? rise_power .* dissipation)"),
    "max_capacitance doubled": (lambda t: t.replace("max_capacitance : 0.0055", "max_capacitance : 0.011"),
                                "Y max_capacitance"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_parts_catch_damage(case_tpl, tmp_path, damage):
    edit, entry = DAMAGES[damage]
    bad = failing(case_tpl, edit(case_text()), tmp_path)
    assert bad, f"{damage}: not caught"
    assert all(re.match(entry, e) for e in bad), f"{damage}: other entries fail too: {bad}"


def without_timing(text, pins, ttype):
    """The case file without the `ttype` timing groups of these pins."""
    for pin in pins:
        head = f"    pin ({pin}) {{\n"
        start = text.index(head)
        group = re.compile(r'      timing \(\) \{\n        related_pin : "PHI_FL";\n        timing_type : '
                           + ttype + r';\n.*?\n      \}\n', re.S)
        text = text[:start] + group.sub("", text[start:], count=1)
    return text


# a Liberty lacking an entry fails every part that checks it
MISSING = {
    "A's setup table": (lambda t: without_timing(t, ["A"], "setup_rising"),
                        {"static": r"A setup related_pin", "setup-T50": r"A setup \[T 50 ns\]",
                         "setup-T100": r"A setup \[T 100 ns\]"}),
    "every hold table": (lambda t: without_timing(t, ["A", "AB"], "hold_rising"),
                         {"static": r"A?B? hold related_pin", "hold-T50": r"A?B? hold \[T 50 ns\]",
                          "hold-T100": r"A?B? hold \[T 100 ns\]"}),
    "Y max_capacitance": (lambda t: t.replace("      max_capacitance : 0.0055;\n", ""),
                          {"max_capacitance": r"Y max_capacitance$"}),
    "YB max_transition": (lambda t: t.replace("      max_transition : 115.9;\n", ""),
                          {"tables-T100": r"YB max_transition$"}),
    "cell_leakage_power": (lambda t: t.replace("    cell_leakage_power : 392.55;\n", ""),
                           {"leakage": r"cell_leakage_power$", "tables-T50": r"YB? rise_power .* dissipation",
                            "tables-T100": r"YB? rise_power .* dissipation"}),
    "Y cell_fall": (lambda t: re.sub(r"        cell_fall \(nrerl_buf_x1_Y_delay\) \{.*?\n        \}\n", "", t,
                                     count=1, flags=re.S),
                    {"static": r"Y cell_fall$", "tables-T50": r"Y cell_fall \[T 50 ns\]$",
                     "tables-T100": r"Y cell_fall \[T 100 ns\]$"}),
}


@pytest.mark.parametrize("lack", sorted(MISSING))
def test_parts_fail_a_missing_entry(case_tpl, tmp_path, lack):
    edit, want = MISSING[lack]
    text = edit(case_text())
    assert text != case_text()
    bad = failing_parts(case_tpl, text, tmp_path)
    assert sorted(bad) == sorted(want), bad
    for part, entry in want.items():
        assert all(re.match(entry, e) for e in bad[part]), (part, bad[part])


# ---------------------------------------------------------------- the parts make the old judge's verdicts

def old_judge_names(tpl, cell):
    """The entry names the single judge before the split into parts made
    for a Liberty (its loops, kept here as names): the header's thresholds;
    per Y/YB table its related pin, timing type, index_1, index_2 base and
    four corners (a missing table one name); the pin capacitances; per
    constraint table its related pin and both ends; leakage, max_capacitance
    and max_transition where the Liberty has them."""
    span = compare.slew_span(tpl)
    out = [f"header {k}_{s}" for k in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                       "slew_upper_threshold_pct") for s in ("rise", "fall")]
    for pin in ("Y", "YB"):
        for kind, (_, ttype) in compare.ARCS.items():
            t = liberty.find_table(cell, kind, pin)
            if t is None:
                out.append(f"{pin} {kind}")
                continue
            out += [f"{pin} {kind} related_pin"] + [f"{pin} {kind} timing_type"] * bool(ttype)
            out += [f"{pin} {kind} index_1", f"{pin} {kind} index_2[0] (load C_in)"]
            out += [f"{pin} {kind} [T {compare.t_of(t.index_1[i], span):g} ns, C {t.index_2[j]:g} pF]"
                    + " dissipation" * (kind == "rise_power")
                    for i in (0, len(t.index_1) - 1) for j in (0, len(t.index_2) - 1)]
    out += [f"{p} capacitance" for p in ("A", "AB", *tpl["cells"][cell.name]["phases"])]
    for name, (kind, ttype) in compare.CONSTRAINTS.items():
        for t in [t for t in cell.tables if t.kind == kind and t.timing_type == ttype]:
            out += [f"{t.pin} {name} related_pin"] + [
                f"{t.pin} {name} [T {compare.t_of(t.index_1[i], span):g} ns]" for i in (0, len(t.index_1) - 1)]
    out += ["cell_leakage_power"] * (cell.leakage_pw is not None)
    return out + [f"{p} {a}" for a in ("max_capacitance", "max_transition") for p in ("Y", "YB")
                  if a in cell.pins.get(p, {})]


def liberty_path(tpl, pvt, vphi_v):
    """views/nrerl_<pvt>_<v>V_<temp>C.lib, as the kit names its own (1p20V, m40C)."""
    volts = f"{vphi_v:.2f}".replace(".", "p")
    temp = f"{pvt['temp_c']:g}".replace("-", "m")
    return tmpl.ROOT / tpl["views"]["dir"] / f"nrerl_{pvt['name']}_{volts}V_{temp}C.lib"


def committed(tpl, pvt_name, cell_name):
    """(path, header, cell) of a claimed point's committed Liberty."""
    pvt, vphi, _ = next(p for p in tmpl.claimed_pvts(tpl) if p[0]["name"] == pvt_name)
    path = liberty_path(tpl, pvt, vphi)
    h, lib = liberty.read(path)
    return path, h, liberty.cell(lib, cell_name, h, str(path))


CLAIMED = [(pvt["name"], cell) for pvt, _, cells in tmpl.claimed_pvts(tmpl.load()) for cell in cells]


@pytest.mark.parametrize("pvt_name, cell", CLAIMED, ids=[f"{p}-{c}" for p, c in CLAIMED])
def test_parts_make_each_old_verdict_once(tpl, pvt_name, cell):
    """On the committed Liberty, with a bench measuring its own values: the
    parts' verdicts are the old single judge's, each made by one part, all ok."""
    _, h, c = committed(tpl, pvt_name, cell)
    made = verdicts_of(tpl, c, h, FakeRuns(tpl, c, h))
    names = [v.entry for vs in made.values() for v in vs]
    assert len(set(names)) == len(names), sorted(n for n in names if names.count(n) > 1)
    assert sorted(names) == sorted(old_judge_names(tpl, c))
    assert all(v.ok for vs in made.values() for v in vs), [v.line() for vs in made.values() for v in vs if not v.ok]


# ---------------------------------------------------------------- the bench on the extracted cells

def built(request, tpl):
    """Every template cell's layout, made once a run (bench2 extracts it)."""
    for c in tpl["cells"]:
        cell_gds_of(request.config, tpl, c)


def nominal_point(request, tpl, name):
    built(request, tpl)
    pvt, vphi, _ = tmpl.nominal(tpl)
    return measure.Point(tpl, tpl["views"]["bench2"], pvt["corner"], pvt["temp_c"], vphi,
                         shared_dir(request.config, f"bench2-{name}"), [tpl["views"]["liberty"]["load_cell"]])


def nominal_liberty(tpl):
    """(header, load cell) of the nominal PVT point's committed Liberty."""
    pvt, _, _ = tmpl.nominal(tpl)
    _, h, cell = committed(tpl, pvt["name"], tpl["views"]["liberty"]["load_cell"])
    return h, cell


@pytest.fixture(scope="module")
def load_tables(request, tpl):
    """The load cell as DUT at the nominal PVT and T, with and without a
    quarter of the max_capacitance search range on each output: the runs
    side by side."""
    cell, t_ns = tpl["views"]["liberty"]["load_cell"], tpl["views"]["nominal_t_ns"]
    x_ff = tpl["views"]["liberty"]["max_cap_hi_ff"] / 4

    def make():
        pt = nominal_point(request, tpl, "tables")
        return measure.tables(pt, cell, t_ns, [("Y", x_ff), ("YB", x_ff)]), x_ff
    return shared(request.config, "bench2-load-tables", make)


def test_bench_reads_the_same_input_capacitance_on_two_stages(load_tables):
    got, _ = load_tables
    caps = got["caps"]     # the DUT is the load cell: its A/AB against the next stage's
    for pin, load in (("A", "Y"), ("AB", "YB")):
        assert compare.gate(pin, caps[pin], caps[load], TOL["capacitance"]).ok, caps


def test_bench_energy_grows_with_load(load_tables):
    got, x_ff = load_tables
    for pin in ("Y", "YB"):
        assert 0 < got["energy"][(pin, 0.0)] < got["energy"][(pin, x_ff)]
        assert got["arcs"][(pin, 0.0)]["cell_rise"] < got["arcs"][(pin, x_ff)]["cell_rise"]


def test_bench_catches_damage_in_measured_values(tpl, load_tables):
    got, _ = load_tables
    t_ns = tpl["views"]["nominal_t_ns"]
    ph = decks.phases_of(tpl, t_ns, 1.0)
    s = tpl["views"]["liberty"]["dut_stage"]
    # the fall from PHI_FL's 50 % rise instead of PHI_BI's 50 % fall
    edge_ns = (ph.high_end_ns(ph.pin_phase(s, "PHI_BI"), 0) + ph.fall_end_ns(ph.pin_phase(s, "PHI_BI"), 0)) / 2 \
        - (ph.start_ns(ph.pin_phase(s, "PHI_FL"), 0) + ph.rise_end_ns(ph.pin_phase(s, "PHI_FL"), 0)) / 2
    for pin in ("Y", "YB"):
        arcs = got["arcs"][(pin, 0.0)]
        for kind, wrong in (("cell_rise", arcs["cell_fall"]), ("cell_rise", 2 * arcs["cell_rise"]),
                            ("cell_fall", arcs["cell_fall"] + edge_ns), ("cell_fall", arcs["cell_rise"]),
                            ("cell_fall", arcs["cell_fall"] / 2)):
            assert not compare.gate(kind, wrong, arcs[kind], TOL[kind]).ok, (pin, kind, wrong, arcs)
    yb = got["arcs"][("YB", 0.0)]
    assert not compare.gate("rise_transition", yb["fall_transition"], yb["rise_transition"],
                            TOL["rise_transition"]).ok


@pytest.fixture(scope="module")
def load_constraints(request, tpl):
    """The load cell at the nominal PVT point and the smallest T: its setup
    bracket at the committed Liberty's hold value, its hold bracket at the
    setup value, side by side."""
    cell, t_ns, keys = tpl["views"]["liberty"]["load_cell"], min(tpl["sim"]["t_ns"]), tpl["views"]["bench2"]

    def make():
        runs = measure.Runs(nominal_point(request, tpl, "constraints"), cell)
        _, lib = nominal_liberty(tpl)
        (setup_ns,), (hold_ns,) = (compare.token_limits(tpl, lib, n, t_ns) for n in ("setup", "hold"))
        at = {"setup": hold_ns, "hold": setup_ns}
        return compare.side_by_side(lambda n: compare.token_bracket(
            tpl, keys, runs, n, t_ns, at[n], compare.limit_tol(tpl, keys, n, at[n], t_ns)), at)
    return shared(request.config, "bench2-load-constraints", make)


def test_bench_tells_setup_from_hold(load_constraints):
    """Setup for hold and hold for setup, at T = 50 ns, both fail (decided)."""
    for kind, b in load_constraints.items():
        assert b.status == "fail", f"{kind} bracket at the other's value: {b.describe()}: raise views.liberty.search_steps"


BITES = [(kind, side) for kind in LIMITS for side in (+1, -1)]


@pytest.mark.parametrize("kind, side", BITES, ids=[f"{k}-{'up' if s > 0 else 'down'}" for k, s in BITES])
def test_bracket_fails_a_limit_moved_past_its_window(request, tpl, kind, side):
    """The load cell at the nominal PVT point and T: its committed limit
    moved by its window plus one search step, up or down, fails."""
    cell, t_ns, keys = tpl["views"]["liberty"]["load_cell"], tpl["views"]["nominal_t_ns"], tpl["views"]["bench2"]
    runs = measure.Runs(nominal_point(request, tpl, f"bite-{kind}-{side:+d}"), cell)
    _, lib = nominal_liberty(tpl)
    step = compare.search_steps_of(tpl)[kind]
    if kind == "max_capacitance":
        lib_pf, x_ff = compare.cap_limit(lib, "Y")
        tol = compare.limit_tol(tpl, keys, kind, lib_pf) * 1e3
        b = compare.cap_bracket(tpl, keys, runs, x_ff + side * (tol + step), tol, "moved")
    else:
        (limit,) = compare.token_limits(tpl, lib, kind, t_ns)
        tol = compare.limit_tol(tpl, keys, kind, limit, t_ns)
        b = compare.token_bracket(tpl, keys, runs, kind, t_ns, limit + side * (tol + step * t_ns), tol)
    assert b.status == "fail", b.describe()


FAKE_NGSPICE = """#!/bin/sh
# DELIBERATE TEST BUG (tests/test_bench2.py): an ngspice that makes no run.
# It writes the log named after -o with: {what}; and exits {rc}.
printf '{log}' > "$4"
exit {rc}
"""
BROKEN_RUNS = {
    "a log without its measurements": ("Simulation executed\\n", 0),
    "a run cut short": ("fl50_c2 = 1.0e-07\\nr50_y_c2 = 1.2e-07\\n", 1),
}


@pytest.mark.parametrize("broken", sorted(BROKEN_RUNS))
def test_bracket_run_that_cannot_be_made_raises_on_the_bench(request, tpl, tmp_path, monkeypatch, broken):
    """A broken ngspice run is an error, never a side of a bracket."""
    log, rc = BROKEN_RUNS[broken]
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(FAKE_NGSPICE.format(what=broken, log=log, rc=rc))
    (fake / "ngspice").chmod(0o755)
    runs = measure.Runs(nominal_point(request, tpl, "broken"), tpl["views"]["liberty"]["load_cell"])
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    keys = tpl["views"]["bench2"]
    with pytest.raises(measure.MeasureError):
        compare.token_bracket(tpl, keys, runs, "setup", 50.0, 13.0, 0.5)
    with pytest.raises(measure.MeasureError):
        compare.cap_bracket(tpl, keys, runs, 0.7, 0.1, "broken")


FAKE_NGSPICE_COPY = """#!/bin/sh
# DELIBERATE TEST BUG (tests/test_bench2.py): an ngspice that makes no run.
# It copies a saved log, garbled by the test, to the log named after -o
# (none when the test removed it) and exits 0.
{copy}
exit 0
"""
# a saved log of the bench (its tables run at the nominal T) as ngspice.log
NGSPICE_LOG_GARBLES = {
    "the log removed": None,
    "the log cut short": lambda text: text[:len(text) // 2],
    "a measurement's value changed": lambda text: re.sub(r"^(e_bench\s+=\s+\d\.\d\d\d)\d", r"\1X", text, count=1,
                                                         flags=re.M),
}


@pytest.mark.parametrize("garble", NGSPICE_LOG_GARBLES)
def test_ngspice_log_garbled_raises(request, tpl, load_tables, tmp_path, monkeypatch, garble):
    """measure.run on a real ngspice log of this run: whole, every measurement
    reads; removed, cut short or with one value changed, a measurement the
    bench asks for raises (a changed value is unread, never another number)."""
    cell, t_ns = tpl["views"]["liberty"]["load_cell"], tpl["views"]["nominal_t_ns"]
    saved = shared_dir(request.config, "bench2-tables") / cell / f"D_{measure._tag(t_ns, {})}" / "ngspice.log"
    text = saved.read_text()
    clean = measure.parse_log(text)
    assert "e_bench" in clean
    edit = NGSPICE_LOG_GARBLES[garble]
    copy = ""
    if edit:
        bad = edit(text)
        assert bad != text
        (tmp_path / "saved.log").write_text(bad)
        copy = f'cp "{tmp_path / "saved.log"}" "$4"'
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(FAKE_NGSPICE_COPY.format(copy=copy))
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    (tmp_path / "run").mkdir()
    with pytest.raises(measure.MeasureError):
        res = measure.run("* bench2 deck\n", tmp_path / "run", {})
        [res[name] for name in clean]


def test_bracket_run_without_its_netlist_raises(request, tpl):
    cell = tpl["views"]["liberty"]["load_cell"]
    pt = copy.copy(nominal_point(request, tpl, "no-netlist"))
    pt.texts = {}        # deliberate test bug: the point's copy lost its netlists
    keys = tpl["views"]["bench2"]
    with pytest.raises(measure.MeasureError, match=f"no netlist of {cell}"):
        compare.token_bracket(tpl, keys, measure.Runs(pt, cell), "hold", 50.0, 10.0, 0.5)
    with pytest.raises(measure.MeasureError, match=f"no netlist of {cell}"):
        compare.cap_bracket(tpl, keys, measure.Runs(pt, cell), 0.7, 0.1, "no-netlist")


# ---------------------------------------------------------------- every claimed Liberty, part by part

CLAIMED_PARTS = [(p, c, part.name) for p, c in CLAIMED
                 for part in compare.parts(tmpl.load(), committed(tmpl.load(), p, c)[2])]


@pytest.mark.parametrize("pvt_name, cell, part", CLAIMED_PARTS, ids=[f"{p}-{c}-{part}" for p, c, part in CLAIMED_PARTS])
def test_liberty_agrees_with_bench2(request, tpl, pvt_name, cell, part):
    path, _, _ = committed(tpl, pvt_name, cell)
    if part != "static":
        built(request, tpl)
    verdicts = compare.check(tpl, path, cell, shared_dir(request.config, f"bench2-{path.stem}-{cell}-{part}"),
                             only=[part])
    count_entries(request, len(verdicts))
    bad = [v.line() for v in verdicts if not v.ok]
    assert verdicts and not bad, "\n".join(bad)


def test_cli_bad_input_is_one_line(tmp_path, capsys, monkeypatch):
    assert compare.main([str(tmp_path / "missing.lib"), "nrerl_buf_x1"]) == 2
    assert compare.main([str(CASE), "nrerl_nand2_x1"]) == 2
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert compare.main([str(CASE), "nrerl_buf_x1", "--workdir", str(tmp_path)]) == 2
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 3 and all(line.startswith("error: ") for line in err)
    assert "missing.lib" in err[0] and "no cell nrerl_nand2_x1" in err[1] and "nokit" in err[2]
