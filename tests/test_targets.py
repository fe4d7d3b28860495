"""Figures GAPS.md lists as not met, each tested against its target on the
runs every other test reads: listed misses (tests/gaps.py) until met, then
they fail CI until their row leaves GAPS.md."""
import pytest

from conftest import CELLS, chains_of
from nrerl import template as tmpl

TPL = tmpl.load()


@pytest.mark.gap(1)
def test_logic_node_reaches_the_phase(request, tpl, cell):
    """n1/n2 high at least sim.targets.n_high_over_vphi_min x vphi at every
    run of the cell's claim (nRERL paper, section II-C, eq. 5-6)."""
    want = tpl["sim"]["targets"]["n_high_over_vphi_min"]
    runs = chains_of(request.config, tpl, cell)
    low = min(runs.items(), key=lambda kv: kv[1]["full_swing"]["n_high_over_vphi"])
    assert low[1]["full_swing"]["n_high_over_vphi"] >= want, \
        f"{cell} n_high {low[1]['full_swing']['n_high_over_vphi']:.3f} vphi at {low[0]} < {want}"


@pytest.mark.gap(6)
def test_undriven_rail_under_its_first_target(request, tpl, cell):
    """The undriven rail at most sim.targets.low_max_v over the whole token at every run of the claim."""
    want = tpl["sim"]["targets"]["low_max_v"]
    runs = chains_of(request.config, tpl, cell)
    high = max(runs.items(), key=lambda kv: kv[1]["full_swing"]["y_low_v"])
    assert high[1]["full_swing"]["y_low_v"] <= want, \
        f"{cell} undriven rail {high[1]['full_swing']['y_low_v']:.4f} V at {high[0]} > {want} V"


@pytest.mark.gap(4)
def test_every_kit_temperature_is_claimed(tpl):
    """A claim (and so a Liberty) at each temperature of sim.temperatures_c."""
    missing = set(tpl["sim"]["temperatures_c"]) - set(tmpl.claims(tpl))
    assert not missing, f"no claim at {sorted(missing)} C"


@pytest.mark.gap(10)
def test_every_cell_claimed_at_the_nominal_temperature(tpl):
    """Every cell in the nominal PVT point's Liberty."""
    pvt, _, cells = tmpl.nominal(tpl)
    assert set(cells) == set(CELLS), f"{sorted(set(CELLS) - set(cells))} not at {pvt['temp_c']} C"


@pytest.mark.gap(12)
def test_energy_falls_as_t_slows_at_every_claimed_corner(request, tpl, cell):
    """E(slowest T) < E(fastest T) at every process corner and temperature of the claim."""
    runs = chains_of(request.config, tpl, cell)
    fast, slow = min(tpl["sim"]["t_ns"]), max(tpl["sim"]["t_ns"])
    rising = sorted(f"{c} {temp:g} C: {runs[c, temp, fast]['energy_fj']:.3f} -> {runs[c, temp, slow]['energy_fj']:.3f} fJ"
                    for c, temp, _ in runs
                    if runs[c, temp, slow]["energy_fj"] >= runs[c, temp, fast]["energy_fj"])
    assert not rising, f"{cell}: energy rises as T slows at {'; '.join(sorted(set(rising)))}"
