"""Load the committed template; every number the stages use comes from here.

load() checks the whole template against SCHEMA before any stage sees it:
every key present and no other, every value of its type and sign, every
length on the kit's manufacturing grid. A problem is one line naming the key.
"""
import difflib
import math
import reprlib
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "sg13g2_nrerl.yaml"
BUILD = ROOT / "build"


class TemplateError(ValueError):
    """The template is missing, unreadable, incomplete or holds a bad value."""


class _Bad(Exception):
    """One problem at one key path; load() adds the file."""


def _bad(where, value, problem):
    raise _Bad(f"{where} = {reprlib.repr(value)} {problem}")


def on_grid(value_um, grid_um):
    """value_um is a whole number of grid steps (float noise aside)."""
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


# ---------------------------------------------------------------- checkers
# Each checker takes (key path, value, whole template) and raises _Bad.

def _number(where, v):
    # bool is an int to Python; `true` where a number belongs is a typo
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        _bad(where, v, "must be a number")


def _integer(where, v):
    if isinstance(v, bool) or not isinstance(v, int):
        _bad(where, v, "must be an integer")


def num(where, v, tpl):
    """Any number (a temperature)."""
    _number(where, v)


def pos(where, v, tpl):
    _number(where, v)
    if not v > 0:
        _bad(where, v, "must be > 0")


def nonneg(where, v, tpl):
    _number(where, v)
    if not v >= 0:
        _bad(where, v, "must be >= 0")


def frac(where, v, tpl):
    _number(where, v)
    if not 0 < v <= 1:
        _bad(where, v, "must be in (0, 1]")


def pos_int(where, v, tpl):
    _integer(where, v)
    pos(where, v, tpl)


def nonneg_int(where, v, tpl):
    _integer(where, v)
    nonneg(where, v, tpl)


def _grid(where, v, tpl):
    # kit comes first in SCHEMA, so kit.grid_um is checked before any length
    grid = tpl["kit"]["grid_um"]
    if not on_grid(v, grid):
        _bad(where, v, f"is off the {grid:g} um grid (kit.grid_um)")


def um(where, v, tpl):
    """A length, width or pitch: > 0 and on the grid."""
    pos(where, v, tpl)
    _grid(where, v, tpl)


def um0(where, v, tpl):
    """A coordinate or offset that may be 0: >= 0 and on the grid."""
    nonneg(where, v, tpl)
    _grid(where, v, tpl)


def text(where, v, tpl):
    if not isinstance(v, str) or not v:
        _bad(where, v, "must be a non-empty string")


def one_of(*choices):
    def check(where, v, tpl):
        if not any(type(v) is type(c) and v == c for c in choices):
            _bad(where, v, "must be one of " + ", ".join(map(repr, choices)))
    return check


def key_of(section):
    """A name that must be a key of an earlier section (a cell, a layer)."""
    def check(where, v, tpl):
        text(where, v, tpl)
        if v not in tpl[section]:
            _bad(where, v, f"is not a key of {section}")
    return check


def listof(item, n=None, empty=False):
    """A list of `item`s: exactly n of them if n is given; empty only if allowed."""
    def check(where, v, tpl):
        if not isinstance(v, list):
            _bad(where, v, "must be a list")
        if n is not None and len(v) != n:
            _bad(where, v, f"must have {n} items")
        if not v and not empty:
            _bad(where, v, "must not be empty")
        for i, x in enumerate(v):
            _check(item, x, f"{where}[{i}]", tpl)
    return check


def mapping_of(value, special=None):
    """A map with free keys (names), each value checked by `value`, or by
    special[key] where a key is of another kind."""
    def check(where, v, tpl):
        if not isinstance(v, dict) or not v:
            _bad(where, v, "must be a non-empty mapping")
        for key, x in v.items():
            if not isinstance(key, str):
                _bad(f"{where} key", key, "must be a name")
            _check((special or {}).get(key, value), x, f"{where}.{key}", tpl)
    return check


