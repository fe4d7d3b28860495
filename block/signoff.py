"""Block sign-off through the project's kit runners (nrerl.checks), which judge
from result databases and logs and refuse a crashed or partial run.

  signoff.py drc <gds> <top> <run dir> <mp> <out.txt>
      out: one 'rule count' line per rule, 'total N' last
  signoff.py lvs <gds> <cdl> <top> <run dir> <run mode> <out.txt>
      out: 'LVS match' or 'LVS mismatch', then per circuit pair
      'circuit <layout> <schematic> <status>' and per master of the top's
      instances 'instances <master> <status> <count>' (from the .lvsdb)
Exit 0 whenever a verdict was reached; the Makefile judges the out file.
"""
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nrerl import checks  # noqa: E402


def drc(gds, top, run_dir, mp, out):
    counts = checks.run_drc(gds, top, run_dir, mp=int(mp))
    lines = [f"{rule} {n}" for rule, n in sorted(counts.items())]
    lines.append(f"total {sum(counts.values())}")
    Path(out).write_text("\n".join(lines) + "\n")


def lvs_pairs(lvsdb, top):
    """Circuit pairs and, for the top, its instance pairs grouped by master."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    lines, per_master = [], Counter()
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        lines.append(f"circuit {a.name if a else '-'} {b.name if b else '-'} {cp.status()}")
        if a is None or a.name.upper() != top.upper():
            continue
        for sp in xref.each_subcircuit_pair(cp):
            sub = sp.first() or sp.second()
            per_master[(sub.circuit_ref().name.lower(), str(sp.status()))] += 1
    lines += [f"instances {m} {s} {n}" for (m, s), n in sorted(per_master.items())]
    return lines


def lvs(gds, cdl, top, run_dir, run_mode, out):
    match, log = checks.run_lvs(gds, cdl, top, run_dir, run_mode=run_mode)
    lvsdb = Path(log).with_suffix(".lvsdb")
    # run_lvs read the .lvsdb for its verdict: a missing one has raised already
    lines = ["LVS match" if match else "LVS mismatch"] + lvs_pairs(lvsdb, top)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    steps = {"drc": (drc, 5), "lvs": (lvs, 6)}
    if len(argv) < 2 or argv[1] not in steps or len(argv) - 2 != steps[argv[1]][1]:
        raise SystemExit(__doc__)
    func, _ = steps[argv[1]]
    func(*argv[2:])


if __name__ == "__main__":
    main(sys.argv)
