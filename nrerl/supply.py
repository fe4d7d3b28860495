"""Choose the phase amplitude per temperature on the extracted cells and write
the claims, and the failing runs they stand on (the edges), into the template.

One amplitude drives the whole library at a temperature (the six phases are
shared). A cell is legal at a candidate when its chain meets every stated
figure (`problems`: logic, the bootstrapped nodes under the kit's model limit
kit.vgs_max_v, the boost the next logic switch sees, the undriven rail) at
every process corner of sim.process_corners and every T of sim.t_ns. Per
temperature the candidate with the most legal cells wins, the highest of those
(the better swing); the legal cells there are the claim. A temperature where
no cell is legal anywhere is not claimed.

Each (temperature, candidate, cell) is a sequence of runs (runs_of) that
stops at a failure, or once another candidate beats its own whatever it
gives (as the old scan stopped below an all-legal candidate: the result is
the same as running every sequence out). simulate.cores() runs go at once,
the runs the committed claims and edges stand on first (`hints`: they only
order the runs, the search decides), then the likeliest claim. A run that
could not be made (an ngspice error) is no verdict, neither legal nor
failing: no run starts after it and nothing is written. The edges
(`needed`) are the failing runs that show the claims are the rule's choice;
CI runs each again and it must fail, an error being no failure (`edge_faults`).
"""
import argparse
import json
import sys
from collections import defaultdict
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from . import build, extract, kit, simulate
from . import template as tmpl

EDGE_KEYS = ("temp_c", "vphi_v", "cell", "corner", "t_ns")


class SupplyError(RuntimeError):
    """A run of the search could not be made: no claim can rest on it."""


def problems(run, tpl):
    """Stated figures a chain result misses (empty: legal). A run that could
    not be made (run_one's {"error": ...}) misses nothing and meets nothing:
    SupplyError, never a failure."""
    if "error" in run:
        where = edge_id(run) if all(k in run for k in EDGE_KEYS) else "a chain run"
        raise SupplyError(f"{where} could not be made, no verdict: {run['error']}")
    spec, vphi = tpl["sim"]["full_swing"], run["vphi_v"]
    out = []
    if not run["logic_ok"]:
        out.append(f"logic {run['seqs']} != {run['expected']}")
    if run["peak_boot_v"] >= tpl["kit"]["vgs_max_v"]:
        out.append(f"{run['peak_node']} at {run['peak_boot_v']:.4f} V >= VGS_MAX {tpl['kit']['vgs_max_v']} V")
    fs = run["full_swing"]
    if fs["y_boosted_v"] < spec["boosted_over_vphi_min"] * vphi:
        out.append(f"boosted {fs['y_boosted_v']:.4f} V < {spec['boosted_over_vphi_min']} x {vphi} V")
    if fs["y_low_v"] > spec["low_max_v"]:
        out.append(f"undriven rail {fs['y_low_v']:.4f} V > {spec['low_max_v']} V")
    return out


def runs_of(tpl):
    """(process corner, T) of one cell's legality, the likeliest failure first:
    overstress at the fast corners' slow T, weak boosts at the slow corners' fast T."""
    sim = tpl["sim"]
    fast, slow = max(sim["t_ns"]), min(sim["t_ns"])
    rank = lambda run: (run[0] not in ("mos_ff", "mos_ss"), run[1] not in (fast, slow))  # noqa: E731
    return sorted(((c, t) for c in sim["process_corners"] for t in sim["t_ns"]), key=rank)


def run_one(tpl, p, corner, temp_c, t_ns, vphi, workroot):
    """One chain of Part p, a verdict bench (sim.verdict_max_step_frac); its
    result with cell, corner, temperature, T and vphi (an error as
    {"error": ...}: no verdict; `problems` raises on it, `edge_faults` and
    `settle` name it)."""
    sim = tpl["sim"]
    try:
        res = simulate.chain([p], corner, t_ns, vphi, sim["bits"], sim["n_stages"],
                             workroot / f"{p.cell}_{corner}_{temp_c:g}C_v{vphi:g}_t{t_ns:g}", tpl=tpl,
                             temp_c=temp_c, step_frac=sim["verdict_max_step_frac"])
    except simulate.SimError as err:
        res = {"error": str(err)}
    return {"cell": p.cell, "corner": corner, "temp_c": temp_c, "t_ns": t_ns, "vphi_v": vphi, **res}


def first_failure(runs, tpl):
    """The first run of a sequence that misses a figure, or None (an error
    in the sequence raises: problems)."""
    return next((r for r in runs if problems(r, tpl)), None)


def is_legal(runs, tpl):
    """A whole sequence (every run of runs_of) with no failure."""
    return len(runs) == len(runs_of(tpl)) and first_failure(runs, tpl) is None


