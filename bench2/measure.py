"""Run bench2's decks with ngspice (one folder a run, one thread a run) and
turn the `meas` results of the logs into what the Liberty's entries state,
in the spec's units: ns, pF, pJ (dissipation per token; the Liberty's
rise_power is compared after its conversion), pW. Table values are keyed by
T (ns) and (output pin, extra load in fF), as bench2.compare plans them.
"""
import math
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from statistics import mean

from nrerl import build, kit

from . import decks

# a whole number: one changed character leaves the line unread, not a wrong value
RESULT = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9]+(?:\.[0-9]*)?(?:e[-+]?\d+)?)(?=\s|$)", re.I | re.M)


class MeasureError(RuntimeError):
    """ngspice failed, or a measurement the bench needs is missing."""


# ---------------------------------------------------------------- running

def parse_log(text):
    """name -> value of every `meas` result line of an ngspice log."""
    return {m.group(1).lower(): float(m.group(2)) for m in RESULT.finditer(text)}


class Results(dict):
    """`meas` results of one run; a missing one is an error naming it and the log."""

    def __init__(self, values, log):
        super().__init__(values)
        self.log = log

    def __getitem__(self, name):
        if name not in self:
            raise MeasureError(f"measurement {name} missing in {self.log}")
        return super().__getitem__(name)


TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


def detuned(text, scale):
    """The deck with its .tran step and max step scaled by `scale`."""
    def scaled(m):
        return f"tran {float(m.group(1)) * scale:.9g} {m.group(2)} 0 {float(m.group(3)) * scale:.9g}"
    return TRAN.sub(scaled, text, count=1)


def run(text, folder, netlists, retry_scales=()):
    """Write the deck and its netlists (cell -> text) into `folder`, run ngspice.

    ngspice now and then stops a run with "Timestep too small" where its time,
    stepped by the max step from one PWL corner, lands a rounding error short
    of the next; the same deck with the max step scaled by each of
    retry_scales in turn steps past it (the step only gets finer)."""
    folder = Path(folder)
    env = kit.spice_env(folder)
    for cell, netlist in netlists.items():
        (folder / f"{cell}.spice").write_text(netlist)
    log = folder / "ngspice.log"
    for attempt, scale in enumerate((1.0, *retry_scales)):
        if attempt and log.is_file():
            log.rename(folder / f"ngspice.try{attempt - 1}.log")
        (folder / "deck.cir").write_text(detuned(text, scale) if attempt else text)
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.cir", "-o", log.name], cwd=folder, env=env,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError as err:
            raise kit.NoKit("nokit: ngspice not on PATH") from err
        out = log.read_text() if log.is_file() else proc.stdout + proc.stderr
        if "Timestep too small" not in out:
            break
    if proc.returncode != 0 or "Simulation executed" not in out or "simulation(s) aborted" in out:
        raise MeasureError(f"ngspice failed (rc {proc.returncode}) in {folder}; see {log}")
    return Results(parse_log(out), log)


def netlists_of(tpl, cells, workroot):
    """cell -> extracted netlist text (X devices) and its ports."""
    texts, ports = {}, {}
    for cell in sorted(set(cells)):
        spice, _ = build.extracted(tpl, cell, Path(workroot) / "extract" / cell)
        texts[cell] = decks.as_subckt_devices(Path(spice).read_text())
        ports[cell] = decks.subckt_ports(texts[cell], cell)
    return texts, ports


# ---------------------------------------------------------------- benches

def lib_keys(tpl):
    return tpl["views"]["liberty"]


def base_bench(tpl, stages, dut, t_ns, vphi_v, corner, temp_c, keys):
    """A deck of the spec's chain at one T with the window's cycles simulated."""
    sim = tpl["sim"]
    ph = decks.phases_of(tpl, t_ns, vphi_v)
    bits = tuple(lib_keys(tpl)["bits"])
    n = sim["warmup_cycles"] + len(bits)
    # one T past the end of the (first) DUT's last token: PHI_BI's fall
    tstop = ph.fall_end_ns(ph.pin_phase(dut or 0, "PHI_BI"), n - 1) + t_ns
    return decks.Bench(
        stages=stages, dut=dut, phases=ph, bits=bits, cycles=n + 1, tstop_ns=tstop,
        model_lib=tpl["kit"]["model_lib"], corner=corner, temp_c=temp_c, device=tpl["kit"]["device"],
        switch_w_um=sim["driver_w_um"], l_um=tpl["devices"]["l_um"], vdd_v=sim["vdd_rail_v"],
        options={"reltol": sim["reltol"], "abstol": sim["abstol_a"], "vntol": sim["vntol_v"]},
        max_step_ns=sim["max_step_frac"] * t_ns, edge_ns=keys["step_edge_frac"] * t_ns)


