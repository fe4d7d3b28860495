"""Transient benches of nRERL stages: chain, Verilog twin, Liberty arcs.

Clocked power (template `phases`): phase j is a trapezoid of amplitude vphi that
rises for rise_t*T, stays high for high_t*T, falls for fall_t*T and rests low
for low_t*T (period count*T), delayed by j*T. A stage at phase i takes
PHI_FI/FL/BL/BI = phases i, i+1, i+2, i+3 (mod count); stage k of a chain sits at
phase k mod count and hands bit n over at n*P + k*T.

A chain is a sequence of parts (Part: a cell, its netlist, its logic), used in
turn: stage k is parts[k % len(parts)], so one part makes a chain of one cell
and several make a mixed chain.

The chain input is driven like a previous stage would: an ideal source that
follows phase 0 when the bit is 1 (the other rail when 0), through an
sg13_lv_nmos switch gated by phase count-1 into A/AB, with cross-coupled clamps
on A/AB. The last counted stage is followed by one more instance that recovers
its outputs; that instance is not counted, and its own outputs are recovered by
the mirror of the driver, an ideal next stage's backward path (_ideal_rails).

A netlist is a file path: the hand CDL (its M lines become X lines for the kit
subckt) or an extracted SPICE file. Instances are wired by port name, so the
port order of the file does not matter.

Every run gets its own folder with deck, the kit .spiceinit and ngspice output;
ngspice runs in batch mode with one thread.
"""
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from nrerl import kit, template
from nrerl.netlist import read as read_cdl

DATA_PINS = ("A", "AB", "Y", "YB")
RAIL_PINS = ("VDD", "VSS")
FF = 1e-15
NS = 1e-9
PS = 1e-12


class SimError(RuntimeError):
    """A bench could not be built, did not run, or its waveform is unusable."""


def cores():
    """ngspice runs a stage keeps going at once: one a core (each runs one thread)."""
    return len(os.sched_getaffinity(0))


# --------------------------------------------------------------------------
# template access

def _settings(tpl=None):
    tpl = tpl or template.load()
    ph = tpl["phases"]
    span = ph["rise_t"] + ph["high_t"] + ph["fall_t"] + ph["low_t"]
    if span != ph["count"]:
        raise SimError(f"phase trapezoid spans {span} T but count is {ph['count']}")
    return tpl


class Clock:
    """The six-phase trapezoid clocked power, in seconds and volts."""

    def __init__(self, phases, t_ns, vphi_v, freeze_s=None):
        """freeze_s: the clock stops there, every phase holding its value."""
        if t_ns <= 0 or vphi_v <= 0:
            raise SimError(f"T and vphi must be positive (T={t_ns} ns, vphi={vphi_v} V)")
        self.freeze = freeze_s
        self.count = phases["count"]
        self.offsets = phases["pin_offsets"]   # pin -> phase offset from its stage's
        self.t = t_ns * NS
        self.v = vphi_v
        self.rise = phases["rise_t"] * self.t
        self.high = phases["high_t"] * self.t
        self.fall = phases["fall_t"] * self.t
        self.period = self.count * self.t

    def corners(self):
        """Breakpoint offsets of one pulse from its rise start."""
        return (0.0, self.rise, self.rise + self.high, self.rise + self.high + self.fall)

    def value(self, j, t):
        tau = (t - j * self.t) % self.period
        c = self.corners()
        if tau < c[1]:
            return self.v * tau / self.rise
        if tau < c[2]:
            return self.v
        if tau < c[3]:
            return self.v * (c[3] - tau) / self.fall
        return 0.0

    def breakpoints(self, j, t_stop, shift_s=0.0):
        last = t_stop if self.freeze is None else min(t_stop, self.freeze)
        pts = {0.0, t_stop, last}
        for n in range(-1, int(t_stop / self.period) + 2):
            for c in self.corners():
                t = n * self.period + j * self.t + c + shift_s
                if 0.0 < t < last:
                    pts.add(t)
        return sorted(pts)

    def pwl(self, j, t_stop, gate=None, shift_s=0.0):
        """PWL of phase j delayed by shift_s; `gate(n)` False zeroes the pulse of cycle n."""
        pts = []
        for t in self.breakpoints(j, t_stop, shift_s):
            tc = t if self.freeze is None else min(t, self.freeze)
            v = self.value(j, tc - shift_s) if tc >= shift_s else 0.0
            # pulses end inside their cycle and cycle edges sit at 0 V
            if gate is not None and not gate(math.floor((tc - shift_s - j * self.t) / self.period)):
                v = 0.0
            pts.append(f"{t:.6e} {v:.6g}")
        return "PWL(" + " ".join(pts) + ")"

    def rise_start(self, j, n):
        return n * self.period + j * self.t


# --------------------------------------------------------------------------
# netlist handling

@dataclass(frozen=True)
class Part:
    """One cell as a chain stage.

    netlist     hand CDL or extracted subckt file
    internal    CDL internal net -> the netlist's node for it (extract.internal_nets);
                a net not listed has its CDL name (as in the hand CDL)
    function    Y of A in Liberty syntax, "A" or "!A" (template `function`)
    boot_nets   nets that ride above vphi (template `boot_nets`)
    logic_gates gates of the logic switches PHI_FL drives (hand CDL): where the
                previous stage's token is boosted
    phase_pins  (pin, phase offset from the stage's own phase) of every clocked pin
    """
    cell: str
    netlist: str
    function: str
    boot_nets: tuple
    logic_gates: tuple
    phase_pins: tuple
    internal: dict = field(default_factory=dict)

    def node(self, net):
        return self.internal.get(net, net)


def part(tpl, cell, netlist, internal=None):
    """The Part of a template cell: logic, bootstrapped nets and phase pins
    from the template, logic switch gates from the hand CDL."""
    entry = template.cell(tpl, cell)
    sub = read_cdl(template.ROOT / entry["cdl"], cell, tpl["kit"]["grid_um"])
    gates = tuple(sorted({d.g for d in sub.devices if "PHI_FL" in (d.d, d.s)}))
    offsets = tpl["phases"]["pin_offsets"]
    return Part(cell, str(netlist), entry["function"], tuple(entry["boot_nets"]), gates,
                tuple((pin, offsets[pin]) for pin in entry["phases"]), dict(internal or {}))


LOGIC = {"A": lambda a: a, "!A": lambda a: 1 - a}


def expected(parts, bits, n_stages):
    """The bit each counted stage should give for each input bit."""
    seqs, cur = [], list(bits)
    for k in range(n_stages):
        function = _part(parts, k).function
        if function not in LOGIC:
            raise SimError(f"{_part(parts, k).cell}: function {function!r} is not one of {sorted(LOGIC)}")
        cur = [LOGIC[function](b) for b in cur]
        seqs.append(cur)
    return seqs


def _part(parts, k):
    return parts[k % len(parts)]


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckt_ports(netlist_text, cell):
    """Port names of .SUBCKT `cell`, upper case, in file order."""
    for line in _logical_lines(netlist_text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t.upper() for t in tok[2:] if "=" not in t]
    raise SimError(f"no .SUBCKT {cell} in netlist")


def kit_netlist(netlist_text):
    """M lines become X lines: the kit's sg13_lv_nmos is a subckt."""
    return "\n".join(("X" + l if l[:1] in ("M", "m") else l) for l in _logical_lines(netlist_text)) + "\n"


