"""Every tool output a library gate reads, removed or garbled: the gate
raises, naming the run, and never returns a pass, a zero count or a fail
verdict from it.

The tools run once a test run on the template's first cell (shared
results): the kit DRC on a copy with one Metal1 space cut below M1.b (a run
with items), the kit LVS on the built cell (a match) and on a copy with its
A and AB labels exchanged (a mismatch), Magic's extraction (the one every
test reads) and one short ngspice chain. Each test then runs the gate
again (checks.run_drc, checks.run_lvs, extract.extract, simulate.chain)
with the tool replaced by a stand-in that writes the recorded outputs into
the gate's run folder, one of them removed or garbled: a deliberate test
bug, applied to a copy of the outputs. The gate's own runner and readers
take them as the tool's. With nothing garbled the stand-in gives the real
run's verdict (the *_stand_in_* tests), so a garble test fails for its
garble alone.
"""
import contextlib
import fnmatch
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

import damage
from conftest import CELLS, cell_gds_of, claim_of, extracted_of, part_of, shared, shared_dir
from nrerl import build, checks, extract, netlist, simulate

CELL = CELLS[0]
ENCODING = {"encoding": "utf-8", "errors": "surrogateescape"}   # every byte kept as it was


# ---------------------------------------------------------------- the stand-in tool

@contextlib.contextmanager
def stand_in(module, files, output="", rc=0):
    """Deliberate test bug: `module`'s subprocess.run replaced, for the
    block's time, by a tool that writes `files` ({name: text}; None leaves
    that one out) into its run folder and `output` as what it prints, and
    exits `rc`. Nothing runs."""
    def run(cmd, cwd=None, stdout=None, capture_output=False, **_):
        for name, text in files.items():
            if text is not None:
                (Path(cwd) / name).write_text(text, **ENCODING)
        if capture_output:
            return subprocess.CompletedProcess(cmd, rc, stdout=output, stderr="")
        if stdout is not None:
            stdout.write(output)
        return subprocess.CompletedProcess(cmd, rc)
    real = module.subprocess
    module.subprocess = SimpleNamespace(run=run, STDOUT=subprocess.STDOUT, DEVNULL=subprocess.DEVNULL)
    try:
        yield
    finally:
        module.subprocess = real


def _outputs(folder, keep):
    """{name: text} of the files in folder whose names match a pattern of `keep`."""
    return {p.name: p.read_text(**ENCODING) for p in sorted(folder.iterdir())
            if p.is_file() and any(fnmatch.fnmatch(p.name, k) for k in keep)}


def _named(files, pattern):
    names = [n for n in files if fnmatch.fnmatch(n, pattern)]
    assert len(names) == 1, f"{pattern}: {names} of {sorted(files)}"
    return names[0]


def garbled(files, pattern, garble):
    """Deliberate test bug: a copy of `files` with the one that `pattern`
    names garbled by garble(text) (None: removed); asserted to differ."""
    name = _named(files, pattern)
    out = dict(files)
    out[name] = garble(files[name])
    assert out[name] != files[name], f"{garble.__name__} left {name} as it was"
    return out


def first_line(err):
    return str(err.value).splitlines()[0]


# ---------------------------------------------------------------- garbles (deliberate test bugs)

def removed(text):
    """Deliberate test bug: the tool wrote none of it."""
    return None


