"""Extracted cells in chains on ideal six-phase power, at every claimed corner."""
import dataclasses
import json

import pytest

import patches
from conftest import CELLS, chains_of, claim_of, extracted_of, kit_runs_of, part_of
from nrerl import build, simulate, supply, views
from nrerl.characterize import side_by_side
from nrerl import template as tmpl

TPL = tmpl.load()
ISOLATED = [c for c in CELLS if TPL["cells"][c]["input_isolation"]]


def _models(tpl, cells):
    return {c: views.verilog_path(tpl, c) for c in cells}


@pytest.fixture(scope="session")
def kit_chains(request, tpl):
    """The kit's flop chain at the nominal PVT point's corner, every T:
    {(corner, temp_c, t_ns): result} (the runs test_per_bit reads too)."""
    pvt = tmpl.nominal(tpl)[0]
    return {(pvt["corner"], pvt["temp_c"], t): res for t, res in kit_runs_of(request.config, tpl).items()}


def test_chain_has_enough_stages(tpl):
    assert tpl["sim"]["n_stages"] >= 4


def test_bits_equal_verilog_model(tpl, cell, cell_cdl, chains, workdir):
    sim = tpl["sim"]
    want = simulate.expected([simulate.part(tpl, cell, cell_cdl)], sim["bits"], sim["n_stages"])
    seqs = simulate.verilog_bits(_models(tpl, [cell]), [cell], sim["bits"], sim["n_stages"],
                                 min(sim["t_ns"]), workdir / f"verilog_{cell}", tpl=tpl)
    assert seqs == want, f"Verilog {seqs} != the template's function {want}"
    for key, res in chains.items():
        assert res["seqs"] == seqs, f"{key}: analog {res['seqs']} != Verilog {seqs}"


def test_outputs_reach_full_swing(tpl, cell, chains):
    """The boost the next logic switch sees, and the undriven rail over the
    whole token (PHI_FL's rise to PHI_BI's fall), not at one instant."""
    spec = tpl["sim"]["full_swing"]
    for key, res in chains.items():
        fs = res["full_swing"]
        assert fs["y_boosted_v"] >= spec["boosted_over_vphi_min"] * res["vphi_v"], (key, fs)
        assert fs["y_low_v"] <= spec["low_max_v"], (key, fs)


def test_bootstrapped_nodes_under_kit_limit(tpl, cell, chains):
    for key, res in chains.items():
        assert res["peak_boot_v"] < tpl["kit"]["vgs_max_v"], (key, res["peak_boot_v"], res["peak_node"])