def _check_ports(ports, p):
    needed = {pin for pin, _ in p.phase_pins} | set(DATA_PINS) | {"VSS"}
    missing = needed - set(ports)
    unknown = set(ports) - needed - set(RAIL_PINS)
    if missing or unknown:
        raise SimError(f"{p.cell}: ports missing {sorted(missing)}, unknown {sorted(unknown)}")


def _instance(name, ports, cell, nets):
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def _load(parts):
    """(netlist text of every cell of the chain, cell -> port list). The deck
    holds one subckt of a name: parts of one cell may differ only in the
    phases their pins take (phase_pins), each checked against the ports."""
    texts, ports, seen = [], {}, {}
    for p in parts:
        unwired = replace(p, phase_pins=())
        if seen.setdefault(p.cell, unwired) != unwired:
            raise SimError(f"two parts of cell {p.cell} in one chain differ in more than their phase pins")
        if p.cell not in ports:
            path = Path(p.netlist)
            if not path.is_file():
                raise SimError(f"netlist {path} not found")
            text = path.read_text()
            ports[p.cell] = subckt_ports(text, p.cell)
            texts.append(text)
        _check_ports(ports[p.cell], p)
    return "\n".join(texts), ports


# --------------------------------------------------------------------------
# deck pieces

def _header(corner, tpl, clock, t_stop, step_frac=None, temp_c=None):
    """Models, cell, temperature (None: ngspice's default), tolerances and
    .tran with max step step_frac*T (default sim.max_step_frac)."""
    sim = tpl["sim"]
    step = clock.t * (sim["max_step_frac"] if step_frac is None else step_frac)
    return [
        f".lib {tpl['kit']['model_lib']} {corner}",
        *([] if temp_c is None else [f".temp {temp_c:g}"]),
        ".include cell.sp",
        f".options reltol={sim['reltol']:g} abstol={sim['abstol_a']:g} vntol={sim['vntol_v']:g}",
        f".tran {step:.6e} {t_stop:.6e} 0 {step:.6e}",
    ]


def _supplies(clock, t_stop, tpl):
    """The six phases and the VDD rail: (deck lines, [(source, node)])."""
    lines = [f"VP{j} p{j} 0 {clock.pwl(j, t_stop)}" for j in range(clock.count)]
    lines.append(f"VDDR vdd 0 {tpl['sim']['vdd_rail_v']:g}")
    return lines, [(f"VP{j}", f"p{j}") for j in range(clock.count)] + [("VDDR", "vdd")]


def _switch(tpl):
    """The kit device and size of the benches' driver, recovery and clamp switches."""
    return f"{tpl['kit']['device']} w={tpl['sim']['driver_w_um']}u l={tpl['devices']['l_um']}u"


def _ideal_rails(clock, t_stop, tpl, name, seq, phase, gate, y, yb, shift_s=0.0):
    """Two ideal sources that follow `phase` in the cycles whose bit of `seq`
    is 1 (the second: 0), each through a switch gated by phase `gate` to y (yb);
    shift_s delays sources and gate (then the gate has a source of its own).

    As the driver of a chain (phase 0, gate -1 into a0/ab0) they act as a
    previous stage's forward path; as the recovery of a last stage's outputs
    (phase s+3, gate s+4 for stage s) as a next stage's backward path: without
    it that output stays charged and the next different token drives it
    against its clamp for a whole phase, a loss of the bench, not the chain."""
    dev = _switch(tpl)
    ones = lambda n: n >= 0 and seq[n % len(seq)] == 1  # noqa: E731
    src = name.lower()
    gate_node = f"p{gate % clock.count}"
    lines = [f"V{name} {src} 0 {clock.pwl(phase, t_stop, gate=ones, shift_s=shift_s)}",
             f"V{name}B {src}b 0 {clock.pwl(phase, t_stop, gate=lambda n: n >= 0 and not ones(n), shift_s=shift_s)}"]
    sources = [(f"V{name}", src), (f"V{name}B", f"{src}b")]
    if shift_s:
        gate_node = f"{src}g"
        lines.append(f"V{name}G {gate_node} 0 {clock.pwl(gate % clock.count, t_stop, shift_s=shift_s)}")
        sources.append((f"V{name}G", gate_node))
    lines += [f"X{name} {src} {gate_node} {y} 0 {dev}", f"X{name}B {src}b {gate_node} {yb} 0 {dev}"]
    return lines, sources


def _driver(clock, bits, t_stop, tpl, shift_t=0.0, pulldown_t=None):
    """The chain input, driven like a previous stage would, with its clamps;
    delayed by shift_t * T. pulldown_t: in every cycle a switch pulls a0 and
    ab0 to ground from stage 0's PHI_FL 50 % rise + pulldown_t * T (an ideal
    step on its gate) until the next token's driver gate starts to rise."""
    lines, sources = _ideal_rails(clock, t_stop, tpl, "DA", bits, 0, -1, "a0", "ab0", shift_t * clock.t)
    lines += [f"XDCA a0 ab0 0 0 {_switch(tpl)}", f"XDCB ab0 a0 0 0 {_switch(tpl)}"]
    if pulldown_t is not None:
        lines += [f"VPD pd 0 {_pulldown_pwl(clock, t_stop, pulldown_t)}",
                  f"XPDA a0 pd 0 0 {_switch(tpl)}", f"XPDB ab0 pd 0 0 {_switch(tpl)}"]
        sources.append(("VPD", "pd"))
    return lines, sources


def pulldown_start(clock, n, pulldown_t):
    """Where the pull-down of cycle n starts: stage 0's PHI_FL 50 % rise + pulldown_t * T."""
    return clock.rise_start(clock.offsets["PHI_FL"], n) + 0.5 * clock.rise + pulldown_t * clock.t


def _pulldown_pwl(clock, t_stop, pulldown_t):
    edge = 0.001 * clock.t   # an ideal step, ramped so the solver sees it
    pts = ["0 0"]
    for n in range(int(t_stop / clock.period) + 1):
        on = pulldown_start(clock, n, pulldown_t)
        off = clock.rise_start(-1, n + 1)
        if not on < off - edge or on > t_stop:
            continue
        pts += [f"{on:.6e} 0", f"{on + edge:.6e} {clock.v:g}", f"{off - edge:.6e} {clock.v:g}", f"{off:.6e} 0"]
    return "PWL(" + " ".join(pts) + ")"


def _bench_sources(clock, bits, t_stop, tpl, parts, n_inst, fanout=None, driver=None):
    """Supplies, driver (driver: _driver's shift_t / pulldown_t) and the
    recovery of every output no stage takes back: the last instance's and
    each fan-out branch's (see _stages)."""
    lines, sources = _supplies(clock, t_stop, tpl)
    pieces = [_driver(clock, bits, t_stop, tpl, **(driver or {}))]
    last = n_inst - 1
    pieces.append(_ideal_rails(clock, t_stop, tpl, "RA", expected(parts, bits, n_inst)[last],
                               last + 3, last + 4, f"a{last + 1}", f"ab{last + 1}"))
    for k, n in (fanout or {}).items():
        outs = expected(parts, bits, k + 2)[k + 1]
        for e in range(n):
            pieces.append(_ideal_rails(clock, t_stop, tpl, f"RF{k}_{e}", outs, k + 4, k + 5,
                                       f"g{k}_{e}", f"gb{k}_{e}"))
    for more, srcs in pieces:
        lines += more
        sources += srcs
    return lines, sources