def cut_short(text):
    """Deliberate test bug: the first half of its lines."""
    lines = text.splitlines(keepends=True)
    return "".join(lines[:len(lines) // 2])


def last_line_cut(text):
    """Deliberate test bug: all but its last line."""
    return "".join(text.rstrip("\n").splitlines(keepends=True)[:-1])


def cut_mid_line(text):
    """Deliberate test bug: ends inside its last line."""
    return text.rstrip("\n")[:-12]


def changed(pattern, to, flags=re.M):
    """Deliberate test bug: the first match of regex `pattern` replaced by `to`."""
    def garble(text):
        assert re.search(pattern, text, flags), f"no {pattern!r} to change"
        return re.sub(pattern, to, text, count=1, flags=flags)
    garble.__name__ = f"changed({pattern!r})"
    return garble


def middle_line(garble_line):
    """Deliberate test bug: the middle line of the text passed through garble_line."""
    def garble(text):
        lines = text.splitlines(keepends=True)
        i = len(lines) // 2
        lines[i] = garble_line(lines[i])
        return "".join(lines)
    return garble


# ---------------------------------------------------------------- DRC: .lyrdb and logs

def drc_run(config, tpl):
    """The kit DRC of CELL with its closest Metal1 space cut a grid step
    under M1.b (deliberate test bug on a copy): (layout, outputs, run_drc.out,
    exit code, items). run_drc accepted it, so its exit code was 1."""
    def make():
        work = shared_dir(config, "garble-drc")
        layout = kdb.Layout()
        layout.read(str(cell_gds_of(config, tpl, CELL)))
        gap = tpl["rules"]["M1.b"] - tpl["kit"]["grid_um"]
        out, _, _, _ = damage.squeeze(layout, CELL, tpl, "Metal1", gap)
        gds = work / f"{CELL}.gds"
        out.write(str(gds))
        items = checks.run_drc(gds, CELL, work / "drc", tpl=tpl)
        assert set(items) == {"M1.b"}, items
        return (gds, _outputs(work / "drc", ("*.lyrdb", "*.log")),
                (work / "drc" / "run_drc.out").read_text(**ENCODING), 1, items)
    return shared(config, "garble-drc", make)


LYRDB, RUN_LOG, MAIN_LOG, EXTRA_LOG = "*.lyrdb", "drc_run_*.log", "*_main.log", f"*_{checks.DRC_EXTRA_DECK}.log"
DRC_GARBLES = {
    "lyrdb-removed": (LYRDB, removed),
    "lyrdb-cut-short": (LYRDB, cut_short),
    # its one item filed under another rule of the deck: it still loads
    "lyrdb-line-changed": (LYRDB, changed(r"<category>'M1\.b'</category>", "<category>'M1.a'</category>")),
    "lyrdb-items-section-lost": (LYRDB, changed(r"\s*<items>.*</items>", "", re.S)),
    "run-log-removed": (RUN_LOG, removed),
    "run-log-cut-short": (RUN_LOG, cut_short),
    # its verdict line says clean
    "run-log-line-changed": (RUN_LOG, changed(r"^.*Violated rules are : .*$",
                                              "x | INFO    | \u2705 --- KLayout DRC Check Passed: "
                                              "No DRC violations detected in the layout. --- \u2705")),
    "main-log-removed": (MAIN_LOG, removed),
    "main-log-cut-short": (MAIN_LOG, cut_short),
    "main-log-line-changed": (MAIN_LOG, changed(r"^.*completed in.*$", "x : Executing rule M1.b")),
    "extra-log-removed": (EXTRA_LOG, removed),
    "extra-log-cut-short": (EXTRA_LOG, last_line_cut),
    "extra-log-line-changed": (EXTRA_LOG, changed(r"^.*completed in.*$", "x : Loading database to memory")),
}


def test_drc_stand_in_gives_the_runs_verdict(request, tpl, tmp_path):
    gds, files, out, rc, items = drc_run(request.config, tpl)
    with stand_in(checks, files, out, rc):
        assert checks.run_drc(gds, CELL, tmp_path / "drc", tpl=tpl) == items


@pytest.mark.parametrize("what", DRC_GARBLES)
def test_drc_garbled_output_is_an_error(request, tpl, tmp_path, what):
    gds, files, out, rc, _ = drc_run(request.config, tpl)
    run = tmp_path / "drc"
    with stand_in(checks, garbled(files, *DRC_GARBLES[what]), out, rc):
        with pytest.raises(checks.CheckRunError) as err:
            checks.run_drc(gds, CELL, run, tpl=tpl)
    assert str(run) in first_line(err) or CELL in first_line(err), first_line(err)


@pytest.mark.parametrize("rc", [0, 2])
def test_drc_exit_code_that_disagrees_is_an_error(request, tpl, tmp_path, rc):
    """Deliberate test bug: the recorded run (items, exit 1) exiting 0, or 2
    (run_drc.py's own failure)."""
    gds, files, out, _, _ = drc_run(request.config, tpl)
    with stand_in(checks, files, out, rc):
        with pytest.raises(checks.CheckRunError, match=f"exit {rc}"):
            checks.run_drc(gds, CELL, tmp_path / "drc", tpl=tpl)


# ---------------------------------------------------------------- LVS: log and .lvsdb

def lvs_run(config, tpl, verdict):
    """The kit LVS of CELL against its CDL: "match" the built cell, "mismatch"
    a copy with its A and AB labels exchanged (deliberate test bug):
    (layout, CDL, outputs, whether it matched)."""
    def make():
        work = shared_dir(config, f"garble-lvs-{verdict}")
        gds = cell_gds_of(config, tpl, CELL)
        if verdict == "mismatch":
            layout = kdb.Layout()
            layout.read(str(gds))
            out, changed_labels = damage.swap_labels(layout, CELL, tpl, "A", "AB")
            assert changed_labels
            gds = work / f"{CELL}.gds"   # run_lvs.py names its outputs after this stem
            out.write(str(gds))
        cdl = build.cell_cdl(tpl, CELL)
        match, _ = checks.run_lvs(gds, cdl, CELL, work / "lvs", tpl=tpl)
        assert match == (verdict == "match"), verdict
        return gds, cdl, _outputs(work / "lvs", ("*.log", "*.lvsdb", "*.cir")), match
    return shared(config, f"garble-lvs-{verdict}", make)


LOG, LVSDB = f"{CELL}.log", f"{CELL}.lvsdb"
LVS_GARBLES = {
    "log-removed": (LOG, removed),
    "log-cut-short": (LOG, last_line_cut),
    # its verdict line says the other verdict
    "log-line-changed": {
        "match": (LOG, changed(r"INFO : Congratulations! Netlists match\.", "ERROR : Netlists don't match")),
        "mismatch": (LOG, changed(r"ERROR : Netlists don't match", "INFO : Congratulations! Netlists match."))},
    "lvsdb-removed": (LVSDB, removed),
    "lvsdb-cut-short": (LVSDB, cut_short),
    # a pairing line of the cross-reference garbled
    "lvsdb-line-changed": (LVSDB, changed(r"^(\s*)N\((\d+) (\d+) 1\)$", r"\1N(\2 \3 garbled)")),
}
LVS_CASES = [(v, g) for v in ("match", "mismatch") for g in LVS_GARBLES]


@pytest.mark.parametrize("verdict", ["match", "mismatch"])
def test_lvs_stand_in_gives_the_runs_verdict(request, tpl, tmp_path, verdict):
    gds, cdl, files, match = lvs_run(request.config, tpl, verdict)
    with stand_in(checks, files):
        assert checks.run_lvs(gds, cdl, CELL, tmp_path / "lvs", tpl=tpl)[0] == match


@pytest.mark.parametrize("verdict, what", LVS_CASES, ids=[f"{v}-{g}" for v, g in LVS_CASES])
def test_lvs_garbled_output_is_an_error(request, tpl, tmp_path, verdict, what):
    gds, cdl, files, _ = lvs_run(request.config, tpl, verdict)
    garble = LVS_GARBLES[what]
    run = tmp_path / "lvs"
    with stand_in(checks, garbled(files, *(garble[verdict] if isinstance(garble, dict) else garble))):
        with pytest.raises(checks.CheckRunError) as err:
            checks.run_lvs(gds, cdl, CELL, run, tpl=tpl)
    assert str(run) in first_line(err) or CELL in first_line(err), first_line(err)


# ---------------------------------------------------------------- Magic: its log, .ext and netlists

def magic_run(config, tpl):
    """Magic's extraction of CELL (the shared one): (layout, ports in order,
    its outputs, its log, the subckt it gave)."""
    spice, _ = extracted_of(config, tpl, CELL)
    ports = netlist.read(build.cell_cdl(tpl, CELL), CELL, tpl["kit"]["grid_um"]).pins
    files = _outputs(spice.parent, (f"{CELL}.*", "*.ext"))
    files.pop(spice.name)   # the joined subckt: extract writes it, Magic does not
    log = (spice.parent / "magic.log").read_text(**ENCODING)
    return cell_gds_of(config, tpl, CELL), ports, files, log, spice.read_text()


EXT, LUMPED, RC = f"{CELL}.ext", f"{CELL}.lumped.spice", f"{CELL}.rc.spice"
MAGIC_GARBLES = {   # None: Magic's log, which is what it prints ("removed": it printed nothing)
    "log-removed": (None, removed),
    "log-cut-short": (None, cut_short),
    # its last word replaced by a crash
    "log-line-changed": (None, changed(r"^EXTRACT_DONE$", "Segmentation fault")),
    "ext-removed": (EXT, removed),
    "ext-cut-short": (EXT, cut_short),
    # a device record changed into a comment
    "ext-line-changed": (EXT, changed(r"^device .*$", "# garbled")),
    "ext-substrate-changed": (EXT, changed(r'^substrate "VSS"', 'substrate "VDD"')),
    "lumped-removed": (LUMPED, removed),
    "lumped-cut-short": (LUMPED, cut_short),
    # a capacitance that is not a number
    "lumped-line-changed": (LUMPED, changed(r"^(C\d+ \S+ \S+) \S+$", r"\1 garbled")),
    "lumped-unknown-line": (LUMPED, changed(r"^C\d+ .*$", "garbled line")),
    "rc-removed": (RC, removed),
    "rc-cut-short": (RC, cut_short),
    # a resistance that is not a number
    "rc-line-changed": (RC, changed(r"^(R\d+ \S+ \S+) \S+$", r"\1 garbled")),
}


def test_magic_stand_in_gives_the_runs_subckt(request, tpl, tmp_path):
    gds, ports, files, log, subckt = magic_run(request.config, tpl)
    with stand_in(extract, files, log):
        assert extract.extract(gds, CELL, ports, tmp_path / "extract", tpl=tpl).read_text() == subckt


@pytest.mark.parametrize("what", MAGIC_GARBLES)
def test_magic_garbled_output_is_an_error(request, tpl, tmp_path, what):
    gds, ports, files, log, _ = magic_run(request.config, tpl)
    name, garble = MAGIC_GARBLES[what]
    if name is None:   # Magic's log is its output
        log = garble(log) or ""
    else:
        files = garbled(files, name, garble)
    run = tmp_path / "extract"
    with stand_in(extract, files, log):
        with pytest.raises(extract.ExtractError) as err:
            extract.extract(gds, CELL, ports, run, tpl=tpl)
    assert str(run) in first_line(err) or CELL in first_line(err), first_line(err)
    assert not (run / f"{CELL}.spice").exists()


@pytest.mark.parametrize("rc", [1, -11])
def test_magic_exit_code_not_0_is_an_error(request, tpl, tmp_path, rc):
    """Deliberate test bug: the recorded run, every output whole, exiting 1 or killed."""
    gds, ports, files, log, _ = magic_run(request.config, tpl)
    with stand_in(extract, files, log, rc):
        with pytest.raises(extract.ExtractError, match=f"rc {rc}"):
            extract.extract(gds, CELL, ports, tmp_path / "extract", tpl=tpl)


# ---------------------------------------------------------------- ngspice: out.txt and its log

def chain_args(config, tpl):
    """One short chain of CELL (two bits, three stages) at its claim's
    corner and temperature, a verdict bench: (args, keyword args)."""
    pvt, vphi = claim_of(tpl, [CELL])
    return (([part_of(config, tpl, CELL)], pvt["corner"], tpl["views"]["nominal_t_ns"], vphi, [1, 0], 3),
            {"tpl": tpl, "temp_c": pvt["temp_c"], "step_frac": tpl["sim"]["verdict_max_step_frac"]})


def ngspice_run(config, tpl):
    """The chain of chain_args, run once: (its outputs, its log, its result)."""
    def make():
        work = shared_dir(config, "garble-chain")
        args, kw = chain_args(config, tpl)
        res = simulate.chain(*args, work, **kw)
        return _outputs(work, ("out.txt",)), (work / "ngspice.log").read_text(**ENCODING), res
    return shared(config, "garble-chain", make)


def _swap_columns(a, b):
    """Deliberate test bug: the header names of columns a and b exchanged."""
    def garble(text):
        head, rest = text.split("\n", 1)
        names = head.split()
        i, j = names.index(a), names.index(b)
        names[i], names[j] = names[j], names[i]
        return " ".join(names) + "\n" + rest
    return garble


def _one_value(to):
    """Deliberate test bug: a line's third value replaced by `to`."""
    def garble(line):
        words = line.split()
        words[2] = to
        return " ".join(words) + "\n"
    return garble


DATA_ROWS = r"^No\. of Data Rows : (\d+)"
NGSPICE_GARBLES = {   # None: ngspice's log, which is what it prints ("removed": it printed nothing)
    "out-removed": ("out.txt", removed),
    "out-cut-short": ("out.txt", cut_short),
    "out-cut-mid-line": ("out.txt", cut_mid_line),
    # a value of the middle row that is not a number, or NaN
    "out-line-changed": ("out.txt", middle_line(_one_value("garbled"))),
    "out-value-nan": ("out.txt", middle_line(_one_value("nan"))),
    "out-row-removed": ("out.txt", middle_line(lambda line: "")),
    "out-header-swapped": ("out.txt", _swap_columns("v(a1)", "v(ab1)")),
    "log-removed": (None, removed),
    "log-cut-short": (None, last_line_cut),
    # the count of data rows it wrote
    "log-line-changed": (None, lambda text: re.sub(DATA_ROWS, lambda m: f"No. of Data Rows : {int(m.group(1)) + 1}",
                                                   text, count=1, flags=re.M)),
}


def test_ngspice_stand_in_gives_the_runs_result(request, tpl, tmp_path):
    files, log, res = ngspice_run(request.config, tpl)
    args, kw = chain_args(request.config, tpl)
    with stand_in(simulate, files, log):
        got = simulate.chain(*args, tmp_path / "chain", **kw)
    assert got["seqs"] == res["seqs"] and got["logic_ok"] and got["energy_fj"] == res["energy_fj"]
    assert got["full_swing"] == res["full_swing"]


@pytest.mark.parametrize("what", NGSPICE_GARBLES)
def test_ngspice_garbled_output_is_an_error(request, tpl, tmp_path, what):
    files, log, _ = ngspice_run(request.config, tpl)
    name, garble = NGSPICE_GARBLES[what]
    if name is None:   # ngspice's log is its output
        was, log = log, garble(log) or ""
        assert log != was
    else:
        files = garbled(files, name, garble)
    args, kw = chain_args(request.config, tpl)
    run = tmp_path / "chain"
    with stand_in(simulate, files, log):
        with pytest.raises(simulate.SimError) as err:
            simulate.chain(*args, run, **kw)
    assert str(run) in first_line(err), first_line(err)


@pytest.mark.parametrize("rc", [1, -9])
def test_ngspice_exit_code_not_0_is_an_error(request, tpl, tmp_path, rc):
    """Deliberate test bug: the recorded run, every output whole, exiting 1 or killed."""
    files, log, _ = ngspice_run(request.config, tpl)
    args, kw = chain_args(request.config, tpl)
    with stand_in(simulate, files, log, rc):
        with pytest.raises(simulate.SimError, match=f"rc={rc}"):
            simulate.chain(*args, tmp_path / "chain", **kw)


# ---------------------------------------------------------------- vvp (the Verilog twin)

VVP = "".join(f"S {k} {n} 1 0\n" for k in range(2) for n in range(3)) + "tb.v:9: $finish called at 100 (1ps)\n"


def test_vvp_samples_read():
    assert simulate._read_samples(VVP, 2, 3, "vvp") == [[1, 1, 1], [1, 1, 1]]


@pytest.mark.parametrize("garble", ["sample-removed", "line-changed", "sample-twice", "cut-short"])
def test_garbled_vvp_output_raises(garble):
    """Deliberate test bugs on a copy of vvp's output: each is an error, never a bit."""
    lines = VVP.splitlines()
    bad = {"sample-removed": lines[:2] + lines[3:],
           "line-changed": [lines[0].replace("S 0 0 1 0", "S 0 0 1")] + lines[1:],
           "sample-twice": lines[:2] + [lines[1]] + lines[3:],
           "cut-short": lines[:4]}[garble]
    with pytest.raises(simulate.SimError):
        simulate._read_samples("\n".join(bad) + "\n", 2, 3, "vvp")
