"""Characterization: the figures of each claimed PVT point's Liberty from
ngspice runs on the extracted cells (benches in, figures out). nrerl.views
writes the Liberty from them.

  python -m nrerl.characterize [--template T]

writes views/<liberty name>.json per claimed PVT point (views.pvt,
supply.claims) with every cell claimed there; nothing is written until every
point is done.

Bench (simulate.stage_bench): the cell as a steady inner stage of a chain of
views.liberty.load_cell on every 3-bit neighbourhood. Energy is dissipation
by whole-chain differences: the stage's own is the chain's energy less the
chain's without it (simulate.reference_bench); a load x on one rail adds what
the chain dissipates more with x there, per token of that rail. Arcs and
capacitances are means over the window's tokens; leakage comes from a
stopped clock. max_capacitance, setup and hold are limits of a knob (the
extra load, the driver's delay, the pull-down's start) searched from its
passing end (search); a check of a committed limit runs its bracket instead
(limit_problems at the limit and a search step past it), the same bench.

Every run takes one of simulate.cores() slots (one ngspice thread each);
every search, table point and PVT point goes side by side.
"""
import argparse
import json
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import build, extract, kit, simulate
from . import template as tmpl
from .views import report_path, slews_ns, views_dir


class CharacterizeError(ValueError):
    """A figure cannot be measured: a bench gives no answer the Liberty can hold."""


def neighbourhoods(tokens):
    """{'prev cur next' bits: [window index]} of a cyclic token list."""
    n = len(tokens)
    out = {}
    for i in range(n):
        key = "".join(str(tokens[(i + d) % n]) for d in (-1, 0, 1))
        out.setdefault(key, []).append(i)
    return out


def side_by_side(fn, items):
    """[fn(item)] with every item in its own thread (the runs inside take slots)."""
    items = list(items)
    if not items:
        return []
    with ThreadPoolExecutor(max_workers=len(items)) as pool:
        return list(pool.map(fn, items))


# ---------------------------------------------------------------- limits

LIMITS = ("max_capacitance", "setup", "hold")


def knob_range(tpl, kind):
    """(passing end, failing end) of a limit's knob: the extra load on Y and
    YB (fF), the driver's delay (T), the pull-down's start after PHI_FL's
    50 % rise (T)."""
    lib = tpl["views"]["liberty"]
    if kind == "max_capacitance":
        return 0.0, float(lib["max_cap_hi_ff"])
    if kind == "setup":
        return 0.0, float(lib["setup_max_t"])
    if kind == "hold":
        lo, hi = lib["hold_range_t"]
        return float(hi), float(lo)
    raise CharacterizeError(f"no limit {kind!r} (one of {', '.join(LIMITS)})")


def knob_step(tpl, kind):
    """The search's resolution: its strides halved search_steps times."""
    lib = tpl["views"]["liberty"]
    start, end = knob_range(tpl, kind)
    return abs(end - start) / lib["search_coarse"] / 2 ** lib["search_steps"]


class Undecided(CharacterizeError):
    """A search met no failure up to the failing end of its range: no limit."""


def walk(passes, start, end, coarse, steps):
    """The last passing knob walking from `start` (must pass) toward `end`:
    the first of `coarse` even strides that fails, then `steps` halvings
    between it and the stride before: the limit is the first failure met
    from the passing side, where a bisection of the whole range could jump
    past a failing stretch. Returns (value, its result). A walk that meets
    no failure up to `end` found no limit: Undecided, never `end`."""
    ok, res_good = passes(start)
    if not ok:
        raise CharacterizeError(f"search: the passing end {start:g} fails: {res_good}")
    good = start
    for i in range(1, coarse + 1):
        x = start + (end - start) * i / coarse
        ok, res = passes(x)
        if not ok:
            bad = x
            break
        good, res_good = x, res
    else:
        raise Undecided(f"search from {start:g} to {end:g}: every knob passes, even the failing end "
                        f"{end:g}; no limit found")
    for _ in range(steps):
        mid = 0.5 * (good + bad)
        ok, res = passes(mid)
        if ok:
            good, res_good = mid, res
        else:
            bad = mid
    return good, res_good