def stage_phases(p, k, count):
    """pin -> phase index of stage k (the part's offsets from phase k)."""
    return {pin: (k + off) % count for pin, off in p.phase_pins}


def _stages(parts, ports, count, n_inst, tapped=(), fanout=None, loads=None):
    """Instances XS0..XS{n_inst-1}; each phase pin behind its own ammeter, and
    the A/AB/Y/YB pins of the `tapped` stages behind ammeters VIA{k}/VIAB{k}
    (into the stage) and VOY{k}/VOYB{k} (out of it). fanout {k: n} puts n more
    inputs of stage k's cell on its A/AB, each with one stage of load behind it,
    powered straight from the phases; loads {k: {"Y": fF, "YB": fF}} puts capacitors
    to ground on stage k's output nets."""
    lines = []
    for k in range(n_inst):
        p = _part(parts, k)
        nets = {"A": f"a{k}", "AB": f"ab{k}", "Y": f"a{k + 1}", "YB": f"ab{k + 1}",
                "VDD": "vdd", "VSS": "0"}
        if k in tapped:
            for pin, net in (("A", f"a{k}"), ("AB", f"ab{k}")):
                nets[pin] = f"{net}_in"
                lines.append(f"VI{pin}{k} {net} {net}_in 0")
            for pin, net in (("Y", f"a{k + 1}"), ("YB", f"ab{k + 1}")):
                nets[pin] = f"{net}_o"
                lines.append(f"VO{pin}{k} {net}_o {net} 0")
        for pin, j in stage_phases(p, k, count).items():
            nets[pin] = f"s{k}_{pin.lower()}"
            lines.append(f"VM{k}_{pin.lower()} p{j} {nets[pin]} 0")
        lines.append(_instance(f"XS{k}", ports[p.cell], p.cell, nets))
        for pin, ff in (loads or {}).get(k, {}).items():
            if ff:
                lines.append(f"CL{k}{pin} {'a' if pin == 'Y' else 'ab'}{k + 1} 0 {ff * FF:.6e}")
        for e in range((fanout or {}).get(k, 0)):
            mid, end = (f"f{k}_{e}", f"fb{k}_{e}"), (f"g{k}_{e}", f"gb{k}_{e}")
            lines += [_unmetered(p, k, (f"a{k}", f"ab{k}"), mid, ports, count, f"XF{k}_{e}_0"),
                      _unmetered(_part(parts, k + 1), k + 1, mid, end, ports, count, f"XF{k}_{e}_1")]
    return lines


def _unmetered(p, k, ins, outs, ports, count, name):
    """An instance of p at stage k's phases, inputs ins, outputs outs, no ammeters."""
    nets = {"A": ins[0], "AB": ins[1], "Y": outs[0], "YB": outs[1], "VDD": "vdd", "VSS": "0",
            **{pin: f"p{j}" for pin, j in stage_phases(p, k, count).items()}}
    return _instance(name, ports[p.cell], p.cell, nets)


def _power_lets(parts, stages, count, sources):
    """pw{k}: the power stage k takes from its phase pins; pall: what every
    source of the bench delivers."""
    out = []
    for k in stages:
        terms = [f"v(p{j})*i(vm{k}_{pin.lower()})"
                 for pin, j in stage_phases(_part(parts, k), k, count).items()]
        out.append(f"let pw{k} = " + " + ".join(terms))
    out.append("let pall = " + " + ".join(f"-v({node})*i({name.lower()})" for name, node in sources))
    return out


def _control(lets, vectors):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", "run", *lets, "wrdata out.txt " + " ".join(vectors), "quit",
            ".endc", ".end"]


ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")
TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.M)
WRDATA = re.compile(r"^wrdata out\.txt (.*)$", re.M)
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.M)   # the log: points the run wrote
DONE = re.compile(r"^ngspice-\S+ done$")                          # the log's last line after quit


def _scaled_step(deck, scale):
    """The deck with its .tran step and max step times `scale`."""
    def scaled(m):
        step = float(m.group(1)) * scale
        return f".tran {step:.6e} {m.group(2)} 0 {step:.6e}"
    return TRAN.sub(scaled, deck)


def _run(workdir, deck_lines, netlist_text, tpl=None):
    """ngspice on the deck, one thread; its wrdata vectors. A run that stops
    early (ngspice exits 0 with the data up to there when a breakpoint lands a
    rounding error from a step: "Timestep too small") is run again at each
    max step of sim.max_step_retry_scales, the last log kept; still stopped,
    it is an error, never a short waveform, and so is every output
    _read_output cannot take whatever the log says."""
    workdir = Path(workdir)
    env = kit.spice_env(workdir)
    (workdir / "cell.sp").write_text(kit_netlist(netlist_text))
    deck = "* nrerl bench\n" + "\n".join(deck_lines) + "\n"
    out = workdir / "out.txt"
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise kit.NoKit("nokit: ngspice not on PATH")
    for scale in (1.0, *_settings(tpl)["sim"]["max_step_retry_scales"]):
        (workdir / "deck.sp").write_text(_scaled_step(deck, scale))
        out.unlink(missing_ok=True)
        with open(workdir / "ngspice.log", "w") as log:
            rc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=workdir, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
        text = (workdir / "ngspice.log").read_text(errors="replace")
        if not ABORTED.search(text):
            break
    return _read_output(workdir, deck, rc)


def _ends_a_line(path):
    """Whether the file's last byte ends a line."""
    with open(path, "rb") as fh:
        if fh.seek(0, os.SEEK_END) == 0:
            return False
        fh.seek(-1, os.SEEK_END)
        return fh.read(1) == b"\n"


def _read_output(workdir, deck, rc):
    """The wrdata vectors {name: values} of the ngspice run of `deck` in
    workdir that exited with `rc`, from its log (ngspice.log) and its data
    (out.txt). SimError, naming the run, unless the log is whole (its last
    line ngspice's 'done', no error, no abort, one count of data rows) and
    the data is exactly the deck's: its vectors in its order under `time`,
    every line read, every value finite, time from 0 never going back and
    reaching the deck's stop time, as many rows as the log counts. Past the
    end of a short waveform every read would be its last value."""
    workdir = Path(workdir)
    log, out = workdir / "ngspice.log", workdir / "out.txt"
    if not log.is_file():
        raise SimError(f"ngspice in {workdir} left no log")
    text = log.read_text(errors="replace")
    if rc != 0 or not out.exists() or re.search(r"^\s*Error", text, re.M) or ABORTED.search(text):
        tail = "\n".join(text.splitlines()[-15:])
        raise SimError(f"ngspice failed in {workdir} (rc={rc}):\n{tail}")
    lines = text.rstrip().splitlines()
    if not lines or not DONE.match(lines[-1].strip()):
        raise SimError(f"ngspice log {log} is cut short: its last line is not ngspice's 'done'")
    rows = DATA_ROWS.findall(text)
    if len(rows) != 1:
        raise SimError(f"ngspice log {log} counts data rows {len(rows)} times, not once")
    vectors = WRDATA.findall(deck)
    if len(vectors) != 1:
        raise SimError(f"deck of {workdir} writes out.txt {len(vectors)} times, not once")
    if not _ends_a_line(out):   # wrdata ends every row
        raise SimError(f"{out} is cut short inside its last line")
    with open(out) as fh:
        names = [n.lower() for n in fh.readline().split()]
    want = ["time"] + vectors[0].lower().split()
    if names != want:
        i = next(i for i in range(max(len(names), len(want))) if names[i:i + 1] != want[i:i + 1])
        raise SimError(f"{out}: its header's column {i} is {(names[i:i + 1] or ['missing'])[0]}, "
                       f"the deck's {(want[i:i + 1] or ['none'])[0]}")
    try:
        data = np.loadtxt(out, skiprows=1, ndmin=2)
    except ValueError as err:
        raise SimError(f"{out}: a line cannot be read ({err})") from None
    if data.shape[1] != len(names) or not len(data):
        raise SimError(f"{out}: {data.shape[0]} rows of {data.shape[1]} values, not rows of {len(names)}")
    if not np.isfinite(data).all():
        raise SimError(f"{out}: {int((~np.isfinite(data)).sum())} values are not finite numbers")
    w = {name: data[:, i] for i, name in enumerate(names)}
    t = w["time"]
    if t[0] != 0.0 or (np.diff(t) < 0).any():
        raise SimError(f"{out}: time does not run forward from 0 (starts at {t[0]:g} s)")
    # a waveform cut short is never read: past its end every read is its last value
    t_stop = float(TRAN.search(deck).group(2))
    if t[-1] < t_stop * (1 - 1e-6):
        raise SimError(f"ngspice in {workdir}: the waveform ends at {t[-1]:g} s, the deck stops at {t_stop:g} s")
    if len(t) != int(rows[0]):
        raise SimError(f"{out} holds {len(t)} rows, its log {log} counts {rows[0]}")
    return w


