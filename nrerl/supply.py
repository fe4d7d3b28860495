"""Choose the phase amplitude per temperature on the extracted cells and write
the claims into the template.

One amplitude drives the whole library at a temperature (the six phases are
shared). A cell is legal at a candidate when its chain meets every stated
figure (`problems`: logic, the bootstrapped nodes under the kit's model limit
kit.vgs_max_v, the boost the next logic switch sees, the undriven rail) at
every process corner of sim.process_corners and every T of sim.t_ns. Per
temperature the candidate with the most legal cells wins, the highest of those
(the better swing); the legal cells there are the claim. A temperature where
no cell is legal anywhere is not claimed. Candidates are tried from the top
and a cell stops at its first failing run; the scan stops at a candidate where
every cell is legal, as no lower one can beat it.
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

from . import build, extract, kit, simulate
from . import template as tmpl


def problems(run, tpl):
    """Stated figures a chain result misses (empty: legal)."""
    if "error" in run:
        return [run["error"]]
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
    """One chain of Part p; its result with cell, corner, temperature, T and vphi."""
    sim = tpl["sim"]
    try:
        res = simulate.chain([p], corner, t_ns, vphi, sim["bits"], sim["n_stages"],
                             workroot / f"{p.cell}_{corner}_{temp_c:g}C_v{vphi:g}_t{t_ns:g}", tpl=tpl,
                             temp_c=temp_c)
    except simulate.SimError as err:
        res = {"error": str(err)}
    return {"cell": p.cell, "corner": corner, "temp_c": temp_c, "t_ns": t_ns, "vphi_v": vphi, **res}


def legal_cells(tpl, parts, temp_c, vphi, workroot):
    """({cell: legal}, every run made) at one temperature and candidate. A
    cell's runs go in runs_of order, one after the other, and stop at its first
    failure; the cells run side by side."""
    def cell_runs(name):
        made = []
        for corner, t_ns in runs_of(tpl):
            made.append(run_one(tpl, parts[name], corner, temp_c, t_ns, vphi, workroot))
            if problems(made[-1], tpl):
                break
        return made

    names = sorted(parts)
    with ThreadPoolExecutor(max_workers=tpl["sim"]["max_parallel"]) as pool:
        made = dict(zip(names, pool.map(cell_runs, names)))
    legal = {n: not any(problems(r, tpl) for r in made[n]) for n in names}
    return legal, [r for n in names for r in made[n]]


def choose_at(tpl, parts, temp_c, workroot):
    """(claim {temp_c, vphi_v, cells} or None, every run made) at one temperature."""
    made, best = [], None
    for vphi in sorted(tpl["sim"]["sweep"]["vphi_v"], reverse=True):
        legal, runs = legal_cells(tpl, parts, temp_c, vphi, workroot)
        made += runs
        cells = sorted(n for n, ok in legal.items() if ok)
        if cells and (best is None or len(cells) > len(best["cells"])):
            best = {"temp_c": temp_c, "vphi_v": vphi, "cells": cells}
        if len(cells) == len(parts):
            break
    return best, made


def choose(tpl, parts, workroot):
    """(claims of every temperature that has one, every run made); the
    temperatures run side by side."""
    temps = tpl["sim"]["temperatures_c"]
    with ThreadPoolExecutor(max_workers=len(temps)) as pool:
        results = list(pool.map(lambda temp_c: choose_at(tpl, parts, temp_c, workroot), temps))
    return [c for c, _ in results if c], [r for _, runs in results for r in runs]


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
        found, runs = choose(tpl, parts, work)
    except kit.NoKit as err:
        print(err, file=sys.stderr)
        return 2
    except (tmpl.TemplateError, simulate.SimError, extract.ExtractError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    (work / "runs.json").write_text(json.dumps(runs, indent=1, default=str))
    for r in runs:
        print(r["cell"], r["corner"], f"{r['temp_c']:g}C", r["vphi_v"], r["t_ns"], r.get("peak_boot_v"),
              "; ".join(problems(r, tpl)) or "ok")
    tmpl.set_supply(args.template, found)
    for c in found:
        print(f"{c['temp_c']:g} C: vphi_v = {c['vphi_v']:g}, cells {', '.join(c['cells'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
