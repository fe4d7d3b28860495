"""Energy per bit of delay against the kit's flop (nrerl.per_bit): the per-bit
sum, the kit chain's clock-driver figure against the kit Liberty's CLK pin,
and the README's table against a fresh run."""
import pytest

from conftest import kit_runs_of
from nrerl import kit, per_bit, views
from nrerl import template as tmpl

README = tmpl.ROOT / "README.md"


@pytest.fixture(scope="session")
def kit_runs(request, tpl):
    """kit_chain at the nominal PVT point (views.pvt, supply.claims) at every T of sim.t_ns."""
    return kit_runs_of(request.config, tpl)


@pytest.fixture(scope="session")
def clock_pin(tpl):
    """(CLK capacitance fF of the kit Liberty, vdd_v, ratio band) of the reference flop."""
    ref = tpl["sim"]["kit_reference"]
    cap = per_bit.kit_pin_cap_ff(kit.path(ref["liberty"]).read_text(), ref["cell"], "CLK")
    return cap, ref["vdd_v"], ref["clock_pin_ratio"]


# ---------------------------------------------------------------- per-bit sum

def test_per_bit_of_delay_hand_case():
    # 0.85 fJ a stage, six stages a bit period: 5.1 fJ a bit
    assert per_bit.per_bit_of_delay(0.85, 6) == pytest.approx(5.1, rel=1e-12)
    assert per_bit.per_bit_of_delay(2.0, 4) == 8.0


@pytest.mark.parametrize("stage_fj, count", [(0.85, 0), (0.85, 1.5), (0.85, True), (0.0, 6), (-1.0, 6),
                                             (float("nan"), 6), ("0.85", 6)])
def test_per_bit_of_delay_refuses_bad_input(stage_fj, count):
    with pytest.raises(per_bit.PerBitError) as err:
        per_bit.per_bit_of_delay(stage_fj, count)
    assert "\n" not in str(err.value)


# ---------------------------------------------------------------- clock driver

def test_clock_driver_is_charge_times_vdd(kit_runs):
    for t, res in kit_runs.items():
        assert res["logic_ok"], (t, res["seqs"])
        assert res["clock_charge_fc"] > 0, (t, res["clock_charge_fc"])
        assert res["clock_driver_fj"] == pytest.approx(res["clock_charge_fc"] * res["vdd_v"], rel=1e-12), t
        assert res["per_bit_fj"] == pytest.approx(res["energy_fj"] + res["clock_driver_fj"], rel=1e-12), t
        # the ideal source takes the charge back: its net is below what a driver spends
        assert res["clock_fj"] < res["clock_driver_fj"], (t, res["clock_fj"], res["clock_driver_fj"])


def test_clock_driver_matches_liberty_clk_pin(kit_runs, clock_pin):
    cap_ff, vdd_v, band = clock_pin
    for t, res in kit_runs.items():
        ratio = per_bit.clock_pin_ratio(res["clock_driver_fj"], cap_ff, vdd_v)
        assert per_bit.in_band(ratio, band), (t, ratio, band)


def test_clock_pin_gate_catches_doubled_charge(kit_runs, clock_pin):
    """Damage: the ammeter's charge doubled (e.g. both edges summed)."""
    cap_ff, vdd_v, band = clock_pin
    for t, res in kit_runs.items():
        damaged = 2 * res["clock_charge_fc"] * vdd_v
        assert not per_bit.in_band(per_bit.clock_pin_ratio(damaged, cap_ff, vdd_v), band), t
        halved = 0.5 * res["clock_charge_fc"] * vdd_v
        assert not per_bit.in_band(per_bit.clock_pin_ratio(halved, cap_ff, vdd_v), band), t


def test_clock_pin_gate_limits(clock_pin):
    cap_ff, vdd_v, (lo, hi) = clock_pin
    c_v2 = cap_ff * vdd_v ** 2
    assert per_bit.in_band(lo, (lo, hi)) and per_bit.in_band(hi, (lo, hi))
    assert not per_bit.in_band(lo * (1 - 1e-6), (lo, hi))
    assert not per_bit.in_band(hi * (1 + 1e-6), (lo, hi))
    assert per_bit.clock_pin_ratio(lo * c_v2, cap_ff, vdd_v) == pytest.approx(lo, rel=1e-12)


def test_kit_pin_cap_reads_units():
    text = ("library (x) {\n  capacitive_load_unit (1,pf);\n  cell (a_1) {\n    pin (CLK) {\n"
            "      capacitance : 0.002;\n    }\n  }\n  cell (b_1) {\n    pin (CLK) {\n"
            "      capacitance : 0.004;\n    }\n  }\n}\n")
    assert per_bit.kit_pin_cap_ff(text, "a_1", "CLK") == pytest.approx(2.0, rel=1e-12)
    assert per_bit.kit_pin_cap_ff(text, "b_1", "CLK") == pytest.approx(4.0, rel=1e-12)
    assert per_bit.kit_pin_cap_ff(text.replace("1,pf", "1,ff"), "a_1", "CLK") == pytest.approx(0.002, rel=1e-12)
    for bad, cell, pin in ((text, "nokit_1", "CLK"), (text, "a_1", "D"), (text.replace("pf", "nf"), "a_1", "CLK")):
        with pytest.raises(per_bit.PerBitError) as err:
            per_bit.kit_pin_cap_ff(bad, cell, pin)
        assert "\n" not in str(err.value)


