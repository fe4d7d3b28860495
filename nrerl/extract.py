"""Parasitic extraction with Magic (kit tech): GDS cell in, ngspice subckt out.

Magic reads the kit's pin convention (text on Metal1.text / Metal2.text over a
Metal1.pin / Metal2.pin shape) as ports. Capacitances come from a lumped
`ext2spice cthresh` run, devices and wire resistances from `extresist` (see
_join for why the two are combined here).

Substrate: the kit's extract style calls the p-substrate node $SUB, but Magic
merges it with any net tied to it through a substrate contact (ptap under the
rails) and then names it after that net. So the bulk ends up on VSS only when
the layout really ties the substrate to VSS; otherwise extraction fails.
"""
import re
import subprocess
import time
from pathlib import Path

from nrerl import kit, netlist, template

TCL = Path(__file__).resolve().parent / "tcl" / "extract.tcl"
_SUBNODE = re.compile(r"\.[tn]\d+$")   # extresist's names for points on a net


class ExtractError(RuntimeError):
    """Magic failed, or its result breaks the cell's contract (ports, substrate)."""


def magicrc():
    rc = kit.path("libs.tech/magic/ihp-sg13g2.magicrc")
    if not rc.is_file():
        raise kit.NoKit(f"nokit: Magic setup {rc} not found")
    return rc


def _tcl_args(**values):
    return "".join(f"set {k} {{{v}}}\n" for k, v in values.items()) + f"source {{{TCL}}}\n"


def _run_magic(args_tcl, workdir):
    try:
        proc = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(args_tcl)],
            cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError as err:
        raise kit.NoKit("nokit: magic not on PATH") from err
    (workdir / "magic.log").write_text(proc.stdout + proc.stderr)
    errors = re.findall(r"EXTRACT_ERROR: (.*)", proc.stderr + proc.stdout)
    if errors:
        raise ExtractError("; ".join(errors))
    if "EXTRACT_DONE" not in proc.stdout:
        raise ExtractError(f"magic did not finish (rc {proc.returncode}); see {workdir / 'magic.log'}")
    return proc.stdout


def _substrate_net(ext_path):
    """Name Magic gave the substrate node in the top cell's .ext."""
    for line in ext_path.read_text().splitlines():
        if line.startswith("substrate "):
            return line.split()[1].strip('"')
    raise ExtractError(f"{ext_path} has no substrate record")


