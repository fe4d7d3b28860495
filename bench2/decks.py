"""Deck text of the characterization bench (LIBERTY_SPEC, "The bench"):
phases as PWL, the input driver, the stages, the recovery after the
terminator, loads and the `meas` lines, as plain ngspice input.

Times are ns here and seconds in the deck. Phase j's pulse of cycle c starts
rising at c*P + j*T (P the period; j may pass the phase count: phase 8 is
phase 2 one cycle on), so a token of driver cycle c rises on stage k's input
with phase k and on its output with phase k+1.
"""
import math
import re
from dataclasses import dataclass, field


class DeckError(ValueError):
    """A bench that cannot be written (bad chain, netlist, or timing)."""


@dataclass(frozen=True)
class Phases:
    """The six trapezoids: rise, high, fall, low in units of T."""
    t_ns: float
    vphi_v: float
    rise_t: float
    high_t: float
    fall_t: float
    low_t: float
    count: int
    offsets: dict        # phase pin -> offset from the stage's phase

    @property
    def period_ns(self):
        return (self.rise_t + self.high_t + self.fall_t + self.low_t) * self.t_ns

    def start_ns(self, phase, cycle):
        return cycle * self.period_ns + phase * self.t_ns

    def rise_end_ns(self, phase, cycle):
        return self.start_ns(phase, cycle) + self.rise_t * self.t_ns

    def high_end_ns(self, phase, cycle):
        return self.rise_end_ns(phase, cycle) + self.high_t * self.t_ns

    def fall_end_ns(self, phase, cycle):
        return self.high_end_ns(phase, cycle) + self.fall_t * self.t_ns

    def pin_phase(self, stage, pin):
        return stage + self.offsets[pin]


def phases_of(tpl, t_ns, vphi_v):
    ph = tpl["phases"]
    return Phases(t_ns, vphi_v, ph["rise_t"], ph["high_t"], ph["fall_t"], ph["low_t"],
                  ph["count"], dict(ph["pin_offsets"]))


@dataclass(frozen=True)
class Stage:
    cell: str
    invert: bool         # Y = !A


def stage_of(tpl, cell):
    """A chain stage of a template cell; bench2 knows Y = A and Y = !A."""
    if cell not in tpl["cells"]:
        raise DeckError(f"unknown cell {cell!r}; the template has {', '.join(sorted(tpl['cells']))}")
    function = tpl["cells"][cell]["function"].replace(" ", "")
    if function not in ("A", "!A"):
        raise DeckError(f"{cell}: bench2 knows functions A and !A, not {function!r}")
    return Stage(cell, function == "!A")


@dataclass
class Bench:
    """One deck: stages 0..n-1 (the last is the terminator), the metered stage
    `dut` (None: none), the stages metered besides (metered_stages), and what
    is added to the plain chain."""
    stages: list
    dut: object
    phases: Phases
    bits: tuple           # bit of driver cycle c = bits[c % len(bits)]
    cycles: int           # driver cycles simulated
    tstop_ns: float
    model_lib: str       # the kit's corner library (.lib <model_lib> <corner>)
    corner: str
    temp_c: float
    device: str
    switch_w_um: float
    l_um: float
    vdd_v: float
    options: dict         # .options name -> value
    max_step_ns: float
    extra_ff: dict = field(default_factory=dict)   # DUT output pin -> fF to ground
    driver_delay_ns: float = 0.0
    hold_at_ns: object = None    # pull the DUT's A/AB down from c*P + this in every cycle
    edge_ns: float = 0.0         # edge of that ideal step
    stop_ns: object = None       # every source held at its value from here
    net_ff: dict = field(default_factory=dict)     # chain net (a<k> / ab<k>) -> fF to ground
    metered_stages: tuple = ()   # stages whose phase pins have ammeters too (a chain's stage energies)


def bit(bench, cycle):
    return bench.bits[cycle % len(bench.bits)]


def out_level(stages, k, value):
    """Logic level on stage k's output (Y rail when 1) for driver bit `value`."""
    return value ^ (sum(s.invert for s in stages[:k + 1]) % 2)


