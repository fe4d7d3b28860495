"""The committed Liberty files measured anew with nrerl.characterize's own
benches, one test item per (PVT point, cell, table column or limit), so the
items spread over the workers. The nominal point's tables, pin capacitances
and leakage are run again in full and compared value by value
(views.check: 1 % or 0.5 ps); every claimed point's max_capacitance, setup
and hold are confirmed by their bracket (the committed knob passes, a search
step past it fails) instead of searched again."""
import copy
import json
import os
import re
import shutil

import pytest

from conftest import CELLS, count_entries, part_of, shared, shared_dir
from nrerl import characterize, simulate, views
from nrerl import template as tmpl

TPL = tmpl.load()
LIB = TPL["views"]["liberty"]
NOMINAL, _, NOMINAL_CELLS = tmpl.nominal(TPL)
COLUMNS = [(NOMINAL["name"], cell, t) for cell in NOMINAL_CELLS for t in LIB["t_ns"]]
LIMITS = [(pvt["name"], cell, kind, t) for pvt, _, cells in tmpl.claimed_pvts(TPL) for cell in cells
          for kind, ts in (("max_capacitance", [None]), ("setup", TPL["sim"]["t_ns"]), ("hold", TPL["sim"]["t_ns"]))
          for t in ts]
CASES = os.path.join(os.path.dirname(__file__), "cases")


def ids(rows):
    return ["-".join(str(x) for x in row if x is not None) for row in rows]


def claimed(tpl, pvt_name):
    """(pvt entry, vphi) of a claimed PVT point."""
    return next((p, v) for p, v, _ in tmpl.claimed_pvts(tpl) if p["name"] == pvt_name)


def committed(tpl, pvt_name):
    """(Liberty text, {cell: figures}) committed for one PVT point."""
    return (views.liberty_path(tpl, pvt_name).read_text(),
            json.loads(views.report_path(tpl, pvt_name).read_text()))


def point(config, tpl, pvt_name, cell, work):
    pvt, vphi = claimed(tpl, pvt_name)
    names = {cell, tpl["views"]["liberty"]["load_cell"]}
    return characterize.Point(tpl, {c: part_of(config, tpl, c) for c in names}, pvt, vphi, work)


def reference(config, tpl, pvt_name, t_ns):
    """The chain without the cell under test, once a run per (point, T)."""
    key = f"fresh-reference-{pvt_name}-{t_ns:g}"
    return shared(config, key, lambda: point(config, tpl, pvt_name, tpl["views"]["liberty"]["load_cell"],
                                             shared_dir(config, key)).reference(t_ns))


def column(config, tpl, pvt_name, cell, t_ns):
    """characterize.Point.table_column of the cell at T anew, at the
    committed max_capacitance (its own item confirms it)."""
    key = f"fresh-column-{pvt_name}-{cell}-{t_ns:g}"

    def make():
        x_max = committed(tpl, pvt_name)[1][cell]["max_extra_ff"]
        ref = reference(config, tpl, pvt_name, t_ns)
        return point(config, tpl, pvt_name, cell, shared_dir(config, key)).table_column(cell, t_ns, x_max, ref)
    return shared(config, key, make)


def with_column(tpl, fig, t_ns, col):
    """The committed figures with the column at T (and, at the nominal T,
    the pin capacitances it measures) replaced by a fresh one."""
    out = copy.deepcopy(fig)
    i = fig["t_ns"].index(t_ns)
    for rail, tables in col["tables"].items():
        for name, values in tables.items():
            out["tables"][rail][name][i] = values
    out["stage_fj"][str(t_ns)] = col["stage_fj"]
    out["pattern_fj"][str(t_ns)] = col["pattern_fj"]
    if t_ns == tpl["views"]["nominal_t_ns"]:
        out["cap_ff"], out["load_ff"] = col["cap_ff"], col["load_ff"]
    return out


