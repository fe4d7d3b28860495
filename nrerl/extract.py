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
    return _read_magic_log(workdir, proc.returncode)


def _read_magic_log(workdir, returncode):
    """Magic's log (magic.log: its output) of the run in workdir, exit code
    `returncode`: ExtractError when the log is missing, names an error of
    extract.tcl's or lacks its last word (EXTRACT_DONE), or Magic exited
    other than 0."""
    log = Path(workdir) / "magic.log"
    if not log.is_file():
        raise ExtractError(f"magic left no log {log}")
    text = log.read_text(errors="replace")
    errors = re.findall(r"EXTRACT_ERROR: (.*)", text)
    if errors:
        raise ExtractError(f"magic in {workdir}: " + "; ".join(errors))
    if "EXTRACT_DONE" not in text or returncode != 0:
        raise ExtractError(f"magic did not finish (rc {returncode}); see {log}")
    return text


def _read_ext(ext_path):
    """(substrate node's name, device records) of the top cell's .ext:
    ExtractError when the file is missing, holds no one substrate record
    or no device."""
    ext_path = Path(ext_path)
    if not ext_path.is_file():
        raise ExtractError(f"magic wrote no {ext_path}")
    lines = ext_path.read_text(errors="replace").splitlines()
    subs = [line.split() for line in lines if line.startswith("substrate ")]
    if len(subs) != 1 or len(subs[0]) < 2:
        raise ExtractError(f"{ext_path} has {len(subs)} substrate records, not one")
    devices = sum(line.startswith("device ") for line in lines)
    if not devices:
        raise ExtractError(f"{ext_path} has no device record")
    return subs[0][1].strip('"'), devices


def _substrate_net(ext_path):
    """Name Magic gave the substrate node in the top cell's .ext."""
    return _read_ext(ext_path)[0]


# a SPICE value: a number, a scale letter (meg before m) and a unit letter or none
_VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[afpnumkgt])?[a-z]?", re.I)


def _element_problem(line):
    """Why one element line of an extracted subckt cannot be taken ('' when
    it can): a device X with four nodes, a model and w= and l=; R and C with
    two nodes and a value."""
    words = line.split()
    kind = words[0][:1].upper()
    if kind == "X":
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) != 5 or not {"w", "l"} <= set(params):
            return "not a device with four nodes, a model, w and l"
        bad = [k for k, v in params.items() if not _VALUE.fullmatch(v)]
        return f"device parameter {bad[0]} is not a value" if bad else ""
    if kind in "RC":
        if len(words) != 4 or not _VALUE.fullmatch(words[3]):
            return f"not {'a resistor' if kind == 'R' else 'a capacitor'} with two nodes and a value"
        return ""
    return "not a device, resistor or capacitor"


def _read_subckt(path, cell_name):
    """Ports and element lines of one subckt ('+' joined, comments dropped).
    ExtractError when the file is missing, holds no .subckt cell_name up to
    its .ends, no device, or a line that is not a device, R or C."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"no netlist {path}")
    lines = netlist._lines(path.read_text(errors="replace"))
    start = next((i for i, l in enumerate(lines)
                  if l.split()[:2] == [".subckt", cell_name]), None)
    if start is None:
        raise ExtractError(f"{path} has no .subckt {cell_name}")
    end = next((i for i in range(start, len(lines)) if lines[i].split()[0] == ".ends"), None)
    if end is None:
        raise ExtractError(f"{path}: .subckt {cell_name} has no .ends")
    body = lines[start + 1:end]
    for line in body:
        why = _element_problem(line)
        if why:
            raise ExtractError(f"{path}: line {line!r} is {why}")
    if not any(l[0] in "Xx" for l in body):
        raise ExtractError(f"{path}: .subckt {cell_name} holds no device")
    return lines[start].split()[2:], body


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
    # an earlier run's outputs must not be read as this run's
    for old in (spice_path, lumped, rc, workdir / f"{cell_name}.ext", workdir / "magic.log"):
        old.unlink(missing_ok=True)
    args = workdir / "args.tcl"
    args.write_text(_tcl_args(gds_path=gds_path, cell_name=cell_name, workdir=workdir,
                              extresist_tolerance=tpl["extract"]["extresist_tolerance"],
                              cthresh_ff=tpl["extract"]["cthresh_ff"],
                              lumped_name=lumped.name, rc_name=rc.name))
    t0 = time.monotonic()
    _run_magic(args, workdir)
    (workdir / "runtime_s.txt").write_text(f"{time.monotonic() - t0:.2f}\n")
    spice_path.write_text(_read_outputs(workdir, cell_name, port_order, substrate_net))
    return spice_path


def _read_outputs(workdir, cell_name, port_order, substrate_net):
    """The joined subckt (_join) of what Magic wrote in workdir: the top
    cell's .ext (its substrate on substrate_net, as many device records as
    the netlists have devices), the lumped and the RC netlist
    (_read_subckt). ExtractError when any is missing, cut short or
    garbled so that it cannot be read, or they disagree."""
    workdir = Path(workdir)
    sub, ext_devices = _read_ext(workdir / f"{cell_name}.ext")
    if sub != substrate_net:
        raise ExtractError(f"{cell_name}: substrate came out as {sub!r}, not tied to "
                           f"{substrate_net!r} by a substrate contact")
    lumped, rc = workdir / f"{cell_name}.lumped.spice", workdir / f"{cell_name}.rc.spice"
    for out in (lumped, rc):
        if not out.is_file():
            raise ExtractError(f"magic wrote no {out}")
    devices = sum(l[0] in "Xx" for l in _read_subckt(lumped, cell_name)[1])
    if devices != ext_devices:
        raise ExtractError(f"{cell_name}: {lumped.name} has {devices} devices, "
                           f"{cell_name}.ext {ext_devices} device records")
    return _join(lumped, rc, cell_name, list(port_order))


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