def in_level(stages, k, value):
    return value if k == 0 else out_level(stages, k - 1, value)


def rail(k, level):
    """Net of chain position k (stage k's input, stage k-1's output) carrying `level`."""
    return f"a{k}" if level else f"ab{k}"


# ---------------------------------------------------------------- netlists

def subckt_ports(text, cell):
    """Port names of `.subckt cell` in a netlist (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.I | re.M)
    if not m:
        raise DeckError(f"netlist has no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def as_subckt_devices(text):
    """The kit's sg13_lv_nmos is a subckt: any M device line becomes an X line."""
    return re.sub(r"^([Mm])", r"X\1", text, flags=re.M)


# ---------------------------------------------------------------- sources

def trapezoids(starts_ns, rise_ns, high_ns, fall_ns, v):
    """(t_ns, V) corners of pulses from 0 V; they must not overlap."""
    points = [(0.0, 0.0)]
    for s in sorted(starts_ns):
        for t, level in ((s, 0.0), (s + rise_ns, v), (s + rise_ns + high_ns, v),
                         (s + rise_ns + high_ns + fall_ns, 0.0)):
            if t < points[-1][0] or (t == points[-1][0] and level != points[-1][1]):
                raise DeckError(f"pulses overlap at {t:g} ns")
            if t > points[-1][0]:
                points.append((t, level))
    return points


def held_from(points, stop_ns):
    """The same waveform held at its value from stop_ns on (clock stopped)."""
    if stop_ns is None:
        return points
    before = [p for p in points if p[0] < stop_ns]
    after = [p for p in points if p[0] >= stop_ns]
    if after:
        (t0, v0), (t1, v1) = before[-1], after[0]
        before.append((stop_ns, v0 + (v1 - v0) * (stop_ns - t0) / (t1 - t0)))
    return before