def column_entries(tpl, fig, t_ns):
    """select() for views.compare_liberty: the Liberty values a column at T
    checks (its row of every table; at the nominal T the pin capacitances,
    what the load's input sets (index_2, max_capacitance) and what the
    template fixes (index_1, area, function, the phase pins' limits), all
    rendered anew; at the largest T the pins' max_transition)."""
    i, n_x = fig["t_ns"].index(t_ns), len(fig["extra_ff"])
    nominal, largest = t_ns == tpl["views"]["nominal_t_ns"], t_ns == max(fig["t_ns"])

    def select(key):
        if isinstance(key, tuple) and len(key) == 3 and not key[2].endswith("_rising"):
            return set(range(i * n_x, (i + 1) * n_x))
        if key == "leakage" or (isinstance(key, tuple) and len(key) == 3):
            return set()     # leakage and the limits: their own items
        if isinstance(key, tuple) and key[-1] == "max_transition" and not key[0].startswith("PHI"):
            return None if largest else set()
        return None if nominal else set()
    return select


# ---------------------------------------------------------------- tables, capacitances, leakage

@pytest.mark.parametrize("pvt_name, cell, t_ns", COLUMNS, ids=ids(COLUMNS))
def test_table_column_within_tolerance_of_fresh_run(request, tpl, pvt_name, cell, t_ns):
    text, figs = committed(tpl, pvt_name)
    col = column(request.config, tpl, pvt_name, cell, t_ns)
    pvt, vphi = claimed(tpl, pvt_name)
    fresh = views.liberty(tpl, {**figs, cell: with_column(tpl, figs[cell], t_ns, col)}, pvt, vphi)
    problems, n = views.compare_liberty(tpl, text, fresh, cell, column_entries(tpl, figs[cell], t_ns))
    count_entries(request, n)
    # what the datasheets read besides: the stage's energy and its spread over the neighbourhoods
    fig = figs[cell]
    for key, value in [("stage_fj", col["stage_fj"])] + [(f"pattern_fj {k}", v) for k, v in col["pattern_fj"].items()]:
        was = fig["stage_fj"][str(t_ns)] if key == "stage_fj" else fig["pattern_fj"][str(t_ns)][key.split()[1]]
        if not views.within_tolerance(tpl, was, value, False):
            problems.append(f"{key} at T = {t_ns:g} ns: committed {was:g}, fresh {value:g}")
    assert n > 0 and not problems, "\n".join(problems)


@pytest.mark.parametrize("name", NOMINAL_CELLS)
def test_damage_liberty_delay_halved_is_caught(request, tpl, name):
    """The first cell_rise of the nominal Liberty halved (a deliberate test
    bug in a copy): the fresh column at its T names it, and only it."""
    text, figs = committed(tpl, NOMINAL["name"])
    t_ns = figs[name]["t_ns"][0]
    block = re.search(rf"\n  cell \({name}\) \{{", text).end()
    m = re.compile(r"(cell_rise \(\w+\) \{\s*values \(\")([0-9.eE+-]+)").search(text, block)
    halved = text[:m.start(2)] + f"{float(m.group(2)) / 2:g}" + text[m.end(2):]
    col = column(request.config, tpl, NOMINAL["name"], name, t_ns)
    pvt, vphi = claimed(tpl, NOMINAL["name"])
    fresh = views.liberty(tpl, {**figs, name: with_column(tpl, figs[name], t_ns, col)}, pvt, vphi)
    problems, _ = views.compare_liberty(tpl, halved, fresh, name, column_entries(tpl, figs[name], t_ns))
    assert len(problems) == 1 and "cell_rise" in problems[0] and "[0]" in problems[0], problems


