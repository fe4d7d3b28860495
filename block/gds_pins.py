# Sign-off step (klayout -zz -r gds_pins.py -rd in_gds=.. -rd out_gds=.. -rd flow_dt=.. -rd kit_dt=..):
# copy every shape the flow wrote on pin datatype flow_dt to the kit's pin
# datatype kit_dt on the same layer, so the kit's DRC/LVS see the pins.
# Prints "NRERL_GDS_PINS copied=N top_pins=M" (M: the top cell's shapes on
# kit_dt after the copy; N is 0 where the flow wrote kit_dt itself). A top
# with no pin shape stops it: the kit's LVS would find no port.
import klayout.db as kdb


def copy_pins(layout, flow_dt, kit_dt):
    copied = 0
    for src in list(layout.layer_indexes()):
        info = layout.get_info(src)
        if info.datatype != flow_dt:
            continue
        dst = layout.layer(info.layer, kit_dt)
        for cell in layout.each_cell():
            shapes = cell.shapes(src)
            copied += shapes.size()
            cell.shapes(dst).insert(shapes)
    return copied


def top_pins(layout, kit_dt):
    """Shapes of the top cell on datatype kit_dt."""
    top = layout.top_cell()
    return sum(top.shapes(i).size() for i in layout.layer_indexes() if layout.get_info(i).datatype == kit_dt)


def main():
    flow, kit = int(flow_dt), int(kit_dt)  # noqa: F821 (set by klayout -rd)
    if flow == kit:
        raise ValueError(f"gds_pins.py: flow and kit pin datatypes are both {flow}")
    layout = kdb.Layout()
    layout.read(in_gds)  # noqa: F821
    n = copy_pins(layout, flow, kit)
    pins = top_pins(layout, kit)
    print(f"NRERL_GDS_PINS copied={n} top_pins={pins}")
    if pins == 0:
        raise ValueError(f"gds_pins.py: no pin shape on datatype {flow} or {kit} in the top cell of {in_gds}")  # noqa
    layout.write(out_gds)  # noqa: F821


main()