# --------------------------------------------------------------------------
# waveform helpers

def _at(w, node, t):
    return float(np.interp(t, w["time"], w[node]))


def _window_max(w, node, t0, t1):
    m = (w["time"] >= t0) & (w["time"] <= t1)
    return float(max(w[node][m].max(initial=-np.inf), _at(w, node, t0), _at(w, node, t1)))


def _crossing(w, node, level, t_from, rising, t_to=np.inf):
    """First time in [t_from, t_to] that `node` crosses `level` in the given direction."""
    t, v = w["time"], w[node]
    i0 = int(np.searchsorted(t, t_from))
    s = v[i0:] - level
    hit = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    if hit.size == 0:
        return None
    i = i0 + int(hit[0])
    at = float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return at if at <= t_to else None


def _last_falling(w, node, level, t_from, rising, t_to):
    """Last time in [t_from, t_to] that `node` falls through `level` (None if never)."""
    t, v = w["time"], w[node]
    i0, i1 = int(np.searchsorted(t, t_from)), int(np.searchsorted(t, t_to, side="right"))
    s = v[i0:i1] - level
    hit = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if hit.size == 0:
        return None
    i = i0 + int(hit[-1])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def _peak_time(w, node, t0, t1):
    m = (w["time"] >= t0) & (w["time"] <= t1)
    if not m.any():   # a window past the run's end (a late token): no peak to read
        return t0
    return float(w["time"][m][np.argmax(w[node][m])])


def _by_node(w):
    """Waveforms keyed by node name: v(a1) -> a1."""
    return {re.sub(r"^v\((.*)\)$", r"\1", k): v for k, v in w.items()}


def _integrate(w, node, t0, t1):
    t, v = w["time"], w[node]
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    vv = np.concatenate(([_at(w, node, t0)], v[m], [_at(w, node, t1)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)))


def _check_bits(bits):
    if not bits or any(b not in (0, 1) for b in bits):
        raise SimError(f"bits must be a non-empty list of 0/1, got {bits!r}")


def _cycles(sim, clock, bits, n_stages):
    """Total cycles so that every stage has sampled every bit once, and every
    stage's whole token (PHI_FL's rise to PHI_BI's fall) of each bit of the
    energy window (_energy_window) fits after warm-up."""
    fill = n_stages + 1  # stages up to the terminator must be active
    if sim["warmup_cycles"] * clock.count < fill:
        raise SimError(f"warmup_cycles={sim['warmup_cycles']} too short to fill {n_stages}+1 stages")
    last = len(bits) + math.ceil((n_stages + 1) / clock.count)
    token_end = (n_stages + clock.offsets["PHI_BI"]) * clock.t + clock.corners()[3]
    return max(last, sim["warmup_cycles"] + len(bits) - 1 + math.ceil(token_end / clock.period - 1e-9))


def _energy_window(sim, clock, bits):
    """One whole repetition of the bit pattern after warm-up: energy per cycle
    averaged over it does not depend on how many cycles a bench runs."""
    t0 = sim["warmup_cycles"] * clock.period
    return t0, t0 + len(bits) * clock.period


def inner_stages(sim, n_stages):
    """Counted stages less edge_stages at each end: those energy is read from."""
    if n_stages < 2 * sim["edge_stages"] + 1:
        raise SimError(f"n_stages={n_stages} leaves no inner stage")
    return list(range(sim["edge_stages"], n_stages - sim["edge_stages"]))


def _sample_time(clock, sim, k, n):
    """End of stage k's charging window for bit n (on PHI_FL's rise)."""
    return clock.rise_start(k + 1, n) + sim["sample_frac_of_rise"] * clock.rise


def _decide(y, yb, vphi, sim):
    if abs(y - yb) < sim["decide_split_frac"] * vphi:
        return None
    return 1 if y > yb else 0


# --------------------------------------------------------------------------
# 1. chain