def search(passes, start, end, coarse, steps, guess=None, name="search"):
    """walk() from scratch. With a guess of the limit (where the last search
    stopped) every knob the walk would try if the guess held runs first,
    side by side; the walk then reads those results and runs, one after the
    other, only what they did not foresee. The answer is the walk's
    whatever the guess: a guess saves the series, not a run. `name` names
    the search in its errors."""
    known = {}

    def ask(x):
        if x not in known:
            known[x] = passes(x)
        return known[x]
    if guess is not None:
        path = []

        def foresee(x):
            path.append(x)
            return abs(x - start) <= abs(guess - start), None
        try:
            walk(foresee, start, end, coarse, steps)
        except Undecided:
            pass   # a guess at or past the failing end: the path to it runs first all the same
        known.update(zip(path, side_by_side(passes, path)))
    try:
        return walk(ask, start, end, coarse, steps)
    except CharacterizeError as err:
        raise type(err)(f"{name}: {err}") from None


def bracket_knobs(tpl, kind, at):
    """A committed limit's check: (the knob that must pass, the knob that
    must fail): the limit itself and a search step past it."""
    start, end = knob_range(tpl, kind)
    return at, at + knob_step(tpl, kind) * (1 if end > start else -1)


def confirm(pt, cell, kind, t_ns, at):
    """A committed limit checked instead of searched again: (problems,
    {knob: result}) of its bracket_knobs run side by side on pt's bench.
    No problems: the limit meets every stated figure and a search step past
    it does not; the limit being monotone in its knob, a fresh search would
    stop within a step of `at`. A run that cannot be made raises: it is
    neither side of the bracket."""
    passing, failing = bracket_knobs(pt.tpl, kind, at)
    (bad, res), (past, res_past) = side_by_side(lambda x: pt.limit_problems(cell, kind, t_ns, x), (passing, failing))
    problems = [f"{cell} {kind} at {passing:.6g}: {'; '.join(bad)}"] if bad else []
    if not past:
        problems.append(f"{cell} {kind}: still meets every stated figure at {failing:.6g}, "
                        f"a search step past {at:.6g}")
    return problems, {passing: res, failing: res_past}


# ---------------------------------------------------------------- a PVT point