def _check(schema, value, where, tpl):
    """A checker checks the value; a dict is a mapping with exactly its keys."""
    if callable(schema):
        schema(where, value, tpl)
        return
    if not isinstance(value, dict):
        _bad(where, value, "must be a mapping")
    path = lambda key: f"{where}.{key}" if where else str(key)  # noqa: E731
    for key in value:
        if key not in schema:
            near = difflib.get_close_matches(str(key), list(schema), n=1)
            raise _Bad(f"unknown key {path(key)}" + (f" (did you mean {near[0]}?)" if near else ""))
    for key, sub in schema.items():
        if key not in value:
            raise _Bad(f"missing key {path(key)}")
        _check(sub, value[key], path(key), tpl)


# ---------------------------------------------------------------- schema
# Mirrors template/sg13g2_nrerl.yaml, in its order (kit first: the grid);
# a new key is one line here.

names = listof(text)
size_um = listof(um, n=2)           # (x, y) of a pad
gds = listof(nonneg_int, n=2)       # [layer, datatype]
AREAS = {"M1.d": pos, "M2.d": pos}  # rules that are minimum areas (um2), not lengths

CELL_ENTRY = {   # one entry of cells:
    "cdl": text,
    "lower": listof(text, empty=True),
    "upper": listof(text, empty=True),
    "boot_nets": listof(text, empty=True),
    "inputs": names,
    "outputs": names,
    "phases": names,
    "func_v": text,
    "function": text,
    "input_isolation": listof(text, empty=True),
}

RUN = {"name": text, "core_sites": pos_int, "place_density": frac}   # one block flow run

