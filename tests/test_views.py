"""Views against the layout and fresh ngspice runs: LEF, Liberty, Verilog, for every cell."""
import json
import re
import shutil

import klayout.db as kdb
import pytest
import yaml

import damage
from conftest import cell_gds_of, chains_of
from nrerl import build, characterize, checks, netlist, views
from nrerl import template as tmpl


@pytest.fixture(scope="session")
def committed_lef(tpl, cell):
    return views.lef_path(tpl, cell).read_text()


@pytest.fixture(scope="session")
def committed_libs(tpl):
    """pvt name -> committed Liberty text, one per claimed PVT point."""
    return {pvt["name"]: views.liberty_path(tpl, pvt["name"]).read_text() for pvt, _, _ in tmpl.claimed_pvts(tpl)}


@pytest.fixture(scope="session")
def committed_figures(tpl):
    """pvt name -> the committed JSON figures beside its Liberty."""
    return {pvt["name"]: json.loads(views.report_path(tpl, pvt["name"]).read_text())
            for pvt, _, _ in tmpl.claimed_pvts(tpl)}


def _holding(tpl, cell, libs):
    """The PVT points whose Liberty holds `cell`: {name: text}."""
    return {pvt["name"]: libs[pvt["name"]] for pvt, _, cells in tmpl.claimed_pvts(tpl) if cell in cells}


def test_lef_equals_regenerated(tpl, cell, cell_gds, committed_lef):
    assert views.lef(tpl, cell, cell_gds) == committed_lef


def test_lef_declares_own_site(tpl, committed_lef):
    site = tpl["site"]
    assert re.search(rf"^SITE {site['name']}\n.*?SIZE {site['width_um']:g} BY {site['height_um']:g} ;",
                     committed_lef, re.S | re.M)
    assert f"  SITE {site['name']} ;" in committed_lef


def test_lef_pins_on_their_shapes(tpl, cell, cell_gds, committed_lef):
    pins = views.read_lef_pins(committed_lef, cell)
    assert set(pins) >= set(tpl["cells"][cell]["phases"]) | {"A", "AB", "Y", "YB", "VDD", "VSS"}
    assert views.check_lef_pins(tpl, committed_lef, cell, cell_gds) == []


def test_lef_has_obstructions(committed_lef):
    obs = re.search(r"^  OBS\n(.*?)^  END\n", committed_lef, re.S | re.M)
    assert obs and "LAYER Metal1 ;" in obs.group(1) and obs.group(1).count("RECT") > 10


def test_damage_lef_pin_moved_is_caught(tpl, cell, cell_gds, committed_lef):
    """A pin RECT shifted off its Metal2 bar by one bar width."""
    m = re.search(r"(  PIN Y\n.*?RECT )([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)", committed_lef, re.S)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    shift = x1 - x0
    moved = (committed_lef[:m.start(2)] + f"{x0 + shift:g} {y0:g} {x1 + shift:g} {y1:g}"
             + committed_lef[m.end(5):])
    assert moved != committed_lef
    problems = views.check_lef_pins(tpl, moved, cell, cell_gds)
    assert any(p.startswith("Y:") and "leave the pin shape" in p for p in problems), problems


def test_flow_views_equal_regenerated(tpl):
    """views/nrerl_config.mk (what views/nrerl.mk and its hooks read) and the
    sign-off SDC are the template's, as nrerl.views writes them."""
    assert views.flow_config_path(tpl).read_text() == views.flow_config(tpl)
    assert views.signoff_sdc_path(tpl).read_text() == views.signoff_sdc(tpl)


def test_phase_bars_cross_every_track(tpl, cell, cell_gds, committed_lef):
    """Every phase bar takes the drop via's Metal2 pad on all six tracks, in
    the LEF and in the GDS: a line on any track can drop onto it."""
    assert checks.phase_bar_problems(tpl, cell, committed_lef, cell_gds) == []