def test_energy_falls_as_transition_slows(tpl, cell, chains):
    """At the first PVT point claiming the cell: at the nominal one, every
    corner of sim.energy_falls_corners; at another, its own corner if listed
    there. Every run's figures go to build/reports/energy_vs_t_<cell>.json
    (where leakage wins instead: GAPS.md)."""
    fast, slow = sorted(tpl["sim"]["t_ns"])
    report = {f"{c} {temp:g}C": {"fast_fj": chains[c, temp, fast]["energy_fj"],
                                 "slow_fj": chains[c, temp, slow]["energy_fj"]}
              for c, temp, t in chains if t == slow}
    (tmpl.BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (tmpl.BUILD / "reports" / f"energy_vs_t_{cell}.json").write_text(json.dumps(report, indent=1))
    pvt, _ = claim_of(tpl, [cell])
    temp = pvt["temp_c"]
    checked = [c for c in tpl["sim"]["energy_falls_corners"]
               if (c, temp, slow) in chains and (temp == tmpl.nominal(tpl)[0]["temp_c"] or c == pvt["corner"])]
    assert checked, f"{cell}: no corner to state the figure at"
    for corner in checked:
        assert chains[corner, temp, slow]["energy_fj"] < chains[corner, temp, fast]["energy_fj"], (corner, temp)


def test_energy_below_kit_flop(tpl, cell, chains, kit_chains):
    """Our stage per cycle against the kit flop's VDD energy per bit per stage
    (its clock input not even counted), after checking both chains shift."""
    report = tmpl.BUILD / "reports" / f"kit_reference_{cell}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    mine = {key: res for key, res in kit_chains.items() if key in chains}
    report.write_text(json.dumps({f"{c} {temp:g}C T={t}ns": {
        "ours_fj_per_stage_cycle": chains[c, temp, t]["energy_fj"], "kit": res,
        "kit_over_ours": res["energy_fj"] / chains[c, temp, t]["energy_fj"]}
        for (c, temp, t), res in mine.items()}, indent=1))
    for key, kit_res in kit_chains.items():
        assert kit_res["logic_ok"], (key, kit_res["seqs"])
    for key, kit_res in mine.items():
        ours = chains[key]
        assert ours["logic_ok"], (key, ours["seqs"])
        assert ours["energy_fj"] < kit_res["energy_fj"], (key, ours["energy_fj"], kit_res["energy_fj"])


# ------------------------------------------------------------------ mixed chain

def test_mixed_chain_equals_verilog_models(request, tpl, workdir):
    """Every cell in turn in one extracted chain (template order of names), at
    the first claimed point holding them all, nominal T: its bits are the
    Verilog models' and the functions', and it meets every stated figure."""
    sim = tpl["sim"]
    pvt, vphi = claim_of(tpl, CELLS)
    parts = [part_of(request.config, tpl, c) for c in CELLS]
    res = simulate.chain(parts, pvt["corner"], tpl["views"]["nominal_t_ns"], vphi,
                         sim["bits"], sim["n_stages"], workdir / "mixed_chain", tpl=tpl, temp_c=pvt["temp_c"])
    seqs = simulate.verilog_bits(_models(tpl, CELLS), CELLS, sim["bits"], sim["n_stages"],
                                 tpl["views"]["nominal_t_ns"], workdir / "mixed_verilog", tpl=tpl)
    assert seqs == res["expected"], (seqs, res["expected"])
    assert res["seqs"] == seqs, (res["seqs"], seqs)
    assert supply.problems({**res, "vphi_v": vphi}, tpl) == []


# ------------------------------------------------------------------ wrong phase

def energy_step(correct, wrong, n_inst):
    """(step of the whole bench's energy per cycle, threshold), fJ.

    Both benches run the same bits over the same whole repetitions of the
    pattern, so their means per cycle compare directly. Threshold: the correct
    chain's own spread, its inner stages' largest energy difference (identical
    cells doing identical work), taken by every instance of the bench: the
    most a correctly wired chain could differ from itself."""
    spread = max(correct["energy_fj_stage"]) - min(correct["energy_fj_stage"])
    return wrong["energy_fj_bench"] - correct["energy_fj_bench"], n_inst * spread


# the phase a test puts an isolation pin on (offset from its stage's phase):
# one after the pin's own (phases.pin_offsets)
WRONG_OFFSETS = {"PHI_FI": 1, "PHI_BI": 4}


@pytest.mark.parametrize("pin", sorted(WRONG_OFFSETS))
def test_wrong_isolation_phase_shows_non_adiabatic_step(tpl, cell, part, chains, workdir, pin):
    """The library's acceptance bench: one inner stage's isolation gate on the
    wrong phase (a deliberate test bug, patches.wrong_phase_stage). The logic
    may still be right; the whole bench's energy per cycle (every source)
    must step up by more than the correct chain's spread."""
    sim, stage = tpl["sim"], tpl["sim"]["wrong_phase"]["stage"]
    pvt, vphi = claim_of(tpl, [cell])
    corner, temp, t_ns = pvt["corner"], pvt["temp_c"], tpl["views"]["nominal_t_ns"]
    assert stage in simulate.inner_stages(sim, sim["n_stages"]), "not an inner stage"
    correct = chains[corner, temp, t_ns]
    parts = patches.wrong_phase_stage(part, stage, pin, WRONG_OFFSETS[pin], sim["n_stages"] + 1)
    wrong = simulate.chain(parts, corner, t_ns, vphi, sim["bits"], sim["n_stages"],
                           workdir / f"wrong_{cell}_{pin}", tpl=tpl, temp_c=temp)
    step, threshold = energy_step(correct, wrong, sim["n_stages"] + 1)
    report = tmpl.BUILD / "reports" / f"wrong_phase_{cell}_{pin}.json"
    report.write_text(json.dumps({"correct_fj_cycles": correct["energy_fj_bench_cycles"],
                                  "wrong_fj_cycles": wrong["energy_fj_bench_cycles"], "logic_ok": wrong["logic_ok"],
                                  "step_fj": step, "threshold_fj": threshold}, indent=1))
    assert threshold > 0, "the correct chain's stages agree exactly: no spread to set a threshold"
    assert step >= threshold, (step, threshold)


def _bench(stage_fj, bench_fj):
    return {"energy_fj_stage": stage_fj, "energy_fj_bench": bench_fj}


def test_energy_step_gate_bites():
    """At the threshold passes; just under, or a step down, fails."""
    correct = _bench([0.70, 0.72], 5.0)
    threshold = 7 * 0.02
    step, limit = energy_step(correct, _bench([0, 0], 5.0 + threshold), 7)
    assert limit == pytest.approx(threshold) and step >= limit - 1e-12
    step, limit = energy_step(correct, _bench([0, 0], 5.0 + 0.99 * threshold), 7)
    assert step < limit
    step, limit = energy_step(correct, _bench([0, 0], 4.0), 7)
    assert step < 0 < limit


# ------------------------------------------------------------------ M_T's phase

@pytest.mark.parametrize("cell_t", ISOLATED)
def test_isolation_gate_phase(request, tpl, workdir, cell_t):
    """M_T's gate on each of the six phases in turn: a copy of the extracted
    cell with M_T's gate split onto a pin of its own (a deliberate test bug,
    patches.gate_on_own_port), in the chain at the first claimed corner and
    both T. The phase the hand CDL gives it meets every stated figure
    (supply.problems, and energy falls as T slows); every other phase breaks
    one, or costs more energy per cycle (whole bench, nominal T)."""
    sim, count = tpl["sim"], tpl["phases"]["count"]
    pvt, vphi = claim_of(tpl, [cell_t])
    corner, temp, fast, slow = pvt["corner"], pvt["temp_c"], min(sim["t_ns"]), max(sim["t_ns"])
    devices = tpl["cells"][cell_t]["input_isolation"]
    cdl = build.cell_cdl(tpl, cell_t)
    gate_pins = {d.g for d in simulate.read_cdl(cdl, cell_t, tpl["kit"]["grid_um"]).devices if d.name in devices}
    assert len(gate_pins) == 1, gate_pins
    chosen = tpl["phases"]["pin_offsets"][gate_pins.pop()]
    spice, internal = extracted_of(request.config, tpl, cell_t)
    split = patches.gate_on_own_port(spice, cell_t, cdl, devices, "PHI_T", workdir / f"{cell_t}_split.spice", tpl)
    base = simulate.part(tpl, cell_t, split, internal)
    jobs = [(o, t) for o in range(count) for t in (fast, slow)]

    def one(job):
        offset, t_ns = job
        p = dataclasses.replace(base, phase_pins=base.phase_pins + (("PHI_T", offset),))
        res = simulate.chain([p], corner, t_ns, vphi, sim["bits"], sim["n_stages"],
                             workdir / f"mt_{cell_t}_{offset}_{t_ns}", tpl=tpl, temp_c=temp)
        return {**res, "vphi_v": vphi}

    runs = dict(zip(jobs, side_by_side(one, jobs)))
    summary = {}
    for o in range(count):
        found = [f"T={t}: {p}" for t in (fast, slow) for p in supply.problems(runs[o, t], tpl)]
        if runs[o, slow]["energy_fj"] >= runs[o, fast]["energy_fj"]:
            found.append(f"energy per stage {runs[o, fast]['energy_fj']:.3f} fJ at T={fast} "
                         f"rises to {runs[o, slow]['energy_fj']:.3f} fJ at T={slow}")
        summary[o] = {"problems": found, "energy_fj_bench": runs[o, slow]["energy_fj_bench"],
                      "energy_fj_stage": {fast: runs[o, fast]["energy_fj"], slow: runs[o, slow]["energy_fj"]},
                      "peak_boot_v": runs[o, slow]["peak_boot_v"], "logic_ok": runs[o, slow]["logic_ok"]}
    (tmpl.BUILD / "reports" / f"isolation_phase_{cell_t}.json").write_text(json.dumps(summary, indent=1))
    # the split netlist with M_T back on its own phase is the cell itself
    plain = chains_of(request.config, tpl, cell_t)[corner, temp, slow]
    assert runs[chosen, slow]["energy_fj_bench"] == pytest.approx(plain["energy_fj_bench"], rel=1e-3)
    assert summary[chosen]["problems"] == [], summary[chosen]
    for offset, s in summary.items():
        if offset != chosen:
            assert s["problems"] or s["energy_fj_bench"] > summary[chosen]["energy_fj_bench"], (offset, s)


# ------------------------------------------------------------------ fan-out

def _counterpart(tpl, cell):
    """The template cell with the same function and pins and no M_T."""
    e = tpl["cells"][cell]
    same = [c for c in CELLS if c != cell and not tpl["cells"][c]["input_isolation"]
            and all(tpl["cells"][c][k] == e[k] for k in ("function", "inputs", "outputs", "phases"))]
    assert len(same) == 1, (cell, same)
    return same[0]


@pytest.mark.parametrize("cell_t", ISOLATED)
def test_fanout_of_four(request, tpl, workdir, cell_t):
    """The input net of one inner stage loaded by extra_inputs more extracted
    stage inputs of the same cell (fan-out 4), at every claimed corner and the
    nominal T, for the M_T cell and the cell it isolates. Both still give the
    right bits; the M_T cell's logic node stays at least as high as the other
    cell's in the same place. Figures (against fan-out 1) in build/reports/."""
    sim, fo = tpl["sim"], tpl["sim"]["fanout"]
    t_ns = tpl["views"]["nominal_t_ns"]
    k = fo["stage"]
    inner = simulate.inner_stages(sim, sim["n_stages"])
    assert k in inner, "not an inner stage"
    pair = (cell_t, _counterpart(tpl, cell_t))
    pvt, vphi = claim_of(tpl, pair)
    temp = pvt["temp_c"]
    jobs = [(c, corner) for c in pair for corner in sim["process_corners"]]

    def one(job):
        c, corner = job
        return simulate.chain([part_of(request.config, tpl, c)], corner, t_ns, vphi, sim["bits"], sim["n_stages"],
                              workdir / f"fanout_{c}_{corner}", tpl=tpl, fanout={k: fo["extra_inputs"]},
                              temp_c=temp)

    loaded = dict(zip(jobs, side_by_side(one, jobs)))
    figures = {}
    for (c, corner), res in loaded.items():
        alone = chains_of(request.config, tpl, c)[corner, temp, t_ns]
        figures[f"{c} {corner}"] = {
            "logic_ok": res["logic_ok"],
            "n_high_over_vphi": {"fo1": alone["full_swing_stage"][k]["n_high_over_vphi"],
                                 "fo4": res["full_swing_stage"][k]["n_high_over_vphi"]},
            "stage_energy_fj": {"fo1": alone["energy_fj_stage"][inner.index(k)],
                                "fo4": res["energy_fj_stage"][inner.index(k)]},
            "driver_energy_fj": {"fo1": alone["energy_fj_stage"][inner.index(k - 1)],
                                 "fo4": res["energy_fj_stage"][inner.index(k - 1)]},
            "bench_energy_fj": {"fo1": alone["energy_fj_bench"], "fo4": res["energy_fj_bench"]}}
    (tmpl.BUILD / "reports" / f"fanout_{cell_t}.json").write_text(json.dumps(figures, indent=1))
    for corner in sim["process_corners"]:
        mine, other = (figures[f"{c} {corner}"] for c in pair)
        assert mine["logic_ok"] and other["logic_ok"], corner
        assert mine["n_high_over_vphi"]["fo4"] >= other["n_high_over_vphi"]["fo4"], (corner, mine, other)


def test_undriven_rail_is_read_over_the_window():
    """A glitch between samples and away from the window's ends is what the
    full-swing check reads, not a point; one just outside is not."""
    import numpy as np
    t = np.linspace(0.0, 10.0, 101)
    v = np.zeros_like(t)
    v[37] = 0.2                    # inside [2, 8], between the ends
    v[90] = 0.5                    # outside
    w = {"time": t, "y": v}
    assert simulate._window_max(w, "y", 2.0, 8.0) == pytest.approx(0.2)
    assert simulate._at(w, "y", 5.0) == 0.0