SCHEMA = {
    "kit": {
        "device": text,
        "model_lib": text,
        "vgs_max_v": pos,
        "stdcell_gds": text,
        "dbu_um": pos,              # not on the grid: finer than it
        "grid_um": pos,
    },
    "layers": mapping_of(gds),
    "rules": mapping_of(um, AREAS),
    "site": {
        "name": text,
        "width_um": um,
        "height_um": um,
        "kit_row_height_um": um,
    },
    "rails": {
        "width_um": um,
        "y_um": listof(um0),
        "nets": names,
        "use": mapping_of(one_of("POWER", "GROUND")),
    },
    "tap": {
        "activ_half_height_um": um,
        "psd_half_height_um": um,
        "psd_overhang_um": um0,
    },
    "neighbour": {
        "nwell_band_y_um": listof(um0, n=2),
        "nwell_overhang_um": um0,
        "n_activ_y_um": um0,
        "nwell_policy": one_of("none"),
    },
    "grid": {
        "col_pitch_um": um,
        "col0_x_um": um0,
        "row_pitch_um": um,
        "lower_rows": listof(nonneg_int),
        "upper_rows": listof(nonneg_int),
        "margin_cols": nonneg_int,
    },
    "pads": {
        "cont_m1_um": size_um,
        "via1_m1_um": size_um,
        "via1_m2_um": size_um,
        "gate_poly_um": size_um,
        "wire_m1_um": um,
        "wire_m2_um": um,
    },
    "devices": {
        "l_um": um,
        "activ_y0_um": um,
        "contact_rows_max": pos_int,
    },
    "phases": {
        "count": pos_int,
        "layer": text,
        "track_y0_um": um0,
        "track_pitch_um": um,
        "rise_t": pos,
        "high_t": pos,
        "fall_t": pos,
        "low_t": pos,
        "pin_offsets": mapping_of(nonneg_int),
        "line_width_um": um,
        "drop_via": text,
        "drop_pad_um": size_um,
        "spine_layer": text,
        "spine_width_um": um,
        "spine_via": text,
        "spine_gap_um": um,
        "port_pin_um": size_um,
    },
    "cells": mapping_of(CELL_ENTRY),
    "extract": {
        "cthresh_ff": nonneg,
        "extresist_tolerance": pos,
    },
    "router": {
        "seed": nonneg_int,
        "workers": pos_int,
        "max_conflicts": pos_int,
        "bar_attempts": pos_int,
        "boot_weight": pos_int,     # a CP-SAT objective coefficient
    },
    "sim": {
        "bits": listof(one_of(0, 1)),
        "n_stages": pos_int,
        "edge_stages": nonneg_int,
        "warmup_cycles": pos_int,
        "sample_frac_of_rise": frac,
        "decide_split_frac": frac,
        "driver_w_um": um,
        "vdd_rail_v": pos,
        "max_step_frac": frac,
        "verdict_max_step_frac": frac,
        "max_step_retry_scales": listof(frac),
        "reltol": pos,
        "abstol_a": pos,
        "vntol_v": pos,
        "liberty": {
            "delay_frac": frac,
            "slew_lower_frac": frac,
            "slew_upper_frac": frac,
            "slew_derate": frac,
        },
        "process_corners": names,
        "temperatures_c": listof(num),
        "energy_falls_corners": names,
        "full_swing": {
            "boosted_over_vphi_min": pos,
            "low_max_v": pos,
        },
        "targets": {
            "n_high_over_vphi_min": pos,
            "low_max_v": pos,
        },
        "t_ns": listof(pos),
        "kit_reference": {
            "cell": text,
            "netlist": text,
            "vdd_v": pos,
            "clock_slew_frac": frac,
            "max_step_frac": frac,
            "max_parallel": pos_int,
            "liberty": text,
            "clock_pin_ratio": listof(pos, n=2),
            "readme_rel_tol": frac,
        },
        "sweep": {
            "vphi_v": listof(pos),
        },
        "wrong_phase": {
            "stage": nonneg_int,
        },
        "fanout": {
            "stage": nonneg_int,
            "extra_inputs": pos_int,
        },
    },
    "checks": {
        "test_worker_nice": nonneg_int,
        "drc_mp": pos_int,
        "drc_threads": pos_int,
        "lvs_run_mode": one_of("flat", "deep"),
        "xor_layers": listof(key_of("layers")),
        "abutment_cols": pos_int,
        "abutment_rows": pos_int,
        "kit_left": text,
        "kit_right": text,
        "kit_row_cells": names,
        "kit_fill_cells": names,
        "mixed_rows": {
            "seed": nonneg_int,
            "double_rows": pos_int,
            "kit_cells": names,
        },
    },
    "block": {
        "cells": listof(key_of("cells")),
        "stages": pos_int,
        "counter_modulus": pos_int,
        "clock_period_ns": pos,
        "io_delay_ns": nonneg,
        "flow_pvt": text,
        "core_rows": pos_int,
        "margin_sites": nonneg_int,
        "margin_rows": nonneg_int,
        "runs": listof(RUN),
        "stripe_run": RUN,
        "stripe_stages": pos_int,
        "stripe_inst": text,
        "rc_rules": mapping_of(text),
        "flow_pin_datatype": nonneg_int,
        "lvs_run_mode": one_of("flat", "deep"),
        "sta_arc": listof(text, n=3),
        "sta_rel_tol": pos,
        "power_rel_tol": frac,
        "num_cores": pos_int,
    },
    "views": {
        "dir": text,
        "pvt": listof({"name": text, "corner": text, "temp_c": num}),
        "process": pos,
        "lef": {
            "version": text,
            "layers": listof(key_of("layers")),
            "site_symmetry": text,
            "macro_symmetry": text,
        },
        "liberty": {
            "t_ns": listof(pos),
            "load_cell": key_of("cells"),
            "bits": listof(one_of(0, 1)),
            "dut_stage": pos_int,
            "after_stages": pos_int,
            "load_fracs": listof(nonneg),
            "max_cap_hi_ff": pos,
            "search_coarse": pos_int,
            "search_steps": pos_int,
            "setup_max_t": pos,
            "hold_range_t": listof(num, n=2),
            "leakage_hold_t": pos,
            "digits": pos_int,
        },
        "nominal_t_ns": pos,
        "signoff": {
            "derate_early": pos,
            "derate_late": pos,
        },
        "check": {
            "rel_tol": pos,
            "abs_tol_ns": pos,
            "chain_rel_tol": pos,
            "chain_abs_tol_ns": pos,
            "sta_power_rel_tol": pos,
            "sta_limit_step": pos,
        },
        "datasheet": {
            "digits": pos_int,
            "plot_px": listof(pos_int, n=2),
        },
        "bench2": {
            "rel_tol": mapping_of(pos),
            "search_steps_tol": nonneg_int,
            "bracket_rounds": pos_int,
            "bracket_margin_frac": frac,
            "index_rel_tol": pos,
            "step_edge_frac": frac,
            "max_cap_corner": text,
            "max_parallel": pos_int,
            "max_step_retry_scales": listof(frac),
            "chain_load_tol": frac,
        },
    },
    "supply": {
        "claims": listof({"temp_c": num, "vphi_v": pos, "cells": listof(key_of("cells"))}, empty=True),
        "edges": listof({"temp_c": num, "vphi_v": pos, "cell": key_of("cells"), "corner": text, "t_ns": pos},
                        empty=True),
    },
}


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as err:
        raise TemplateError(f"cannot read template {path}: {err}") from err
    if not isinstance(data, dict):
        raise TemplateError(f"template {path} is not a mapping")
    missing = [key for key in SCHEMA if key not in data]
    if missing:
        raise TemplateError(f"template {path} lacks sections: {', '.join(missing)}")
    try:
        _check(SCHEMA, data, "", data)
    except _Bad as bad:
        raise TemplateError(f"template {path}: {bad}") from None
    return data