def _phase_bar(committed_lef, cell, pin):
    """The pin's one Metal2 RECT (um) in the LEF: its bar."""
    rects = views.read_lef_pins(committed_lef, cell)[pin]
    assert [metal for metal, _ in rects] == [checks.BAR_METAL], rects
    return rects[0][1]


def _with_bar(tpl, cell, cell_gds, committed_lef, pin, rect_um, folder):
    """Deliberate test bug: (LEF text, GDS path) of copies where the pin's bar is rect_um instead."""
    m = re.search(rf"^  PIN {pin}\n.*?^        RECT ([^;]+) ;", committed_lef, re.S | re.M)
    lef = committed_lef[:m.start(1)] + " ".join(f"{round(v, 6):g}" for v in rect_um) + committed_lef[m.end(1):]
    layout = kdb.Layout()
    layout.read(str(cell_gds))
    out, removed = damage.replace_under_label(layout, cell, tpl, checks.BAR_METAL, pin,
                                              kdb.DBox(*rect_um).to_itype(layout.dbu))
    assert removed == 1
    gds = folder / f"{cell}_{pin}.gds"
    out.write(str(gds))
    return lef, gds


def _pin_problems(tpl, cell, lef, gds, pin):
    """view -> the problems of one pin in it."""
    problems = checks.phase_bar_problems(tpl, cell, lef, gds)
    return {view: [p for p in problems if p.startswith(f"{pin}: {view} ")] for view in ("LEF", "GDS")}


def test_damage_phase_bar_short_is_caught(tpl, cell, cell_gds, committed_lef, tmp_path):
    """Each phase bar's top edge moved down to the top track's centre: one
    new problem in each view, that pin missing the top track."""
    before = set(checks.phase_bar_problems(tpl, cell, committed_lef, cell_gds))
    k = tpl["phases"]["count"] - 1
    y = views.phase_tracks_um(tpl)[k]
    for pin in tpl["cells"][cell]["phases"]:
        x0, y0, x1, _ = _phase_bar(committed_lef, cell, pin)
        lef, gds = _with_bar(tpl, cell, cell_gds, committed_lef, pin, (x0, y0, x1, y), tmp_path)
        added = [p for p in checks.phase_bar_problems(tpl, cell, lef, gds) if p not in before]
        assert sorted(added) == [f"{pin}: {view} {checks.BAR_METAL} bar misses track {k} (y = {y:g} um): "
                                 f"the drop pad needs y {y - tpl['phases']['drop_pad_um'][1] / 2:g}.."
                                 f"{y + tpl['phases']['drop_pad_um'][1] / 2:g} um, the bar spans y {y0:g}..{y:g} um"
                                 for view in ("GDS", "LEF")], added


@pytest.mark.parametrize("end", ["top", "bottom"])
def test_phase_bar_end_gate(tpl, cell, cell_gds, committed_lef, tmp_path, end):
    """A bar as wide as the drop pad with its top (bottom) edge exactly at the
    top (bottom) track's pad edge passes; one grid step shorter misses that
    track, in the LEF and in the GDS."""
    pad_w, pad_h = tpl["phases"]["drop_pad_um"]
    grid = tpl["kit"]["grid_um"]
    tracks = views.phase_tracks_um(tpl)
    k = len(tracks) - 1 if end == "top" else 0
    limit = tracks[k] + pad_h / 2 if end == "top" else tracks[k] - pad_h / 2
    inward = -grid if end == "top" else grid
    for pin in tpl["cells"][cell]["phases"]:
        x0, y0, x1, y1 = _phase_bar(committed_lef, cell, pin)
        left = (x0 + x1 - pad_w) / 2
        for edge, misses in ((limit, 0), (limit + inward, 1)):
            rect = (left, y0, left + pad_w, edge) if end == "top" else (left, edge, left + pad_w, y1)
            lef, gds = _with_bar(tpl, cell, cell_gds, committed_lef, pin, rect, tmp_path)
            for view, problems in _pin_problems(tpl, cell, lef, gds, pin).items():
                assert len(problems) == misses, (pin, view, edge, problems)
                assert all(f"bar misses track {k} (y = {tracks[k]:g} um)" in p for p in problems), problems


