"""The gates the flow hooks hold (views/flow/cut_rows.tcl, phase_lines.tcl)
and the power-grid clearance of block/check_place.tcl: each just past its
limit, on each side, must fail; at the limit it must pass.

Each hook runs as the flow sources it, in openroad on a copy of an odb of
the first block run, with the environment views/nrerl.mk gives it (the
numbers of views/nrerl_config.mk, the run's NRERL_PHASE_NETS). The drivers
in tests/cases/hooks/ set each case up from the odb and the tech; one grid
step is the template's kit.grid_um.
"""
import os
import re
import shutil
import subprocess

import pytest

from nrerl import template as tmpl

TPL = tmpl.load()
HOOKS = tmpl.ROOT / "views" / "flow"
CASES = tmpl.ROOT / "tests" / "cases" / "hooks"
CONFIG = tmpl.ROOT / "views" / "nrerl_config.mk"
STEP_UM = TPL["kit"]["grid_um"]


def _dbu(um):
    return round(float(um) / TPL["kit"]["dbu_um"])


def config_vars(text):
    """views/nrerl_config.mk's `NAME = value` lines."""
    return dict(re.findall(r"^(\w+) = ?(.*)$", text, re.M))


def flow_phase_nets(text):
    """NRERL_PHASE_NETS as the run's ORFS evaluated it (flow_vars.mk)."""
    return re.search(r"^FLOW_NRERL_PHASE_NETS := ?(.*)$", text, re.M)[1]


def hook_env(run, **extra):
    env = dict(os.environ, **config_vars(CONFIG.read_text()), STEP_UM=str(STEP_UM))
    env["NRERL_PHASE_NETS"] = flow_phase_nets((run[0] / "flow_vars.mk").read_text())
    return {**env, **extra}


def odb_copy(run, name, folder):
    """A copy of the run's odb in folder: the hooks change what they read."""
    work, code, tail, _ = run
    src = work / "results" / "ihp-sg13g2" / "nrerl_block" / "base" / name
    assert src.is_file(), f"{name} missing: the run stopped before it (exit {code}):\n{tail}"
    return str(shutil.copy(src, folder / name))


def openroad(script, env):
    """(exit code, output) of one openroad run of script."""
    res = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    return res.returncode, res.stdout


def hook_error(code, out):
    """(id, message) of the one error the hook stopped with."""
    errors = re.findall(r"^\[ERROR (\S+)\] (.*)$", out, re.M)
    assert code != 0 and len(errors) == 1, out
    return errors[0]


def assert_lines_drawn(code, out):
    assert code == 0 and "[ERROR" not in out, out
    assert re.search(r"^\[INFO \S+\] phase lines: ", out, re.M), out


# ---------------------------------------------------------------- cut_rows.tcl

# case of tests/cases/hooks/cut_rows_cases.tcl -> {site, in site widths from
# the boundary B in the row: kept?}: at the limit the site beyond it stays
CUT_CASES = {
    "left_limit": {-1: True, 0: False},
    "left_past": {-1: False, 0: False},
    "right_limit": {-1: False, 0: True},
    "right_past": {-1: False, 0: False},
    "low_limit": {0: True},
    "low_past": {0: False},
    "high_limit": {0: True},
    "high_past": {0: False},
    "rail": {-1: True, 0: True},
}