# ---------------------------------------------------------------- README table

def test_readme_table_matches_fresh_run(tpl, kit_runs):
    """Every row of the README's table within readme_rel_tol of the committed
    nominal Liberty figures and a fresh kit chain; one row per T and cell."""
    tol = tpl["sim"]["kit_reference"]["readme_rel_tol"]
    got = per_bit.parse_table(README.read_text())
    report = per_bit.read_report(views.report_path(tpl))
    cells = sorted({r["cell"] for r in got})
    pvt = tmpl.nominal(tpl)[0]
    assert per_bit.report_pvt(report, cells) == (pvt["corner"], pvt["temp_c"])
    fresh = per_bit.rows(report, sorted(report), {t: r["per_bit_fj"] for t, r in kit_runs.items()},
                         tpl["phases"]["count"])
    want = {(r["t_ns"], r["cell"]): r for r in fresh}
    assert sorted((r["t_ns"], r["cell"]) for r in got) == sorted(want), "README rows != sim.t_ns x Liberty cells"
    for row in got:
        ref = want[row["t_ns"], row["cell"]]
        for key in ("nrerl_fj", "kit_fj", "ratio"):
            assert per_bit.within_rel(row[key], ref[key], tol), (row["t_ns"], row["cell"], key, row[key], ref[key])


def test_readme_gate_limits(tpl):
    tol = tpl["sim"]["kit_reference"]["readme_rel_tol"]
    ref = 50.0
    assert per_bit.within_rel(ref * (1 + tol), ref, tol * (1 + 1e-9))
    assert per_bit.within_rel(ref * (1 - tol), ref, tol * (1 + 1e-9))
    assert not per_bit.within_rel(ref * (1 + tol * 1.001), ref, tol)
    assert not per_bit.within_rel(ref * (1 - tol * 1.001), ref, tol)


def _row(t, cell, ours, kit_fj):
    return {"t_ns": t, "cell": cell, "nrerl_fj": ours, "kit_fj": kit_fj, "ratio": kit_fj / ours}


def test_table_round_trip():
    rows = [_row(50, "nrerl_buf_x1", 5.01, 47.2), _row(100, "nrerl_buf_x1", 4.27, 47.25)]
    text = f"# x\n\n## {per_bit.HEADING}\n\nwords\n\n{per_bit.markdown(rows)}\n\nafter\n"
    got = per_bit.parse_table(text)
    assert [(r["t_ns"], r["cell"]) for r in got] == [(50, "nrerl_buf_x1"), (100, "nrerl_buf_x1")]
    for g, r in zip(got, rows):
        for key in ("nrerl_fj", "kit_fj", "ratio"):
            assert per_bit.within_rel(g[key], r[key], 0.005), (key, g[key], r[key])


@pytest.mark.parametrize("text", [
    "# x\n\nno such section\n",
    f"## {per_bit.HEADING}\n\nno table\n\n## next\n\n| a | b |\n",
    f"## {per_bit.HEADING}\n\n| T | cell |\n|---|---|\n| 50 | x |\n",
    f"## {per_bit.HEADING}\n\n| " + " | ".join(per_bit.COLUMNS) + " |\n| 50 | x | 1 | 2 | 2 |\n",
    f"## {per_bit.HEADING}\n\n| " + " | ".join(per_bit.COLUMNS) + " |\n|---|---|---|---|---|\n",
    f"## {per_bit.HEADING}\n\n| " + " | ".join(per_bit.COLUMNS) + " |\n|---|---|---|---|---|\n| 50 | x | one | 2 | 2 |\n",
])
def test_broken_table_is_one_line_error(text):
    with pytest.raises(per_bit.PerBitError) as err:
        per_bit.parse_table(text)
    assert "\n" not in str(err.value)


def test_broken_report_is_one_line_error(tmp_path):
    bad = tmp_path / "broken.json"
    bad.write_text("{not json")
    for path in (bad, tmp_path / "missing.json"):
        with pytest.raises(per_bit.PerBitError) as err:
            per_bit.read_report(path)
        assert "\n" not in str(err.value)
    report = {"nrerl_buf_x1": {"corner": "mos_tt", "temp_c": 25, "stage_fj": {"50": 0.8}}}
    with pytest.raises(per_bit.PerBitError, match="no cell nokit_x1"):
        per_bit.report_pvt(report, ["nokit_x1"])
    with pytest.raises(per_bit.PerBitError, match="T = 100 ns"):
        per_bit.nrerl_per_bit(report, "nrerl_buf_x1", 100, 6)
    assert per_bit.nrerl_per_bit(report, "nrerl_buf_x1", 50, 6) == pytest.approx(4.8, rel=1e-12)