class Point:
    """Every ngspice run of one PVT point's Liberty: the benches the figures
    come from, in one run folder root, limited to `slots` runs at once."""

    def __init__(self, tpl, parts, pvt, vphi_v, workroot, slots=None):
        self.tpl, self.parts, self.pvt, self.vphi = tpl, parts, pvt, vphi_v
        self.work = Path(workroot)
        self.load = parts[tpl["views"]["liberty"]["load_cell"]]
        self.slots = slots or threading.BoundedSemaphore(simulate.cores())

    def run_dir(self, *names):
        return self.work / "_".join(str(n) for n in names)

    def stage(self, cell, t_ns, loads=None, corner=None, step_frac=None):
        """(stage_bench result, the cell's stage) at T, loads {rail: fF}."""
        tag = "_".join(f"{k}{v:g}" for k, v in sorted((loads or {}).items())) or "base"
        with self.slots:
            return simulate.stage_bench(self.parts[cell], self.load, corner or self.pvt["corner"],
                                        self.pvt["temp_c"], t_ns, self.vphi,
                                        self.run_dir(cell, corner or "", t_ns, tag), self.tpl, loads=loads,
                                        step_frac=step_frac)

    def reference(self, t_ns):
        """Whole-bench energy per cycle (fJ) of the chain without the cell."""
        with self.slots:
            return simulate.reference_bench(self.load, self.pvt["corner"], self.pvt["temp_c"], t_ns, self.vphi,
                                            self.run_dir("reference", t_ns), self.tpl)

    def limit_problems(self, cell, kind, t_ns, at):
        """(problems, result) of the limit's bench at knob `at`: empty
        problems means the cell meets its stated figures there. The load
        limit holds at mos_ss for every claimed T (t_ns unused). Limits judge
        levels and times only: their benches run at sim.verdict_max_step_frac."""
        if kind == "max_capacitance":
            # every claimed T must keep the full swing; one after the other,
            # none after a failure, the fastest first: a step past each claimed
            # limit T = 50 ns fails and T = 100 ns passes (every cell, both points)
            for t in sorted(self.tpl["sim"]["t_ns"]):
                res, k = self.stage(cell, t, {"Y": at, "YB": at}, corner="mos_ss",
                                    step_frac=self.tpl["sim"]["verdict_max_step_frac"])
                bad = simulate.stage_meets(res, k, self.vphi, self.tpl)
                if bad:
                    return [f"T = {t:g} ns: {p}" for p in bad], None
            return [], None
        opts = {"shift_t": at} if kind == "setup" else {"pulldown_t": at}
        with self.slots:
            res, bad = simulate.token_bench(self.parts[cell], self.load, self.pvt["corner"], self.pvt["temp_c"],
                                            t_ns, self.vphi, self.run_dir(cell, kind, t_ns, f"{at:.5f}"),
                                            self.tpl, **opts)
        return bad, res

    def gap_ns(self, cell, t_ns, kind, res):
        """setup or hold (ns) a token_bench result says: the largest gap any
        token needed between its 50 % point and PHI_FL's 50 % rise."""
        clock = simulate.Clock(self.tpl["phases"], t_ns, self.vphi)
        tap = res["tap"][0]
        warm = self.tpl["sim"]["warmup_cycles"]
        fl50 = [clock.rise_start(clock.offsets["PHI_FL"], warm + i) + 0.5 * clock.rise
                for i in range(len(tap["token"]))]
        edge = tap["a_rise_50"] if kind == "setup" else tap["a_fall_50"]
        if not edge:
            raise CharacterizeError(f"{cell}: {kind} bench at T={t_ns} ns: no input token in the window")
        if None in edge:
            raise CharacterizeError(f"{cell}: {kind} bench at T={t_ns} ns: the input token has no 50 % crossing")
        gaps = [(f - e) if kind == "setup" else (e - f) for f, e in zip(fl50, edge)]
        # the constraint must hold for every token: the largest gap any needed
        return max(gaps) / simulate.NS

    def leakage_pw(self, cell):
        with self.slots:
            return simulate.leakage(self.parts[cell], self.load, self.pvt["corner"], self.pvt["temp_c"],
                                    self.tpl["views"]["nominal_t_ns"], self.vphi, self.run_dir(cell, "leakage"),
                                    self.tpl) * 1e12

    def limit(self, cell, kind, t_ns=None, guess=None):
        """(knob, result) where the search stops (t_ns: setup and hold's T;
        guess: where the last search stopped, or None)."""
        lib = self.tpl["views"]["liberty"]

        def passes(x):
            bad, res = self.limit_problems(cell, kind, t_ns, x)
            return not bad, res
        return search(passes, *knob_range(self.tpl, kind), lib["search_coarse"], lib["search_steps"], guess,
                      name=f"{cell} {kind} at {self.pvt['name']}" + (f" T={t_ns:g} ns" if t_ns is not None else ""))

    def table_column(self, cell, t_ns, x_max, ref_fj):
        """Everything the cell's tables hold at one T: the base run and the
        loaded ones (each rail at views.liberty.load_fracs of x_max) side by
        side; ref_fj: the reference chain's energy at this T. Returns
        {"tables": {rail: {table: [per load]}}, "stage_fj", "pattern_fj",
        "cap_ff", "load_ff"}."""
        fracs = self.tpl["views"]["liberty"]["load_fracs"]
        jobs = [(None, 0.0)] + [(rail, f) for f in fracs if f > 0 for rail in ("Y", "YB")]
        got = dict(zip(jobs, side_by_side(
            lambda job: self.stage(cell, t_ns, {job[0]: job[1] * x_max} if job[0] else None), jobs)))
        base, k = got[(None, 0.0)]
        where = f"{cell} {self.pvt['name']} T={t_ns}"
        if not base["logic_ok"]:
            raise CharacterizeError(f"{where}: wrong bits in the characterization chain")
        tap, load_tap = base["tap"][k], base["tap"][k + 1]
        stage_fj = base["energy_fj_bench"] - ref_fj
        tables = {}
        for rail in ("Y", "YB"):
            cols = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                          "energy_fj")}
            for f in fracs:
                res, _ = got[(rail, f)] if f > 0 else (base, k)
                tk = res["tap"][k]
                at = f"{where} {rail}+{f:g}"
                cols["cell_rise"].append(_mean_arc(tk, rail, "rise", "delay_ns", at))
                cols["rise_transition"].append(_mean_arc(tk, rail, "rise", "transition_ns", at))
                cols["cell_fall"].append(_mean_arc(tk, rail, "fall", "delay_ns", at))
                cols["fall_transition"].append(_mean_arc(tk, rail, "fall", "transition_ns", at))
                tokens = sum(1 for b in tk["token"] if (b == 1) == (rail == "Y"))
                extra = (res["energy_fj_bench"] - base["energy_fj_bench"]) * len(tk["token"]) / tokens
                cols["energy_fj"].append(stage_fj + (extra if f > 0 else 0.0))
            tables[rail] = cols
        return {"tables": tables, "stage_fj": stage_fj,
                "pattern_fj": {key: float(np.mean([tap["energy_fj"][i] for i in idx]))
                               for key, idx in sorted(neighbourhoods(tap["token"]).items())},
                "cap_ff": {pin: _mean(v, f"{where}: {pin} capacitance") for pin, v in tap["cap_ff"].items()},
                "load_ff": {"Y": _mean(load_tap["cap_ff"]["A"], f"{where}: the load's A capacitance"),
                            "YB": _mean(load_tap["cap_ff"]["AB"], f"{where}: the load's AB capacitance")}}


