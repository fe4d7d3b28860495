"""Every view lists a cell's pins in the library's one order (views.pin_order):
the template's inputs, outputs and phases, then the rails. Decks, write_cdl
and LVS (checks.run_lvs) wire a cell by position, so an order that differs
between views miswires the cell without a word.
"""
import re

import pytest

from nrerl import extract, netlist, views
from nrerl import template as tmpl


def _signal_pins(tpl, cell):
    return [p for p in views.pin_order(tpl, cell) if p not in tpl["rails"]["use"]]


def test_library_order_is_the_template_entry(tpl, cell):
    """The order itself: the cell entry's inputs, outputs, phases, then each
    rail net of the template once, power before ground."""
    entry = tpl["cells"][cell]
    order = views.pin_order(tpl, cell)
    rails = order[len(entry["inputs"]) + len(entry["outputs"]) + len(entry["phases"]):]
    assert order[:-len(rails)] == [*entry["inputs"], *entry["outputs"], *entry["phases"]]
    assert sorted(rails) == sorted(set(tpl["rails"]["nets"])) and len(set(order)) == len(order)
    assert [tpl["rails"]["use"][r] for r in rails] == sorted((tpl["rails"]["use"][r] for r in rails),
                                                            key=lambda use: use != "POWER")


def test_cdl_lists_the_library_order(tpl, cell, cell_cdl):
    """The .SUBCKT line of the hand CDL and of its copy in views/, rails included."""
    order = tuple(views.pin_order(tpl, cell))
    for path in (cell_cdl, views.cdl_path(tpl, cell)):
        assert netlist.read(path, cell, tpl["kit"]["grid_um"]).pins == order, path


def test_lef_lists_the_library_order(tpl, cell):
    """The MACRO's PINs in views/<cell>.lef, rails included."""
    text = views.lef_path(tpl, cell).read_text()
    assert list(views.read_lef_pins(text, cell)) == views.pin_order(tpl, cell)


def test_verilog_lists_the_library_order(tpl, cell):
    """The module's ports in views/<cell>.v. No rails: a functional model
    carries no supply ports (the kit's models neither); the flow takes the
    supplies from the LEF's POWER/GROUND pins."""
    text = views.verilog_path(tpl, cell).read_text()
    header = re.findall(rf"^\s*module\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;", text, re.M)
    assert len(header) == 1, f"{len(header)} module headers of {cell}"
    assert [p.strip() for p in header[0].split(",")] == _signal_pins(tpl, cell)


def test_liberty_lists_the_library_order(tpl, cell):
    """The pin groups of the cell in every Liberty that holds it. No rails:
    the Liberty has no pg_pin groups (the kit's neither); the flow takes the
    supplies from the LEF's POWER/GROUND pins."""
    holding = [pvt for pvt, _, cells in tmpl.claimed_pvts(tpl) if cell in cells]
    assert holding, f"{cell} is in no claimed Liberty"
    for pvt in holding:
        path = views.liberty_path(tpl, pvt["name"])
        text = path.read_text()
        body = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n(.*?)^  \}}\n", text, re.S | re.M)
        assert body, f"{path} has no cell {cell}"
        pins = re.findall(r"^    pin \((\w+)\) \{", body.group(1), re.M)
        assert pins == _signal_pins(tpl, cell), path


def test_extracted_netlist_lists_the_library_order(tpl, cell, extracted):
    """The .subckt line of the built cell's Magic extraction (build.extracted),
    rails included."""
    ports, _ = extract._read_subckt(extracted[0], cell)
    assert ports == views.pin_order(tpl, cell)


def test_model_in_another_order_is_refused(tpl, cell, tmp_path):
    """A functional model whose module lists Y after YB (a deliberate test bug
    on a copy) is refused by the Verilog writer, never reordered or written."""
    import copy
    entry = tpl["cells"][cell]
    text = (tmpl.ROOT / entry["func_v"]).read_text()
    swapped = text.replace("Y, YB,", "YB, Y,", 1)
    assert swapped != text
    bad = tmp_path / f"{cell}.func.v"
    bad.write_text("// deliberate test bug: Y and YB swapped in the module's port list\n" + swapped)
    t = copy.deepcopy(tpl)
    t["cells"][cell]["func_v"] = str(bad)
    liberty = views.liberty_path(tpl, tmpl.claimed_pvts(tpl)[0][0]["name"]).read_text()
    with pytest.raises(views.ViewError, match="in that order"):
        views.verilog(t, cell, liberty)
