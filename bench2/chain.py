"""The energy each stage of a chain of template cells takes from its phase
pins per cycle, with extra (routed wire) capacitance on the chain's nets:
the figure a block's per-stage report_power is compared with.

The chain is bench2's (stage k on phases k..k+3, stage k's Y/YB on stage
k+1's A/AB, the ideal driver before stage 0, the ideal recovery after the
terminator), with every counted stage's phase pins metered, in one ngspice
run. Each stage's energy is integrated over its own whole tokens of the
window cycles (its PHI_FI rise of the first to its PHI_FI rise after the
last), so every stage sees the same bits whatever its depth in the chain.
"""
import dataclasses
from pathlib import Path

from . import decks, measure

J_PER_FJ = 1e-15


def net_ff_of(loads_ff, n_inst):
    """{k: {"Y": fF, "YB": fF}} on stage k's outputs -> {chain net: fF}."""
    out = {}
    for k, pins in loads_ff.items():
        if not 0 <= k < n_inst:
            raise decks.DeckError(f"load on stage {k}: the chain has stages 0..{n_inst - 1}")
        for pin, x_ff in pins.items():
            if pin not in ("Y", "YB") or x_ff < 0:
                raise decks.DeckError(f"load on stage {k}: {pin} = {x_ff} fF (Y/YB, >= 0)")
            out[decks.rail(k + 1, pin == "Y")] = x_ff
    return out


def chain_bench(tpl, cells, loads_ff, corner, temp_c, t_ns, vphi_v, bits):
    """bench2's bench of the chain `cells` (the last the terminator): the
    window's cycles driven, run until one T past the last counted stage's
    last window token, every counted stage's phase pins metered."""
    if len(cells) < 2:
        raise decks.DeckError(f"a chain needs a counted stage and a terminator, got {list(cells)}")
    if not bits or set(bits) - {0, 1}:
        raise decks.DeckError(f"bits must be a non-empty list of 0/1, got {bits!r}")
    stages = [decks.stage_of(tpl, c) for c in cells]
    b = measure.base_bench(tpl, stages, None, t_ns, vphi_v, corner, temp_c, tpl["views"]["bench2"])
    n = tpl["sim"]["warmup_cycles"] + len(bits)
    last = len(stages) - 2
    # the driver's cycles n (one past the window) feed stage k-1's token that
    # overlaps the end of stage k's window; the phases run to tstop
    return dataclasses.replace(
        b, bits=tuple(bits), cycles=n + 1, metered_stages=tuple(range(last + 1)),
        tstop_ns=b.phases.fall_end_ns(b.phases.pin_phase(last, "PHI_BI"), n - 1) + t_ns,
        net_ff=net_ff_of(loads_ff, len(stages)))


def token_span(b, k, cycles):
    """From stage k's PHI_FI rise in the first window cycle to the one after the last."""
    fi = b.phases.pin_phase(k, "PHI_FI")
    return b.phases.start_ns(fi, cycles[0]), b.phases.start_ns(fi, cycles[-1] + 1)


def stage_results(res, k):
    """Stage k's probe_bits results under the DUT's names (as measure judges them)."""
    tag = f"s{k}_"
    return measure.Results({name[len(tag):]: v for name, v in res.items() if name.startswith(tag)}, res.log)


def stage_energies(tpl, cells, loads_ff, corner, temp_c, t_ns, vphi_v, bits, workroot):
    """One ngspice run of the chain `cells` (the last the terminator, not
    counted) with loads_ff {k: {"Y": fF, "YB": fF}} to ground on stage k's
    outputs, at a kit model corner, temp_c, phase step t_ns and amplitude
    vphi_v, driven with `bits` (bit of cycle c = bits[c % len]); workroot is
    this call's run folder (deck, netlists, extraction). Returns
      stage_fj        per counted stage, the energy it takes from its phase
                      pins per cycle over its tokens of the window cycles
                      (sim.warmup_cycles on, len(bits) of them)
      bench_fj        what every source of the bench delivers per cycle over
                      the window cycles
      stage_logic_ok  per counted stage, its output's bit right in every
                      window cycle (measure.bits_ok); logic_ok all of them
      log             the ngspice log
    Not full swing: bench2 reads the boost on the next stage's input net,
    and a buft_x1 takes it behind M_T (its input net stays near vphi).
    """
    sim, keys = tpl["sim"], tpl["views"]["bench2"]
    b = chain_bench(tpl, cells, loads_ff, corner, temp_c, t_ns, vphi_v, bits)
    cycles = decks.window(sim["warmup_cycles"], len(bits))
    counted = b.metered_stages
    probes = decks.Probes()
    decks.probe_energy(probes, *measure.window_span(b, cycles))
    for k in counted:
        decks.probe_stage_energy(b, probes, k, *token_span(b, k, cycles))
        decks.probe_bits(b, probes, cycles, sim["sample_frac_of_rise"], k)
    workroot = Path(workroot)
    texts, ports = measure.netlists_of(tpl, cells, workroot)
    text = decks.deck(b, [f"{c}.spice" for c in sorted(texts)], ports, probes)
    res = measure.run(text, workroot, texts, retry_scales=keys["max_step_retry_scales"])
    per_cycle = lambda name: res[name] / len(bits) / J_PER_FJ  # noqa: E731
    logic = [measure.bits_ok(stage_results(res, k), cycles, vphi_v, sim) for k in counted]
    return {"stage_fj": [per_cycle(f"e_s{k}") for k in counted], "bench_fj": per_cycle("e_bench"),
            "stage_logic_ok": logic, "logic_ok": all(logic), "log": str(res.log)}