def pwl(name, node, points):
    pairs = [f"{t * 1e-9:.9g} {v:.9g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} {node} 0 PWL(" + "\n+ ".join(rows) + ")"


def phase_pulses(ph, phase, cycles, delay_ns=0.0, keep=lambda c: True):
    """Pulse starts of `phase` in cycles 0..cycles-1 where keep(c)."""
    return [ph.start_ns(phase, c) + delay_ns for c in range(cycles) if keep(c)]


def cycles_to(ph, tstop_ns):
    """Cycles whose pulses cover a run of tstop_ns, whatever the phase."""
    return math.ceil(tstop_ns / ph.period_ns) + 1


def sources(b):
    """(name, node, points) of every source that delivers energy."""
    ph, n, whole = b.phases, b.cycles, cycles_to(b.phases, b.tstop_ns)
    shape = (ph.rise_t * ph.t_ns, ph.high_t * ph.t_ns, ph.fall_t * ph.t_ns, ph.vphi_v)
    out = [(f"vphi{j}", f"phi{j}", trapezoids(phase_pulses(ph, j, whole), *shape))
           for j in range(ph.count)]
    # input driver: a previous stage at phase -1 (its PHI_FL = phase 0, PHI_FI = phase 5)
    d = b.driver_delay_ns
    out += [("vdrv_a", "drv_a", trapezoids(phase_pulses(ph, 0, n, d, lambda c: bit(b, c)), *shape)),
            ("vdrv_ab", "drv_ab", trapezoids(phase_pulses(ph, 0, n, d, lambda c: not bit(b, c)), *shape)),
            ("vdrv_g", "drv_g", trapezoids(phase_pulses(ph, ph.count - 1, whole, d), *shape))]
    # recovery: the next stage's backward path (PHI_BL = m+3, gate PHI_BI = m+4) of terminator m
    m = len(b.stages) - 1
    y_token = lambda c: out_level(b.stages, m, bit(b, c))  # noqa: E731
    out += [("vrec_a", "rec_a", trapezoids(phase_pulses(ph, m + 3, n, 0, y_token), *shape)),
            ("vrec_ab", "rec_ab", trapezoids(phase_pulses(ph, m + 3, n, 0, lambda c: not y_token(c)),
                                             *shape))]
    if b.hold_at_ns is not None:
        e = b.edge_ns
        high = ph.period_ns - b.hold_at_ns - 2 * e
        if high <= 0:
            raise DeckError(f"pull-down at {b.hold_at_ns:g} ns leaves no time before the next cycle")
        starts = [ph.start_ns(0, c) + b.hold_at_ns for c in range(n)]
        out.append(("vhold", "hold_g", trapezoids(starts, e, high, e, ph.vphi_v)))
    out.append(("vvdd", "vdd", [(0.0, b.vdd_v)]))
    return [(name, node, held_from(points, b.stop_ns)) for name, node, points in out]


# ---------------------------------------------------------------- stages

def ammeter(stage, pin):
    return f"vam_s{stage}_{pin.lower()}"


def metered_pins(b):
    """{stage: pins} with an ammeter in series: the phases of metered_stages,
    the DUT's inputs and phases, the load stage after it (its A/AB: the
    output index_2 base)."""
    metered = {k: list(b.phases.offsets) for k in b.metered_stages}
    if b.dut is None:
        return metered
    metered[b.dut] = ["A", "AB", *b.phases.offsets]
    if b.dut + 1 < len(b.stages):
        metered[b.dut + 1] = ["A", "AB", *metered.get(b.dut + 1, [])]
    return metered


def stage_lines(b, ports):
    ph, lines = b.phases, []
    metered = metered_pins(b)
    for k, stage in enumerate(b.stages):
        net = {"A": f"a{k}", "AB": f"ab{k}", "Y": f"a{k + 1}", "YB": f"ab{k + 1}",
               "VDD": "vdd", "VSS": "0"}
        net.update({pin: f"phi{ph.pin_phase(k, pin) % ph.count}" for pin in ph.offsets})
        missing = [p for p in ports[stage.cell] if p not in net]
        if missing:
            raise DeckError(f"{stage.cell}: ports {missing} have no net in the bench")
        for pin in metered.get(k, []):
            lines.append(f"{ammeter(k, pin)} {net[pin]} s{k}_{pin.lower()} 0")
            net[pin] = f"s{k}_{pin.lower()}"
        lines.append(f"xs{k} " + " ".join(net[p] for p in ports[stage.cell]) + f" {stage.cell}")
    return lines


def switch(b, name, drain, gate, source):
    return f"{name} {drain} {gate} {source} 0 {b.device} w={b.switch_w_um:g}u l={b.l_um:g}u"


def deck(b, includes, ports, probes):
    """The whole deck: includes = extracted netlists (file names beside the
    deck), ports = cell -> port order, probes = a Probes of `meas` lines."""
    if b.dut is not None and not 0 <= b.dut < len(b.stages) - 1:
        raise DeckError(f"DUT stage {b.dut} is not a counted stage of a {len(b.stages)}-instance chain")
    m = len(b.stages) - 1
    chain_nets = {rail(k, level) for k in range(m + 2) for level in (0, 1)}
    if set(b.net_ff) - chain_nets:
        raise DeckError(f"capacitance on {sorted(set(b.net_ff) - chain_nets)}: not a net of the chain "
                        f"(a0..a{m + 1}, ab0..ab{m + 1})")
    srcs = sources(b)
    lines = [f"* bench2: {' '.join(s.cell for s in b.stages)}; DUT stage {b.dut}; "
             f"T = {b.phases.t_ns:g} ns, vphi = {b.phases.vphi_v:g} V, {b.corner}, {b.temp_c:g} C",
             f".lib {b.model_lib} {b.corner}", f".temp {b.temp_c:g}",
             *[f".include {inc}" for inc in includes],
             ".options " + " ".join(f"{k}={v:g}" for k, v in b.options.items())]
    lines += [pwl(name, node, points) for name, node, points in srcs]
    lines += [switch(b, "xdrv_a", "drv_a", "drv_g", "a0"), switch(b, "xdrv_ab", "drv_ab", "drv_g", "ab0"),
              switch(b, "xclamp_a", "a0", "ab0", "0"), switch(b, "xclamp_ab", "ab0", "a0", "0")]
    gate = f"phi{(m + 4) % b.phases.count}"
    lines += [switch(b, "xrec_a", "rec_a", gate, f"a{m + 1}"),
              switch(b, "xrec_ab", "rec_ab", gate, f"ab{m + 1}")]
    lines += stage_lines(b, ports)
    for pin, x_ff in sorted(b.extra_ff.items()):
        if x_ff > 0:
            lines.append(f"cx_{pin.lower()} {out_net(b, pin)} 0 {x_ff * 1e-15:.9g}")
    for net, x_ff in sorted(b.net_ff.items()):
        if x_ff > 0:
            lines.append(f"cn_{net} {net} 0 {x_ff * 1e-15:.9g}")
    if b.hold_at_ns is not None:
        lines += [switch(b, "xhold_a", f"a{b.dut}", "hold_g", "0"),
                  switch(b, "xhold_ab", f"ab{b.dut}", "hold_g", "0")]
    bench_power = " + ".join(f"v({node})*i({name})" for name, node, _ in srcs)
    lets = [f"let p_bench = -({bench_power})", *probes.lets]
    vectors = sorted({f"v({node})" for _, node, _ in srcs} | {f"i({name})" for name, _, _ in srcs}
                     | probes.vectors)
    tmax = b.max_step_ns * 1e-9
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              f"tran {tmax:.9g} {b.tstop_ns * 1e-9:.9g} 0 {tmax:.9g}", *lets, *probes.lines,
              ".endc", ".end", ""]
    return "\n".join(lines)