def window_of(tpl):
    return decks.window(tpl["sim"]["warmup_cycles"], len(lib_keys(tpl)["bits"]))


def _load(tpl):
    return decks.stage_of(tpl, lib_keys(tpl)["load_cell"])


def chain_d(tpl, cell):
    """dut_stage load stages, the DUT, after_stages more, the terminator."""
    lk, load = lib_keys(tpl), _load(tpl)
    return [load] * lk["dut_stage"] + [decks.stage_of(tpl, cell)] + [load] * (lk["after_stages"] + 1), \
        lk["dut_stage"]


def chain_r(tpl):
    """Chain D with the DUT removed."""
    lk = lib_keys(tpl)
    return [_load(tpl)] * (lk["dut_stage"] + lk["after_stages"] + 1), None


def chain_token(tpl, cell):
    """The DUT driven straight by the input driver (setup / hold)."""
    return [decks.stage_of(tpl, cell)] + [_load(tpl)] * (lib_keys(tpl)["after_stages"] + 1), 0


def fracs_of(tpl):
    lib = tpl["sim"]["liberty"]
    return lib["delay_frac"], lib["slew_lower_frac"], lib["slew_upper_frac"]


def arc_values(res, b, cycles, fracs):
    """pin -> {cell_rise, rise_transition, cell_fall, fall_transition} (ns),
    each the mean over the pin's token cycles."""
    d, lo, hi = (round(f * 100) for f in fracs)
    out = {}
    for pin in ("Y", "YB"):
        tokens = [c for c in cycles if decks.out_token(b, pin, c)]
        tag = lambda c: f"{pin.lower()}_c{c}"  # noqa: E731
        out[pin] = {
            "cell_rise": mean(res[f"r{d}_{tag(c)}"] - res[f"fl50_c{c}"] for c in tokens) * 1e9,
            "rise_transition": mean(res[f"r{hi}_{tag(c)}"] - res[f"r{lo}_{tag(c)}"] for c in tokens) * 1e9,
            "cell_fall": mean(res[f"f{d}_{tag(c)}"] - res[f"bi50_c{c}"] for c in tokens) * 1e9,
            "fall_transition": mean(res[f"f{lo}_{tag(c)}"] - res[f"f{hi}_{tag(c)}"] for c in tokens) * 1e9,
        }
    return out


def cap_values(res, b, cycles):
    """Pin capacitances (pF): the DUT's A/AB and phase pins, and the load
    stage's A/AB (keyed 'Y'/'YB': the base of those outputs' index_2)."""
    out = {}
    for pin, token in (("A", decks.in_token), ("AB", decks.in_token),
                       ("Y", decks.out_token), ("YB", decks.out_token)):
        tag = pin.lower()
        tokens = [c for c in cycles if token(b, pin, c)]
        if not tokens:
            raise MeasureError(f"no token on {pin} in the window of {res.log}")
        out[pin] = mean(res[f"q_{tag}_c{c}"] / (res[f"v1_{tag}_c{c}"] - res[f"v0_{tag}_c{c}"])
                        for c in tokens) * 1e12
    for pin in b.phases.offsets:
        out[pin] = mean(res[f"q_{pin.lower()}_c{c}"] for c in cycles) / b.phases.vphi_v * 1e12
    return out


def bits_ok(res, cycles, vphi_v, sim):
    """Every cycle: the right bit where it is read (the driven rail ahead of
    the other by sim.decide_split_frac of vphi)."""
    return all(res[f"on_c{c}"] - res[f"off_c{c}"] >= sim["decide_split_frac"] * vphi_v for c in cycles)


def swing_ok(res, cycles, vphi_v, sim):
    """Every cycle: the right bit (bits_ok), the driven rail boosted to the
    stated figure, the other low (sim.full_swing)."""
    full_swing = sim["full_swing"]
    return bits_ok(res, cycles, vphi_v, sim) and all(
        res[f"hi_c{c}"] >= full_swing["boosted_over_vphi_min"] * vphi_v
        and res[f"lo_c{c}"] <= full_swing["low_max_v"] for c in cycles)