def parse_cut_rows(text):
    """(geometry, {case: shape}, {case: sites (x, row y)}) printed by cut_rows_cases.tcl (dbu)."""
    geom = re.search(r"^NRERL_CUT_GEOM site_w=(\d+) spacing=(\d+) band=(\d+),(\d+) boundary=(-?\d+) row=(-?\d+)$",
                     text, re.M)
    assert geom, text
    w, s, lo, hi, b, y = map(int, geom.groups())
    shapes = {m[1]: tuple(map(int, m.groups()[1:]))
              for m in re.finditer(r"^NRERL_CUT_CASE (\w+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)}
    sites = {}
    for case, x, ry, n in re.findall(r"^NRERL_CUT_ROW (\w+) (-?\d+) (-?\d+) (\d+)$", text, re.M):
        sites.setdefault(case, set()).update((int(x) + i * w, int(ry)) for i in range(int(n)))
    return {"w": w, "s": s, "band": (lo, hi), "b": b, "row": y}, shapes, sites


def in_reach(site, w, shape, s, band):
    """Whether a site (x, row y) of width w comes within spacing s of a shape
    (x0 y0 x1 y1) that is within s of the band (lo, hi above the row's bottom):
    closer than s is in reach, s itself is not."""
    x, y = site
    x0, y0, x1, y1 = shape
    lo, hi = band
    return y + lo - s < y1 and y0 < y + hi + s and x0 - s < x + w and x < x1 + s


@pytest.fixture(scope="module")
def cut_rows(first_block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cut_rows")
    env = hook_env(first_block, ODB=odb_copy(first_block, "2_4_floorplan_pdn.odb", folder),
                   NRERL_HOOK=str(HOOKS / "cut_rows.tcl"))
    code, out = openroad(CASES / "cut_rows_cases.tcl", env)
    assert code == 0, out
    return parse_cut_rows(out), out


@pytest.mark.parametrize("case", CUT_CASES)
def test_cut_rows_gate(cut_rows, case):
    """One power-grid shape of our own on the bar layer: the sites it comes
    within spacing of go, exactly those; at spacing a site stays, one grid
    step closer it goes. Left and right of the shape, below and above the
    band, and at the outer rail (outside the band) nothing goes."""
    (geom, shapes, sites), out = cut_rows
    base, got = sites["none"], sites[case]
    assert got <= base, out
    reach = {site for site in base if in_reach(site, geom["w"], shapes[case], geom["s"], geom["band"])}
    assert base - got == reach, (case, sorted(base - got), sorted(reach))
    for offset, kept in CUT_CASES[case].items():
        site = (geom["b"] + offset * geom["w"], geom["row"])
        assert site in base, site
        assert (site in got) == kept, (case, site)


def test_cut_rows_without_a_power_grid_stops(first_block, tmp_path):
    """No power-grid shape to cut by (tests/cases/hooks/cut_rows_no_grid.tcl
    destroys them): the hook stops with one error, never cuts nothing."""
    env = hook_env(first_block, ODB=odb_copy(first_block, "2_4_floorplan_pdn.odb", tmp_path),
                   NRERL_HOOK=str(HOOKS / "cut_rows.tcl"))
    tag, message = hook_error(*openroad(CASES / "cut_rows_no_grid.tcl", env))
    assert tag == "NRL-0033" and "no power-grid shape" in message, message


# ---------------------------------------------------------------- phase_lines.tcl

PHASES = TPL["phases"]
TRACKS_UM = [PHASES["track_y0_um"] + k * PHASES["track_pitch_um"] for k in range(PHASES["count"])]
# the tracks next to the middle rail, below and above it
BELOW_RAIL = max(k for k, y in enumerate(TRACKS_UM) if y < TPL["site"]["height_um"] / 2)
RAIL_TRACKS = [BELOW_RAIL, BELOW_RAIL + 1]
LIMIT_AND_PAST = {"limit": 0, "past": 1}


def phase_lines(run, folder, driver, **extra):
    env = hook_env(run, ODB=odb_copy(run, "4_cts.odb", folder), NRERL_HOOK=str(HOOKS / "phase_lines.tcl"), **extra)
    return openroad(CASES / driver, env)


@pytest.mark.parametrize("steps", LIMIT_AND_PAST.values(), ids=LIMIT_AND_PAST)
@pytest.mark.parametrize("track", RAIL_TRACKS)
def test_phase_line_spacing_gate(first_block, tmp_path, track, steps):
    """The track below the middle rail and the one above it, each moved to
    the phase layer's spacing from a VDD via stack's pad on that rail: the
    lines are drawn; one grid step closer the hook stops with NRL-0047
    naming the line of that phase in a row where it runs past the pad."""
    code, out = phase_lines(first_block, tmp_path, "phase_gap.tcl", GAP_TRACK=str(track), GAP_STEPS=str(steps))
    case = re.search(r"^NRERL_GAP track=(\d+) y=(\S+) line=(\S+) rows=(.*)$", out, re.M)
    assert case and int(case[1]) == track, out
    if not steps:
        assert_lines_drawn(code, out)
        return
    ident, message = hook_error(code, out)
    m = re.fullmatch(r"phase_lines\.tcl: the (\S+) shape of phase (\d+) at \((\S+), (\S+)\)"
                     r" is within spacing of (\S+)'s", message)
    assert m, out
    assert (m[1], int(m[2]), m[5]) == (PHASES["layer"], track, "VDD"), message
    bottoms = {_dbu(row) + _dbu(case[2]) - _dbu(case[3]) // 2 for row in case[4].split()}
    assert _dbu(m[4]) in bottoms, (message, bottoms)
    assert ident == "NRL-0047", out


@pytest.mark.parametrize("steps", LIMIT_AND_PAST.values(), ids=LIMIT_AND_PAST)
@pytest.mark.parametrize("end", ["top", "bottom"])
def test_phase_bar_gate(first_block, tmp_path, end, steps):
    """The top track moved to where the drop via's bar-layer pad ends at the
    top of the shortest bar on its phase (the bottom track: at the highest
    bar bottom): the lines are drawn; one grid step further the hook stops
    with NRL-0044 naming a pin whose bar ends there and the track."""
    code, out = phase_lines(first_block, tmp_path, "phase_bar.tcl", BAR_END=end, BAR_STEPS=str(steps))
    case = re.search(r"^NRERL_BAR track=(\d+) y=(\S+) pins=(.*)$", out, re.M)
    assert case, out
    if not steps:
        assert_lines_drawn(code, out)
        return
    ident, message = hook_error(code, out)
    m = re.fullmatch(r"phase_lines\.tcl: (\S+) bar misses track (\d+) at y=(\S+)", message)
    assert m, out
    assert m[1] in case[3].split() and m[2] == case[1], (message, case[0])
    assert ident == "NRL-0044", out


def test_phase_lines_pass_as_placed(first_block, tmp_path):
    code, out = phase_lines(first_block, tmp_path, "phase_order.tcl", ORDER_PIN="", ORDER_TO="")
    assert_lines_drawn(code, out)


def test_phase_order_gate(first_block, tmp_path):
    """A stage's PHI_FL on the net of its PHI_BL: NRL-0045 naming that pin,
    its phase and the stage's PHI_FI, one pin offset apart in the template."""
    code, out = phase_lines(first_block, tmp_path, "phase_order.tcl", ORDER_PIN="PHI_FL", ORDER_TO="PHI_BL")
    case = re.search(r"^NRERL_ORDER ((\S+)/PHI_FL) (\S+) -> (\S+)$", out, re.M)
    assert case and case[3] != case[4], out
    nets = flow_phase_nets((first_block[0] / "flow_vars.mk").read_text()).split()
    ident, message = hook_error(code, out)
    offsets = PHASES["pin_offsets"]
    apart = offsets["PHI_FL"] - offsets["PHI_FI"]
    want = (rf"phase_lines\.tcl: {re.escape(case[1])} on phase {nets.index(case[4])},"
            rf" {re.escape(case[2])}/PHI_FI on phase \d+: not {apart} apart")
    assert re.fullmatch(want, message), (message, want)
    assert ident == "NRL-0045", out


def test_phase_nets_must_exist(first_block, tmp_path):
    """A phase net of NRERL_PHASE_NETS the block does not have: one line,
    NRL-0002, naming it."""
    nets = flow_phase_nets((first_block[0] / "flow_vars.mk").read_text()).split()
    code, out = phase_lines(first_block, tmp_path, "phase_order.tcl", ORDER_PIN="", ORDER_TO="",
                            NRERL_PHASE_NETS=" ".join(nets[:-1] + ["nokit_phi"]))
    ident, message = hook_error(code, out)
    assert "NRERL_PHASE_NETS names nokit_phi," in message, out
    assert ident == "NRL-0002", out


# ---------------------------------------------------------------- check_place.tcl

CLEAR_CASES = ["left_limit", "left_past", "right_limit", "right_past"]
CLEAR_INST = "u_nrerl0"


@pytest.fixture(scope="module")
def clearance(first_block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("clearance")
    env = hook_env(first_block, ODB=odb_copy(first_block, "3_place.odb", folder), CLEAR_INST=CLEAR_INST,
                   OUT_DIR=str(folder))
    code, out = openroad(CASES / "clearance.tcl", env)
    geom = re.search(r"^NRERL_CLEAR layer=(\S+) spacing=(\S+) pad=.* boxes=(\d+)$", out, re.M)
    assert code == 0 and geom, out
    return folder, geom[1], _dbu(geom[2]), int(geom[3])


@pytest.mark.parametrize("case", CLEAR_CASES)
def test_clearance_gate(first_block, clearance, case):
    """The stage moved beside a VDD via stack's pad on the bar layer, left of
    it and right of it: with its nearest shape on that layer at the layer's
    spacing no clearance violation; one grid step closer exactly the
    violation for that pad (once per box of the stack with that rectangle)."""
    folder, layer, spacing, boxes = clearance
    odb = folder / f"{case}.odb"
    assert odb.is_file(), case
    _, out = openroad(tmpl.ROOT / "block" / "check_place.tcl", hook_env(first_block, ODB=str(odb)))
    stripe = re.search(rf"^NRERL_STRIPE {CLEAR_INST} metal=(\S+) ", out, re.M)
    assert stripe, out
    found = re.findall(rf"^VIOLATION {CLEAR_INST}: (\S+)'s (\S+) shape (\S+) um from its metal$", out, re.M)
    gap = spacing - (_dbu(STEP_UM) if case.endswith("_past") else 0)
    assert _dbu(stripe[1]) == gap, out
    if case.endswith("_limit"):
        assert found == [], out
    else:
        assert [(net, lay, _dbu(d)) for net, lay, d in found] == [("VDD", layer, gap)] * boxes, out