def _mean(values, what):
    """The mean of a figure's samples; no sample (no token took that pin in
    the window) is no figure, never NaN."""
    if not len(values):
        raise CharacterizeError(f"{what}: no token measured it")
    return float(np.mean(values))


def _mean_arc(tap, pin, edge, key, where):
    vals = tap["arcs"][f"{pin} {edge}"]
    if not vals or any(v is None for v in vals):
        raise CharacterizeError(f"{where}: {pin} {edge} does not cross every threshold in every token")
    return float(np.mean([v[key] for v in vals]))


def figures(tpl, pvt, vphi_v, t_list, columns, x_max, leakage_pw, checks):
    """One cell's figures (the JSON beside its Liberty) from its table
    columns {T: table_column}, its max_capacitance knob, leakage and
    checks {(setup|hold, T): (ns, knob)}."""
    nominal = columns[tpl["views"]["nominal_t_ns"]]
    check_t = list(tpl["sim"]["t_ns"])
    return {
        "corner": pvt["corner"], "temp_c": pvt["temp_c"], "vphi_v": vphi_v,
        "t_ns": t_list, "slew_ns": slews_ns(tpl, t_list),
        "cap_ff": nominal["cap_ff"], "load_ff": nominal["load_ff"],
        "extra_ff": [f * x_max for f in tpl["views"]["liberty"]["load_fracs"]], "max_extra_ff": x_max,
        "tables": {rail: {name: [columns[t]["tables"][rail][name] for t in t_list]
                          for name in columns[t_list[0]]["tables"][rail]} for rail in ("Y", "YB")},
        "stage_fj": {str(t): columns[t]["stage_fj"] for t in t_list},
        "pattern_fj": {str(t): columns[t]["pattern_fj"] for t in t_list},
        "leakage_pw": leakage_pw,
        "check_t_ns": check_t,
        "setup_ns": [checks[("setup", t)][0] for t in check_t],
        "hold_ns": [checks[("hold", t)][0] for t in check_t],
        # where the searches stopped: the checks' brackets stand on them
        "setup_shift_t": [checks[("setup", t)][1] for t in check_t],
        "hold_pulldown_t": [checks[("hold", t)][1] for t in check_t],
    }


def guesses(last):
    """{(kind, T or None): knob} where the last searches of a cell stopped
    (its committed figures, or {} when there are none to read)."""
    try:
        out = {("max_capacitance", None): float(last["max_extra_ff"])}
        for i, t in enumerate(last["check_t_ns"]):
            out[("setup", t)] = float(last["setup_shift_t"][i])
            out[("hold", t)] = float(last["hold_pulldown_t"][i])
        return out
    except (KeyError, IndexError, TypeError, ValueError, AttributeError):
        return {}