# ---------------------------------------------------------------- a PVT point

class Point:
    """What one Liberty's PVT point asks of the bench: corner, temperature,
    vphi, the extracted netlists, a run folder root and bench2's own keys."""

    def __init__(self, tpl, keys, corner, temp_c, vphi_v, workroot, cells):
        self.tpl, self.keys, self.corner, self.temp_c, self.vphi_v = tpl, keys, corner, temp_c, vphi_v
        self.workroot = Path(workroot)
        self.texts, self.ports = netlists_of(tpl, [*cells, lib_keys(tpl)["load_cell"]], self.workroot)
        # every ngspice run of this point takes a slot: callers may run
        # tables, searches and leakage side by side in threads
        self.slots = threading.BoundedSemaphore(keys["max_parallel"])

    def bench(self, chain, t_ns, corner=None):
        stages, dut = chain
        return base_bench(self.tpl, stages, dut, t_ns, self.vphi_v, corner or self.corner,
                          self.temp_c, self.keys)

    def job(self, b, probes, name):
        cells = sorted({s.cell for s in b.stages})
        missing = [c for c in cells if c not in self.texts]
        if missing:
            raise MeasureError(f"no netlist of {', '.join(missing)} at this point")
        text = decks.deck(b, [f"{c}.spice" for c in cells], self.ports, probes)
        folder = self.workroot / name
        folder.mkdir(parents=True, exist_ok=True)
        return text, folder, {c: self.texts[c] for c in cells}

    def run(self, jobs):
        def one(job):
            with self.slots:
                return run(*job, retry_scales=self.keys["max_step_retry_scales"])
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            return list(pool.map(one, jobs))


def _tag(t_ns, extra):
    return f"T{t_ns:g}" + "".join(f"_{pin}{x:g}fF" for pin, x in sorted(extra.items()))


def window_span(b, cycles):
    return b.phases.start_ns(0, cycles[0]), b.phases.start_ns(0, cycles[-1] + 1)


def tables(pt, cell, t_ns, extras):
    """Chain D at one T: arcs of Y/YB (ns), their dissipation per token (pJ)
    and the pin capacitances (pF). extras: [(pin, x_ff)] runs besides x = 0.
    Returns {"arcs": {(pin, x): {...}}, "energy": {(pin, x): pJ}, "caps": {...}}."""
    cycles, fracs, chain = window_of(pt.tpl), fracs_of(pt.tpl), chain_d(pt.tpl, cell)
    loads = [{}] + [{pin: x} for pin, x in extras if x > 0]
    benches, jobs = [], []
    for extra in loads:
        b = pt.bench(chain, t_ns)
        b.extra_ff = extra
        probes = decks.Probes()
        decks.probe_arcs(b, probes, cycles, fracs)
        if not extra:
            decks.probe_pin_caps(b, probes, cycles)
        decks.probe_energy(probes, *window_span(b, cycles))
        benches.append(b)
        jobs.append(pt.job(b, probes, f"{cell}/D_{_tag(t_ns, extra)}"))
    ref = pt.bench(chain_r(pt.tpl), t_ns)
    probes = decks.Probes()
    decks.probe_energy(probes, *window_span(ref, cycles))
    jobs.append(pt.job(ref, probes, f"{cell}/R_{_tag(t_ns, {})}"))
    *results, res_r = pt.run(jobs)
    base, b0 = results[0], benches[0]
    e_stage = (base["e_bench"] - res_r["e_bench"]) / len(cycles)
    out = {"arcs": {}, "energy": {}, "caps": cap_values(base, b0, cycles)}
    for extra, b, res in zip(loads, benches, results):
        arcs = arc_values(res, b, cycles, fracs)
        for pin in ("Y", "YB"):
            if extra and pin not in extra:
                continue
            x = extra.get(pin, 0.0)
            tokens = sum(decks.out_token(b, pin, c) for c in cycles)
            out["arcs"][(pin, x)] = arcs[pin]
            out["energy"][(pin, x)] = (e_stage + (res["e_bench"] - base["e_bench"]) / tokens) * 1e12
    return out


