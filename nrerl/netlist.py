"""Read the hand-written CDL of a cell: pins and devices, nothing derived from layout."""
import re
from dataclasses import dataclass
from pathlib import Path

from .template import on_grid

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """The CDL is missing, malformed, or does not hold the asked cell."""


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Subckt:
    name: str
    pins: tuple
    devices: tuple

    def device(self, name):
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise NetlistError(f"{self.name} has no device {name}")


def _um(value):
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", value.strip().lower())
    if not m:
        raise NetlistError(f"cannot read length {value!r}")
    return round(float(m.group(1)) * _SI.get(m.group(2), 1.0) * 1e6, 6)


def _size_um(path, device, key, value, grid_um):
    """W or L of a device in um: > 0 and on the manufacturing grid."""
    size = _um(value)
    if size <= 0:
        problem = "must be > 0"
    elif not on_grid(size, grid_um):
        problem = f"is off the {grid_um:g} um manufacturing grid"
    else:
        return size
    raise NetlistError(f"{path}: device {device} {key}={value} {problem}")


def _lines(text):
    """Join '+' continuations, drop comments."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read(path, cell, grid_um):
    """Pins and devices of `cell`; every W and L > 0 and on grid_um (the template's kit.grid_um)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise NetlistError(f"cannot read CDL {path}: {err}") from err
    current, pins, devices = None, (), []
    for line in _lines(text):
        words = line.split()
        key = words[0].upper()
        if key == ".SUBCKT":
            current, pins, devices = words[1], tuple(words[2:]), []
        elif key == ".ENDS":
            if current == cell:
                return Subckt(cell, pins, tuple(devices))
            current = None
        elif current == cell and key[0] in "MX":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            params = {k.upper(): v for k, v in params.items()}
            if len(nodes) != 5 or "W" not in params or "L" not in params:
                raise NetlistError(f"{path}: cannot read device line {line!r}")
            d, g, s, b, model = nodes
            w_um = _size_um(path, words[0], "W", params["W"], grid_um)
            l_um = _size_um(path, words[0], "L", params["L"], grid_um)
            devices.append(Device(words[0], d, g, s, b, model, w_um, l_um))
    raise NetlistError(f"{path} has no subckt {cell!r}")


def as_x_lines(text):
    """Kit subckt devices are instances: 'M1 ...' becomes 'XM1 ...' for ngspice/netgen."""
    return re.sub(r"(?m)^(\s*)M", r"\1XM", text)
