"""The block's sign-off constraints against the template.

  spec.py <signoff.sdc> <sta.log> <report.log> <pvt> <flow_vars.mk> <out.txt>

<signoff.sdc> is what STA held at one claimed PVT point (block/sta.tcl's
write_sdc), <sta.log> what it read, <report.log> the flow's log of the step
that extracted the SPEF (ORFS 6_report). Compared with the template's numbers,
derived here from its primitives (not through the code that wrote the SDC):
the counter's clock and I/O delays (block:), the phases as clocks at the
fastest claimed T (period, 50 % edges, 20-80 % transition), the clock-path
transition limit at the slowest claimed T, the derates (views.signoff), the
chain ports, and the corner/RC pair: the point's Liberty files (the kit's
and ours of that point) and a SPEF the flow extracted with the rules file
block.rc_rules[pvt] names.
Writes one line a problem, then 'SPEC match' or 'SPEC mismatch'. Inputs that
cannot be judged (an SDC line it cannot parse, a constraint the template
asks for and the SDC lacks, no NRERL_READ line of a kind, no extraction
model file in the report log, a flow variable missing) raise SpecError.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nrerl import template, views  # noqa: E402

# write_sdc prints 4 decimals: a value is what the template says to that digit
PRINTED_NS = 0.5e-4
NUM = r"(-?[0-9]+\.[0-9]+)"
# write_sdc lines read for no value (the counter clock's propagation)
OTHER_SDC = re.compile(r"current_design \S+|set_propagated_clock \[get_clocks \{\S+\}\]")
READ_KINDS = ("liberty", "spef", "sdc")


class SpecError(RuntimeError):
    """An input of the check cannot be read."""


def phase_specs(tpl, phase_nets):
    """{clock: (port, period, rise, fall, transition)} the template asks."""
    ph, th, t = tpl["phases"], tpl["sim"]["liberty"], min(tpl["sim"]["t_ns"])
    period = (ph["rise_t"] + ph["high_t"] + ph["fall_t"] + ph["low_t"]) * t
    slew = (th["slew_upper_frac"] - th["slew_lower_frac"]) * ph["rise_t"] * t
    out = {}
    for j, port in enumerate(phase_nets):
        rise = j * t + th["delay_frac"] * ph["rise_t"] * t
        fall = j * t + (ph["rise_t"] + ph["high_t"] + th["delay_frac"] * ph["fall_t"]) * t
        out[f"nrerl_phi{j}"] = (port, period, rise, fall, slew)
    return out


SDC_LINES = {   # kind -> (a whole write_sdc line, its entry (key, value) from the match)
    "clocks": (re.compile(rf"create_clock -name (\S+) -period {NUM}(?: -waveform \{{{NUM} {NUM}\}})?"
                          r" \[get_ports \{(.*?)\}\]"),
               lambda m: (m[1], (m[5], float(m[2]), m[3] and float(m[3]), m[4] and float(m[4])))),
    "transition": (re.compile(rf"set_clock_transition {NUM} \[get_clocks \{{(\S+)\}}\]"),
                   lambda m: (m[2], float(m[1]))),
    "delay": (re.compile(rf"set_(input|output)_delay {NUM} -clock \[get_clocks \{{(\S+)\}}\] -add_delay"
                         r" \[get_ports \{(.*?)\}\]"),
              lambda m: (m[4], (m[1], m[3], float(m[2])))),
    "derate": (re.compile(rf"set_timing_derate -(early|late) {NUM}"), lambda m: (m[1], float(m[2]))),
    "max_transition": (re.compile(rf"set_max_transition -clock_path {NUM} \[get_clocks \{{(\S+)\}}\]"),
                       lambda m: (m[2], float(m[1]))),
}


def parse_sdc(text):
    """What write_sdc holds: clocks, transitions, port delays, derates,
    clock-path limits; a line of none of these kinds raises."""
    got = {kind: {} for kind in SDC_LINES}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#") or OTHER_SDC.fullmatch(line):
            continue
        kind = next((k for k, (pattern, _) in SDC_LINES.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise SpecError(f"SDC line {n} not understood: {line!r}")
        key, value = SDC_LINES[kind][1](SDC_LINES[kind][0].fullmatch(line))
        got[kind][key] = value
    return got


def reads_of(log):
    """(kind, file) of every NRERL_READ line of block/sta.tcl; each kind at least once."""
    reads = []
    for line in log.splitlines():
        if line.startswith("NRERL_READ"):
            m = re.fullmatch(rf"NRERL_READ ({'|'.join(READ_KINDS)}) (\S+)", line)
            if not m:
                raise SpecError(f"STA log: unparsed line {line!r}")
            reads.append(m.groups())
    missing = [k for k in READ_KINDS if k not in {kind for kind, _ in reads}]
    if missing:
        raise SpecError(f"STA log: no NRERL_READ {' '.join(missing)} line (did the STA step run to the end?)")
    return reads


def read_flow_vars(text):
    """{name: words} of flow_vars.mk (the flow's `print-` output); a line of another form raises."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"FLOW_(\w+) := ?(.*)", line)
        if not m:
            raise SpecError(f"flow_vars.mk: unparsed line {line!r}")
        out[m[1]] = m[2].split()
    return out


def flow_var(flow, name):
    if name not in flow:
        raise SpecError(f"flow_vars.mk: no FLOW_{name}")
    return flow[name]


def extraction_rules(report_log):
    """The model file(s) OpenRCX read, by name; none raises."""
    rules = [Path(f).name for f in re.findall(r"^\[INFO RCX-\d+\] Reading extraction model file (\S+?)(?: \.\.\.)?$",
                                              report_log, re.M)]
    if not rules:
        raise SpecError("flow report log: no extraction model file read (did the flow's report step run?)")
    return rules


def entry(got, kind, key):
    """The SDC's entry of a constraint the template asks for; none raises."""
    if key not in got[kind]:
        raise SpecError(f"SDC: no {kind} entry for {key}")
    return got[kind][key]


def problems(tpl, sdc_text, log, report_log, pvt, flow):
    """One line per value that is not the template's."""
    blk, so = tpl["block"], tpl["views"]["signoff"]
    got, out = parse_sdc(sdc_text), []

    def want(what, have, value):
        if have is None:
            raise SpecError(f"SDC: no {what}")
        if abs(have - value) > PRINTED_NS:
            out.append(f"{what}: {have} in the SDC, {value:g} in the template")

    port, period, *_ = entry(got, "clocks", "clk")
    if port != "clk":
        out.append(f"clock clk on {port!r}, not on port clk")
    want("clk period", period, blk["clock_period_ns"])
    for name, kind in (("rst_n", "input"), ("count[0]", "output")):
        k, clock, value = entry(got, "delay", name)
        if (k, clock) != (kind, "clk"):
            out.append(f"{name}: {k} delay on {clock}, not {kind} on clk")
        want(f"{name} {kind} delay", value, blk["io_delay_ns"])
    phases = phase_specs(tpl, flow_var(flow, "NRERL_PHASE_NETS"))
    for clock, (p, per, rise, fall, slew) in phases.items():
        gp, gper, grise, gfall = entry(got, "clocks", clock)
        if gp != p:
            out.append(f"clock {clock} on {gp!r}, not on phase port {p}")
        want(f"{clock} period", gper, per)
        want(f"{clock} rise", grise, rise)
        want(f"{clock} fall", gfall, fall)
        want(f"{clock} transition", entry(got, "transition", clock), slew)
        th, ph = tpl["sim"]["liberty"], tpl["phases"]
        want(f"{clock} max_transition", entry(got, "max_transition", clock),
             (th["slew_upper_frac"] - th["slew_lower_frac"]) * ph["rise_t"] * max(tpl["sim"]["t_ns"]))
    extra = sorted(set(got["clocks"]) - set(phases) - {"clk"})
    if extra:
        out.append(f"clocks not in the template: {', '.join(extra)}")
    want("derate early", entry(got, "derate", "early"), so["derate_early"])
    want("derate late", entry(got, "derate", "late"), so["derate_late"])
    # the chain's ports: a driver on phase 0, a load one phase after the last PHI_FL
    count = tpl["phases"]["count"]
    load = f"nrerl_phi{(blk['stages'] + 1) % count}"
    for name, kind, clock in (("a", "input", "nrerl_phi0"), ("ab", "input", "nrerl_phi0"),
                              ("y", "output", load), ("yb", "output", load)):
        k, c, value = entry(got, "delay", name)
        if (k, c) != (kind, clock):
            out.append(f"{name}: {k} delay on {c}, not {kind} on {clock}")
        want(f"{name} {kind} delay", value, 0.0)
    # the corner/RC pair
    reads = reads_of(log)
    libs = [Path(f) for kind, f in reads if kind == "liberty"]
    want_libs = [Path(f) for f in flow_var(flow, f"{pvt.upper()}_LIB_FILES")]
    if libs != want_libs:
        out.append(f"{pvt}: read Liberty {[p.name for p in libs]}, the flow's {pvt} files are "
                   f"{[p.name for p in want_libs]}")
    ours = views.liberty_path(tpl, pvt).name
    if ours not in [p.name for p in libs]:
        out.append(f"{pvt}: our Liberty {ours} not read")
    spefs = [Path(f).name for kind, f in reads if kind == "spef"]
    if spefs != ["6_final.spef"]:
        out.append(f"{pvt}: read SPEF {spefs}, not the flow's 6_final.spef")
    rules = extraction_rules(report_log)
    if rules != [blk["rc_rules"].get(pvt)]:
        out.append(f"{pvt}: SPEF extracted with {rules}, the template pairs {blk['rc_rules'].get(pvt)}")
    return out


def main(argv):
    if len(argv) != 7:
        raise SystemExit(__doc__)
    sdc, log, report, pvt, flow_vars, out = argv[1:]
    try:
        found = problems(template.load(), Path(sdc).read_text(), Path(log).read_text(errors="replace"),
                         Path(report).read_text(errors="replace"), pvt, read_flow_vars(Path(flow_vars).read_text()))
    except SpecError as err:
        raise SystemExit(f"spec.py {pvt} ({log}): {err}") from None
    Path(out).write_text("".join(f"{p}\n" for p in found) + ("SPEC mismatch\n" if found else "SPEC match\n"))


if __name__ == "__main__":
    main(sys.argv)
