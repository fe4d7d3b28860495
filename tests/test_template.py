"""Bad input gets a clear error and loses nothing."""
import pytest
import yaml

from nrerl import build, kit, netlist
from nrerl import template as tmpl

from conftest import CELLS

CELL = CELLS[0]   # any entry: the schema is the same for every cell


def test_unknown_cell_name(tpl):
    with pytest.raises(tmpl.TemplateError, match="unknown cell 'nrerl_nand9'"):
        tmpl.cell(tpl, "nrerl_nand9")


def test_build_cli_unknown_cell_exit_code(capsys):
    assert build.main(["nrerl_nand9"]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_broken_template(tmp_path):
    bad = tmp_path / "broken.yaml"
    bad.write_text("kit: [unclosed\n")
    with pytest.raises(tmpl.TemplateError, match="cannot read template"):
        tmpl.load(bad)
    partial = tmp_path / "partial.yaml"
    partial.write_text("kit: {}\nlayers: {}\n")
    with pytest.raises(tmpl.TemplateError, match="lacks sections"):
        tmpl.load(partial)


def test_set_supply_keeps_the_rest(tmp_path):
    copy = tmp_path / "t.yaml"
    copy.write_text(tmpl.DEFAULT.read_text())
    found = [{"temp_c": -40, "vphi_v": 1.2, "cells": [CELL]}, {"temp_c": 25, "vphi_v": 1.1, "cells": [CELL]}]
    tmpl.set_supply(copy, found, [])
    assert tmpl.load(copy)["supply"]["claims"] == found
    assert tmpl.claims(tmpl.load(copy)) == {-40: (1.2, [CELL]), 25: (1.1, [CELL])}
    head = lambda text: text.partition("\nsupply:\n")[0]  # noqa: E731
    assert head(copy.read_text()) == head(tmpl.DEFAULT.read_text())
    tmpl.set_supply(copy, [], [])
    assert tmpl.load(copy)["supply"]["claims"] == []
    with pytest.raises(tmpl.TemplateError, match="no Liberty to write"):
        tmpl.nominal(tmpl.load(copy))


def test_missing_kit_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="^nokit"):
        kit.root()


