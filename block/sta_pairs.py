"""The chain's stage-to-stage timing in block/sta.tcl's log, one claimed PVT point.

  sta_pairs.py <sta.log> <pvt> <stages> <out.txt>

Reads the NRERL_PAIR, NRERL_UNCONSTRAINED and NRERL_STA_SUMMARY lines. Where
the point claims both cells of a pair (supply.claims) STA must find a setup
and a hold path, each slack >= 0; where it claims one or neither, none; only
the stage behind a cell it does not claim has its data inputs unconstrained.
Writes one line a problem, then 'STA met' or 'STA violated'. A log that
cannot be judged (a line of these kinds it cannot parse, no summary or two,
a count that disagrees with the lines, no pair timed where pairs are
claimed) raises StaLogError and writes nothing.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nrerl import template  # noqa: E402

NUM = r"-?[0-9]+\.[0-9]+"
SLACK = rf"NONE|{NUM}"
LINES = {   # prefix -> the whole line
    "NRERL_PAIR": re.compile(rf"NRERL_PAIR (\d+) (\S+) (\S+) setup=({SLACK}) hold=({SLACK})"),
    "NRERL_UNCONSTRAINED": re.compile(r"NRERL_UNCONSTRAINED u_nrerl(\d+)/(\w+)"),
    "NRERL_STA_SUMMARY": re.compile(r"NRERL_STA_SUMMARY corner=(\w+) pairs=(\d+) timed=(\d+) violated=(\d+)"
                                    rf" worst_setup=({NUM})? worst_hold=({NUM})? unconstrained=(\d+)"),
}


class StaLogError(RuntimeError):
    """The STA log cannot be judged."""


def chain_cells(tpl, stages):
    """Stage k is block.cells[k % len] (block/netlist.tcl)."""
    cells = tpl["block"]["cells"]
    return [cells[k % len(cells)] for k in range(stages)]


def parse(log):
    """{prefix: [groups]} of every line of the three kinds; one that does not parse raises."""
    got = {prefix: [] for prefix in LINES}
    for line in log.splitlines():
        prefix = line.split(" ", 1)[0]
        if prefix in LINES:
            m = LINES[prefix].fullmatch(line)
            if not m:
                raise StaLogError(f"STA log: unparsed line {line!r}")
            got[prefix].append(m.groups())
    return got


def slack(text):
    return None if text == "NONE" else float(text)


def timing(log, pvt, stages):
    """(pairs [(k, cell, cell, setup, hold)], unconstrained [(stage, pin)]) of
    the log, its summary checked against its own lines."""
    got = parse(log)
    if len(got["NRERL_STA_SUMMARY"]) != 1:
        raise StaLogError(f"STA log: {len(got['NRERL_STA_SUMMARY'])} NRERL_STA_SUMMARY lines, not 1")
    corner, n, timed, violated, _, _, loose = got["NRERL_STA_SUMMARY"][0]
    pairs = [(int(k), a, b, slack(s), slack(h)) for k, a, b, s, h in got["NRERL_PAIR"]]
    unconstrained = [(int(k), pin) for k, pin in got["NRERL_UNCONSTRAINED"]]
    slacks = [x for *_, s, h in pairs for x in (s, h) if x is not None]
    if corner != pvt:
        raise StaLogError(f"STA log of corner {corner}, not {pvt}")
    if [p[0] for p in pairs] != list(range(stages - 1)) or int(n) != stages - 1:
        raise StaLogError(f"STA log: pairs {[p[0] for p in pairs]} (summary {n}), the chain has {stages - 1}")
    if (int(timed), int(violated), int(loose)) != (len(slacks), sum(s < 0 for s in slacks), len(unconstrained)):
        raise StaLogError(f"STA log: summary timed={timed} violated={violated} unconstrained={loose}"
                          f" disagrees with its lines")
    return pairs, unconstrained


def problems(tpl, log, pvt, stages):
    """One line per pair or pin that is not as the claims say."""
    pairs, unconstrained = timing(log, pvt, stages)
    claims = {p["name"]: set(cells) for p, _, cells in template.claimed_pvts(tpl)}
    if pvt not in claims:
        raise StaLogError(f"{pvt} is no claimed PVT point ({', '.join(claims)})")
    claimed = claims[pvt]
    cells = chain_cells(tpl, stages)
    want = [k for k in range(stages - 1) if {cells[k], cells[k + 1]} <= claimed]
    if not want:
        raise StaLogError(f"{pvt}: the point claims no pair of the chain: nothing to time")
    if not any(s is not None or h is not None for *_, s, h in pairs):
        raise StaLogError(f"{pvt}: STA timed no stage pair; the point claims {len(want)}")
    out = []
    for k, a, b, setup, hold in pairs:
        if (a, b) != (cells[k], cells[k + 1]):
            out.append(f"pair {k}: {a} -> {b}, the chain has {cells[k]} -> {cells[k + 1]}")
        elif (setup is not None, hold is not None) != (k in want,) * 2:
            out.append(f"pair {k} {a} -> {b}: setup {setup} hold {hold}, "
                       f"{'claimed: both' if k in want else 'not claimed: neither'} expected")
        out += [f"pair {k} {a} -> {b}: {kind} slack {s:g} ns" for kind, s in (("setup", setup), ("hold", hold))
                if s is not None and s < 0]
    loose = sorted((k, pin) for k in range(1, stages) if cells[k] in claimed and cells[k - 1] not in claimed
                   for pin in tpl["cells"][cells[k]]["inputs"])
    if sorted(unconstrained) != loose:
        out.append(f"unconstrained inputs {sorted(unconstrained)}, expected {loose}")
    return out


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    log, pvt, stages, out = argv[1:]
    try:
        found = problems(template.load(), Path(log).read_text(errors="replace"), pvt, int(stages))
    except StaLogError as err:
        raise SystemExit(f"sta_pairs.py {log}: {err}") from None
    Path(out).write_text("".join(f"{p}\n" for p in found) + ("STA violated\n" if found else "STA met\n"))


if __name__ == "__main__":
    main(sys.argv)