def out_net(b, pin):
    return {"Y": f"a{b.dut + 1}", "YB": f"ab{b.dut + 1}"}[pin]


def in_net(b, pin):
    return {"A": f"a{b.dut}", "AB": f"ab{b.dut}"}[pin]


# ---------------------------------------------------------------- measurements

class Probes:
    """`meas` lines (control mode: a later one may start from an earlier result)."""

    def __init__(self):
        self.lines, self.lets, self.vectors = [], [], set()

    @staticmethod
    def _s(t_ns):
        return f"{t_ns * 1e-9:.9g}"

    def _v(self, node):
        self.vectors.add(f"v({node})")
        return f"v({node})"

    def when(self, name, node, level_v, sense, from_ns, to_ns, from_name=None, which="1"):
        """which: the crossing's count, or LAST."""
        start = f"$&{from_name}" if from_name else self._s(from_ns)
        self.lines.append(f"meas tran {name} when {self._v(node)}={level_v:.9g} {sense}={which} "
                          f"from={start} to={self._s(to_ns)}")

    def stat(self, name, kind, node, from_ns, to_ns):
        """kind: max, max_at, min, avg of v(node) over [from, to]."""
        self.lines.append(f"meas tran {name} {kind} {self._v(node)} from={self._s(from_ns)} "
                          f"to={self._s(to_ns)}")

    def find(self, name, node, at_ns):
        self.lines.append(f"meas tran {name} find {self._v(node)} at={self._s(at_ns)}")

    def integ(self, name, vector, from_ns, to_ns):
        """Integral of a vector (i(vsrc) or a `let`) over [from, to]."""
        if vector.startswith("i("):
            self.vectors.add(vector)
        self.lines.append(f"meas tran {name} integ {vector} from={self._s(from_ns)} to={self._s(to_ns)}")

    def let(self, name, expr, vectors):
        self.vectors.update(vectors)
        self.lets.append(f"let {name} = {expr}")

    def avg(self, name, vector, from_ns, to_ns):
        self.lines.append(f"meas tran {name} avg {vector} from={self._s(from_ns)} to={self._s(to_ns)}")


def window(warmup_cycles, n_bits):
    return range(warmup_cycles, warmup_cycles + n_bits)


def out_token(b, pin, c):
    """Whether the DUT's output `pin` carries a token in cycle c."""
    level = out_level(b.stages, b.dut, bit(b, c))
    return bool(level) == (pin == "Y")