def chain(parts, corner, t_ns, vphi_v, bits, n_stages, workdir, tpl=None, fanout=None,
          temp_c=None, loads=None, tapped=(), driver=None, step_frac=None):
    """Chain of n_stages counted stages (+1 terminator), stage k = parts[k % len],
    fed with `bits` repeated, at `temp_c` (None: ngspice's default). fanout,
    loads and tapped as _stages; driver as _driver's shift_t and
    pulldown_t; step_frac as _header's (sim.verdict_max_step_frac where only
    levels and times are judged).

    Returns dict:
      seqs[k]      bits decided at stage k's outputs at the end of its charging
                   window (None where |Y-YB| < decide_split_frac*vphi)
      expected[k]  what the parts' logic says they should be
      logic_ok     seqs == expected
      full_swing   levels on inner stages, volts (min of highs, max of lows):
                   y_charged_v (driven rail at the sample), y_boosted_v (driven
                   rail peak while PHI_BL is high), y_low_v (undriven rail, its
                   highest anywhere from PHI_FL's rise to PHI_BI's fall),
                   n_high_v (the driven logic node N1/N2 while PHI_FL is
                   high), n_low_v, and n_high_over_vphi; full_swing_stage
                   the same of each inner and tapped stage
      peak_boot_v  highest voltage of the inner stages' boot_nets after warm-up
      peak_node    where it happened
      energy_fj    phase energy per inner stage per cycle, whole cycles after
                   warm-up; energy_fj_stage lists each inner stage
      energy_fj_bench  what every source of the bench delivers per cycle
                   (phases, driver, VDD rail), whole cycles after warm-up;
                   energy_fj_bench_cycles lists each cycle
      arcs[k]      "Y rise" etc. -> delay/transition of inner stage k in its
                   first 1 / 0 token after warm-up (_arc_times; None where a
                   threshold is not crossed)
      tap[k]       of each tapped stage k, over the window cycles (stage k's
                   own token windows n*P + k*T .. (n+1)*P + k*T):
                   token[n] its output bit, energy_fj[n] what its eight
                   terminals take in (its dissipation in that token),
                   arcs {"Y rise": [per token of that rail]}, cap_ff {pin: [..]}
                   (A/AB: charge over swing while phase k rises into them,
                   in their token cycles; phases: charge over vphi while each
                   rises), a_rise_50[n], a_fall_50[n] (times, s, of the taken
                   rail at stage k's input)
    """
    tpl = _settings(tpl)
    sim = tpl["sim"]
    _check_bits(bits)
    inner = inner_stages(sim, n_stages)
    measured = sorted(set(inner) | set(tapped))
    want = expected(parts, bits, n_stages)
    text, ports = _load(parts)
    clock = Clock(tpl["phases"], t_ns, vphi_v)
    cycles = _cycles(sim, clock, bits, n_stages)
    t_stop = cycles * clock.period

    nodes = [f"{r}{k}" for k in range(n_stages + 2) for r in ("a", "ab")]
    pin_node = lambda k, net: {"A": f"a{k}", "AB": f"ab{k}", "Y": f"a{k + 1}", "YB": f"ab{k + 1}"}.get(net)  # noqa: E731
    probes = {}   # (stage, CDL net) -> bench node
    for k in measured:
        for j, nets in ((k, ("N1", "N2", *_part(parts, k).boot_nets)), (k + 1, _part(parts, k + 1).logic_gates)):
            for net in nets:
                probes[(j, net)] = pin_node(j, net) or f"xs{j}.{_part(parts, j).node(net).lower()}"
    amps = []
    for k in tapped:
        amps += [f"i(vi{pin}{k})" for pin in ("a", "ab")] + [f"i(vo{pin}{k})" for pin in ("y", "yb")]
        amps += [f"i(vm{k}_{pin.lower()})" for pin, _ in _part(parts, k).phase_pins]
    vectors = ([f"v({n})" for n in nodes] + [f"v({n})" for n in sorted(set(probes.values()) - set(nodes))]
               + [f"pw{k}" for k in inner] + [f"pt{k}" for k in tapped] + ["pall"]
               + [f"v(p{j})" for j in range(clock.count)] + amps)
    src_lines, sources = _bench_sources(clock, bits, t_stop, tpl, parts, n_stages + 1, fanout, driver)
    lets = _power_lets(parts, sorted(set(inner) | set(tapped)), clock.count, sources)
    lets += [f"let pt{k} = pw{k} + v(a{k})*i(via{k}) + v(ab{k})*i(viab{k})"
             f" - v(a{k + 1})*i(voy{k}) - v(ab{k + 1})*i(voyb{k})" for k in tapped]
    deck = (_header(corner, tpl, clock, t_stop, step_frac, temp_c=temp_c) + src_lines
            + _stages(parts, ports, clock.count, n_stages + 1, tapped, fanout, loads)
            + _control(lets, vectors))
    w = _by_node(_run(workdir, deck, text, tpl))

    seqs = [[_decide(_at(w, f"a{k + 1}", _sample_time(clock, sim, k, n)),
                     _at(w, f"ab{k + 1}", _sample_time(clock, sim, k, n)), vphi_v, sim)
             for n in range(len(bits))] for k in range(n_stages)]

    tokens = range(sim["warmup_cycles"], sim["warmup_cycles"] + len(bits))
    per_stage_levels = {}
    for k in measured:
        lv = per_stage_levels[k] = {"y_charged_v": [], "y_boosted_v": [], "y_low_v": [], "n_high_v": [],
                                    "n_low_v": []}
        for n in tokens:
            a_in, y = (want[k - 1][n % len(bits)] if k else bits[n % len(bits)]), want[k][n % len(bits)]
            hi, lo = (f"a{k + 1}", f"ab{k + 1}") if y else (f"ab{k + 1}", f"a{k + 1}")
            nh, nl = (probes[(k, "N1")], probes[(k, "N2")]) if a_in else (probes[(k, "N2")], probes[(k, "N1")])
            ts = _sample_time(clock, sim, k, n)
            fl0 = clock.rise_start(k + 1, n)
            bl0 = clock.rise_start(k + 2, n) + clock.rise
            bi_end = clock.rise_start(k + 3, n) + clock.rise + clock.high + clock.fall
            lv["y_charged_v"].append(_at(w, hi, ts))
            lv["y_low_v"].append(_window_max(w, lo, fl0, bi_end))
            # boosted where the next stage's logic switch sees it (its gate),
            # while that stage's PHI_FL (our PHI_BL) is high
            lv["y_boosted_v"].append(max(_window_max(w, probes[(k + 1, g)], bl0, bl0 + clock.high)
                                         for g in _part(parts, k + 1).logic_gates))
            lv["n_high_v"].append(_window_max(w, nh, fl0 + clock.rise, fl0 + clock.rise + clock.high))
            lv["n_low_v"].append(_window_max(w, nl, fl0 + clock.rise, fl0 + clock.rise + clock.high))

    def levels(lists):
        out = {key: (min(v) if key in ("y_charged_v", "y_boosted_v", "n_high_v") else max(v))
               for key, v in lists.items()}
        out["n_high_over_vphi"] = out["n_high_v"] / vphi_v
        return out

    full_stage = {k: levels(lv) for k, lv in per_stage_levels.items()}
    full = levels({key: [x for k in inner for x in per_stage_levels[k][key]]
                   for key in per_stage_levels[inner[0]]})

    t0 = sim["warmup_cycles"] * clock.period
    steady = w["time"] >= t0
    peak, where = -np.inf, None
    for (k, net), node in probes.items():
        if k in inner and net in _part(parts, k).boot_nets:
            v = float(w[node][steady].max())
            if v > peak:
                peak, where = v, f"stage {k} {net}"

    # each inner stage's arcs in its first 1 / 0 token after warm-up
    after = range(sim["warmup_cycles"], cycles)
    stage_arcs = {}
    for k in inner:
        cycle = {"Y": next((c for c in after if want[k][c % len(bits)] == 1), None),
                 "YB": next((c for c in after if want[k][c % len(bits)] == 0), None)}
        stage_arcs[k] = {f"{pin} {edge}": _arc_times(w, clock, sim["liberty"], k,
                                                      f"{'a' if pin == 'Y' else 'ab'}{k + 1}", edge, cycle[pin])
                         for pin, edge in OUTPUT_EDGES if cycle[pin] is not None}

    n_cyc = len(bits)
    e0, e1 = _energy_window(sim, clock, bits)
    per_stage = [_integrate(w, f"pw{k}", e0, e1) / n_cyc / FF for k in inner]
    per_cycle = [_integrate(w, "pall", e0 + n * clock.period, e0 + (n + 1) * clock.period) / FF
                 for n in range(n_cyc)]
    return {
        "seqs": seqs,
        "expected": want,
        "logic_ok": seqs == want,
        "full_swing": full,
        "full_swing_stage": full_stage,
        "peak_boot_v": peak,
        "peak_node": where,
        "energy_fj": float(np.mean(per_stage)),
        "energy_fj_stage": per_stage,
        "energy_fj_bench": float(np.mean(per_cycle)),
        "energy_fj_bench_cycles": per_cycle,
        "cycles": cycles,
        "energy_cycles": n_cyc,
        "arcs": stage_arcs,
        "tap": {k: _tap(w, clock, sim, parts, bits, want, k, tokens) for k in tapped},
    }