@pytest.mark.parametrize("name", NOMINAL_CELLS)
def test_leakage_within_tolerance_of_fresh_run(request, tpl, workdir, name):
    text, figs = committed(tpl, NOMINAL["name"])
    leak = point(request.config, tpl, NOMINAL["name"], name, workdir / f"fresh_leak_{name}").leakage_pw(name)
    pvt, vphi = claimed(tpl, NOMINAL["name"])
    fresh = views.liberty(tpl, {**figs, name: {**figs[name], "leakage_pw": leak}}, pvt, vphi)
    problems, n = views.compare_liberty(tpl, text, fresh, name, lambda key: None if key == "leakage" else set())
    count_entries(request, n)
    assert n == 1 and not problems, problems


def test_column_entries_cover_every_liberty_value(tpl):
    """Across the columns and the leakage, the fresh items compare every
    Liberty value once but setup and hold, which the limits' items check."""
    text, figs = committed(tpl, NOMINAL["name"])
    for cell in NOMINAL_CELLS:
        got = views.read_liberty(text, cell)
        seen = {key: [0] * (1 if isinstance(v, str) else len(views._flat(v))) for key, v in got.items()}
        for t in figs[cell]["t_ns"]:
            select = column_entries(tpl, figs[cell], t)
            for key in got:
                for j in range(len(seen[key])) if select(key) is None else select(key):
                    seen[key][j] += 1
        seen["leakage"][0] += 1
        limits = {(pin, "PHI_FL", f"{kind}_rising") for pin in tpl["cells"][cell]["inputs"] for kind in ("setup", "hold")}
        for key, counts in seen.items():
            assert counts == [0 if key in limits else 1] * len(counts), (cell, key, counts)


# ---------------------------------------------------------------- limits

def knob(fig, kind, t_ns):
    """The committed limit as its knob: where the search stopped."""
    if kind == "max_capacitance":
        return fig["max_extra_ff"]
    i = fig["check_t_ns"].index(t_ns)
    return fig["setup_shift_t" if kind == "setup" else "hold_pulldown_t"][i]


def confirm(config, tpl, pvt_name, cell, kind, t_ns, at, work):
    """characterize.confirm of one limit: (problems, {knob: result}, the Point)."""
    pt = point(config, tpl, pvt_name, cell, work)
    return (*characterize.confirm(pt, cell, kind, t_ns, at), pt)


@pytest.mark.parametrize("pvt_name, cell, kind, t_ns", LIMITS, ids=ids(LIMITS))
def test_limit_confirmed_by_its_bracket(request, tpl, workdir, pvt_name, cell, kind, t_ns):
    """The committed knob meets every stated figure, a search step past it
    does not; setup and hold in ns are
    what the run at the committed knob gives, max_capacitance the load's
    input plus the knob."""
    text, figs = committed(tpl, pvt_name)
    fig = figs[cell]
    at = knob(fig, kind, t_ns)
    problems, runs, pt = confirm(request.config, tpl, pvt_name, cell, kind, t_ns, at,
                                 workdir / f"bracket_{pvt_name}_{cell}_{kind}_{t_ns}")
    got = views.read_liberty(text, cell)
    if kind == "max_capacitance":
        entries = [((rail, "max_capacitance"), (fig["load_ff"][rail] + at) * views.PF_PER_FF, False)
                   for rail in tpl["cells"][cell]["outputs"]]
        values = {key: got[key] for key, _, _ in entries}
    else:
        i = fig["check_t_ns"].index(t_ns)
        ns = pt.gap_ns(cell, t_ns, kind, runs[at])
        entries = [((pin, "PHI_FL", f"{kind}_rising"), ns, True) for pin in tpl["cells"][cell]["inputs"]]
        values = {key: got[key][0][i] for key, _, _ in entries}   # one row: a value per claimed T
    for key, fresh, timing in entries:
        if not views.within_tolerance(tpl, values[key], fresh, timing):
            problems.append(f"{key}: committed {values[key]:g}, fresh {fresh:g}")
    count_entries(request, len(entries))
    assert not problems, "\n".join(problems)


LOAD, T_NOM = LIB["load_cell"], TPL["views"]["nominal_t_ns"]
MOVED = [(kind, side) for kind in characterize.LIMITS for side in (+1, -1)]