def test_phase_bar_width_gate(tpl, cell, cell_gds, committed_lef, tmp_path):
    """A bar exactly as wide as the drop pad passes; one grid step narrower
    is too narrow on every track, in the LEF and in the GDS."""
    pad_w = tpl["phases"]["drop_pad_um"][0]
    grid = tpl["kit"]["grid_um"]
    count = tpl["phases"]["count"]
    for pin in tpl["cells"][cell]["phases"]:
        x0, y0, x1, y1 = _phase_bar(committed_lef, cell, pin)
        left = (x0 + x1 - pad_w) / 2
        for width, want in ((pad_w, 0), (pad_w - grid, count)):
            lef, gds = _with_bar(tpl, cell, cell_gds, committed_lef, pin, (left, y0, left + width, y1), tmp_path)
            for view, problems in _pin_problems(tpl, cell, lef, gds, pin).items():
                assert len(problems) == want, (pin, view, width, problems)
                assert all(f"bar is {round(width, 6):g} um wide" in p for p in problems), problems


def test_lef_antenna_areas_agree_with_the_schematic(tpl, cell, cell_cdl, committed_lef):
    """Gate area drawn on each pin's net equals the hand CDL's W x L sum; a pin
    with diffusion in the CDL has diffusion area in the LEF, and no other."""
    sub = netlist.read(cell_cdl, cell, tpl["kit"]["grid_um"])
    rails = set(tpl["rails"]["nets"])
    for pin in set(sub.pins) - rails:
        block = re.search(rf"^  PIN {pin}\n(.*?)^    PORT", committed_lef, re.S | re.M).group(1)
        gate = re.search(r"ANTENNAGATEAREA ([0-9.]+)", block)
        diff = re.search(r"ANTENNADIFFAREA ([0-9.]+)", block)
        want = sum(d.w_um * d.l_um for d in sub.devices if d.g == pin)
        assert (float(gate.group(1)) if gate else 0.0) == pytest.approx(want, abs=1e-4), pin
        touches = any(pin in (d.d, d.s) for d in sub.devices)
        assert (diff is not None and float(diff.group(1)) > 0) == touches, pin


def test_cdl_view_is_the_hand_schematic(tpl, cell):
    text = views.cdl_path(tpl, cell).read_text()
    assert text == views.make_views(tpl, [cell], only="cdl")[views.cdl_path(tpl, cell)]
    assert text.split("\n", 1)[1] == (tmpl.ROOT / tpl["cells"][cell]["cdl"]).read_text()


def test_liberty_for_every_claimed_pvt_point(tpl, committed_libs):
    """One file per claimed PVT point, named as the kit names its own, with
    the claim's amplitude and temperature and exactly the claim's cells; no
    file for an unclaimed point."""
    want = {views.liberty_path(tpl, pvt["name"]) for pvt, _, _ in tmpl.claimed_pvts(tpl)}
    assert set(views.views_dir(tpl).glob("nrerl_*.lib")) == want
    for pvt, vphi, cells in tmpl.claimed_pvts(tpl):
        text = committed_libs[pvt["name"]]
        assert re.search(rf"operating_conditions \({pvt['name']}\) \{{\s*process : [^;]+;\s*"
                         rf"voltage : {vphi:g};\s*temperature : {pvt['temp_c']:g};", text), pvt
        assert f"nom_voltage : {vphi:g};" in text and f"nom_temperature : {pvt['temp_c']:g};" in text
        assert sorted(re.findall(r"\n  cell \((\w+)\)", text)) == sorted(cells), pvt
    assert views.liberty_name({"name": "fast", "temp_c": -40}, 1.15) == "nrerl_fast_1p15V_m40C"


