# Gaps: figures not yet met

One row per figure. A row leaves only when a test proves the figure; no release while a row stands.

| # | figure | target | measured now | owner step |
|---|---|---|---|---|
| 1 | internal node n1/n2 reaches the phase (full-swing condition, paper eq. 5-6) | n_high >= vphi while PHI_FL is high | extracted, 1.12 V, T = 50/100 ns: buf_x1 tt 0.87/0.92 vphi, ss 0.69/0.75; inv_x1 tt 0.87/0.91, ss 0.69/0.75; buft_x1 tt 0.95/0.99, ss 0.78/0.83. Outputs still boost past vphi where the next logic switch sees them | sizing loop (logic switch W, boost factor b) |
| 2 | phase lines on the fixed Metal3 tracks of the template in a routed block | six Metal3 lines at `phases.track_*`, a Via2 onto each stage's phase bar | cells carry phase bars across all six track positions; the block routes phases with the router as ordinary dont_touch nets | block flow |
| 3 | data-to-phase constraints in the Liberty | setup/hold of A/AB against PHI_FL | none: STA times the arcs, not the data window | views |
| 4 | temperature range | bootstrapped node under VGS_MAX at every claimed temperature | 27 C only. A one-off run at 125 C (buf_x1, tt, T = 100 ns, 1.2 V) put A at 1.654 V; the amplitude is now 1.12 V, where buft_x1's G2 already peaks at 1.595 V at 27 C, so a hot claim needs a lower vphi or a smaller boost | simulate |
| 5 | placement and sizing by solver | least area under post-layout delay and energy limits | fixed device order from the template, fixed widths from the CDL | place |
| 6 | undriven output rail over the whole token, as first stated | <= 0.05 V from PHI_FL's rise to PHI_BI's fall | 1.12 V: buf_x1 0.074-0.100 V, inv_x1 0.076-0.107 V, buft_x1 0.099-0.139 V (highest at ss, T = 50 ns); the stated limit is now 0.18 V, half the kit's threshold (reason in the template, `sim.full_swing`) | sizing loop (clamps M9/M10) |
| 7 | what buft_x1 is for, shown at fan-out 4 (three more extracted stage inputs on its input net) | buft_x1 keeps its logic node full swing and its energy where buf_x1 in the same place does worse | tt / ss, T = 100 ns, 1.12 V. n1 high: buf_x1 0.922 -> 0.942 / 0.753 -> 0.770 vphi (better: every input on the net boosts it together, b rises); buft_x1 0.990 -> 0.966 / 0.835 -> 0.789 (worse: its input charges lower behind M_T). Still buft_x1 >= buf_x1 at fan-out 4. Stage energy 0.71 -> 1.85 fJ (buf_x1), 2.53 -> 3.37 fJ (buft_x1). With lumped wire C on the net (schematic study, 10 fF) buf_x1's node fell to 0.68-0.86 vphi and buft_x1's stayed at 1.0: the case is a long net, not fan-out | simulate (a routed long net, extracted) |
| 8 | buft_x1 energy | adiabatic: G1/G2's charge taken back as the input's is | no phase is high both while the input rises and while it is recovered, so G1/G2's charge is dumped (phase i: when the next bit differs): 2.54-2.84 fJ per stage per cycle against 0.71-1.47 fJ for buf_x1, nearly flat in T. Phase i-1 costs less at the template's bits (15.4 against 17.8 fJ per bench cycle, tt, T = 100 ns) but its energy rises with T at tt. A gate on a DC rail would be adiabatic (a hand-edited bench on an earlier layout with M_T's gate on a pin of its own, tied to the kit's VDD: 6.0 fJ per bench cycle at tt, T = 100 ns, 6.9 at T = 50 ns) but nRERL has no DC rail | cell design |
| 9 | Liberty arcs in any neighbourhood | an output's table holds whatever stage drives and loads it | every cell is characterized between stages of `views.liberty.load_cell` (buf_x1): a buft_x1 output does not boost a buft_x1 input and misses the 80 % slew threshold there; and an output falls through the next stage's backward switch, gated by that stage's boosted output, so buft_x1's Y fall is 1.79 ns between buf_x1 stages but 7.77 ns when buf_x1 and buft_x1 alternate (tt, T = 100 ns) | views |
