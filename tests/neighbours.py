"""Planted neighbours for the kit-neighbour DRC test: deliberate test bugs,
each written to a test's run folder, never into the library.

A kit-like neighbour is a wrapper cell around one kit cell (an instance of
it, not a copy) with an extra NWell box that carries the kit cell's NWell
further past its right side edge; a raised tie is a copy of our cell whose
tie pSD edge sits higher above each VSS rail.
"""
import klayout.db as kdb


def _layer(layout, tpl, name):
    return layout.layer(*tpl["layers"][name])


def kitlike_nwell(tpl, kit_gds, kit_name, overhang_um, out_gds):
    """Deliberate test bug: kit cell kit_name wrapped in a cell whose NWell
    reaches overhang_um past its right side edge over the kit cell's own
    NWell height. Returns the wrapper's name."""
    layout = kdb.Layout()
    layout.read(str(kit_gds))
    kit_cell = layout.cell(kit_name)
    if kit_cell is None:
        raise ValueError(f"{kit_gds} has no cell {kit_name}")
    nwell = kdb.Region(kit_cell.begin_shapes_rec(_layer(layout, tpl, "NWell"))).merged()
    if nwell.is_empty():
        raise ValueError(f"{kit_name} draws no NWell")
    edge = kit_cell.bbox_per_layer(_layer(layout, tpl, "prBoundary")).right
    wells = nwell.bbox()
    wrapper = layout.create_cell(f"kitlike_{kit_name}_nwell")
    wrapper.insert(kdb.CellInstArray(kit_cell.cell_index(), kdb.Trans()))
    # from inside its NWell out to the new reach, so the well stays one
    reach = edge + round(overhang_um / layout.dbu)
    wrapper.shapes(_layer(layout, tpl, "NWell")).insert(kdb.Box(wells.left, wells.bottom, reach, wells.top))
    layout.write(str(out_gds))
    return wrapper.name


def raised_tie(tpl, cell_gds, cell_name, edge_um, out_gds):
    """Deliberate test bug: a copy of our cell, renamed <cell>_raised_tie,
    whose tie pSD edge stands edge_um from each VSS rail's centre (the library
    draws it at tap.psd_half_height_um). Returns the copy's name."""
    layout = kdb.Layout()
    layout.read(str(cell_gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{cell_gds} has no cell {cell_name}")
    box = cell.dbbox_per_layer(_layer(layout, tpl, "prBoundary"))
    over = tpl["tap"]["psd_overhang_um"]
    psd = cell.shapes(_layer(layout, tpl, "pSD"))
    for net, y in zip(tpl["rails"]["nets"], tpl["rails"]["y_um"]):
        if net == "VSS":
            psd.insert(kdb.DBox(box.left - over, y - edge_um, box.right + over, y + edge_um))
    merged = kdb.Region(psd).merged()
    psd.clear()
    psd.insert(merged)
    cell.name = f"{cell_name}_raised_tie"
    layout.write(str(out_gds))
    return cell.name