def test_liberty_is_written_from_its_figures(tpl, committed_libs):
    """Each committed Liberty is exactly what nrerl.views writes from the
    figures beside it: checking the figures checks the file."""
    for pvt, vphi, cells in tmpl.claimed_pvts(tpl):
        assert views.liberty(tpl, views.figures_of(tpl, pvt["name"], cells), pvt, vphi) == committed_libs[pvt["name"]]


def test_liberty_figures_missing_or_garbled_is_one_line(tpl, tmp_path, monkeypatch):
    """No figures, figures that are not JSON, or figures of other cells:
    one line naming the file, no Liberty."""
    pvt, _, cells = tmpl.nominal(tpl)
    monkeypatch.setattr(views, "report_path", lambda tpl_, name: tmp_path / "figures.json")
    with pytest.raises(views.ViewError, match="no figures .*figures.json: characterize first"):
        views.figures_of(tpl, pvt["name"], cells)
    (tmp_path / "figures.json").write_text('{"nrerl_buf_x1": ')
    with pytest.raises(views.ViewError, match="figures.json: not JSON"):
        views.figures_of(tpl, pvt["name"], cells)
    (tmp_path / "figures.json").write_text('{"nrerl_nokit_x1": {}}')
    with pytest.raises(views.ViewError, match="holds \\['nrerl_nokit_x1'\\], the claim"):
        views.figures_of(tpl, pvt["name"], cells)


def test_liberty_tables_grow_with_load(tpl, committed_libs, cell):
    """More load, later and slower rise, more dissipation (rise_power + C V^2):
    a sanity check on every PHI_FL table. (The PHI_BI fall starts from the
    boosted level, which more load lowers, so its 50 % point may come
    earlier: no such check.)"""
    for name, text in _holding(tpl, cell, committed_libs).items():
        figs = views.read_liberty(text, cell)
        vphi = float(re.search(r"nom_voltage : ([^;]+);", text).group(1))
        tables = [k for k in figs if isinstance(k, tuple) and len(k) == 3]
        assert sorted(k[2] for k in tables) == sorted(
            ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power"] * 2
            + ["setup_rising", "hold_rising"] * 2)
        for pin in tpl["cells"][cell]["outputs"]:
            loads = figs[("index", pin)][1]
            for table in ("cell_rise", "rise_transition"):
                for row in figs[(pin, "PHI_FL", table)]:
                    assert row == sorted(row), (name, pin, table, row)
            for row in figs[(pin, "PHI_FL", "rise_power")]:
                dissipation = [e + c * vphi ** 2 for e, c in zip(row, loads)]
                assert dissipation == sorted(dissipation) and dissipation[0] > 0, (name, pin, dissipation)


def test_verilog_equals_regenerated(tpl, cell):
    assert views.verilog(tpl, cell, views.liberty_of(tpl, cell)) == views.verilog_path(tpl, cell).read_text()


def test_verilog_specify_reads_the_liberty(tpl, cell):
    figs = views.read_liberty(views.liberty_of(tpl, cell), cell)
    t_pos = tpl["views"]["liberty"]["t_ns"].index(tpl["views"]["nominal_t_ns"])
    paths = views.read_specify(views.verilog_path(tpl, cell).read_text())
    assert len(paths) == 4
    for edge, related, out, delay in paths:
        table = "cell_rise" if edge == "posedge" else "cell_fall"
        assert delay == pytest.approx(views.table_value(figs, out, related, table, t_pos, 0), abs=0.0005)


def test_pattern_energies_give_a_real_chains_energy(request, tpl, committed_figures):
    """The load cell in its own chain (sim.bits, not every neighbourhood) at
    the nominal PVT point: its inner stages' energy per cycle equals the
    committed per-neighbourhood dissipation weighted by the neighbourhoods
    sim.bits holds, at each claimed T."""
    pvt, vphi, cells = tmpl.nominal(tpl)
    load = tpl["views"]["liberty"]["load_cell"]
    fig = committed_figures[pvt["name"]][load]
    chains = chains_of(request.config, tpl, load)
    counts = {k: len(v) for k, v in characterize.neighbourhoods(tpl["sim"]["bits"]).items()}
    for t_ns in tpl["sim"]["t_ns"]:
        patterns = fig["pattern_fj"][str(t_ns)]
        assert sorted(patterns) == [f"{i:03b}" for i in range(8)]
        weighted = sum(patterns[k] * c for k, c in counts.items()) / sum(counts.values())
        chain_fj = chains[pvt["corner"], pvt["temp_c"], t_ns]["energy_fj"]
        assert weighted == pytest.approx(chain_fj, rel=tpl["views"]["check"]["chain_rel_tol"]), t_ns


