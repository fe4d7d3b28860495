"""bench2.chain: the energy each stage of a chain takes from its phase pins,
with extra capacitance on a chain net (a routed block's wire), from bench2's
own deck: the figure a block's per-stage report_power is compared with."""
import math

import pytest

from bench2 import chain, decks
from conftest import cell_gds_of, claim_of, shared, shared_dir
from nrerl import build

# four counted stages of every cell, then the terminator (not counted)
CELLS = ["nrerl_buf_x1", "nrerl_inv_x1", "nrerl_buft_x1", "nrerl_buf_x1", "nrerl_buf_x1"]
LOADED = 1            # the stage whose Y and YB take the extra load


@pytest.fixture(scope="module")
def runs(request, tpl):
    """The chain at the first claimed PVT point that holds every cell of it
    (slow: mos_ss, 125 C, its claimed vphi), T = min(sim.t_ns), sim.bits,
    with 0, x and 2x fF on stage LOADED's Y and YB; x a quarter of
    max_capacitance's search range (2 fF), as test_bench2's load tables.
    One run after the other (one ngspice at a time)."""
    pvt, vphi = claim_of(tpl, CELLS)
    x_ff = tpl["views"]["liberty"]["max_cap_hi_ff"] / 4

    def make():
        for cell in sorted(set(CELLS)):
            cell_gds_of(request.config, tpl, cell)
        work = shared_dir(request.config, "bench2-chain")
        return {x: chain.stage_energies(tpl, CELLS, {LOADED: {"Y": x, "YB": x}}, pvt["corner"], pvt["temp_c"],
                                        min(tpl["sim"]["t_ns"]), vphi, tpl["sim"]["bits"], work / f"x{x:g}fF")
                for x in (0.0, x_ff, 2 * x_ff)}
    return shared(request.config, "bench2-chain", make), x_ff


def rises(runs, x):
    """Per counted stage and for the whole bench: energy per cycle at load x less at none."""
    got, _ = runs
    return ([e - e0 for e, e0 in zip(got[x]["stage_fj"], got[0.0]["stage_fj"])],
            got[x]["bench_fj"] - got[0.0]["bench_fj"])


# ---------------------------------------------------------------- deck (no simulation)

def test_chain_deck_meters_every_counted_stage_and_loads_its_net(tpl):
    b = chain.chain_bench(tpl, CELLS, {LOADED: {"Y": 2.0, "YB": 0.0}}, "mos_ss", 125, 50.0, 1.0, [1, 0])
    ports = {c: decks.subckt_ports(build.cell_cdl(tpl, c).read_text(), c) for c in set(CELLS)}
    probes = decks.Probes()
    for k in b.metered_stages:
        decks.probe_stage_energy(b, probes, k, *chain.token_span(b, k, range(2, 4)))
    text = decks.deck(b, [], ports, probes)
    assert b.metered_stages == (0, 1, 2, 3)
    assert "vam_s3_phi_bi phi0 s3_phi_bi 0" in text and "vam_s4_" not in text      # the terminator is not counted
    assert "cn_a2 a2 0 2e-15" in text and "cn_ab2" not in text                     # stage 1's Y; 0 fF is none
    assert "let p_s2 = v(phi2)*i(vam_s2_phi_fi) + v(phi3)*i(vam_s2_phi_fl)" in text
    # stage k's own tokens: its PHI_FI rise of cycle 2 to that of cycle 4 (P = 300 ns)
    assert "meas tran e_s3 integ p_s3 from=7.5e-07 to=1.35e-06" in text


@pytest.mark.parametrize("loads, message", [
    ({5: {"Y": 1.0}}, "load on stage 5: the chain has stages 0..4"),
    ({0: {"A": 1.0}}, "load on stage 0: A = 1.0 fF"),
    ({0: {"Y": -1.0}}, "load on stage 0: Y = -1.0 fF"),
])
def test_chain_bad_load_is_one_line(tpl, loads, message):
    with pytest.raises(decks.DeckError) as err:
        chain.chain_bench(tpl, CELLS, loads, "mos_ss", 125, 50.0, 1.0, [1, 0])
    assert message in str(err.value) and "\n" not in str(err.value)


def test_unmetered_stage_energy_is_refused(tpl):
    b = chain.chain_bench(tpl, CELLS, {}, "mos_ss", 125, 50.0, 1.0, [1, 0])
    with pytest.raises(decks.DeckError, match="stage 4's phase pins have no ammeters"):
        decks.probe_stage_energy(b, decks.Probes(), 4, 0.0, 1.0)


# ---------------------------------------------------------------- the extracted chain

def test_chain_logic_and_energies(runs):
    got = runs[0][0.0]
    assert got["logic_ok"], got["stage_logic_ok"]
    assert len(got["stage_fj"]) == len(CELLS) - 1
    assert all(math.isfinite(e) and e > 0 for e in got["stage_fj"]), got["stage_fj"]
    assert math.isfinite(got["bench_fj"]) and got["bench_fj"] > 0


def test_load_raises_the_loaded_stage_and_stays_on_its_net(tpl, runs):
    """Seen (slow claim, T = 50 ns, fJ per cycle): 1.582, 1.584, 1.950, 1.086
    with no load; 2 fF on stage 1's Y and YB: stage 1 +0.432, stage 2 -0.219
    (the load's charge comes back through stage 2's backward path), stages 0
    and 3 -0.003 and +0.010, the bench +0.222. So stage 1 rises; stage 2
    gives back less than stage 1 put in (the rest is dissipated: the bench
    rises); what stages off the loaded net (0, 3, and the terminator, driver
    and recovery: the bench less the counted stages) do is small against
    stage 1's rise (views.bench2.chain_load_tol)."""
    got, x_ff = runs
    tol = tpl["views"]["bench2"]["chain_load_tol"]
    for x in (x_ff, 2 * x_ff):
        assert got[x]["logic_ok"], (x, got[x]["stage_logic_ok"])
        stages, bench = rises(runs, x)
        up = stages[LOADED]
        assert up > 0, (x, stages)
        assert -up < stages[LOADED + 1] < 0, (x, stages)
        assert bench > 0, (x, stages, bench)
        off = [d for k, d in enumerate(stages) if k not in (LOADED, LOADED + 1)] + [bench - sum(stages)]
        assert all(abs(d) < tol * up for d in off), (x, stages, bench)


def test_load_rise_scales_with_the_load(tpl, runs):
    """Twice the load, twice the rise to first order (charge on the load; its
    dissipation adds a little more, the boost falling with load a little
    less). Seen: stage 1 +0.432 fJ at 2 fF, +0.838 fJ at 4 fF (x 1.94)."""
    _, x_ff = runs
    tol = tpl["views"]["bench2"]["chain_load_tol"]
    ratio = rises(runs, 2 * x_ff)[0][LOADED] / rises(runs, x_ff)[0][LOADED]
    assert abs(ratio - 2) < 2 * tol, ratio
