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
Writes one line a problem, then 'SPEC match' or 'SPEC mismatch'.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nrerl import template, views  # noqa: E402

# write_sdc prints 4 decimals: a value is what the template says to that digit
PRINTED_NS = 0.5e-4
NUM = r"(-?[0-9.]+)"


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


def parse_sdc(text):
    """What write_sdc holds: clocks, transitions, port delays, derates, clock-path limits."""
    got = {"clocks": {}, "transition": {}, "delay": {}, "derate": {}, "max_transition": {}}
    for m in re.finditer(rf"^create_clock -name (\S+) -period {NUM}(?: -waveform \{{{NUM} {NUM}\}})?"
                         r" \[get_ports \{(.*?)\}\]", text, re.M):
        got["clocks"][m[1]] = (m[5], float(m[2]), m[3] and float(m[3]), m[4] and float(m[4]))
    for m in re.finditer(rf"^set_clock_transition {NUM} \[get_clocks \{{(\S+)\}}\]", text, re.M):
        got["transition"][m[2]] = float(m[1])
    for m in re.finditer(rf"^set_(input|output)_delay {NUM} -clock \[get_clocks \{{(\S+)\}}\].*"
                         r"\[get_ports \{(.*?)\}\]", text, re.M):
        got["delay"][m[4]] = (m[1], m[3], float(m[2]))
    for m in re.finditer(rf"^set_timing_derate -(early|late) {NUM}$", text, re.M):
        got["derate"][m[1]] = float(m[2])
    for m in re.finditer(rf"^set_max_transition -clock_path {NUM} \[get_clocks \{{(\S+)\}}\]", text, re.M):
        got["max_transition"][m[2]] = float(m[1])
    return got


def reads_of(log):
    """(kind, file) of every NRERL_READ line of block/sta.tcl."""
    return re.findall(r"^NRERL_READ (\w+) (\S+)$", log, re.M)


def read_flow_vars(text):
    return {m[1]: m[2].split() for m in re.finditer(r"^FLOW_(\w+) := ?(.*)$", text, re.M)}


def extraction_rules(report_log):
    """The model file(s) OpenRCX read, by name."""
    return [Path(f).name for f in re.findall(r"Reading extraction model file (\S+?)(?: \.\.\.)?$", report_log, re.M)]


def problems(tpl, sdc_text, log, report_log, pvt, flow):
    """One line per value that is not the template's."""
    blk, so = tpl["block"], tpl["views"]["signoff"]
    got, out = parse_sdc(sdc_text), []

    def near(a, b):
        return a is not None and b is not None and abs(a - b) <= PRINTED_NS

    def want(what, have, value):
        if not near(have, value):
            out.append(f"{what}: {have} in the SDC, {value:g} in the template")

    port, period, *_ = got["clocks"].get("clk", (None, None))
    if port != "clk":
        out.append(f"clock clk on {port!r}, not on port clk")
    want("clk period", period, blk["clock_period_ns"])
    for name, kind in (("rst_n", "input"), ("count[0]", "output")):
        k, clock, value = got["delay"].get(name, (None, None, None))
        if (k, clock) != (kind, "clk"):
            out.append(f"{name}: {k} delay on {clock}, not {kind} on clk")
        want(f"{name} {kind} delay", value, blk["io_delay_ns"])
    phases = phase_specs(tpl, flow["NRERL_PHASE_NETS"])
    for clock, (p, per, rise, fall, slew) in phases.items():
        gp, gper, grise, gfall = got["clocks"].get(clock, (None,) * 4)
        if gp != p:
            out.append(f"clock {clock} on {gp!r}, not on phase port {p}")
        want(f"{clock} period", gper, per)
        want(f"{clock} rise", grise, rise)
        want(f"{clock} fall", gfall, fall)
        want(f"{clock} transition", got["transition"].get(clock), slew)
        th, ph = tpl["sim"]["liberty"], tpl["phases"]
        want(f"{clock} max_transition", got["max_transition"].get(clock),
             (th["slew_upper_frac"] - th["slew_lower_frac"]) * ph["rise_t"] * max(tpl["sim"]["t_ns"]))
    extra = sorted(set(got["clocks"]) - set(phases) - {"clk"})
    if extra:
        out.append(f"clocks not in the template: {', '.join(extra)}")
    want("derate early", got["derate"].get("early"), so["derate_early"])
    want("derate late", got["derate"].get("late"), so["derate_late"])
    # the chain's ports: a driver on phase 0, a load one phase after the last PHI_FL
    count = tpl["phases"]["count"]
    load = f"nrerl_phi{(blk['stages'] + 1) % count}"
    for name, kind, clock in (("a", "input", "nrerl_phi0"), ("ab", "input", "nrerl_phi0"),
                              ("y", "output", load), ("yb", "output", load)):
        k, c, value = got["delay"].get(name, (None, None, None))
        if (k, c) != (kind, clock):
            out.append(f"{name}: {k} delay on {c}, not {kind} on {clock}")
        want(f"{name} {kind} delay", value, 0.0)
    # the corner/RC pair
    reads = reads_of(log)
    libs = [Path(f) for kind, f in reads if kind == "liberty"]
    want_libs = [Path(f) for f in flow[f"{pvt.upper()}_LIB_FILES"]]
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
    found = problems(template.load(), Path(sdc).read_text(), Path(log).read_text(errors="replace"),
                     Path(report).read_text(errors="replace"), pvt, read_flow_vars(Path(flow_vars).read_text()))
    Path(out).write_text("".join(f"{p}\n" for p in found) + ("SPEC mismatch\n" if found else "SPEC match\n"))


if __name__ == "__main__":
    main(sys.argv)