def test_cdl_without_the_cell(tpl, tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT other A\n.ENDS\n")
    with pytest.raises(netlist.NetlistError, match="no subckt 'nrerl_buf_x1'"):
        netlist.read(cdl, "nrerl_buf_x1", tpl["kit"]["grid_um"])


def test_references_are_the_shared_copies():
    """docs/references is made by `make references` (cp), never retyped."""
    shared = tmpl.ROOT.parent / "shared" / "references"
    ours = tmpl.ROOT / "docs" / "references"
    names = sorted(p.name for p in shared.iterdir())
    assert "INDEX.md" in names
    assert sorted(p.name for p in ours.iterdir()) == names
    for name in names:
        assert (ours / name).read_bytes() == (shared / name).read_bytes(), name


def test_template_numbers_meet_the_rules(tpl):
    """The grid and pads are chosen so that nodes of different nets keep the
    kit's spacings by construction; the kit DRC then confirms the drawing."""
    r, g, p, t = tpl["rules"], tpl["grid"], tpl["pads"], tpl["tap"]
    col, row = g["col_pitch_um"], g["row_pitch_um"]
    eps = 1e-9
    widths = [d.w_um for name, c in tpl["cells"].items()
              for d in netlist.read(tmpl.ROOT / c["cdl"], name, tpl["kit"]["grid_um"]).devices]
    # FEOL
    assert min(widths + [2 * t["activ_half_height_um"]]) >= r["Act.a"] - eps
    assert tpl["devices"]["activ_y0_um"] - t["activ_half_height_um"] >= r["Act.b"] - eps
    assert t["psd_half_height_um"] - t["activ_half_height_um"] >= r["pSD.c1"] - eps
    assert tpl["devices"]["activ_y0_um"] - t["psd_half_height_um"] >= r["pSD.d"] - eps
    gate_end = tpl["devices"]["activ_y0_um"] - r["Gat.c"]
    assert gate_end - t["psd_half_height_um"] >= r["pSD.j"] - eps
    assert col - max(r["Gat.a"], p["gate_poly_um"][0]) >= r["Gat.b"] - eps
    assert min(col, row) - r["Cnt.a"] >= r["Cnt.b"] - eps
    assert (min(p["gate_poly_um"]) - r["Cnt.a"]) / 2 >= r["Cnt.d"] - eps
    assert col - r["Cnt.a"] / 2 - r["Gat.a"] / 2 >= r["Cnt.f"] - eps
    # Metal1
    m1_pads = (p["cont_m1_um"], p["via1_m1_um"])
    assert min([p["wire_m1_um"]] + [min(s) for s in m1_pads]) >= r["M1.a"] - eps
    assert col - max(s[0] for s in m1_pads) >= r["M1.b"] - eps
    assert row - max(s[1] for s in m1_pads) >= r["M1.b"] - eps
    assert (p["cont_m1_um"][0] - r["Cnt.a"]) / 2 >= r["M1.c1"] - eps
    # a Via1 pad with one grid segment (route.py gives every Via1 one) meets M1.d
    w = p["wire_m1_um"]
    vx, vy = p["via1_m1_um"]
    assert vx * vy + w * (row + w / 2 - vy / 2) >= r["M1.d"] - eps
    # Via1 and Metal2
    assert min(col, row) - r["V1.a"] >= r["V1.b"] - eps
    for (x, y), side, end in ((p["via1_m1_um"], "V1.c", "V1.c1"), (p["via1_m2_um"], "M2.c", "M2.c1")):
        assert min(x, y) - r["V1.a"] >= 2 * r[side] - eps
        assert max(x, y) - r["V1.a"] >= 2 * r[end] - eps
    assert min([p["wire_m2_um"]] + p["via1_m2_um"]) >= r["M2.a"] - eps
    assert col - max(p["wire_m2_um"], p["via1_m2_um"][0]) >= r["M2.b"] - eps
    # LU.b: no point of the cell is farther than half its height from a VSS tie
    assert tpl["site"]["height_um"] / 2 <= r["LU.b"]


# ---------------------------------------------------------------- template schema

DROP = object()   # an edit that deletes the key


def _variant(tmp_path, *edits):
    """The committed template with edits ((key, ...), value) applied, dumped to tmp_path."""
    data = yaml.safe_load(tmpl.DEFAULT.read_text())
    for keys, value in edits:
        *parents, last = keys
        node = data
        for key in parents:
            node = node[key]
        if value is DROP:
            del node[last]
        else:
            node[last] = value
    path = tmp_path / "variant.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_committed_template_loads():
    tpl = tmpl.load()
    assert list(tpl) == list(tmpl.SCHEMA)
    assert tpl["kit"]["grid_um"] == 0.005


def test_unedited_variant_loads_equal(tmp_path):
    assert tmpl.load(_variant(tmp_path)) == tmpl.load()


# (edits, the one line after "template <path>: ")
REFUSED = [
    # missing keys, nested
    ([(("sim", "t_ns"), DROP)], "missing key sim.t_ns"),
    ([(("sim", "liberty", "delay_frac"), DROP)], "missing key sim.liberty.delay_frac"),
    ([(("cells", CELL, "func_v"), DROP)], f"missing key cells.{CELL}.func_v"),
    ([(("views", "check", "rel_tol"), DROP)], "missing key views.check.rel_tol"),
    # unknown keys: a mistyped name is not ignored
    ([(("sim", "t_ns"), DROP), (("sim", "t_nss"), [50, 100])],
     "unknown key sim.t_nss (did you mean t_ns?)"),
    ([(("extras",), 1)], "unknown key extras (did you mean extract?)"),
    ([(("notes",), "x")], "unknown key notes"),
    ([(("cells", CELL, "inptus"), ["A"])], f"unknown key cells.{CELL}.inptus (did you mean inputs?)"),
    ([(("sim", "full_swing", "low_min_v"), 0.01)],
     "unknown key sim.full_swing.low_min_v (did you mean low_max_v?)"),
    # wrong types
    ([(("sim", "n_stages"), 6.0)], "sim.n_stages = 6.0 must be an integer"),
    ([(("site", "name"), 5)], "site.name = 5 must be a non-empty string"),
    ([(("views", "lef", "version"), 5.8)], "views.lef.version = 5.8 must be a non-empty string"),
    ([(("supply", "claims", 0, "vphi_v"), "1.2")], "supply.claims[0].vphi_v = '1.2' must be a number"),
    ([(("pads", "cont_m1_um"), 0.26)], "pads.cont_m1_um = 0.26 must be a list"),
    ([(("pads", "cont_m1_um"), [0.26])], "pads.cont_m1_um = [0.26] must have 2 items"),
    ([(("sim", "liberty"), [0.5])], "sim.liberty = [0.5] must be a mapping"),
    ([(("layers", "Activ"), [1, 0.5])], "layers.Activ[1] = 0.5 must be an integer"),
    ([(("sim", "process_corners"), [])], "sim.process_corners = [] must not be empty"),
    ([(("supply", "claims", 0, "cells"), ["nrerl_nand9"])],
     "supply.claims[0].cells[0] = 'nrerl_nand9' is not a key of cells"),
    ([(("views", "liberty", "load_fracs"), [0, -1])], "views.liberty.load_fracs[1] = -1 must be >= 0"),
    ([(("cells",), {})], "cells = {} must be a non-empty mapping"),
    ([(("checks", "lvs_run_mode"), "flatt")],
     "checks.lvs_run_mode = 'flatt' must be one of 'flat', 'deep'"),
    ([(("block", "cells", 1), "nrerl_nand9")], "block.cells[1] = 'nrerl_nand9' is not a key of cells"),
    ([(("block", "runs", 0, "place_density"), 1.5)], "block.runs[0].place_density = 1.5 must be in (0, 1]"),
    ([(("phases", "spine_gap_um"), 0.843)], "phases.spine_gap_um = 0.843 is off the 0.005 um grid (kit.grid_um)"),
    ([(("checks", "xor_layers"), ["Activ", "Metal9"])],
     "checks.xor_layers[1] = 'Metal9' is not a key of layers"),
    # a bool where a number is wanted
    ([(("pads", "wire_m1_um"), True)], "pads.wire_m1_um = True must be a number"),
    ([(("sim", "n_stages"), True)], "sim.n_stages = True must be an integer"),
    ([(("sim", "bits"), [1, 0, True])], "sim.bits[2] = True must be one of 0, 1"),
    ([(("kit", "grid_um"), True)], "kit.grid_um = True must be a number"),
    # zero and negative where positive is required
    ([(("pads", "wire_m1_um"), 0)], "pads.wire_m1_um = 0 must be > 0"),
    ([(("pads", "wire_m1_um"), -0.16)], "pads.wire_m1_um = -0.16 must be > 0"),
    ([(("rules", "Act.a"), 0.0)], "rules.Act.a = 0.0 must be > 0"),
    ([(("rules", "M1.d"), -0.09)], "rules.M1.d = -0.09 must be > 0"),
    ([(("supply", "claims", 0, "vphi_v"), 0)], "supply.claims[0].vphi_v = 0 must be > 0"),
    ([(("supply", "claims", 0, "vphi_v"), -1.2)], "supply.claims[0].vphi_v = -1.2 must be > 0"),
    ([(("phases", "rise_t"), 0)], "phases.rise_t = 0 must be > 0"),
    ([(("sim", "n_stages"), 0)], "sim.n_stages = 0 must be > 0"),
    ([(("sim", "n_stages"), -6)], "sim.n_stages = -6 must be > 0"),
    ([(("sim", "t_ns"), [50, -100])], "sim.t_ns[1] = -100 must be > 0"),
    ([(("kit", "grid_um"), 0)], "kit.grid_um = 0 must be > 0"),
    ([(("kit", "dbu_um"), -0.001)], "kit.dbu_um = -0.001 must be > 0"),
    # below zero where zero is allowed
    ([(("grid", "col0_x_um"), -0.005)], "grid.col0_x_um = -0.005 must be >= 0"),
    ([(("grid", "margin_cols"), -1)], "grid.margin_cols = -1 must be >= 0"),
    ([(("extract", "cthresh_ff"), -1)], "extract.cthresh_ff = -1 must be >= 0"),
    ([(("layers", "Activ"), [1, -1])], "layers.Activ[1] = -1 must be >= 0"),
    # fractions: (0, 1]
    ([(("sim", "decide_split_frac"), 0)], "sim.decide_split_frac = 0 must be in (0, 1]"),
    ([(("sim", "decide_split_frac"), 1.001)], "sim.decide_split_frac = 1.001 must be in (0, 1]"),
    # off the manufacturing grid by one dbu and by half a grid step
    ([(("pads", "wire_m1_um"), 0.161)], "pads.wire_m1_um = 0.161 is off the 0.005 um grid (kit.grid_um)"),
    ([(("pads", "wire_m1_um"), 0.1625)], "pads.wire_m1_um = 0.1625 is off the 0.005 um grid (kit.grid_um)"),
    ([(("rules", "Act.a"), 0.1525)], "rules.Act.a = 0.1525 is off the 0.005 um grid (kit.grid_um)"),
    ([(("pads", "cont_m1_um", 1), 0.1625)],
     "pads.cont_m1_um[1] = 0.1625 is off the 0.005 um grid (kit.grid_um)"),
    ([(("rails", "y_um", 1), 3.7825)], "rails.y_um[1] = 3.7825 is off the 0.005 um grid (kit.grid_um)"),
    ([(("grid", "col0_x_um"), 0.241)], "grid.col0_x_um = 0.241 is off the 0.005 um grid (kit.grid_um)"),
    ([(("sim", "driver_w_um"), 0.3025)], "sim.driver_w_um = 0.3025 is off the 0.005 um grid (kit.grid_um)"),
]


@pytest.mark.parametrize("edits, problem", REFUSED, ids=[p for _, p in REFUSED])
def test_bad_template_is_one_line_naming_the_key(tmp_path, edits, problem):
    path = _variant(tmp_path, *edits)
    with pytest.raises(tmpl.TemplateError) as err:
        tmpl.load(path)
    assert str(err.value) == f"template {path}: {problem}"


def test_grid_comes_from_the_template(tmp_path):
    """A coarser kit.grid_um puts the committed 0.005 um values off it."""
    path = _variant(tmp_path, (("kit", "grid_um"), 0.01))
    with pytest.raises(tmpl.TemplateError, match=r": rules\.\S+ = \S+ is off the 0.01 um grid \(kit\.grid_um\)$"):
        tmpl.load(path)


# values at the limit: each loads
ACCEPTED = [
    (("pads", "wire_m1_um"), 0.165),        # on the grid
    (("pads", "wire_m1_um"), 0.005),        # the smallest positive grid multiple
    (("rules", "Act.a"), 0.005),
    (("pads", "cont_m1_um", 1), 0.005),
    (("grid", "col0_x_um"), 0),             # offsets and counts that may be 0
    (("grid", "col0_x_um"), 0.0),
    (("grid", "margin_cols"), 0),
    (("sim", "edge_stages"), 0),
    (("extract", "cthresh_ff"), 0),
    (("layers", "Activ"), [0, 0]),
    (("sim", "n_stages"), 1),               # the smallest positive count
    (("sim", "full_swing", "low_max_v"), 1),  # an int where a number is wanted
    (("sim", "decide_split_frac"), 1.0),    # a fraction's upper end
    (("sim", "decide_split_frac"), 0.001),
    (("kit", "dbu_um"), 0.001),             # dbu and grid are not themselves on the grid
    (("kit", "grid_um"), 0.001),            # a finer grid holds every 0.005 um value
    (("rules", "M1.d"), 0.0901),            # an area (um2), not a length on the grid
    (("supply", "claims", 0, "temp_c"), -40),
    (("cells", CELL, "input_isolation"), []),
]


@pytest.mark.parametrize("keys, value", ACCEPTED, ids=[f"{'.'.join(map(str, k))}={v}" for k, v in ACCEPTED])
def test_value_at_the_limit_loads(tmp_path, keys, value):
    node = tmpl.load(_variant(tmp_path, (keys, value)))
    for key in keys:
        node = node[key]
    assert node == value


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("stage", ["template", "place"])
def test_failed_build_keeps_the_gds(tmp_path, monkeypatch, tpl, capsys, name, stage):
    """A build refused by the template check, or failing in a later stage
    (an order that does not chain): exit 2, one line, the last GDS untouched."""
    monkeypatch.setattr(tmpl, "BUILD", tmp_path / "build")
    gds = build.build_cell(tpl, name)
    assert gds == build.cell_gds(name) and gds.is_relative_to(tmp_path)
    before = gds.read_bytes()
    if stage == "template":
        bad = _variant(tmp_path, (("pads", "wire_m1_um"), -0.16))
        want = f"error: template {bad}: pads.wire_m1_um = -0.16 must be > 0\n"
    else:
        order = list(tpl["cells"][name]["lower"])
        order[1], order[2] = order[2], order[1]
        bad = _variant(tmp_path, (("cells", name, "lower"), order))
        want = f"error: {order[0]} and {order[1]} share no diffusion net\n"
    capsys.readouterr()
    assert build.main([name, "--template", str(bad)]) == 2
    out = capsys.readouterr()
    assert out.err == want
    assert out.out == ""
    assert gds.read_bytes() == before


# ---------------------------------------------------------------- device sizes in the CDL

def _cdl(tmp_path, w, l):
    cdl = tmp_path / "sizes.cdl"
    cdl.write_text(f".SUBCKT sizes A B VSS\nM1 A B VSS VSS sg13_lv_nmos W={w} L={l}\n.ENDS\n")
    return cdl


@pytest.mark.parametrize("w, l, problem", [
    ("-2u", "0.13u", "W=-2u must be > 0"),
    ("0u", "0.13u", "W=0u must be > 0"),
    ("2.0025u", "0.13u", "W=2.0025u is off the 0.005 um manufacturing grid"),
    ("2.001u", "0.13u", "W=2.001u is off the 0.005 um manufacturing grid"),
    ("2u", "-0.13u", "L=-0.13u must be > 0"),
    ("2u", "0.1325u", "L=0.1325u is off the 0.005 um manufacturing grid"),
])
def test_cdl_device_size_refused(tpl, tmp_path, w, l, problem):
    cdl = _cdl(tmp_path, w, l)
    with pytest.raises(netlist.NetlistError) as err:
        netlist.read(cdl, "sizes", tpl["kit"]["grid_um"])
    assert str(err.value) == f"{cdl}: device M1 {problem}"


@pytest.mark.parametrize("w, w_um", [("2.005u", 2.005), ("0.005u", 0.005), ("2e-6", 2.0)])
def test_cdl_device_size_at_the_limit(tpl, tmp_path, w, w_um):
    sub = netlist.read(_cdl(tmp_path, w, "0.13u"), "sizes", tpl["kit"]["grid_um"])
    assert (sub.device("M1").w_um, sub.device("M1").l_um) == (w_um, 0.13)


def test_cdl_grid_is_the_callers(tmp_path):
    with pytest.raises(netlist.NetlistError, match="W=2.005u is off the 0.01 um manufacturing grid"):
        netlist.read(_cdl(tmp_path, "2.005u", "0.13u"), "sizes", 0.01)


@pytest.mark.parametrize("stage", ["supply", "characterize"])
def test_missing_kit_is_one_line(monkeypatch, tmp_path, capsys, stage):
    """The stages that run the kit's models without the kit: exit 2, one line
    naming it, nothing written."""
    from nrerl import characterize, supply
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    before = {p: p.read_bytes() for p in [tmpl.DEFAULT, *sorted(tmpl.ROOT.glob("views/**/*"))] if p.is_file()}
    capsys.readouterr()
    assert {"supply": supply.main, "characterize": characterize.main}[stage]([]) == 2
    err = capsys.readouterr().err
    assert err.startswith("nokit: ") and err.count("\n") == 1 and "Traceback" not in err, err
    assert {p: p.read_bytes() for p in before} == before