@pytest.mark.parametrize("kind, side", MOVED, ids=[f"{k}-{'up' if s > 0 else 'down'}" for k, s in MOVED])
def test_bracket_catches_a_limit_moved_past_its_tolerance(request, tpl, workdir, kind, side):
    """The load cell's nominal limit moved by the bracket's tolerance (one
    search step) plus one more step, toward the failing end and away from
    it (a deliberate test bug in the knob handed to the check): either way
    its bracket fails."""
    fig = committed(tpl, NOMINAL["name"])[1][LOAD]
    start, end = characterize.knob_range(tpl, kind)
    toward_fail = 1 if end > start else -1
    moved = knob(fig, kind, T_NOM) + side * toward_fail * 2 * characterize.knob_step(tpl, kind)
    problems, _, _ = confirm(request.config, tpl, NOMINAL["name"], LOAD, kind, T_NOM, moved,
                             workdir / f"moved_{kind}_{side}")
    assert problems, f"{kind} moved to {moved:g} still confirmed"


def test_bracket_knobs_at_the_step(tpl):
    for kind in characterize.LIMITS:
        start, end = characterize.knob_range(tpl, kind)
        step = characterize.knob_step(tpl, kind)
        lib = tpl["views"]["liberty"]
        assert step == pytest.approx(abs(end - start) / lib["search_coarse"] / 2 ** lib["search_steps"])
        passing, failing = characterize.bracket_knobs(tpl, kind, 0.5)
        sign = 1 if end > start else -1
        assert passing == 0.5 and failing == pytest.approx(0.5 + sign * step)


NOMINAL_LIMITS = [row for row in LIMITS if row[3] in (None, TPL["views"]["nominal_t_ns"])]


@pytest.mark.parametrize("pvt_name, cell, kind, t_ns", NOMINAL_LIMITS, ids=ids(NOMINAL_LIMITS))
def test_limit_within_a_step_at_the_energy_step(request, tpl, workdir, pvt_name, cell, kind, t_ns):
    """Limits are searched at sim.verdict_max_step_frac; run at the energy
    benches' sim.max_step_frac the committed limit is still within a search
    step: a step toward the passing end meets every stated figure, a step
    past it does not."""
    fine = copy.deepcopy(tpl)
    fine["sim"]["verdict_max_step_frac"] = tpl["sim"]["max_step_frac"]
    at = knob(committed(tpl, pvt_name)[1][cell], kind, t_ns)
    passing, failing = characterize.bracket_knobs(tpl, kind, at)
    pt = point(request.config, fine, pvt_name, cell, workdir / f"fine_{pvt_name}_{cell}_{kind}_{t_ns}")
    before, past = characterize.side_by_side(lambda x: pt.limit_problems(cell, kind, t_ns, x)[0],
                                             (2 * passing - failing, failing))
    assert not before, f"{cell} {kind} a step before {at:g}: {before}"
    assert past, f"{cell} {kind} still meets every figure a step past {at:g}"


def fake_point(tpl, verdicts):
    """A Point whose limit bench says `verdicts(knob)` (problems) and records the knobs run."""
    class Fake(characterize.Point):
        def __init__(self):
            self.tpl, self.ran = tpl, []

        def limit_problems(self, cell, kind, t_ns, at):
            self.ran.append(at)
            return verdicts(at), {"knob": at}
    return Fake()


