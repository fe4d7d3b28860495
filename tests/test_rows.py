"""Every template cell in all four orientations among kit cells, in seeded
mixed rows (checks.mixed_rows): kit DRC clean, and the layout holds what it says."""
import copy
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import CELLS, cell_gds_of
from nrerl import checks

# Orientation by where the instance sends the unit vectors x and y.
ORIENT = {((1, 0), (0, 1)): "R0", ((-1, 0), (0, 1)): "MY",
          ((1, 0), (0, -1)): "MX", ((-1, 0), (0, -1)): "R180"}


@pytest.fixture(scope="module")
def run(workdir):
    path = workdir / "mixed_rows"
    path.mkdir(parents=True, exist_ok=True)
    return path


@pytest.fixture(scope="module")
def cells_gds(request, tpl):
    return {name: cell_gds_of(request.config, tpl, name) for name in CELLS}


@pytest.fixture(scope="module")
def mixed(tpl, cells_gds, run):
    gds = run / "mixed_rows.gds"
    return gds, checks.mixed_rows(cells_gds, gds, tpl=tpl)


@pytest.fixture(scope="module")
def drc(tpl, mixed, run):
    gds, top = mixed
    return checks.run_drc(gds, top, run / "drc", tpl=tpl)


def _instances(tpl, gds, top):
    """(cell name, orientation, placed boundary box in um) of each top instance, in order."""
    ly = kdb.Layout()
    ly.read(str(gds))
    boundary = ly.layer(*tpl["layers"][checks.BOUNDARY])
    found = []
    for inst in ly.cell(top).each_inst():
        t = inst.dcplx_trans
        images = tuple(tuple(round(c) for c in (v.x, v.y))
                       for v in (t * kdb.DVector(1, 0), t * kdb.DVector(0, 1)))
        assert images in ORIENT, f"{inst.cell.name}: transformation {t} is no row orientation"
        box = inst.cell.dbbox_per_layer(boundary).transformed(t)
        found.append((inst.cell.name, ORIENT[images], box))
    return found


def _with_seed(tpl, seed):
    other = copy.deepcopy(tpl)
    other["checks"]["mixed_rows"]["seed"] = seed
    return other


def test_mixed_rows_drc_clean(drc, run):
    markers = [m for db in sorted((run / "drc").glob("*.lyrdb")) for m in checks.lyrdb_markers(db)]
    assert drc == {}, f"DRC items {drc}; first markers {markers[:10]}"


def test_every_cell_in_every_orientation_and_every_kit_cell(tpl, mixed):
    counts = Counter((name, orient) for name, orient, _ in _instances(tpl, *mixed))
    for name in tpl["cells"]:
        for orient in ORIENT.values():
            assert counts[(name, orient)] == 1, f"{name} {orient}: {counts[(name, orient)]} instances"
    placed = Counter(name for name, _ in counts.elements())
    for name in tpl["checks"]["mixed_rows"]["kit_cells"]:
        assert placed[name] > 0, f"kit cell {name} not placed"


def test_rows_tile_a_rectangle_on_kit_rows(tpl, mixed):
    """No gap, no overlap, rows flush; each instance on its kit row in that
    row's orientation; ours span an even and an odd kit row, a kit column
    between any two of them in a double row."""
    row_h = tpl["site"]["kit_row_height_um"]
    dbu = tpl["kit"]["dbu_um"]
    found = _instances(tpl, *mixed)
    boxes = kdb.Region()
    area = 0.0
    ours = {}   # double row -> our boundaries in it
    for name, orient, box in found:
        kit_r = box.bottom / row_h
        assert kit_r == pytest.approx(round(kit_r)), f"{name} at y={box.bottom:g} is off the kit rows"
        kit_r = round(kit_r)
        if name in tpl["cells"]:
            assert kit_r % 2 == 0 and box.height() == pytest.approx(2 * row_h), name
            ours.setdefault(kit_r, kdb.Region()).insert(box.to_itype(dbu))
        else:
            assert box.height() == pytest.approx(row_h), name
            want = ("R0", "MY") if kit_r % 2 == 0 else ("MX", "R180")
            assert orient in want, f"{name} {orient} on kit row {kit_r}"
        boxes.insert(box.to_itype(dbu))
        area += box.width() * box.height()
    whole = boxes.bbox().to_dtype(dbu)
    assert area == pytest.approx(whole.width() * whole.height()), "instances overlap or leave gaps"
    assert (kdb.Region(boxes.bbox()) - boxes).is_empty(), "rows are not flush"
    for kit_r, row in ours.items():
        assert row.merged().count() == row.count(), f"two of ours abut in kit rows {kit_r}, {kit_r + 1}"
    assert sum(row.count() for row in ours.values()) == len(tpl["cells"]) * len(ORIENT)
    assert whole.height() == pytest.approx((2 * tpl["checks"]["mixed_rows"]["double_rows"] + 2) * row_h)


def test_same_seed_same_layout_other_seed_other(tpl, cells_gds, mixed, run):
    first = _instances(tpl, *mixed)
    again = run / "again.gds"
    assert _instances(tpl, again, checks.mixed_rows(cells_gds, again, tpl=tpl)) == first
    seed = tpl["checks"]["mixed_rows"]["seed"] + 1
    other = run / "other_seed.gds"
    top = checks.mixed_rows(cells_gds, other, tpl=_with_seed(tpl, seed))
    assert _instances(tpl, other, top) != first
