"""Deliberate test bugs: faults a test plants in a copy of a netlist or part.

Each function takes the product's own result (a Part, an extracted netlist,
the block's LVS schematic), leaves it untouched and returns or writes a
damaged copy; a written copy says so on its first line. The product has no
switch for any of them.
"""
import dataclasses
import re
from pathlib import Path

from nrerl import extract, netlist


class PatchError(ValueError):
    """The input has no target for the asked patch."""


def wrong_phase_stage(part, stage, pin, offset, n_inst):
    """Deliberate test bug: parts for simulate.chain (stage k takes parts[k % len])
    of n_inst stages of `part`, where stage `stage`'s pin `pin` takes the
    phase `offset` after the stage's own instead of the part's offset."""
    offsets = dict(part.phase_pins)
    if pin not in offsets:
        raise PatchError(f"{part.cell} has no phase pin {pin}")
    if offsets[pin] == offset:
        raise PatchError(f"{part.cell}: {pin} takes offset {offset} already; no bug planted")
    if not 0 <= stage < n_inst:
        raise PatchError(f"stage {stage} is not one of the chain's {n_inst} instances")
    wrong = dataclasses.replace(part, phase_pins=tuple((p, offset if p == pin else o) for p, o in part.phase_pins))
    return [wrong if k == stage else part for k in range(n_inst)]


def gate_on_own_port(spice_path, cell, cdl_path, devices, port, out_path, tpl):
    """Deliberate test bug: a copy of the extracted subckt whose `devices` (the
    hand CDL's names) take their gate from a new port `port`, so a bench can
    drive those gates apart from the pin they share with other devices. Their
    old gate node keeps its wires and C on the shared pin. Returns out_path."""
    mapped = extract._lay_onto(spice_path, cell, cdl_path, tpl)[1]
    missing = sorted(set(devices) - set(mapped))
    if missing:
        raise PatchError(f"{cell}: no devices {missing} in {cdl_path}")
    ext_names = {mapped[d] for d in devices}
    out = [f"* DELIBERATE TEST BUG (tests/patches.py): the gates of {' '.join(sorted(devices))} "
           f"moved onto a port {port} of their own in a copy of {Path(spice_path).name}"]
    for line in netlist._lines(Path(spice_path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            words.append(port)
        elif words[0] in ext_names:
            words[2] = port
        out.append(" ".join(words))
    Path(out_path).write_text("\n".join(out) + "\n")
    return Path(out_path)


def swap_device_pins(cdl_text, cell, a, b):
    """Deliberate test bug: a copy of a CDL where nets a and b are exchanged on
    every device line of subckt `cell` (its .SUBCKT line and every other
    subckt as they were): two pins of that cell wired the wrong way round.

    The copy's first line says so; the original's comments are dropped (they
    describe the undamaged schematic), its '*.' directives kept."""
    head = re.compile(rf"^\.SUBCKT\s+{re.escape(cell)}\s", re.I)
    swap = {a: b, b: a}
    out = [f"* DELIBERATE TEST BUG (tests/patches.py): {a} and {b} exchanged on the device lines "
           f"of {cell}; not a schematic of the design"]
    inside, heads, changed = False, 0, 0
    for line in cdl_text.splitlines():
        if line.startswith("*") and not line.startswith("*."):
            continue
        if head.match(line):
            inside, heads = True, heads + 1
        elif inside and re.match(r"^\.ENDS\b", line, re.I):
            inside = False
        elif inside and re.match(r"^M\w*\s", line, re.I):
            new = re.sub(rf"\b({re.escape(a)}|{re.escape(b)})\b", lambda m: swap[m.group(1)], line)
            changed += new != line
            line = new
        out.append(line)
    if heads != 1:
        raise PatchError(f"{heads} subckts {cell} in the CDL, expected one")
    if not changed:
        raise PatchError(f"no device line of {cell} names {a} or {b}")
    return "\n".join(out) + "\n"