def _tap(w, clock, sim, parts, bits, want, k, tokens):
    """chain()'s tap[k]: stage k's terminals over its own token windows."""
    lib, v = sim["liberty"], clock.v
    given = [want[k - 1] if k else list(bits)]
    out = {"token": [], "energy_fj": [], "arcs": {f"{p} {e}": [] for p, e in OUTPUT_EDGES},
           "cap_ff": {pin: [] for pin in ("A", "AB", *(p for p, _ in _part(parts, k).phase_pins))},
           "a_rise_50": [], "a_fall_50": []}
    for n in tokens:
        t0 = clock.rise_start(k, n)
        bit, took = want[k][n % len(bits)], given[0][n % len(bits)]
        out["token"].append(bit)
        out["energy_fj"].append(_integrate(w, f"pt{k}", t0, t0 + clock.period) / FF)
        for pin, edge in OUTPUT_EDGES:
            if (pin == "Y") == bool(bit):
                res = _arc_times(w, clock, lib, k, f"{'a' if pin == 'Y' else 'ab'}{k + 1}", edge, n)
                out["arcs"][f"{pin} {edge}"].append(res)
        rail = "A" if took else "AB"
        node = f"{rail.lower()}{k}"
        swing = _at(w, node, t0 + clock.rise) - _at(w, node, t0)
        # a token that rises in this window (a delayed driver's does not)
        if swing > sim["decide_split_frac"] * v:
            out["cap_ff"][rail].append(abs(_integrate(w, f"i(vi{rail.lower()}{k})", t0, t0 + clock.rise))
                                       / swing / FF)
        for pin, off in _part(parts, k).phase_pins:
            p0 = clock.rise_start(k + off, n)
            out["cap_ff"][pin].append(abs(_integrate(w, f"i(vm{k}_{pin.lower()})", p0, p0 + clock.rise)) / v / FF)
        mid = lib["delay_frac"] * v
        # from half a step before the token's own phase rises (the token before
        # it on this rail is recovered by then), so it is this token's rise
        out["a_rise_50"].append(_crossing(w, node, mid, t0 - 0.5 * clock.t, True, t0 + clock.period))
        out["a_fall_50"].append(_crossing(w, node, mid, out["a_rise_50"][-1] or t0, False, t0 + 2 * clock.period))
    return out


def characterization_parts(tpl, dut, load):
    """The Liberty's chain: views.liberty.dut_stage stages of `load`, the cell
    under test, after_stages more of `load` (the terminator is `load` too);
    (parts, the dut's stage)."""
    lib = tpl["views"]["liberty"]
    k = lib["dut_stage"]
    return [load] * k + [dut] + [load] * lib["after_stages"], k


def stage_bench(dut, load, corner, temp_c, t_ns, vphi_v, workdir, tpl, loads=None, step_frac=None):
    """chain() of characterization_parts on views.liberty.bits with the cell
    under test and its load stage tapped; loads {"Y": fF, "YB": fF} on the
    cell under test's outputs. Returns (chain result, the dut's stage)."""
    parts, k = characterization_parts(tpl, dut, load)
    res = chain(parts, corner, t_ns, vphi_v, tpl["views"]["liberty"]["bits"], len(parts), workdir, tpl,
                temp_c=temp_c, loads={k: loads} if loads else None, tapped=(k, k + 1), step_frac=step_frac)
    return res, k


def reference_bench(load, corner, temp_c, t_ns, vphi_v, workdir, tpl):
    """The Liberty's chain without the cell under test: whole-bench energy per cycle (fJ)."""
    lib = tpl["views"]["liberty"]
    n = lib["dut_stage"] + lib["after_stages"]
    return chain([load] * n, corner, t_ns, vphi_v, lib["bits"], n, workdir, tpl,
                 temp_c=temp_c)["energy_fj_bench"]


def stage_meets(res, k, vphi_v, tpl):
    """Stated figures stage k of a chain result misses: its bits, its
    driven output's boost at the next logic gate, its undriven rail."""
    spec = tpl["sim"]["full_swing"]
    lv = res["full_swing_stage"][k]
    out = []
    if res["seqs"][k] != res["expected"][k]:
        out.append(f"stage {k} bits {res['seqs'][k]} != {res['expected'][k]}")
    if lv["y_boosted_v"] < spec["boosted_over_vphi_min"] * vphi_v:
        out.append(f"stage {k} boosted {lv['y_boosted_v']:.4f} V < {spec['boosted_over_vphi_min']} x {vphi_v} V")
    if lv["y_low_v"] > spec["low_max_v"]:
        out.append(f"stage {k} undriven rail {lv['y_low_v']:.4f} V > {spec['low_max_v']} V")
    return out


def token_bench(dut, load, corner, temp_c, t_ns, vphi_v, workdir, tpl, shift_t=0.0, pulldown_t=None):
    """The cell under test straight behind the input driver (stage 0), two
    stages of `load` after it: the token's timing at its A/AB is the driver's.
    shift_t delays the driver; pulldown_t pulls A/AB down early (_driver).
    Returns (chain result, problems of stage 0: empty when it still gives the
    right bits with full swing). A verdict bench: sim.verdict_max_step_frac."""
    lib = tpl["views"]["liberty"]
    res = chain([dut, load, load], corner, t_ns, vphi_v, lib["bits"], 3, workdir, tpl, temp_c=temp_c,
                tapped=(0,), driver={"shift_t": shift_t, "pulldown_t": pulldown_t},
                step_frac=tpl["sim"]["verdict_max_step_frac"])
    return res, stage_meets(res, 0, vphi_v, tpl)


def leakage(dut, load, corner, temp_c, t_ns, vphi_v, workdir, tpl):
    """Power (W) the cell under test takes from its phase pins with the clock
    stopped: characterization_parts on views.liberty.bits, every source frozen
    at the end of its PHI_FL rise in the first token after warm-up (it holds
    a token: PHI_FI and PHI_FL high), held views.liberty.leakage_hold_t * T;
    the mean over the hold's last half."""
    tpl = _settings(tpl)
    sim, lib = tpl["sim"], tpl["views"]["liberty"]
    parts, k = characterization_parts(tpl, dut, load)
    text, ports = _load(parts)
    probe = Clock(tpl["phases"], t_ns, vphi_v)
    t_freeze = probe.rise_start(k + probe.offsets["PHI_FL"], sim["warmup_cycles"]) + probe.rise
    clock = Clock(tpl["phases"], t_ns, vphi_v, freeze_s=t_freeze)
    t_stop = t_freeze + lib["leakage_hold_t"] * clock.t
    src_lines, sources = _bench_sources(clock, lib["bits"], t_stop, tpl, parts, len(parts) + 1)
    deck = (_header(corner, tpl, clock, t_stop, temp_c=temp_c) + src_lines
            + _stages(parts, ports, clock.count, len(parts) + 1)
            + _control(_power_lets(parts, [k], clock.count, sources), [f"pw{k}"]))
    w = _by_node(_run(workdir, deck, text, tpl))
    t0 = t_freeze + 0.5 * lib["leakage_hold_t"] * clock.t
    return _integrate(w, f"pw{k}", t0, t_stop) / (t_stop - t0)


# --------------------------------------------------------------------------
# 2. Verilog twin