def leakage(pt, cell, t_ns):
    """Mean power (pW) into the DUT's phase pins over the last half of a
    hold, the clock stopped at the end of PHI_FL's rise in the first window
    cycle whose Y carries a token."""
    b = pt.bench(chain_d(pt.tpl, cell), t_ns)
    c = next(c for c in window_of(pt.tpl) if decks.out_token(b, "Y", c))
    b.stop_ns = b.phases.rise_end_ns(b.phases.pin_phase(b.dut, "PHI_FL"), c)
    hold_ns = lib_keys(pt.tpl)["leakage_hold_t"] * t_ns
    b.tstop_ns = b.stop_ns + hold_ns
    probes = decks.Probes()
    decks.probe_leakage(b, probes, b.stop_ns + hold_ns / 2, b.tstop_ns)
    (res,) = pt.run([pt.job(b, probes, f"{cell}/leak_T{t_ns:g}")])
    return res["p_leak"] * 1e12


# ---------------------------------------------------------------- limits

def fl50_ns(ph):
    """PHI_FL's 50 % rise of the stage behind the driver, from its cycle's start."""
    fl = ph.pin_phase(0, "PHI_FL")
    return (ph.start_ns(fl, 0) + ph.rise_end_ns(fl, 0)) / 2


def ideal_gap(tpl, kind, t_ns):
    """(gap at knob 0, gap per knob ns) of the token bench's ideal edges:
    setup's gap is PHI_FL's 50 % rise less the driver's, whose delay (the
    knob) moves it later; hold's is the pull-down's start (the knob) after
    PHI_FL's 50 % rise."""
    if kind == "hold":
        return 0.0, 1.0
    ph = decks.phases_of(tpl, t_ns, 1.0)
    return fl50_ns(ph) - (ph.start_ns(0, 0) + ph.rise_end_ns(0, 0)) / 2, -1.0


def token_runs(pt, cell, kind, t_ns, knobs, tag):
    """The DUT straight behind the driver at each knob (ns; setup: the
    driver's delay, hold: the A/AB pull-down's start after PHI_FL's 50 %
    rise), side by side: [(gap ns, every window cycle right with full
    swing)], the gap the largest over the tokens (each must meet it):
    setup PHI_FL's 50 % rise less the token's 50 % rise on A/AB, hold the
    token's 50 % fall less PHI_FL's 50 % rise."""
    cycles, frac = window_of(pt.tpl), fracs_of(pt.tpl)[0]
    jobs, vphi = [], pt.vphi_v
    for knob in knobs:
        b = pt.bench(chain_token(pt.tpl, cell), t_ns)
        if kind == "setup":
            b.driver_delay_ns = knob
        else:
            b.hold_at_ns = fl50_ns(b.phases) + knob
        probes = decks.Probes()
        decks.probe_swing(b, probes, cycles, pt.tpl["sim"]["sample_frac_of_rise"])
        decks.probe_input_edges(b, probes, cycles, frac)
        jobs.append(pt.job(b, probes, f"{cell}/{kind}_T{t_ns:g}_{tag}_{knob:+.6f}ns"))
    gap = {"setup": lambda res, c: res[f"fl50_c{c}"] - res[f"a_r50_c{c}"],
           "hold": lambda res, c: res[f"a_f50_c{c}"] - res[f"fl50_c{c}"]}[kind]
    return [(max(gap(res, c) for c in cycles) * 1e9, swing_ok(res, cycles, vphi, pt.tpl["sim"]))
            for res in pt.run(jobs)]


def load_runs(pt, cell, corner, t_list_ns, knobs, tag):
    """Chain D at `corner` with x = each knob fF (none under 0) on Y and YB,
    at every T of t_list_ns, all side by side: [(x, full swing at every T)]."""
    cycles, loads = window_of(pt.tpl), [max(k, 0.0) for k in knobs]
    jobs = []
    for x_ff in loads:
        for t_ns in t_list_ns:
            b = pt.bench(chain_d(pt.tpl, cell), t_ns, corner)
            b.extra_ff = {"Y": x_ff, "YB": x_ff}
            probes = decks.Probes()
            decks.probe_swing(b, probes, cycles, pt.tpl["sim"]["sample_frac_of_rise"])
            jobs.append(pt.job(b, probes, f"{cell}/load_{corner}_T{t_ns:g}_{tag}_x{x_ff:.6f}fF"))
    ok = [swing_ok(res, cycles, pt.vphi_v, pt.tpl["sim"]) for res in pt.run(jobs)]
    n = len(t_list_ns)
    return [(x_ff, all(ok[i * n:(i + 1) * n])) for i, x_ff in enumerate(loads)]