def in_token(b, pin, c):
    level = in_level(b.stages, b.dut, bit(b, c))
    return bool(level) == (pin == "A")


def probe_arcs(b, probes, cycles, fracs):
    """Rise of Y/YB against PHI_FL's rise, fall against PHI_BI's fall, per
    token cycle: 50 % crossings (delay) and the slew fractions (transition).
    fracs = (delay, slew lower, slew upper) of vphi."""
    ph, s, v = b.phases, b.dut, b.phases.vphi_v
    fl, bl, bi = (ph.pin_phase(s, p) for p in ("PHI_FL", "PHI_BL", "PHI_BI"))
    for c in cycles:
        probes.when(f"fl50_c{c}", f"phi{fl % ph.count}", fracs[0] * v, "rise",
                    ph.start_ns(fl, c), ph.rise_end_ns(fl, c))
        probes.when(f"bi50_c{c}", f"phi{bi % ph.count}", fracs[0] * v, "fall",
                    ph.high_end_ns(bi, c), ph.fall_end_ns(bi, c))
        for pin in ("Y", "YB"):
            if not out_token(b, pin, c):
                continue
            node, tag = out_net(b, pin), f"{pin.lower()}_c{c}"
            for f in fracs:
                probes.when(f"r{round(f * 100)}_{tag}", node, f * v, "rise",
                            ph.start_ns(fl, c), ph.high_end_ns(bl, c))
            # the output's peak from PHI_BL's rise start to the end of PHI_BI's
            # fall, as the Liberty's fall is timed (views.CONVENTION)
            probes.stat(f"pk_{tag}", "max_at", node, ph.start_ns(bl, c), ph.fall_end_ns(bi, c))
            # the last fall through each level before PHI_BI's fall ends: a
            # plateau on a level (boost gone, PHI_BI still high) is not the edge
            for f in fracs:
                probes.when(f"f{round(f * 100)}_{tag}", node, f * v, "fall",
                            None, ph.fall_end_ns(bi, c), from_name=f"pk_{tag}", which="LAST")


def probe_pin_caps(b, probes, cycles):
    """Charge into the DUT's A/AB while its input rises (token cycles), into
    each phase pin while its phase rises (every cycle), and into the next
    stage's A/AB while the DUT's Y/YB rises (the output index_2 base); with
    the rail's swing over that ramp where the swing is not vphi's."""
    ph, s = b.phases, b.dut
    rails = [(pin, in_token, s, s, in_net(b, pin)) for pin in ("A", "AB")]
    rails += [(pin, out_token, s + 1, s + 1, out_net(b, pin)) for pin in ("Y", "YB")]
    for c in cycles:
        for pin, token, phase, stage, net in rails:
            if token(b, pin, c):
                t0, t1 = ph.start_ns(phase, c), ph.rise_end_ns(phase, c)
                metered = {"Y": "A", "YB": "AB"}.get(pin, pin)
                probes.integ(f"q_{pin.lower()}_c{c}", f"i({ammeter(stage, metered)})", t0, t1)
                probes.find(f"v0_{pin.lower()}_c{c}", net, t0)
                probes.find(f"v1_{pin.lower()}_c{c}", net, t1)
        for pin in ph.offsets:
            j = ph.pin_phase(s, pin)
            probes.integ(f"q_{pin.lower()}_c{c}", f"i({ammeter(s, pin)})", ph.start_ns(j, c),
                         ph.rise_end_ns(j, c))


def probe_energy(probes, from_ns, to_ns):
    probes.integ("e_bench", "p_bench", from_ns, to_ns)


def phase_power(b, k):
    """(expression, vectors) of the power stage k takes from its phase pins."""
    if any(p not in metered_pins(b).get(k, []) for p in b.phases.offsets):
        raise DeckError(f"stage {k}'s phase pins have no ammeters (Bench.metered_stages)")
    ph = b.phases
    terms = [(f"phi{ph.pin_phase(k, p) % ph.count}", ammeter(k, p)) for p in ph.offsets]
    return (" + ".join(f"v({n})*i({a})" for n, a in terms),
            [f"v({n})" for n, _ in terms] + [f"i({a})" for _, a in terms])