def cell(tpl, name):
    """The template entry of one cell; an unknown name is an error, not a guess."""
    cells = tpl["cells"]
    if name not in cells:
        raise TemplateError(f"unknown cell {name!r}; the template has {', '.join(sorted(cells))}")
    return cells[name]


def parse_cells(ap, argv):
    """The stages' common command line: cell names (default: every cell) and
    --template. Returns (args, template, names); an unknown name is an error."""
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell of the template)")
    ap.add_argument("--template", default=str(DEFAULT))
    args = ap.parse_args(argv)
    tpl = load(args.template)
    for name in args.cells:
        cell(tpl, name)
    return args, tpl, args.cells or sorted(tpl["cells"])


def claims(tpl):
    """{temp_c: (vphi_v, [cells])} of every claimed temperature."""
    return {c["temp_c"]: (c["vphi_v"], list(c["cells"])) for c in tpl["supply"]["claims"]}


def claimed_pvts(tpl):
    """The views.pvt points whose temperature is claimed, in template order:
    [(pvt entry, vphi_v, cells)]. The first is the nominal one."""
    got = claims(tpl)
    return [(p, *got[p["temp_c"]]) for p in tpl["views"]["pvt"] if p["temp_c"] in got]


def nominal(tpl):
    """(pvt entry, vphi_v, cells) of the nominal Liberty: the first claimed PVT point."""
    pvts = claimed_pvts(tpl)
    if not pvts:
        raise TemplateError("supply.claims holds no temperature of views.pvt: no Liberty to write")
    return pvts[0]


def set_supply(path, found, edges):
    """Write supply.claims (found: [{temp_c, vphi_v, cells}]) and supply.edges
    ([{temp_c, vphi_v, cell, corner, t_ns}], one row each) back into the
    template, keeping every other line."""
    path = Path(path)
    text = path.read_text()
    head, sep, _ = text.partition("\nsupply:\n")
    if not sep:
        raise TemplateError(f"template {path} has no top-level supply: section")
    lines = ["  claims:" + ("" if found else " []")]
    for c in found:
        lines += [f"    - temp_c: {c['temp_c']:g}", f"      vphi_v: {c['vphi_v']:g}",
                  f"      cells: [{', '.join(c['cells'])}]"]
    lines += ["  edges:" + ("" if edges else " []")]
    lines += [f"    - {{temp_c: {e['temp_c']:g}, vphi_v: {e['vphi_v']:g}, cell: {e['cell']},"
              f" corner: {e['corner']}, t_ns: {e['t_ns']:g}}}" for e in edges]
    path.write_text(head + sep + "\n".join(lines) + "\n")
