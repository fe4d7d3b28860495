"""bench2, the Liberty's second bench: its Liberty reader, its decks, its
gates (each at and past its limit, and the damages it must catch), its
measurement, and every claimed Liberty against it."""
import copy
import re
from pathlib import Path

import pytest

from bench2 import compare, decks, liberty, measure
from conftest import cell_gds_of, shared, shared_dir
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
    setups = compare.constraint_tables(cell, "setup")
    assert [t.pin for t in setups] == ["A", "AB"] and setups[0].values == [[13.1415], [13.5285]]
    assert compare.constraint_tables(cell, "hold")[0].index_2 == []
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


# ---------------------------------------------------------------- running and searching

def test_log_results_and_missing_ones():
    log = ("r50_y_c3            =  2.150963e-06\nE_BENCH = -3.3e-14 from= 1e-06 to= 2e-06\n"
           "Error: measure  r20_y_c3  when(WHEN) : out of interval\n")
    res = measure.Results(measure.parse_log(log), "run/ngspice.log")
    assert res["r50_y_c3"] == 2.150963e-06 and res["e_bench"] == -3.3e-14
    with pytest.raises(measure.MeasureError, match="measurement r20_y_c3 missing in run/ngspice.log"):
        res["r20_y_c3"]


def test_detuned_scales_only_the_steps():
    assert measure.detuned("x\ntran 5e-10 6.3e-06 0 5e-10\n", 0.97) == "x\ntran 4.85e-10 6.3e-06 0 4.85e-10\n"


@pytest.mark.parametrize("good, bad, edge, want, runs", [(0.0, 1.0, 0.3, 0.28125, 6), (1.0, 0.0, 0.3, 0.3125, 7)])
def test_search_stops_on_the_grid_next_to_the_edge(good, bad, edge, want, runs):
    """4 strides of 0.25 to the first failure, then 3 halvings: the grid is
    (1/4)/8 = 1/32 wide, and the answer the last passing point of it."""
    calls = []

    def passes(v):
        calls.append(v)
        return (v <= edge if good < bad else v >= edge), v
    assert measure.search(passes, good, bad, 4, 3, "x") == (want, want)
    assert len(calls) == runs   # the passing end, strides to the first failure, 3 halvings


def test_search_takes_the_first_failure_from_the_passing_side():
    """A pass beyond a failure (the clamps' race near a limit) is not the limit."""
    fails = lambda v: 0.5 <= v < 0.6  # noqa: E731
    assert measure.search(lambda v: (not fails(v), v), 0.0, 1.0, 4, 3, "x") == (0.46875, 0.46875)


def test_search_ends():
    assert measure.search(lambda v: (True, v), 0.0, 2.0, 4, 3, "x") == (2.0, 2.0)   # nothing fails: the far end
    with pytest.raises(measure.MeasureError, match="setup of c: full swing fails already at .* passing end 0$"):
        measure.search(lambda v: (False, v), 0.0, 2.0, 4, 3, "setup of c")


# ---------------------------------------------------------------- gates

@pytest.mark.parametrize("kind", sorted(TOL))
@pytest.mark.parametrize("bench", [1.7, -0.0052])
def test_gate_limits(kind, bench):
    slack = 0.3 if kind in ("setup", "hold", "max_capacitance") else 0.0
    limit = TOL[kind] * abs(bench) + slack
    for side in (+1, -1):
        assert compare.gate(kind, bench + side * limit, bench, TOL[kind], slack).ok
        assert not compare.gate(kind, bench + side * limit * PAST, bench, TOL[kind], slack).ok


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


def measured_from(tpl, cell, h):
    """What a right bench would measure for the case file: its own values."""
    span, tables = compare.slew_span(tpl), {}
    for t in cell.tables:
        if t.kind not in compare.ARCS:
            continue
        for i, i1 in enumerate(t.index_1):
            run = tables.setdefault(compare.t_of(i1, span), {"arcs": {}, "energy": {}})
            for j, c in enumerate(t.index_2):
                key = (t.pin, compare.x_of(c, t.index_2[0]))
                if t.kind == "rise_power":
                    period_ns = tpl["phases"]["count"] * compare.t_of(i1, span)
                    run["energy"][key] = (t.at(i, j) + c * h.vphi_v ** 2
                                          + cell.leakage_pw * period_ns * compare.PJ_PER_PW_NS)
                else:
                    run["arcs"].setdefault(key, {})[t.kind] = t.at(i, j)
    caps = {p: info["capacitance"] for p, info in cell.pins.items() if "capacitance" in info}
    caps.update({p: liberty.find_table(cell, "cell_rise", p).index_2[0] for p in ("Y", "YB")})

    def constraint(name):
        return {compare.t_of(i1, span): t.at(i) for t in compare.constraint_tables(cell, name)
                for i, i1 in enumerate(t.index_1)}
    return {"tables": tables, "caps": caps, "setup": constraint("setup"), "hold": constraint("hold"),
            "leakage": cell.leakage_pw,
            "max_capacitance": {p: cell.pins[p]["max_capacitance"] for p in ("Y", "YB")}}


