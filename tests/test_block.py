"""The ORFS block (block/): a chain of the template's block.cell among kit rows, placed and
routed on ihp-sg13g2, then the kit's DRC and LVS and STA with our Liberty.

One run of the block's one command (block/Makefile `all`) in its own run folder
serves every test; each test reads the result file of its own step, so a run
that stopped early fails the tests of the steps it never reached.
"""
import importlib.util
import os
import re
import subprocess

import pytest

from nrerl import build
from nrerl import template as tmpl
from nrerl import views

from conftest import cell_gds_of, shared, shared_dir

BLOCK = tmpl.ROOT / "block"
TOP = "nrerl_block"


def _block_module(name):
    spec = importlib.util.spec_from_file_location(name, BLOCK / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sta_arc = _block_module("sta_arc")
template_mk = _block_module("template_mk")


def _make(work, *args):
    env = dict(os.environ, TMPDIR="/tmp")   # yosys/abc want a writable TMPDIR
    return subprocess.run(["make", "--no-print-directory", "-f", str(BLOCK / "Makefile"),
                           f"NRERL_WORK={work}", *args],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=env, check=False)


STAGE = tmpl.load()["block"]["cell"]   # the block's stage (template block.cell)


@pytest.fixture(scope="session")
def block(request, tpl):
    """One fresh run of the block per test run, whichever worker asks first:
    (run folder, make result)."""
    def make():
        work = shared_dir(request.config, "block")
        # the cell as this run built it; NUM_CORES and every number: the template
        # -k: a failed step leaves the other steps' verdicts to their own tests
        run = _make(work, "-k", f"NRERL_GDS_SRC={cell_gds_of(request.config, tpl, STAGE)}", "all")
        (work / "make.log").write_text(run.stdout)
        return work, run
    return shared(request.config, "block", make)


def _signoff(block, name):
    work, run = block
    path = work / "signoff" / name
    assert path.is_file(), f"{name} missing: the run stopped before it (exit {run.returncode}):\n" \
                           + "\n".join(run.stdout.splitlines()[-25:])
    return path.read_text()


def _field(text, prefix, key):
    m = re.search(rf"^{prefix} .*\b{key}=(\d+)", text, re.M)
    assert m, f"no '{prefix} ... {key}=' line in:\n{text}"
    return int(m.group(1))


def test_one_command_passes(block):
    work, run = block
    assert run.returncode == 0, "\n".join(run.stdout.splitlines()[-25:])


def test_placement_check(block, tpl):
    text = _signoff(block, "place_check.txt")
    assert _field(text, "NRERL_PLACE_CHECK", "violations") == 0, text
    assert _field(text, "NRERL_PLACE_CHECK", "insts") == tpl["block"]["stages"]


def test_net_check(block, tpl):
    """Phases and every dual-rail chain net reach only our pins and ports."""
    text = _signoff(block, "net_check.txt")
    assert _field(text, "NRERL_NET_CHECK", "violations") == 0, text
    chain_nets = 2 * (tpl["block"]["stages"] + 1)
    assert _field(text, "NRERL_NET_CHECK", "nets") == tpl["phases"]["count"] + chain_nets


def test_drc_clean(block):
    counts = _signoff(block, "drc_count.txt").splitlines()
    assert counts[-1] == "total 0", "\n".join(counts)


def test_lvs_match(block, tpl):
    lines = _signoff(block, "lvs_result.txt").splitlines()
    assert lines[0] == "LVS match", "\n".join(lines)
    assert f"instances {STAGE} Match {tpl['block']['stages']}" in lines


def test_sta_arc_is_our_liberty_table(block, tpl):
    """STA's delay of the arc equals our table at STA's slew and load."""
    work, _ = block
    log = _signoff(block, "sta.log")
    arc = sta_arc.parse_dcalc(log)
    inst, from_pin, to_pin = tpl["block"]["sta_arc"]
    assert (arc["cell"], arc["from"], arc["to"]) == (STAGE, from_pin, to_pin)
    # the Liberty copy the run read (block/Makefile snapshots the views)
    lib = (work / "views" / views.liberty_path(tpl).name).read_text()
    figs = views.read_liberty(lib, STAGE)
    _, _, slew_ns = template_mk.phase_clocks(tpl)
    assert arc["slew_ns"] == pytest.approx(slew_ns)
    # the load is the next stage's input plus wire, inside the table (which
    # runs past max_capacitance: the routed net is over it, GAPS.md)
    index_1, index_2 = figs[("index", to_pin)]
    assert figs[("cap", "A")] < arc["load_pf"] <= index_2[-1]
    table = figs[(to_pin, from_pin, sta_arc.TABLE_OF_EDGE[arc["to_edge"]])]
    want, _ = sta_arc.interpolate(index_1, index_2, table, arc["slew_ns"], arc["load_pf"])
    assert arc["delay_ns"] > 0
    assert arc["delay_ns"] == pytest.approx(want, rel=tpl["block"]["sta_rel_tol"])
    assert _signoff(block, "sta_arc.txt").splitlines()[-1] == "STA arc match"


def test_block_holds_chain_and_kit_cells(block, tpl):
    """The chain and the kit shift register, and kit cells right beside ours."""
    text = _signoff(block, "place_check.txt")
    masters = {m: int(n) for m, n in re.findall(r"^NRERL_MASTER (\S+) (\d+)$", text, re.M)}
    assert masters.get(STAGE, 0) >= tpl["block"]["stages"] >= 6
    kit_logic = {m: n for m, n in masters.items()
                 if m.startswith("sg13g2_") and not m.startswith("sg13g2_fill_")}
    flops = sum(n for m, n in kit_logic.items() if m.startswith("sg13g2_dfrbp_"))
    assert flops == tpl["block"]["sr_bits"], masters
    assert sum(kit_logic.values()) > flops, masters   # and the inverters (or what they became)
    neighbours = re.search(r"^NRERL_KIT_NEIGHBOURS (\d+)$", text, re.M)
    assert neighbours and int(neighbours.group(1)) >= 1, text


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
    """Damage: PHI_FL and PHI_BL swapped in our CDL -> the block's LVS says mismatch.
    (Swapping them on the .SUBCKT line alone is no damage: write_cdl takes the
    pin order from the same CDL.) Reuses the routed block; the flow must not rerun."""
    work, _ = block
    final_gds = work / "results" / "ihp-sg13g2" / TOP / "base" / "6_final.gds"
    assert final_gds.is_file(), "the block run left no routed GDS"
    stamp = final_gds.stat().st_mtime_ns
    good = build.cell_cdl(tpl, STAGE).read_text()
    bad = _swap_pins_in_devices(good, "PHI_FL", "PHI_BL")
    assert bad != good and bad.count("PHI_FL") == good.count("PHI_FL")
    damaged = work / "damage" / f"{STAGE}.cdl"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(bad)
    signoff = work / "damage" / "signoff"
    run = _make(work, f"NRERL_CDL={damaged}", f"NRERL_SIGNOFF={signoff}", "lvs")
    assert final_gds.stat().st_mtime_ns == stamp, "the damage run rebuilt the block"
    result = signoff / "lvs_result.txt"
    assert result.is_file(), run.stdout[-3000:]
    lines = result.read_text().splitlines()
    assert lines[0] == "LVS mismatch", "\n".join(lines)
    assert f"instances {STAGE} Mismatch {tpl['block']['stages']}" in lines
