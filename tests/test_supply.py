"""The committed phase amplitude is the one a fresh search on the extracted cells picks."""
import pytest

from conftest import CELLS, chains_of, part_of
from nrerl import supply


def _run(tpl, **over):
    """A chain result exactly at every limit of the template."""
    vphi, spec = 1.1, tpl["sim"]["full_swing"]
    run = {"vphi_v": vphi, "logic_ok": True, "seqs": [[1]], "expected": [[1]], "peak_node": "stage 1 A",
           "peak_boot_v": tpl["kit"]["vgs_max_v"] - 1e-9,
           "full_swing": {"y_boosted_v": spec["boosted_over_vphi_min"] * vphi, "y_low_v": spec["low_max_v"]}}
    for key, value in over.items():
        if key in run["full_swing"]:
            run["full_swing"] = {**run["full_swing"], key: value}
        else:
            run[key] = value
    return run


def test_problems_at_every_limit_pass(tpl):
    assert supply.problems(_run(tpl), tpl) == []


@pytest.mark.parametrize("over, says", [
    ({"peak_boot_v": "limit"}, "VGS_MAX"),
    ({"y_boosted_v": "under"}, "boosted"),
    ({"y_low_v": "over"}, "undriven rail"),
    ({"logic_ok": False}, "logic"),
    ({"error": "ngspice failed"}, "ngspice failed"),
])
def test_problems_just_past_each_limit(tpl, over, says):
    """Each gate of the supply choice, one grid step of its own kind past it."""
    base = _run(tpl)
    step = 1e-6
    values = {"limit": tpl["kit"]["vgs_max_v"], "under": base["full_swing"]["y_boosted_v"] - step,
              "over": base["full_swing"]["y_low_v"] + step}
    found = supply.problems(_run(tpl, **{k: values.get(v, v) for k, v in over.items()}), tpl)
    assert len(found) == 1 and says in found[0], found


def test_committed_supply_is_the_fresh_choice(request, tpl, workdir):
    """Every cell meets every figure at the committed amplitude (the chains
    every other test reads), and every higher candidate fails somewhere."""
    vphi = tpl["phases"]["vphi_v"]
    candidates = tpl["sim"]["sweep"]["vphi_v"]
    assert vphi in candidates
    for name in CELLS:
        for key, res in chains_of(request.config, tpl, name).items():
            assert supply.problems({**res, "vphi_v": vphi}, tpl) == [], (name, key)
    parts = {name: part_of(request.config, tpl, name) for name in CELLS}
    for higher in sorted(v for v in candidates if v > vphi):
        runs = supply.try_candidate(tpl, parts, higher, workdir / "supply")
        assert any(supply.problems(r, tpl) for r in runs), f"{higher} V meets every figure too"