def _digital_edges(clock, j, t_stop):
    """(time, value) of phase j: high from mid-rise to mid-fall."""
    c = clock.corners()
    up, down = c[1] / 2, (c[2] + c[3]) / 2
    ev = []
    for n in range(-1, int(t_stop / clock.period) + 2):
        s = clock.rise_start(j, n)
        for off, val in ((up, 1), (down, 0)):
            if 0.0 <= s + off < t_stop:
                ev.append((s + off, val))
    # a pulse that straddles t=0 starts high
    return ev, 1 if up < (-j * clock.t) % clock.period < down else 0


def verilog_bits(models, cells, bits, n_stages, t_ns, workdir, tpl=None):
    """Per-stage sequences of the functional models in the same chain.

    models {cell: Verilog file}; stage k is cells[k % len(cells)]. Phase j is 1
    from the middle of its rise to the middle of its fall; the chain input A
    (AB) follows digital phase 0 in cycles whose bit is 1 (0) and falls at the
    middle of phase 2's fall, as the analog driver and stage 0's backward path
    make it. Y/YB are read at the same instants as chain().
    """
    tpl = _settings(tpl)
    sim = tpl["sim"]
    _check_bits(bits)
    missing = [str(models.get(c)) for c in cells if c not in models or not Path(models[c]).is_file()]
    if missing:
        raise SimError(f"functional models not found: {missing}")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise kit.NoKit(f"nokit: {tool} not on PATH")
    clock = Clock(tpl["phases"], t_ns, 1.0)
    cycles = _cycles(sim, clock, bits, n_stages)
    t_stop = cycles * clock.period
    count = clock.count

    events = []  # (time_s, order, statement)
    init = []
    for j in range(count):
        ev, v0 = _digital_edges(clock, j, t_stop)
        init.append(f"p[{j}] = 1'b{v0};")
        events += [(t, 0, f"p[{j}] = 1'b{v};") for t, v in ev]
    c = clock.corners()
    fall_mid_p2 = 2 * clock.t + (c[2] + c[3]) / 2
    for n in range(cycles):
        b = bits[n % len(bits)]
        s = clock.rise_start(0, n)
        events.append((s + c[1] / 2, 0, f"a0r = 1'b{b}; ab0r = 1'b{1 - b};"))
        events.append((s + fall_mid_p2, 0, "a0r = 1'b0; ab0r = 1'b0;"))
    for k in range(n_stages):
        for n in range(len(bits)):
            events.append((_sample_time(clock, sim, k, n), 1,
                           f'$display("S %0d %0d %b %b", {k}, {n}, a[{k + 1}], ab[{k + 1}]);'))
    # on a 1 ps grid so that coincident edges compare equal
    events = sorted(((round(t / PS) * PS, o, st) for t, o, st in events), key=lambda e: (e[0], e[1]))

    body, now = [], 0.0
    for t, _, stmt in events:
        dt_ns = (t - now) / NS
        body.append(f"    #({dt_ns:.3f}) {stmt}" if dt_ns > 0 else f"    {stmt}")
        now = t
    n_inst = n_stages + 1
    insts = [f"  {cells[k % len(cells)]} s{k} (.A(a[{k}]), .AB(ab[{k}]), "
             + ", ".join(f".{pin}(p[{(k + clock.offsets[pin]) % count}])"
                         for pin in tpl["cells"][cells[k % len(cells)]]["phases"])
             + f", .Y(a[{k + 1}]), .YB(ab[{k + 1}]));" for k in range(n_inst)]
    tb = "\n".join([
        "`timescale 1ns / 1ps", "module tb;",
        f"  reg [{count - 1}:0] p;", "  reg a0r, ab0r;",
        f"  wire [{n_inst}:0] a, ab;",
        "  assign a[0] = a0r; assign ab[0] = ab0r;",
        *insts, "  initial begin",
        "    a0r = 1'b0; ab0r = 1'b0;", *["    " + s for s in init],
        *body,
        "    $finish;", "  end", "endmodule", ""])
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text(tb)
    sources = sorted({str(Path(models[c]).resolve()) for c in cells})
    comp = subprocess.run(["iverilog", "-g2005", "-o", "tb.vvp", "tb.v", *sources],
                          cwd=workdir, capture_output=True, text=True)
    if comp.returncode != 0:
        raise SimError(f"iverilog failed in {workdir}:\n{comp.stderr}")
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "vvp.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimError(f"vvp failed in {workdir}:\n{run.stderr}")
    return _read_samples(run.stdout, n_stages, len(bits), workdir)


def _read_samples(text, n_stages, n_bits, workdir):
    """Per-stage bits of vvp's "S k n y yb" lines: every sample printed once,
    every other line vvp's own $finish notice (a garbled or missing line is
    an error, never a bit); a rail pair that is not 1/0 or 0/1 is None."""
    seqs = [[None] * n_bits for _ in range(n_stages)]
    seen = set()
    for line in text.splitlines():
        m = re.fullmatch(r"S (\d+) (\d+) ([01xz]) ([01xz])", line.strip())
        if not m:
            if re.search(r"\$finish called at \d+", line):
                continue
            raise SimError(f"vvp in {workdir}: unparsed line {line!r}")
        k, n = int(m[1]), int(m[2])
        if k >= n_stages or n >= n_bits or (k, n) in seen:
            raise SimError(f"vvp in {workdir}: sample {k} {n} out of place or twice")
        seen.add((k, n))
        seqs[k][n] = {("1", "0"): 1, ("0", "1"): 0}.get((m[3], m[4]))
    if len(seen) != n_stages * n_bits:
        raise SimError(f"vvp in {workdir}: {len(seen)} samples of {n_stages * n_bits}")
    return seqs


# --------------------------------------------------------------------------
# 3. Liberty arcs

OUTPUT_EDGES = (("Y", "rise"), ("Y", "fall"), ("YB", "rise"), ("YB", "fall"))


def related_pin(edge):
    """Phase pin whose edge moves the output: PHI_FL rising charges it; PHI_BI
    falling discharges it (its charge leaves through the next stage's backward
    path, whose PHI_BL is this PHI_BI; our own PHI_BL falling only takes the
    boost away, Y stays above the delay threshold)."""
    return "PHI_FL" if edge == "rise" else "PHI_BI"