def test_pattern_average_is_the_whole_chain_difference(tpl, committed_figures):
    """Two ways to one stage energy, for the load cell in its own chain: the
    mean of the per-token dissipation at its terminals over every
    neighbourhood, and the whole chain less the chain without the stage.
    (Another cell changes its neighbours' dissipation too, which only the
    chain difference, the Liberty's figure, holds: buft_x1's lighter input.)"""
    load = tpl["views"]["liberty"]["load_cell"]
    for name, figs in committed_figures.items():
        for cell, fig in figs.items():
            if cell != load:
                continue
            for t, patterns in fig["pattern_fj"].items():
                mean = sum(patterns.values()) / len(patterns)
                assert mean == pytest.approx(fig["stage_fj"][t], rel=tpl["views"]["check"]["chain_rel_tol"]), \
                    (name, cell, t)


# ---------------------------------------------------------------- pins of a damaged GDS

@pytest.fixture
def sandbox(request, tpl, tmp_path, monkeypatch):
    """A template copy whose views.dir is a copy of the committed views in
    tmp_path, and tmpl.BUILD moved into tmp_path holding every built cell's
    GDS: nrerl.views run on it touches nothing in the repository."""
    built = {name: cell_gds_of(request.config, tpl, name) for name in tpl["cells"]}  # before BUILD moves
    out = tmp_path / "views"
    shutil.copytree(views.views_dir(tpl), out)
    data = yaml.safe_load(tmpl.DEFAULT.read_text())
    data["views"]["dir"] = str(out)
    variant = tmp_path / "template.yaml"
    variant.write_text(yaml.safe_dump(data, sort_keys=False))
    monkeypatch.setattr(tmpl, "BUILD", tmp_path / "build")
    for name, path in built.items():
        build.cell_gds(name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, build.cell_gds(name))
    return variant, out


def _files(folder):
    """relative path -> bytes of every file under folder."""
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def _run_views(capfd, variant, cell, only):
    """(exit code, stdout, stderr) of nrerl.views on one cell; only=None: every view."""
    capfd.readouterr()
    code = views.main([cell, "--template", str(variant), *(["--only", only] if only else [])])
    out = capfd.readouterr()
    return code, out.out, out.err


def _gds_views(tpl, cell):
    """The --only choices whose writer reads the cell's GDS (None: all views)."""
    claimed = any(cell in cells for _, _, cells in tmpl.claimed_pvts(tpl))
    return ["lef", *(["liberty"] if claimed else []), None]


def _short(tpl, cell, layout, a, b):
    out, _, _ = damage.short_pins(layout, cell, tpl, a, b)
    first, second = sorted((a, b), key=views.pin_order(tpl, cell).index)  # named in pin order
    return out, f"pin {first} is shorted to {second}"


def _no_label(tpl, cell, layout, pin):
    return damage.remove_label(layout, cell, tpl, pin)[0], f"pin {pin} has no label"


def _label_off(tpl, cell, layout, pin):
    out, at, metal = damage.move_label_off(layout, cell, tpl, pin)
    return out, f"pin {pin} label at ({at.x * layout.dbu:g}, {at.y * layout.dbu:g}) um is on no {metal} shape"