def characterize_pvt(tpl, parts, pvt, vphi_v, cells, workroot, slots=None, last=None):
    """Every figure of the PVT point's Liberty for `cells`: {cell: figures}.
    The load limit comes first (the tables' loads are fractions of it);
    everything else goes side by side. last: {cell: figures} of the last
    characterization, whose limits are the searches' guesses."""
    pt = Point(tpl, parts, pvt, vphi_v, workroot, slots)
    t_list = list(tpl["views"]["liberty"]["t_ns"])
    check_t = tpl["sim"]["t_ns"]

    def cell_figures(cell):
        guess = guesses((last or {}).get(cell, {}))

        def check(job):
            kind, t = job
            at, res = pt.limit(cell, kind, t, guess.get(job))
            return pt.gap_ns(cell, t, kind, res), at
        with ThreadPoolExecutor(max_workers=4) as pool:
            x_f = pool.submit(pt.limit, cell, "max_capacitance", None, guess.get(("max_capacitance", None)))
            leak_f = pool.submit(pt.leakage_pw, cell)
            jobs = [(kind, t) for kind in ("setup", "hold") for t in check_t]
            checks_f = pool.submit(lambda: dict(zip(jobs, side_by_side(check, jobs))))
            x_max = x_f.result()[0]
            if x_max <= 0:
                raise CharacterizeError(f"{cell}: at mos_ss {pvt['temp_c']:g} C no extra load above 0 keeps the "
                                        f"full swing within a search step of {knob_range(tpl, 'max_capacitance')[1]:g} fF")
            columns = dict(zip(t_list, side_by_side(lambda t: pt.table_column(cell, t, x_max, refs[t]), t_list)))
            return figures(tpl, pvt, vphi_v, t_list, columns, x_max, leak_f.result(), checks_f.result())

    refs = dict(zip(t_list, side_by_side(pt.reference, t_list)))
    return dict(zip(cells, side_by_side(cell_figures, cells)))


def parts_of(tpl, workroot):
    """{cell: simulate.Part} of every template cell, extracted anew."""
    out = {}
    for cell in sorted(tpl["cells"]):
        if not build.cell_gds(cell).is_file():
            raise CharacterizeError(f"no layout {build.cell_gds(cell)}: build the cell first "
                                    f"(python -m nrerl.build {cell})")
        spice, internal = build.extracted(tpl, cell, Path(workroot) / cell / "extract")
        out[cell] = simulate.part(tpl, cell, spice, internal)
    return out


def last_figures(tpl, pvt_name):
    """The committed figures of a PVT point, {} where none can be read (they
    only guess where the searches stop)."""
    try:
        last = json.loads(report_path(tpl, pvt_name).read_text())
    except (OSError, ValueError):
        return {}
    return last if isinstance(last, dict) else {}


def characterize(tpl, workroot=None):
    """{figures path: {cell: figures}} of every claimed PVT point, the points
    side by side sharing one slot a core."""
    kit.root()
    work = Path(workroot or tmpl.BUILD / "characterize")
    pvts = tmpl.claimed_pvts(tpl)
    if not pvts:
        raise CharacterizeError("supply.claims holds no temperature of views.pvt: nothing to characterize")
    parts = parts_of(tpl, work)
    slots = threading.BoundedSemaphore(simulate.cores())
    got = side_by_side(lambda p: characterize_pvt(tpl, parts, p[0], p[1], p[2], work / p[0]["name"], slots,
                                                  last_figures(tpl, p[0]["name"])), pvts)
    return {report_path(tpl, pvt["name"]): fig for (pvt, _, _), fig in zip(pvts, got)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--template", default=str(tmpl.DEFAULT))
    try:
        tpl = tmpl.load(ap.parse_args(argv).template)
        made = characterize(tpl)
    except kit.NoKit as err:
        print(err, file=sys.stderr)
        return 2
    except (tmpl.TemplateError, CharacterizeError, simulate.SimError, extract.ExtractError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for old in views_dir(tpl).glob("nrerl_*.json"):   # a point no longer claimed loses its figures
        if old not in made:
            old.unlink()
    for path, fig in made.items():
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(fig, indent=1, sort_keys=True) + "\n")
        tmp.replace(path)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