def failing(case_tpl, text, tmp_path):
    _, clean = read_text(case_text(), tmp_path, "clean.lib")
    h, cell = read_text(text, tmp_path, "damaged.lib")
    got = measured_from(case_tpl, clean, h)
    return [v.entry for v in compare.judge(case_tpl, case_tpl["views"]["bench2"], cell, h, got) if not v.ok]


def test_judge_passes_the_right_values(case_tpl, tmp_path):
    assert failing(case_tpl, case_text(), tmp_path) == []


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
    "YB's index_2 based on A": (lambda t: t.replace('index_2 ("0.0035, 0.0045")', 'index_2 ("0.0045, 0.0055")'),
                                r"YB (\w+ index_2\[0\]|rise_power)"),
    # rise_power holds the dissipation less the leakage over a bit period: a
    # wrong leakage shows there too
    "leakage doubled": (lambda t: t.replace("392.55", "785.1"), r"(cell_leakage_power|YB? rise_power .* dissipation)"),
    "max_capacitance doubled": (lambda t: t.replace("max_capacitance : 0.0055", "max_capacitance : 0.011"),
                                "Y max_capacitance"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_judge_catches_damage(case_tpl, tmp_path, damage):
    edit, entry = DAMAGES[damage]
    bad = failing(case_tpl, edit(case_text()), tmp_path)
    assert bad, f"{damage}: not caught"
    assert all(re.match(entry, e) for e in bad), f"{damage}: other entries fail too: {bad}"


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


@pytest.fixture(scope="module")
def load_tables(request, tpl):
    """The load cell as DUT at the nominal PVT and T, with and without a
    quarter of the max_capacitance search range on each output."""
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
    """Setup and hold of the load cell at the nominal PVT, the smallest T."""
    cell, t_ns = tpl["views"]["liberty"]["load_cell"], min(tpl["sim"]["t_ns"])

    def make():
        pt = nominal_point(request, tpl, "constraints")
        return measure.setup(pt, cell, t_ns), measure.hold(pt, cell, t_ns), t_ns
    return shared(request.config, "bench2-load-constraints", make)


def test_bench_tells_setup_from_hold(tpl, load_constraints):
    setup_ns, hold_ns, t_ns = load_constraints
    steps = measure.search_steps_of(tpl)
    n = tpl["views"]["bench2"]["search_steps_tol"]
    caught = [not compare.gate("setup", hold_ns, setup_ns, TOL["setup"], n * steps["setup"] * t_ns).ok,
              not compare.gate("hold", setup_ns, hold_ns, TOL["hold"], n * steps["hold"] * t_ns).ok]
    assert any(caught), (f"setup {setup_ns:.3f} ns and hold {hold_ns:.3f} ns at T = {t_ns:g} ns differ by less "
                         f"than the searches' step ({steps['setup'] * t_ns:g} / {steps['hold'] * t_ns:g} ns): "
                         f"raise views.liberty.search_steps")


# ---------------------------------------------------------------- every claimed Liberty

def liberty_path(tpl, pvt, vphi_v):
    """views/nrerl_<pvt>_<v>V_<temp>C.lib, as the kit names its own (1p20V, m40C)."""
    volts = f"{vphi_v:.2f}".replace(".", "p")
    temp = f"{pvt['temp_c']:g}".replace("-", "m")
    return tmpl.ROOT / tpl["views"]["dir"] / f"nrerl_{pvt['name']}_{volts}V_{temp}C.lib"


CLAIMED = [(pvt["name"], cell) for pvt, _, cells in tmpl.claimed_pvts(tmpl.load()) for cell in cells]


@pytest.mark.parametrize("pvt_name, cell", CLAIMED, ids=[f"{p}-{c}" for p, c in CLAIMED])
def test_liberty_agrees_with_bench2(request, tpl, pvt_name, cell):
    pvt, vphi, _ = next(p for p in tmpl.claimed_pvts(tpl) if p[0]["name"] == pvt_name)
    path = liberty_path(tpl, pvt, vphi)
    built(request, tpl)
    verdicts = compare.check(tpl, path, cell, shared_dir(request.config, f"bench2-{path.stem}-{cell}"))
    bad = [v.line() for v in verdicts if not v.ok]
    assert not bad, "\n".join(bad)


def test_cli_bad_input_is_one_line(tmp_path, capsys, monkeypatch):
    assert compare.main([str(tmp_path / "missing.lib"), "nrerl_buf_x1"]) == 2
    assert compare.main([str(CASE), "nrerl_nand2_x1"]) == 2
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert compare.main([str(CASE), "nrerl_buf_x1", "--workdir", str(tmp_path)]) == 2
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 3 and all(line.startswith("error: ") for line in err)
    assert "missing.lib" in err[0] and "no cell nrerl_nand2_x1" in err[1] and "nokit" in err[2]