PIN_FAULTS = {
    "Y shorted to VSS": lambda tpl, cell, layout: _short(tpl, cell, layout, "Y", "VSS"),
    "Y label missing": lambda tpl, cell, layout: _no_label(tpl, cell, layout, "Y"),
    "Y label off its shape": lambda tpl, cell, layout: _label_off(tpl, cell, layout, "Y"),
    "Y shorted to YB": lambda tpl, cell, layout: _short(tpl, cell, layout, "Y", "YB"),
}


@pytest.mark.parametrize("fault", list(PIN_FAULTS))
def test_damaged_pins_stop_every_gds_view_in_one_line(tpl, cell, cell_gds, sandbox, capfd, tmp_path, fault):
    """A GDS with a planted pin fault: each run of nrerl.views whose writer
    reads it (LEF, Liberty, every view) exits 2 with one line on stderr
    naming the cell and the pin, and leaves every file as it was."""
    variant, _ = sandbox
    layout = kdb.Layout()
    layout.read(str(cell_gds))
    damaged, want = PIN_FAULTS[fault](tpl, cell, layout)
    damaged.write(str(build.cell_gds(cell)))
    before = _files(tmp_path)
    for only in _gds_views(tpl, cell):
        assert _run_views(capfd, variant, cell, only) == (2, "", f"error: {cell}: {want}\n"), only
        assert _files(tmp_path) == before, only


def test_unreadable_gds_stops_in_one_line(tpl, cell, cell_gds, tmp_path):
    """A GDS cut short (a deliberate test bug on a copy) is refused naming the cell, no traceback."""
    cut = tmp_path / f"{cell}.gds"
    cut.write_bytes(cell_gds.read_bytes()[: cell_gds.stat().st_size // 2])
    with pytest.raises(views.ViewError, match=rf"^{cell}: .* is no layout KLayout reads"):
        views.read_cell(tpl, cut, cell)


def test_built_pins_pass_the_check(tpl, cell, cell_gds, sandbox, capfd, tmp_path):
    """The undamaged GDS passes the same check: each run of nrerl.views that
    reads it exits 0 without a word on stderr, writing only in the sandbox.
    (That the LEF written is the committed one is test_lef_equals_regenerated's.)"""
    layout = kdb.Layout()
    layout.read(str(cell_gds))
    assert views.pin_problem(tpl, cell, layout) is None
    variant, out = sandbox
    for only in _gds_views(tpl, cell):
        code, stdout, err = _run_views(capfd, variant, cell, only)
        assert (code, err) == (0, ""), only
        assert stdout and all(line.startswith(f"{out}/") for line in stdout.splitlines()), only


def test_pin_check_names_each_fault_of_every_pin(tpl, cell, cell_gds):
    """Each pin of the cell in turn: no label, a label off its shape, no pin
    shape under the label, a pin shape past its metal, a second unjoined
    piece; and a label that is no pin. pin_problem names the pin and the fault."""
    layout = kdb.Layout()
    layout.read(str(cell_gds))
    dbu = layout.dbu

    def at(point):
        return f"label at ({point.x * dbu:g}, {point.y * dbu:g}) um"

    for pin in views.pin_order(tpl, cell):
        pieces = tpl["rails"]["nets"].count(pin) or 1
        no_pin = damage.remove_pin_shape(layout, cell, tpl, pin)
        grown = damage.grow_pin_shape(layout, cell, tpl, pin)
        cases = [_no_label(tpl, cell, layout, pin), _label_off(tpl, cell, layout, pin),
                 (no_pin[0], f"pin {pin} {at(no_pin[1])} has no {no_pin[2]}.pin shape under it"),
                 (grown[0], f"pin {pin} {grown[2]}.pin shape under its {at(grown[1])} leaves its net's {grown[2]}"),
                 (damage.label_open(layout, cell, tpl, pin)[0],
                  f"pin {pin} is labelled on {pieces + 1} unjoined piece(s) of metal, not {pieces}"),
                 (damage.label_beside(layout, cell, tpl, pin, "Z")[0],
                  f"pin Z is labelled but is no pin of {cell} in the template")]
        for damaged, want in cases:
            assert views.pin_problem(tpl, cell, damaged) == want
