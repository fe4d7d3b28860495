"""Check the STA step's arc against our Liberty table.

  sta_arc.py <sta.log> <liberty> <slew_ns> <rel_tol> <out.txt>

Reads the report_dcalc of block/sta.tcl (between its markers), looks the
same arc up in our Liberty and interpolates its delay table at the slew and
load STA used. Writes 'arc', 'slew_ns', 'load_pf', 'sta_delay_ns',
'table_delay_ns' lines and the verdict 'STA arc match' or 'STA arc mismatch'
last. Exit 0 whenever a verdict was reached; the Makefile judges the out file.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nrerl import views  # noqa: E402

BEGIN, END = "NRERL_STA_ARC_BEGIN", "NRERL_STA_ARC_END"
NUM = r"([-+]?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?)"
# report_dcalc's edge marks: output rise -> cell_rise, fall -> cell_fall
TABLE_OF_EDGE = {"^": "cell_rise", "v": "cell_fall"}


class StaArcError(RuntimeError):
    """The STA log holds no usable delay calculation."""


def _float(pattern, text, what):
    """The number of the one whole line of text matching pattern."""
    found = re.findall(rf"^{pattern}$", text, re.M)
    if len(found) != 1:
        raise StaArcError(f"report_dcalc: {len(found)} {what} lines, not 1")
    return float(found[0])


def parse_dcalc(text):
    """The first delay table report_dcalc printed: cell, pins, edges, the
    slew and load it was indexed at, the printed table corners and the delay."""
    if BEGIN not in text or END not in text:
        raise StaArcError("STA log: no report_dcalc section (did the STA step run?)")
    body = text.split(BEGIN, 1)[1].split(END, 1)[0]
    arc = re.search(r"^(\w+) ([v^]) -> (\w+) ([v^])$", body, re.M)
    cell = re.search(r"^Cell: (\S+)$", body, re.M)
    if not arc or not cell:
        raise StaArcError("STA log: report_dcalc printed no arc")
    # the delay table comes first, then the slew table
    head, sep, tail = body.partition("\nDelay =")
    if not sep:
        raise StaArcError("report_dcalc printed no 'Delay =' line")
    delay_part = head + sep + tail.split("\n", 1)[0]
    # the table's two rows around the slew: index_1 | the two values around the load
    rows = [line for line in delay_part.splitlines() if " | " in line]
    corners = [re.fullmatch(rf"{NUM} \| {NUM}\s+{NUM}", row.strip()) for row in rows]
    if len(corners) != 2 or not all(corners):
        raise StaArcError(f"report_dcalc: delay table rows {rows} are not two rows of three numbers")
    return {
        "cell": cell.group(1),
        "from": arc.group(1), "from_edge": arc.group(2),
        "to": arc.group(3), "to_edge": arc.group(4),
        "slew_ns": _float(rf"-+ input_net_transition = {NUM}", delay_part, "slew index"),
        "load_pf": _float(rf"\|\s+total_output_net_capacitance = {NUM}", delay_part, "load index"),
        "corners": [tuple(map(float, m.groups())) for m in corners],
        "delay_ns": _float(rf"Delay = {NUM}", delay_part, "delay"),
    }


def _bracket(index, x):
    """Position i of the table cell x lies in, as STA picks it: the last
    index[i] <= x, clamped to the first and the last interval (outside the
    table STA extends the edge interval's line)."""
    return min(max([i for i, v in enumerate(index) if v <= x], default=0), len(index) - 2)


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear interpolation of a 2-D Liberty table, as STA does inside it."""
    i, j = _bracket(index_1, x), _bracket(index_2, y)
    fx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    fy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = rows[i][j] + fy * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + fy * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + fx * (high - low), (i, j)


def check(sta_text, liberty_text, slew_ns, rel_tol):
    """(lines for the out file, match): STA's delay against our table."""
    arc = parse_dcalc(sta_text)
    figs = views.read_liberty(liberty_text, arc["cell"])
    key = (arc["to"], arc["from"], TABLE_OF_EDGE[arc["to_edge"]])
    if key not in figs:
        raise StaArcError(f"our Liberty has no {key[2]} table for {arc['from']} -> {arc['to']}")
    rows = figs[key]
    index_1, index_2 = figs[("index", arc["to"])]
    table, (i, j) = interpolate(index_1, index_2, rows, arc["slew_ns"], arc["load_pf"])
    # the corners STA printed must be our table's, else it read another library
    ours = [(index_1[i + k], rows[i + k][j], rows[i + k][j + 1]) for k in (0, 1)]

    def close(a, b):
        return abs(a - b) <= rel_tol * max(abs(a), abs(b))

    same_corners = len(arc["corners"]) == 2 and all(
        close(a, b) for got, want in zip(arc["corners"], ours) for a, b in zip(got, want))
    match = (arc["delay_ns"] > 0 and same_corners and close(arc["slew_ns"], slew_ns)
             and close(arc["delay_ns"], table))
    lines = [f"arc {arc['cell']} {arc['from']} {arc['from_edge']} -> {arc['to']} {arc['to_edge']} ({key[2]})",
             f"slew_ns {arc['slew_ns']:.9g} (applied {slew_ns:g})",
             f"load_pf {arc['load_pf']:.9g}",
             f"table_corners {'ours' if same_corners else 'NOT ours'}",
             f"sta_delay_ns {arc['delay_ns']:.9g}",
             f"table_delay_ns {table:.9g}",
             "STA arc match" if match else "STA arc mismatch"]
    return lines, match


def main(argv):
    if len(argv) != 6:
        raise SystemExit(__doc__)
    log, lib, slew_ns, rel_tol, out = argv[1:]
    lines, _ = check(Path(log).read_text(errors="replace"), Path(lib).read_text(),
                     float(slew_ns), float(rel_tol))
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