class Board:
    """What the search knows of each (temperature, candidate): the cells
    found legal and those that failed. A sequence is open while its cell is
    neither and no other candidate beats its own whatever it gives."""

    def __init__(self, tpl):
        self.cells = len(tpl["cells"])
        self.legal, self.failed = defaultdict(set), defaultdict(set)

    def may_have(self, temp, v):
        return self.cells - len(self.failed[(temp, v)])

    def beaten(self, temp, v):
        """Another candidate at temp already has more legal cells than v may
        reach, or as many and is higher (the rule's tie)."""
        most = self.may_have(temp, v)
        return any(t == temp and w != v and (len(c) > most or (w > v and len(c) >= most))
                   for (t, w), c in self.legal.items())

    def open(self, seq):
        temp, v, cell = seq
        return cell not in self.legal[(temp, v)] | self.failed[(temp, v)] and not self.beaten(temp, v)

    def record(self, seq, legal):
        (self.legal if legal else self.failed)[seq[:2]].add(seq[2])


def hints(tpl):
    """The runs the committed supply stands on: its claims' and its edges'.
    They go first, as the likeliest to settle the search; they decide nothing."""
    order = runs_of(tpl)
    out = {(c["temp_c"], c["vphi_v"], cell, *run) for c in tpl["supply"]["claims"] for cell in c["cells"]
           for run in order}
    return out | {tuple(e[k] for k in EDGE_KEYS) for e in tpl["supply"]["edges"]}


def search(tpl, parts, workroot, first=frozenset()):
    """{(temp_c, vphi_v, cell): its runs made, in runs_of order} of every
    temperature, candidate and cell. simulate.cores() runs at once; the next
    is, of every open sequence's runs not yet made, one of `first` (hints),
    else of the candidate that may still have the most legal cells, the
    highest of those, the likeliest failure of its sequences (runs_of order).
    A sequence stops at a failure, or when its candidate is beaten: as the
    old scan stopped below an all-legal candidate, every run left out could
    not change the claims. A run that could not be made is recorded as
    made but settles nothing: no run starts after it (settle names it)."""
    sim, order = tpl["sim"], runs_of(tpl)
    todo = {(t, v, c, i) for t in sim["temperatures_c"] for v in sim["sweep"]["vphi_v"] for c in sorted(parts)
            for i in range(len(order))}
    board, made, running, broken = Board(tpl), defaultdict(dict), {}, []

    def rank(task):
        t, v, c, i = task
        return ((t, v, c, *order[i]) not in first, -board.may_have(t, v), -v, i, t, c)

    with ThreadPoolExecutor(max_workers=simulate.cores()) as pool:
        while True:
            ready = [] if broken else sorted((k for k in todo if board.open(k[:3])), key=rank)
            for task in ready[:simulate.cores() - len(running)]:
                todo.discard(task)
                t, v, c, i = task
                corner, t_ns = order[i]
                running[pool.submit(run_one, tpl, parts[c], corner, t, t_ns, v, workroot)] = task
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in sorted(done, key=running.get):
                task = running.pop(future)
                seq = task[:3]
                made[seq][task[3]] = future.result()
                if "error" in made[seq][task[3]]:
                    broken.append(task)   # no verdict: neither legal nor failed
                elif board.open(seq) and problems(made[seq][task[3]], tpl):
                    board.record(seq, False)
                elif board.open(seq) and len(made[seq]) == len(order):
                    board.record(seq, True)
    return {seq: [made[seq][i] for i in sorted(made[seq])] for seq in
            sorted({k[:3] for k in todo} | set(made))}


def choose(tpl, seqs):
    """Claims [{temp_c, vphi_v, cells}] of every temperature that has one: the
    candidate with the most legal cells, the highest of those."""
    sim, cells, found = tpl["sim"], sorted(tpl["cells"]), []
    for temp in sim["temperatures_c"]:
        legal = {v: [c for c in cells if is_legal(seqs[(temp, v, c)], tpl)]
                 for v in sim["sweep"]["vphi_v"]}
        best = max(legal, key=lambda v: (len(legal[v]), v))
        if legal[best]:
            found.append({"temp_c": temp, "vphi_v": best, "cells": legal[best]})
    return found


def needed(tpl, found):
    """{(temp_c, vphi_v): (failing cells it takes, cells that may be them)}
    for the claims `found` to be the rule's choice (the claimed cells' own
    legality is the chains' test): at an unclaimed temperature every cell
    fails at every candidate; at a claimed one every unclaimed cell fails at
    the claim, above it one more cell than are unclaimed (fewer legal cells:
    a tie above would win), below it as many (no more legal cells)."""
    cells, claims = sorted(tpl["cells"]), {c["temp_c"]: c for c in found}
    out = {}
    for temp in tpl["sim"]["temperatures_c"]:
        claim = claims.get(temp)
        for v in tpl["sim"]["sweep"]["vphi_v"]:
            if claim is None:
                need = (len(cells), cells)
            elif v == claim["vphi_v"]:
                others = [c for c in cells if c not in claim["cells"]]
                need = (len(others), others)
            else:
                need = (len(cells) - len(claim["cells"]) + (v > claim["vphi_v"]), cells)
            if need[0]:
                out[(temp, v)] = need
    return out