@pytest.mark.parametrize("kind", characterize.LIMITS)
def test_bracket_verdict_at_and_past_its_tolerance(tpl, kind):
    """On a bench that first fails at `edge` (a stand-in for ngspice): an
    edge a step past the committed knob, or a hair short of that, confirms
    it; an edge two steps past (the knob a step too cautious), at the knob
    or a step before it (the knob past the true limit) does not. The
    bracket runs exactly its two knobs."""
    start, end = characterize.knob_range(tpl, kind)
    sign, step = (1 if end > start else -1), characterize.knob_step(tpl, kind)
    at = 0.5
    for edge, ok in ((at + sign * step, True),            # fails first exactly a step past: confirmed
                     (at + sign * step * 2, False),       # still passes a step past: not confirmed
                     (at + sign * step * 0.999, True),    # fails just short of the step: confirmed
                     (at, False),                         # fails at the knob itself
                     (at - sign * step, False)):          # fails at the step before it
        pt = fake_point(tpl, lambda x: [] if sign * (x - edge) < 0 else ["fails"])
        problems, runs = characterize.confirm(pt, "c", kind, 50, at)
        assert (problems == []) == ok, (kind, edge, problems)
        assert sorted(pt.ran) == sorted([at, at + sign * step]) and set(runs) == set(pt.ran)


@pytest.mark.parametrize("kind", ["setup", "max_capacitance"])
def test_bracket_run_that_cannot_be_made_fails(request, tpl, workdir, kind):
    """A missing netlist is an error, not a failing (or passing) side."""
    pvt, vphi = claimed(tpl, NOMINAL["name"])
    part = part_of(request.config, tpl, LOAD)
    broken = simulate.Part(**{**part.__dict__, "netlist": str(workdir / "missing.spice")})
    pt = characterize.Point(tpl, {LOAD: broken}, pvt, vphi, workdir / f"missing_{kind}")
    fig = committed(tpl, NOMINAL["name"])[1][LOAD]
    with pytest.raises(simulate.SimError, match="missing.spice not found"):
        characterize.confirm(pt, LOAD, kind, T_NOM, knob(fig, kind, T_NOM))


def test_bracket_truncated_waveform_fails(request, tpl, workdir, monkeypatch):
    """ngspice that leaves the waveform short (tests/cases/ngspice_cuts_waveform:
    a deliberate test bug) makes the bracket raise, whatever its log says."""
    real = shutil.which("ngspice")
    shim = workdir / "cut_bin"
    shim.mkdir(exist_ok=True)
    shutil.copy(os.path.join(CASES, "ngspice_cuts_waveform"), shim / "ngspice")
    (shim / "ngspice").chmod(0o755)
    monkeypatch.setenv("NRERL_REAL_NGSPICE", real)
    monkeypatch.setenv("PATH", f"{shim}{os.pathsep}{os.environ['PATH']}")
    fig = committed(tpl, NOMINAL["name"])[1][LOAD]
    with pytest.raises(simulate.SimError, match="waveform ends at"):
        confirm(request.config, tpl, NOMINAL["name"], LOAD, "hold", T_NOM, knob(fig, "hold", T_NOM),
                workdir / "cut_hold")


def test_every_claimed_cell_has_its_items():
    """Every claimed (point, cell) has a bracket per limit and claimed T, and
    every nominal cell a column per table T."""
    want = {(p["name"], c) for p, _, cells in tmpl.claimed_pvts(TPL) for c in cells}
    assert {(p, c) for p, c, _, _ in LIMITS} == want
    assert len(LIMITS) == len(want) * (1 + 2 * len(TPL["sim"]["t_ns"]))
    assert {c for _, c, _ in COLUMNS} == set(NOMINAL_CELLS) and set(NOMINAL_CELLS) <= set(CELLS)
    assert len(COLUMNS) == len(NOMINAL_CELLS) * len(LIB["t_ns"])


def test_committed_limits_inside_their_search_range(tpl):
    """Each committed knob was found inside its search range, so a side past
    it exists for the bracket to run."""
    for pvt, _, cells in tmpl.claimed_pvts(tpl):
        figs = committed(tpl, pvt["name"])[1]
        for cell in cells:
            for kind, ts in (("max_capacitance", [None]), ("setup", tpl["sim"]["t_ns"]), ("hold", tpl["sim"]["t_ns"])):
                start, end = characterize.knob_range(tpl, kind)
                sign = 1 if end > start else -1
                for t in ts:
                    at = knob(figs[cell], kind, t)
                    assert 0 <= (at - start) * sign < abs(end - start), (pvt["name"], cell, kind, t, at)


