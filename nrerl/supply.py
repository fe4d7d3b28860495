"""Choose the phase amplitude on the extracted cells and write it into the template.

One amplitude drives the whole library (the six phases are shared), so a
candidate is legal only when every cell's chain meets every stated figure at
every claimed corner and transition time (`legal`): logic, the bootstrapped
nodes under the kit's model limit (kit.vgs_max_v, VGS_MAX = VGB_MAX), the
boost the next logic switch sees, the undriven rail. The highest legal
candidate of sim.sweep.vphi_v wins: a higher vphi is the better swing.
Candidates are tried from the top; one failing run rules a candidate out, so
the search stops at the first candidate whose runs all pass.
"""
import argparse
import json
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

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


def runs_of(tpl, names):
    """Every (cell, corner, T) the library claims; VGS_MAX fails first at tt's
    slowest T, so those come first and rule a candidate out soonest."""
    sim = tpl["sim"]
    return [(c, corner, t) for corner in sim["corners"] for t in sorted(sim["t_ns"], reverse=True)
            for c in names]


def try_candidate(tpl, parts, vphi, workroot):
    """chain() of every claimed run at vphi, sim.max_parallel at once.

    Returns the results run so far: once one fails, the runs not yet started
    are dropped."""
    sim = tpl["sim"]
    jobs = runs_of(tpl, sorted(parts))

    def one(job):
        cell, corner, t = job
        try:
            res = simulate.chain([parts[cell]], corner, t, vphi, sim["bits"], sim["n_stages"],
                                 workroot / f"{cell}_{corner}_v{vphi:g}_t{t:g}", tpl=tpl)
        except simulate.SimError as err:
            res = {"error": str(err)}
        res = {"cell": cell, "corner": corner, "t_ns": t, "vphi_v": vphi, **res}
        if problems(res, tpl):
            raise _Failed(res)
        return res

    done = []
    with ThreadPoolExecutor(max_workers=sim["max_parallel"]) as pool:
        futures = [pool.submit(one, j) for j in jobs]
        finished, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for f in pending:
            f.cancel()
        for f in futures:
            if f.cancelled():
                continue
            err = f.exception()
            done.append(err.run if isinstance(err, _Failed) else f.result())
    return done


class _Failed(Exception):
    def __init__(self, run):
        super().__init__(run["cell"])
        self.run = run


def choose(tpl, parts, workroot):
    """(highest legal vphi, every run made); SimError when none is legal."""
    made = []
    for vphi in sorted(tpl["sim"]["sweep"]["vphi_v"], reverse=True):
        runs = try_candidate(tpl, parts, vphi, workroot)
        made += runs
        if not any(problems(r, tpl) for r in runs):
            return vphi, made
    raise simulate.SimError("no candidate vphi meets every stated figure: "
                            + "; ".join(f"{r['cell']} {r['corner']} T={r['t_ns']} vphi={r['vphi_v']}: "
                                        f"{problems(r, tpl)[0]}" for r in made if problems(r, tpl)))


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
        vphi, runs = choose(tpl, parts, work)
    except kit.NoKit as err:
        print(err, file=sys.stderr)
        return 2
    except (tmpl.TemplateError, simulate.SimError, extract.ExtractError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    (work / "runs.json").write_text(json.dumps(runs, indent=1, default=str))
    for r in runs:
        print(r["cell"], r["corner"], r["vphi_v"], r["t_ns"], r.get("peak_boot_v"), r.get("energy_fj"),
              "; ".join(problems(r, tpl)) or "ok")
    tmpl.set_supply(args.template, vphi)
    print(f"vphi_v = {vphi}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