def edges_of(tpl, found, seqs):
    """The edges of `needed`: at each (temperature, candidate) the first
    failing cells by name, each at the first run of its sequence that failed."""
    edges = []
    for (temp, v), (count, cells) in needed(tpl, found).items():
        failed = [r for r in (first_failure(seqs[(temp, v, c)], tpl) for c in cells) if r]
        edges += [{k: r[k] for k in EDGE_KEYS} for r in failed[:count]]
    return edges


def edge_id(edge):
    """25C-1.18V-nrerl_buf_x1-mos_ff-100ns"""
    return f"{edge['temp_c']:g}C-{edge['vphi_v']:g}V-{edge['cell']}-{edge['corner']}-{edge['t_ns']:g}ns"


def check_edges(tpl, found, edges):
    """What keeps `edges` from being exactly the edges the claims `found` need
    (empty: complete): every value one the template knows; per (temperature,
    candidate) as many distinct cells as `needed` says, of those it allows."""
    sim = tpl["sim"]
    known = {"temp_c": sim["temperatures_c"], "vphi_v": sim["sweep"]["vphi_v"], "cell": list(tpl["cells"]),
             "corner": sim["process_corners"], "t_ns": sim["t_ns"]}
    out = [f"{edge_id(e)}: {key} {e[key]} is not one of {values}"
           for e in edges for key, values in known.items() if e[key] not in values]
    got = defaultdict(list)
    for e in edges:
        got[(e["temp_c"], e["vphi_v"])].append(e["cell"])
    want = needed(tpl, found)
    for key in sorted(set(got) | set(want)):
        count, allowed = want.get(key, (0, []))
        cells = got.get(key, [])
        if len(cells) != count or len(set(cells)) != count or not set(cells) <= set(allowed):
            out.append(f"{key[0]:g} C, {key[1]:g} V: edges of {sorted(cells)}; the claims take {count}"
                       f" distinct failing cells of {allowed}")
    return out


def edge_faults(tpl, runs):
    """{edge id: why} of every edge run (run_one) that does not fail as
    recorded: one that meets every figure, or one that could not be made (an
    error is no failure)."""
    out = {}
    for run in runs:
        if "error" in run:
            out[edge_id(run)] = f"could not run: {run['error']}"
        elif not problems(run, tpl):
            out[edge_id(run)] = "meets every figure: the claims are not the rule's choice"
    return out


def settle(tpl, seqs):
    """(claims, edges) of a search; SupplyError naming every run that could
    not be made, if any (no claim rests on a search that met one)."""
    errors = [r for made in seqs.values() for r in made if "error" in r]
    if errors:
        raise SupplyError("; ".join(f"{edge_id(r)}: {r['error']}" for r in errors))
    found = choose(tpl, seqs)
    return found, edges_of(tpl, found, seqs)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--template", default=str(tmpl.DEFAULT))
    try:
        args = ap.parse_args(argv)
        tpl = tmpl.load(args.template)
        kit.root()
        work = tmpl.BUILD / "supply"
        parts = {}
        for name in sorted(tpl["cells"]):
            spice, internal = build.extracted(tpl, name, work / "extract" / name)
            parts[name] = simulate.part(tpl, name, spice, internal)
        seqs = search(tpl, parts, work, hints(tpl))
        runs = [r for made in seqs.values() for r in made]
        (work / "runs.json").write_text(json.dumps(runs, indent=1, default=str))
        for r in runs:
            verdict = f"could not run: {r['error']}" if "error" in r else "; ".join(problems(r, tpl)) or "ok"
            print(edge_id(r), r.get("peak_boot_v"), verdict)
        found, edges = settle(tpl, seqs)
    except kit.NoKit as err:
        print(err, file=sys.stderr)
        return 2
    except (tmpl.TemplateError, simulate.SimError, extract.ExtractError, SupplyError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    tmpl.set_supply(args.template, found, edges)
    print(f"{len(runs)} chain runs")
    for c in found:
        print(f"{c['temp_c']:g} C: vphi_v = {c['vphi_v']:g}, cells {', '.join(c['cells'])}")
    for temp in tpl["sim"]["temperatures_c"]:
        print(f"{temp:g} C: {sum(e['temp_c'] == temp for e in edges)} edges")
    return 0


if __name__ == "__main__":
    sys.exit(main())