def test_every_template_cell_is_claimed_somewhere(tpl):
    """A cell no PVT point claims has no Liberty at all (GAPS.md would say so)."""
    assert {c for _, c, _, _ in LIMITS} == set(CELLS)


# ---------------------------------------------------------------- the search (made-up benches)

def _bench(limit, start, end):
    """passes(x): a monotone made-up limit between start and end; the knobs asked, in order."""
    asked = []

    def passes(x):
        asked.append(x)
        return abs(x - start) <= abs(limit - start), x
    return passes, asked


RANGES = [(0.0, 1.5), (1.5, -0.5)]    # setup's way (up) and hold's (down)


@pytest.mark.parametrize("start, end", RANGES)
def test_walk_stops_at_the_first_failure_from_the_passing_side(start, end):
    """A failing stretch nearer the passing end than a later passing one: the
    walk stops before it, within a step."""
    step = abs(end - start) / 8 / 2 ** 5
    near, far = start + 0.3 * (end - start), start + 0.7 * (end - start)

    def passes(x):
        frac = (x - start) / (end - start)
        return frac < 0.3 or 0.5 < frac < 0.9, None
    got, _ = characterize.walk(passes, start, end, 8, 5)
    assert abs(got - near) <= step and abs(got - far) > step
    with pytest.raises(characterize.CharacterizeError, match="passing end"):
        characterize.walk(lambda x: (False, None), start, end, 8, 5)


@pytest.mark.parametrize("start, end", RANGES)
def test_walk_that_meets_no_failure_is_undecided(start, end):
    """A bench that passes at every knob, the failing end too: the walk
    found no limit and raises (Undecided), never returning the end as one;
    a bench that first fails exactly at the end is a limit within a step."""
    passes, asked = _bench(end + (end - start), start, end)
    with pytest.raises(characterize.Undecided, match=f"every knob passes, even the failing end {end:g}"):
        characterize.walk(passes, start, end, 8, 5)
    assert asked[-1] == end
    step = abs(end - start) / 8 / 2 ** 5
    passes, _ = _bench(end - 0.1 * step * (1 if end > start else -1), start, end)
    got, _ = characterize.walk(passes, start, end, 8, 5)
    assert abs(got - end) <= step


@pytest.mark.parametrize("start, end", RANGES)
@pytest.mark.parametrize("guess", [None, "at-the-end", "past-the-end"])
def test_search_that_meets_no_failure_is_undecided(start, end, guess):
    """The search over a bench that passes everywhere raises, naming the
    search, whatever the guess (a guess at or past the failing end still
    only orders the runs)."""
    at = {None: None, "at-the-end": end, "past-the-end": end + (end - start)}[guess]
    passes, asked = _bench(end + (end - start), start, end)
    with pytest.raises(characterize.Undecided, match="^cell max_capacitance: search from"):
        characterize.search(passes, start, end, 8, 5, at, name="cell max_capacitance")
    assert end in asked


@pytest.mark.parametrize("start, end", RANGES)
@pytest.mark.parametrize("off", [0.0, +0.2, -0.2, +2.0], ids=["right", "too-far", "too-near", "past-the-end"])
def test_search_with_a_guess_is_the_walk(start, end, off):
    """The search's answer is the walk's whatever the guess; a right guess
    makes no run the walk would not."""
    limit = start + 0.43 * (end - start)
    passes, walked = _bench(limit, start, end)
    want = characterize.walk(passes, start, end, 8, 5)
    guess = want[0] + off * (end - start)
    passes, asked = _bench(limit, start, end)
    assert characterize.search(passes, start, end, 8, 5, guess) == want
    assert set(walked) <= set(asked)
    if off == 0.0:
        assert sorted(asked) == sorted(walked)


# ---------------------------------------------------------------- gates on made-up values