def _arc_times(w, clock, lib, stage, node, edge, n):
    """Delay and 20-80 % transition (ns) of `node`, output of `stage`, in cycle n.

    Y moves in two steps: it charges to about vphi - Vth while PHI_FL rises
    and is boosted above vphi while PHI_BL rises; on the way down PHI_BL's fall
    takes the boost away and PHI_BI's fall discharges it. The 50 % and 20 %
    points fall on the first step of each, the 80 % point on the boost, so
    both transitions span more than T. Falling, each level's last crossing
    before the end of PHI_BI's fall counts. None when a threshold is not crossed.
    """
    rising = edge == "rise"
    # phase steps from the start of cycle n, not wrapped: stage k's pulses
    # for bit n all lie after its own start n*P + k*T
    step = {pin: stage + off for pin, off in clock.offsets.items()}
    j = step[related_pin(edge)]
    start = clock.rise_start(j, n) + (0.0 if rising else clock.rise + clock.high)
    v = clock.v
    lo, mid, hi = (lib[k] * v for k in ("slew_lower_frac", "delay_frac", "slew_upper_frac"))
    t_ref = _crossing(w, f"p{j % clock.count}", mid, start, rising)
    # the output's own swing: up from PHI_FL's rise to the end of its boost
    # (PHI_BL high); down from its peak to the end of PHI_BI's fall
    boost_end = clock.rise_start(step["PHI_BL"], n) + clock.rise + clock.high
    fall_end = clock.rise_start(step["PHI_BI"], n) + clock.rise + clock.high + clock.fall
    if rising:
        y_from, y_to = clock.rise_start(step["PHI_FL"], n), boost_end
    else:
        y_from, y_to = _peak_time(w, node, clock.rise_start(step["PHI_BL"], n), fall_end), fall_end
    first, second = (lo, hi) if rising else (hi, lo)
    # down: the last crossing of each level, so a plateau lying on a level
    # (the boost taken away, PHI_BI not yet falling) does not time the edge
    cross = _crossing if rising else _last_falling  # noqa: E731
    t_a, t_mid, t_b = (cross(w, node, x, y_from, rising, y_to) for x in (first, mid, second))
    if None in (t_ref, t_a, t_mid, t_b) or not t_a <= t_mid <= t_b:
        return None
    return {"delay_ns": (t_mid - t_ref) / NS, "transition_ns": (t_b - t_a) / NS * lib["slew_derate"]}


# --------------------------------------------------------------------------
# 4. the kit's flop chain, the figure the library is compared with

FLOP_PINS = ("CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS")


def _bits_pwl(bits, period, slew, v, cycles):
    """Bit n of `bits` (repeated) from n*period on, each change a `slew` ramp."""
    pts, prev = [], 0.0
    for n in range(cycles):
        now = v * bits[n % len(bits)]
        pts += [f"{n * period:.6e} {prev:g}", f"{n * period + slew:.6e} {now:g}"]
        prev = now
    return "PWL(" + " ".join(pts) + ")"


def kit_chain(corner, t_ns, bits, n_stages, workdir, tpl=None, temp_c=None):
    """Shift register of the kit's flop (template sim.kit_reference) from the
    kit's transistor netlist, at the same bit rate as chain(): one bit per 6T,
    at `temp_c` (None: ngspice's default).

    n_stages counted flops plus one as the last one's load; RESET_B tied to
    each flop's own VDD. D of the first flop is an ideal source that changes at
    n*6T, the clock an ideal trapezoid rising at n*6T + 1.5T (50 % duty), both
    edges ramps of clock_slew_frac*T. The first n_stages+1 cycles fill the
    register; then len(bits) cycles are counted.

    Returns dict:
      seqs[k]      bits decided at flop k's Q/Q_N midway between its edges
      logic_ok     every flop returned `bits`
      energy_fj    VDD energy per inner flop per cycle (= per bit per stage);
                   energy_fj_stage lists each inner flop
      clock_fj     net energy the ideal clock source delivers into an inner
                   flop's CLK per cycle (it takes the gate charge back on the
                   fall; a CMOS clock buffer would not)
      clock_share  clock_fj / (energy_fj + clock_fj)
      clock_charge_fc  charge the clock source pushes into an inner flop's
                   CLK per rising edge: its ammeter over the high half
                   (rise start to fall start), mean over counted cycles
      clock_driver_fj  clock_charge_fc * vdd_v: what a CMOS clock driver at
                   the kit's VDD takes from its supply per cycle to charge
                   that pin (the discharge dissipates what is left of it)
      per_bit_fj   energy_fj + clock_driver_fj: one flop's cost per bit of
                   delay, its clock pin included
    """
    tpl = _settings(tpl)
    sim = tpl["sim"]
    ref = sim["kit_reference"]
    _check_bits(bits)
    inner = inner_stages(sim, n_stages)
    path = kit.path(ref["netlist"])
    if not path.is_file():
        raise SimError(f"kit netlist {path} not found")
    text = path.read_text()
    ports = subckt_ports(text, ref["cell"])
    if set(ports) != set(FLOP_PINS):
        raise SimError(f"{ref['cell']}: ports {ports}, expected {sorted(FLOP_PINS)}")
    vdd = ref["vdd_v"]
    clock = Clock(tpl["phases"], t_ns, vdd)  # its period is our bit period
    period, slew = clock.period, ref["clock_slew_frac"] * clock.t
    rise0 = period / 4  # clock rise start in each period; the fall starts half a period later
    fill = n_stages + 1  # every flop up to the load holds a bit of the pattern
    cycles = fill + len(bits)
    t_stop = cycles * period

    deck = _header(corner, tpl, clock, t_stop, ref["max_step_frac"], temp_c=temp_c) + [
        f"VDDR vdd 0 {vdd:g}",
        f"VCLK clk 0 PULSE(0 {vdd:g} {rise0:.6e} {slew:.6e} {slew:.6e} "
        f"{period / 2 - slew:.6e} {period:.6e})",
        f"VD d 0 {_bits_pwl(bits, period, slew, vdd, cycles)}"]
    for k in range(n_stages + 1):
        nets = {"CLK": f"clk{k}", "D": f"q{k - 1}" if k else "d", "Q": f"q{k}", "Q_N": f"qn{k}",
                "RESET_B": f"vdd{k}", "VDD": f"vdd{k}", "VSS": "0"}
        deck += [f"VMD{k} vdd vdd{k} 0", f"VMC{k} clk clk{k} 0",
                 _instance(f"XF{k}", ports, ref["cell"], nets)]
    lets = [f"let {e}{k} = v({src})*i(vm{m}{k})" for k in inner
            for e, src, m in (("pd", "vdd", "d"), ("pc", "clk", "c"))]
    lets += [f"let ic{k} = i(vmc{k})" for k in inner]
    vectors = ([f"v({q}{k})" for k in range(n_stages) for q in ("q", "qn")]
               + [f"{e}{k}" for k in inner for e in ("pd", "pc", "ic")])
    w = _by_node(_run(workdir, deck + _control(lets, vectors), text, tpl))

    # bit n reaches flop k at edge n+k; read it midway to edge n+k+1
    seqs = [[_decide(_at(w, f"q{k}", (n + k + 1) * period), _at(w, f"qn{k}", (n + k + 1) * period),
                     vdd, sim) for n in range(len(bits))] for k in range(n_stages)]
    t0 = fill * period
    per_cycle = lambda node: _integrate(w, node, t0, t_stop) / len(bits) / FF
    per_stage = [per_cycle(f"pd{k}") for k in inner]
    energy, clk = float(np.mean(per_stage)), float(np.mean([per_cycle(f"pc{k}") for k in inner]))
    # the high half of each counted cycle: what the pin took on the rise
    # (and holds until the fall); the net over a whole cycle is ~0
    highs = [(t0 + n * period + rise0, t0 + n * period + rise0 + period / 2) for n in range(len(bits))]
    charge_fc = float(np.mean([_integrate(w, f"ic{k}", a, b) for k in inner for a, b in highs])) / FF
    driver = charge_fc * vdd
    return {
        "seqs": seqs,
        "logic_ok": all(s == list(bits) for s in seqs),
        "energy_fj": energy,
        "energy_fj_stage": per_stage,
        "clock_fj": clk,
        "clock_share": clk / (energy + clk),
        "clock_charge_fc": charge_fc,
        "clock_driver_fj": driver,
        "per_bit_fj": energy + driver,
        "vdd_v": vdd,
        "cycles": cycles,
        "energy_cycles": len(bits),
    }
