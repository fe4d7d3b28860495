"""Build cells: hand CDL + template -> placed, routed, drawn GDS in build/cells/."""
import argparse
import os
import sys

from . import draw, extract, netlist, place, route
from . import template as tmpl


def cell_gds(name):
    return tmpl.BUILD / "cells" / f"{name}.gds"


def cell_cdl(tpl, name):
    return tmpl.ROOT / tmpl.cell(tpl, name)["cdl"]


def extracted(tpl, name, workdir=None):
    """Magic extraction of the built cell: (spice path, CDL internal net -> extracted node)."""
    sub = netlist.read(cell_cdl(tpl, name), name, tpl["kit"]["grid_um"])
    spice = extract.extract(cell_gds(name), name, sub.pins,
                            workdir or tmpl.BUILD / "extract" / name, tpl=tpl)
    return spice, extract.internal_nets(spice, name, cell_cdl(tpl, name), tpl=tpl)


def build_cell(tpl, name):
    entry = tmpl.cell(tpl, name)
    sub = netlist.read(cell_cdl(tpl, name), name, tpl["kit"]["grid_um"])
    placement = place.place(tpl, sub)
    routing = route.route(tpl, placement, sub.pins, entry["boot_nets"], entry["phases"])
    layout, _ = draw.draw(tpl, placement, routing)
    out = cell_gds(name)
    out.parent.mkdir(parents=True, exist_ok=True)
    # parallel test workers build the same cell: write aside, then rename
    tmp = out.with_suffix(f".{os.getpid()}.gds")
    layout.write(str(tmp))
    os.replace(tmp, out)
    return out


def main(argv=None):
    try:
        _, tpl, names = tmpl.parse_cells(argparse.ArgumentParser(description=__doc__), argv)
        for name in names:
            print(build_cell(tpl, name))
    except (tmpl.TemplateError, netlist.NetlistError, place.PlaceError, route.RouteError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