@pytest.mark.parametrize("fresh, timing", [(0.01, True), (10.0, True), (10.0, False)],
                         ids=["time-abs-term", "time-rel-term", "not-a-time"])
@pytest.mark.parametrize("side", [+1, -1], ids=["over", "under"])
def test_within_tolerance_at_and_past_its_limit(tpl, fresh, timing, side):
    """views.check: at the larger of rel_tol x fresh and abs_tol_ns (times
    only) passes, a hair past fails, over and under; a non-time has no abs term."""
    chk = tpl["views"]["check"]
    tol = max(chk["rel_tol"] * fresh, chk["abs_tol_ns"] if timing else 0.0)
    assert views.within_tolerance(tpl, fresh + side * tol * (1 - 1e-9), fresh, timing)
    assert not views.within_tolerance(tpl, fresh + side * tol * (1 + 1e-6), fresh, timing)
    if not timing:
        assert not views.within_tolerance(tpl, chk["abs_tol_ns"] / 2, 0.0, False)


@pytest.mark.parametrize("failing", [None, 50, 100], ids=["none", "T50", "T100"])
def test_load_limit_checks_every_claimed_t(tpl, failing):
    """max_capacitance's bench at one knob: a single claimed T that misses
    the full swing is named whichever it is; none after a failure runs."""
    ran = []

    class Fake(characterize.Point):
        def __init__(self):
            self.tpl, self.vphi = tpl, 1.0

        def stage(self, cell, t_ns, loads=None, corner=None, step_frac=None):
            assert step_frac == tpl["sim"]["verdict_max_step_frac"]
            ran.append(t_ns)
            spec = tpl["sim"]["full_swing"]
            boost = spec["boosted_over_vphi_min"] * self.vphi - (1e-6 if t_ns == failing else 0.0)
            return {"seqs": [[1]], "expected": [[1]],
                    "full_swing_stage": [{"y_boosted_v": boost, "y_low_v": spec["low_max_v"]}]}, 0
    bad, _ = Fake().limit_problems("c", "max_capacitance", None, 0.5)
    claimed = sorted(tpl["sim"]["t_ns"])
    assert (bad == []) == (failing is None) and all(f"T = {failing:g} ns" in p for p in bad)
    assert ran == (claimed if failing is None else claimed[:claimed.index(failing) + 1])


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_figure_no_token_measured_is_an_error(tpl, kind):
    """Deliberate test bug: a bench whose window held no token: no sample
    of a capacitance, no input edge of a check. Each is an error, never
    NaN (np.mean of nothing) nor a bare ValueError (max of nothing)."""
    with pytest.raises(characterize.CharacterizeError, match="A capacitance: no token measured it"):
        characterize._mean([], "c T=50 A capacitance")
    pt = characterize.Point.__new__(characterize.Point)
    pt.tpl, pt.vphi = tpl, 1.0
    res = {"tap": {0: {"token": [], "a_rise_50": [], "a_fall_50": []}}}
    with pytest.raises(characterize.CharacterizeError, match=f"{kind} bench at T=50 ns: no input token"):
        pt.gap_ns("c", 50, kind, res)


@pytest.mark.parametrize("garble", ["missing-key", "short-list", "not-a-number", "not-a-dict"])
def test_garbled_last_figures_give_no_guess(tpl, garble):
    """The last figures only guess where a search stops: garbled, there is
    no guess (the search then walks from scratch as it always does)."""
    fig = committed(tpl, NOMINAL["name"])[1][LOAD]
    assert characterize.guesses(fig)[("max_capacitance", None)] == fig["max_extra_ff"]
    bad = {"missing-key": {k: v for k, v in fig.items() if k != "hold_pulldown_t"},
           "short-list": {**fig, "setup_shift_t": fig["setup_shift_t"][:1]},
           "not-a-number": {**fig, "max_extra_ff": "wide"},
           "not-a-dict": [fig]}[garble]
    assert characterize.guesses(bad) == {}