def _read_subckt(path, cell_name):
    """Ports and element lines of one subckt ('+' joined, comments dropped)."""
    lines = netlist._lines(Path(path).read_text())
    start = next((i for i, l in enumerate(lines)
                  if l.split()[:2] == [".subckt", cell_name]), None)
    if start is None:
        raise ExtractError(f"{path} has no .subckt {cell_name}")
    end = next((i for i in range(start, len(lines)) if lines[i].split()[0] == ".ends"), None)
    if end is None:
        raise ExtractError(f"{path}: .subckt {cell_name} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def _check_ports(found, port_order, cell_name):
    missing = [p for p in port_order if p not in found]
    extra = [p for p in found if p not in port_order]
    if missing or extra or len(set(port_order)) != len(port_order):
        raise ExtractError(f"{cell_name}: ports in layout {found}, asked {list(port_order)}; "
                           f"missing {missing}, not asked {extra}")


def _nets(r_lines):
    """node -> net for the nodes joined by parasitic R.

    A net's name is its node name without extresist's .tN/.nN suffix; one
    network holding two such names would mean a resistor shorts two nets.
    """
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            n = parent[n]
        return n

    for line in r_lines:
        a, b = line.split()[1:3]
        parent[find(a)] = find(b)
    groups = {}
    for n in list(parent):
        groups.setdefault(find(n), []).append(n)
    net = {}
    for members in groups.values():
        names = {_SUBNODE.sub("", m) for m in members}
        if len(names) != 1:
            raise ExtractError(f"a parasitic resistor network joins nets {sorted(names)}")
        name = names.pop()
        net.update({m: name for m in members})
    return net


def _anchor(net_name, nodes):
    """The node of an RC netlist that carries a net's capacitance (and is probed)."""
    name = net_name.rstrip("#")   # Magic's generated names end in '#'; extresist drops it
    for n in (net_name, name):
        if n in nodes:
            return n
    sub = sorted(n for n in nodes if _SUBNODE.search(n) and _SUBNODE.sub("", n) == name)
    if not sub:
        raise ExtractError(f"net {net_name} has no node in the RC netlist")
    return sub[0]


def _join(lumped_path, rc_path, cell_name, port_order):
    """Devices and R from the extresist netlist, every C from the lumped one.

    Magic 8.3's extresist turns coupling C into grounded C on its resistor
    nodes, drops a rebuilt net's lumped C (substrate and coupling) and keeps
    the couplings between nets it did not rename, so those count twice. Here
    each lumped C lands on one node of its net instead (_anchor): totals and
    couplings equal the lumped extraction, R is extresist's.
    """
    l_ports, l_body = _read_subckt(lumped_path, cell_name)
    r_ports, r_body = _read_subckt(rc_path, cell_name)
    if sorted(l_ports) != sorted(r_ports):
        raise ExtractError(f"{cell_name}: lumped ports {l_ports} differ from RC ports {r_ports}")
    _check_ports(r_ports, port_order, cell_name)
    l_devs = [l.split() for l in l_body if l[0] in "Xx"]
    r_devs = [l.split() for l in r_body if l[0] in "Xx"]
    r_res = [l for l in r_body if l[0] in "Rr"]
    if [d[:1] + d[5:] for d in l_devs] != [d[:1] + d[5:] for d in r_devs]:
        raise ExtractError(f"{cell_name}: lumped and RC netlists list different devices")
    nodes = set(r_ports) | {n for d in r_devs for n in d[1:5]} | \
        {n for l in r_res for n in l.split()[1:3]}
    net = _nets(r_res)
    for ld, rd in zip(l_devs, r_devs):   # each device sits on the same nets in both
        for ln, rn in zip(ld[1:5], rd[1:5]):
            a = _anchor(ln, nodes)
            if net.get(a, a) != net.get(rn, rn):
                raise ExtractError(f"{cell_name}: {ld[0]} terminal {ln} became {rn}")
    # Magic lists capacitors in hash order, which changes from run to run:
    # sorted, the netlist is the same file every time
    pairs = sorted((_anchor(a, nodes), _anchor(b, nodes), value) for a, b, value in
                   (line.split()[1:4] for line in l_body if line[0] in "Cc"))
    caps = [f"C{i} {a} {b} {value}" for i, (a, b, value) in enumerate(pairs)]
    head = f"* {cell_name}: devices and R from Magic extresist, C from Magic lumped extraction"
    return "\n".join([head, " ".join([".subckt", cell_name, *port_order]),
                      *[" ".join(d) for d in r_devs], *r_res, *caps, ".ends", ""])


def extract(gds_path, cell_name, port_order, workdir, substrate_net="VSS", tpl=None):
    """Extract cell_name of gds_path into <workdir>/<cell_name>.spice and return it.

    The subckt's ports follow port_order (a port missing in the layout, or one
    not asked for, is an error). Devices are X... d g s b sg13_lv_nmos with
    w l as ad ps pd; parasitic C (cthresh from the template) and R (extresist).
    """
    tpl = tpl or template.load()
    gds_path = Path(gds_path).resolve()
    if not gds_path.is_file():
        raise ExtractError(f"no GDS at {gds_path}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spice_path = workdir / f"{cell_name}.spice"
    lumped, rc = workdir / f"{cell_name}.lumped.spice", workdir / f"{cell_name}.rc.spice"
    for old in (spice_path, lumped, rc):
        old.unlink(missing_ok=True)
    args = workdir / "args.tcl"
    args.write_text(_tcl_args(gds_path=gds_path, cell_name=cell_name, workdir=workdir,
                              extresist_tolerance=tpl["extract"]["extresist_tolerance"],
                              cthresh_ff=tpl["extract"]["cthresh_ff"],
                              lumped_name=lumped.name, rc_name=rc.name))
    t0 = time.monotonic()
    _run_magic(args, workdir)
    (workdir / "runtime_s.txt").write_text(f"{time.monotonic() - t0:.2f}\n")
    sub = _substrate_net(workdir / f"{cell_name}.ext")
    if sub != substrate_net:
        raise ExtractError(f"{cell_name}: substrate came out as {sub!r}, not tied to "
                           f"{substrate_net!r} by a substrate contact")
    for out in (lumped, rc):
        if not out.is_file():
            raise ExtractError(f"magic wrote no {out}")
    spice_path.write_text(_join(lumped, rc, cell_name, list(port_order)))
    return spice_path


def _orientations(cdl_dev, ext_dev, net):
    """Ways to lay a CDL device onto an extracted one: (cdl net, ext net) pairs."""
    g, d, s, b = (net(n) for n in (ext_dev.g, ext_dev.d, ext_dev.s, ext_dev.b))
    return [((cdl_dev.g, g), (cdl_dev.b, b), (cdl_dev.d, x), (cdl_dev.s, y))
            for x, y in ((d, s), (s, d))]


def _fit(pairs, known):
    """The new assignments pairs makes, or None if it contradicts known (one-to-one)."""
    new = {}
    for c, e in pairs:
        want = known.get(c, new.get(c))
        if want is not None and want != e:
            return None
        if want is None:
            if e in known.values() or e in new.values():
                return None
            new[c] = e
    return new


def _lay_onto(spice_path, cell_name, cdl_path, tpl):
    """Lay the hand CDL onto the extracted subckt: (CDL net -> extracted node,
    CDL device -> extracted device name).

    Ports map to themselves; each CDL device is laid onto the extracted devices
    whose gate, bulk and drain/source nets agree with what is already mapped,
    and its nets are fixed once every fitting device agrees. Ambiguity or no
    fit is an error. The node given is the one carrying the net's C, so a bench
    can probe v(<instance>.<node>).
    """
    grid_um = (tpl or template.load())["kit"]["grid_um"]
    cdl = netlist.read(cdl_path, cell_name, grid_um)
    ext = netlist.read(spice_path, cell_name, grid_um)
    ports, body = _read_subckt(spice_path, cell_name)
    nodes = set(ports) | {n for l in body if l[0] in "XxRr"
                          for n in l.split()[1:5 if l[0] in "Xx" else 3]}
    node_net = _nets([l for l in body if l[0] in "Rr"])

    def net(node):
        return _anchor(node_net.get(node, node), nodes)

    known = {p: p for p in cdl.pins}
    pending = list(cdl.devices)
    while pending:
        progress = False
        for dev in list(pending):
            fits = [f for e in ext.devices if e.model == dev.model
                    for o in _orientations(dev, e, net)
                    if (f := _fit(o, known)) is not None]
            if not fits:
                raise ExtractError(f"{cell_name}: no extracted device fits {dev.name}")
            if any(f != fits[0] for f in fits):
                continue
            known.update(fits[0])
            pending.remove(dev)
            progress = True
        if not progress:
            raise ExtractError(f"{cell_name}: cannot place {[d.name for d in pending]} uniquely")
    devices = {}
    for dev in cdl.devices:
        hits = [e.name for e in ext.devices if e.model == dev.model
                and any(_fit(o, known) == {} for o in _orientations(dev, e, net))]
        if len(hits) != 1:
            raise ExtractError(f"{cell_name}: {dev.name} lies on {len(hits)} extracted devices")
        devices[dev.name] = hits[0]
    return {c: e for c, e in known.items() if c not in cdl.pins}, devices


def internal_nets(spice_path, cell_name, cdl_path, tpl=None):
    """The hand CDL's internal nets -> nodes of the extracted subckt (_lay_onto)."""
    return _lay_onto(spice_path, cell_name, cdl_path, tpl)[0]


def with_gate_port(spice_path, cell_name, cdl_path, devices, port, out_path, tpl=None):
    """A copy of the extracted subckt in which the CDL's `devices` take their
    gate from a new port `port` (their gate node keeps its wires and C), so a
    bench can drive those gates apart from the pin they share with others."""
    mapped = _lay_onto(spice_path, cell_name, cdl_path, tpl)[1]
    missing = sorted(set(devices) - set(mapped))
    if missing:
        raise ExtractError(f"{cell_name}: no devices {missing} in the CDL")
    ext_names = {mapped[d] for d in devices}
    out = []
    for line in netlist._lines(Path(spice_path).read_text()):
        words = line.split()
        if words[0] == ".subckt" and words[1] == cell_name:
            words.append(port)
        elif words[0] in ext_names:
            words[2] = port
        out.append(" ".join(words))
    Path(out_path).write_text("\n".join(out) + "\n")
    return Path(out_path)