def probe_leakage(b, probes, from_ns, to_ns):
    """Mean power into the DUT's phase pins over [from, to]."""
    probes.let("p_dut", *phase_power(b, b.dut))
    probes.avg("p_leak", "p_dut", from_ns, to_ns)


def probe_stage_energy(b, probes, k, from_ns, to_ns):
    """e_s<k>: the energy stage k takes from its phase pins over [from, to]."""
    probes.let(f"p_s{k}", *phase_power(b, k))
    probes.integ(f"e_s{k}", f"p_s{k}", from_ns, to_ns)


def _probe_bit(b, probes, s, c, sample_frac, tag=""):
    """Both output rails of stage s where cycle c's bit is read, sample_frac
    into its PHI_FL's rise: on_c<c> the rail the bit drives, off_c<c> the other."""
    ph = b.phases
    fl = ph.pin_phase(s, "PHI_FL")
    level = out_level(b.stages, s, bit(b, c))
    at = ph.start_ns(fl, c) + sample_frac * (ph.rise_end_ns(fl, c) - ph.start_ns(fl, c))
    probes.find(f"{tag}on_c{c}", rail(s + 1, level), at)
    probes.find(f"{tag}off_c{c}", rail(s + 1, not level), at)


def probe_bits(b, probes, cycles, sample_frac, stage):
    """_probe_bit of `stage` in every cycle, its names prefixed s<stage>_."""
    for c in cycles:
        _probe_bit(b, probes, stage, c, sample_frac, f"s{stage}_")


def probe_swing(b, probes, cycles, sample_frac):
    """Full swing of the DUT's outputs per cycle: the driven rail's peak at
    the next stage's logic gate (its input net) while that stage's PHI_FL is
    high, the other rail's peak over the DUT's token (PHI_FL rise to PHI_BI
    fall); and both rails where the bit is read (_probe_bit)."""
    ph, s = b.phases, b.dut
    fl_next = ph.pin_phase(s + 1, "PHI_FL")
    fl, bi = ph.pin_phase(s, "PHI_FL"), ph.pin_phase(s, "PHI_BI")
    for c in cycles:
        level = out_level(b.stages, s, bit(b, c))
        _probe_bit(b, probes, s, c, sample_frac)
        probes.stat(f"hi_c{c}", "max", rail(s + 1, level), ph.rise_end_ns(fl_next, c),
                    ph.high_end_ns(fl_next, c))
        probes.stat(f"lo_c{c}", "max", rail(s + 1, not level), ph.start_ns(fl, c), ph.fall_end_ns(bi, c))


def probe_input_edges(b, probes, cycles, frac):
    """The DUT's input token's 50 % rise (setup) and its first 50 % fall
    after the pull-down starts, or after PHI_FL's 50 % rise without one
    (hold), on whichever rail (A or AB) carries the cycle's token."""
    ph, s, v = b.phases, b.dut, b.phases.vphi_v
    fl = ph.pin_phase(s, "PHI_FL")
    for c in cycles:
        probes.when(f"fl50_c{c}", f"phi{fl % ph.count}", frac * v, "rise",
                    ph.start_ns(fl, c), ph.rise_end_ns(fl, c))
        net = in_net(b, "A" if in_token(b, "A", c) else "AB")   # the rail carrying this cycle's token
        probes.when(f"a_r50_c{c}", net, frac * v, "rise", ph.start_ns(0, c), ph.start_ns(0, c + 1))
        if b.hold_at_ns is None:
            probes.when(f"a_f50_c{c}", net, frac * v, "fall", None, ph.start_ns(0, c + 1), from_name=f"fl50_c{c}")
        else:
            probes.when(f"a_f50_c{c}", net, frac * v, "fall", ph.start_ns(0, c) + b.hold_at_ns,
                        ph.start_ns(0, c + 1))