class Runs:
    """The runs bench2.compare's parts ask of one cell at a Point (its tests
    stand a fake of the same methods in for ngspice)."""

    def __init__(self, pt, cell):
        self.pt, self.cell = pt, cell

    def tables(self, t_ns, extras):
        return tables(self.pt, self.cell, t_ns, extras)

    def leakage(self, t_ns):
        return leakage(self.pt, self.cell, t_ns)

    def gaps(self, kind, t_ns, knobs, tag):
        return token_runs(self.pt, self.cell, kind, t_ns, knobs, tag)

    def loads(self, corner, t_list_ns, knobs, tag):
        return load_runs(self.pt, self.cell, corner, t_list_ns, knobs, tag)


# ---------------------------------------------------------------- brackets

ROUNDING = 1e-9     # a value aimed exactly at a window's end lands on it despite float rounding
SAFE, UNSAFE = +1, -1        # the window's ends: where a run must pass, where it must fail


@dataclass
class Bracket:
    """A Liberty limit checked by runs aimed at the ends of its window
    [limit - tol, limit + tol]; sign +1 where larger values are safer
    (setup and hold gaps), -1 where smaller ones are (a load). A pass at a
    value means the fresh limit lies at or on the unsafe side of it, a
    failure that it lies on the safe side. ok: a run passed no further
    than tol to the safe side of the limit and one failed no further than
    tol to the unsafe side; fail: a run failed at or beyond the safe end,
    or one passed at or beyond the unsafe end; else undecided."""
    limit: float
    tol: float
    sign: int
    unit: str
    runs: list = field(default_factory=list)    # (window end aimed at, knob, value, passed), in order
    rounds: int = 0

    def side(self, value):
        """How far a value lies to the safe side of the limit."""
        return self.sign * (value - self.limit)

    def met(self, end):
        """Whether a run proves the fresh limit on the limit's side of this end."""
        return any(ok == (end == SAFE) and end * self.side(v) <= self.tol * (1 + ROUNDING)
                   for _, _, v, ok in self.runs)

    @property
    def status(self):
        if any(self.side(v) * (-1 if ok else 1) >= self.tol * (1 - ROUNDING) for _, _, v, ok in self.runs):
            return "fail"
        return "ok" if self.met(SAFE) and self.met(UNSAFE) else "undecided"

    def describe(self):
        runs = ", ".join(f"{'passes' if ok else 'fails'} at {v:.5g}" for _, _, v, ok in self.runs)
        return f"{runs} {self.unit}: {self.status} in {self.rounds} round{'s' * (self.rounds != 1)}"


def aim(b, end, margin):
    """The value the next run at `end` aims at: the end itself first; then
    margin x the window from it toward where the runs so far put the fresh
    limit (between the failure nearest the safe side and the pass nearest
    the unsafe side), so that its outcome decides as long as the run lands
    within the margin of its aim."""
    at = end * b.tol
    if any(e == end for e, _, _, _ in b.runs):
        lo = max((b.side(v) for _, _, v, ok in b.runs if not ok), default=-math.inf)
        hi = min((b.side(v) for _, _, v, ok in b.runs if ok), default=math.inf)
        guess = hi if hi == math.inf else lo if lo == -math.inf else (lo + hi) / 2
        at += margin * b.tol * (1 if guess > at else -1)
    return b.limit + b.sign * at


def bracket(run, ideal, limit, tol, sign, unit, rounds, margin):
    """Check a Liberty limit by a bracket: each round one run at each open
    end of the window side by side (run(knobs) -> [(value, passed)]), its
    knob from the ideal map (value = ideal[0] + ideal[1] * knob) less the
    offset the end's last run measured, until ok or fail or `rounds`
    rounds. A run that cannot be made raises (never a side)."""
    b, (v0, slope) = Bracket(limit, tol, sign, unit), ideal
    while b.status == "undecided" and b.rounds < rounds:
        ends = [e for e in (SAFE, UNSAFE) if not b.met(e)]
        knobs = []
        for e in ends:
            last = [r for r in b.runs if r[0] == e][-1:]
            offset = last[0][2] - (v0 + slope * last[0][1]) if last else 0.0
            knobs.append((aim(b, e, margin) - v0 - offset) / slope)
        got = run(knobs)
        if len(got) != len(knobs):
            raise MeasureError(f"bracket of {limit:g} {unit}: {len(got)} results for {len(knobs)} runs")
        b.runs += [(e, k, v, ok) for e, k, (v, ok) in zip(ends, knobs, got)]
        b.rounds += 1
    return b
