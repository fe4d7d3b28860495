# Gaps: what is not yet built or met

One row per figure of the specification not met and per part of it not
built. A row leaves only when the figure is met, or the part is built, and
its tests pass; no release while a row stands. A test of a row's figure that
fails is a listed miss (`@pytest.mark.gap(<row>)`, `tests/gaps.py`): CI prints
it and does not fail on it; once it passes it fails CI until its row leaves.
Listed misses now: rows 1, 6, 12 (`tests/test_targets.py`, per cell, on the
chains of each claim) and rows 4, 10 (the claims).

| # | figure | target | measured now | owner step |
|---|---|---|---|---|
| 1 | internal node n1/n2 reaches the phase (full-swing condition, paper eq. 5-6) | n_high >= vphi while PHI_FL is high | extracted, at the claims (all five process corners, T = 50/100 ns): 25 C, 1.15 V: buf_x1 tt 0.89/0.93 vphi, lowest 0.72 (ss, 50 ns); inv_x1 tt 0.88/0.93, lowest 0.72. 125 C, 1.0 V: buf_x1 tt 0.98/0.99, lowest 0.84; inv_x1 lowest 0.84; buft_x1 tt 1.00/1.00, lowest 0.89. Outputs still boost past vphi where the next logic switch sees them | sizing loop (logic switch W, boost factor b) |
| 4 | the kit's fast PVT point (-40 C): a Liberty `nrerl_fast_*_m40C.lib` | one amplitude where every cell meets every stated figure at all five process corners at -40 C | none of `sim.sweep.vphi_v` (0.95-1.2 V): at mos_ss, T = 50 ns buf_x1 and inv_x1 give wrong bits up to 1.12 V and boost under vphi at 1.15-1.2 V (buf_x1 1.169 V at 1.2 V); buft_x1's undriven rail is 0.184 V at 1.2 V (the README's table of legal candidates). Above 1.2 V the fast corners' bootstrapped nodes pass 1.6 V (buf_x1 at mos_ff 1.606 V at 1.2 V, T = 100 ns). No fast Liberty is written; a flow run with CORNERS at the fast point cannot link our cells | sizing loop (boost factor and clamps, so ss boosts at a lower vphi) |
| 5 | placement and sizing by solver | least area under post-layout delay and energy limits | fixed device order from the template, fixed widths from the CDL | place |
| 6 | undriven output rail over the whole token, as first stated | <= 0.05 V from PHI_FL's rise to PHI_BI's fall | at the claims, every process corner: 25 C, 1.15 V: buf_x1 up to 0.103 V, inv_x1 0.107 V; 125 C, 1.0 V: buf_x1 0.072 V, inv_x1 0.075 V, buft_x1 0.091 V (highest at mos_ss); the stated limit is now 0.18 V, half the kit's threshold (reason in the template, `sim.full_swing`) | sizing loop (clamps M9/M10) |
| 7 | what buft_x1 is for, shown at fan-out 4 (three more extracted stage inputs on its input net) | buft_x1 keeps its logic node full swing and its energy where buf_x1 in the same place does worse | at the pair's claim (125 C, 1.0 V), T = 100 ns, tt / ss (the README's fan-out table and its run). n1 high: buf_x1 0.994 -> 0.995 / 0.899 -> 0.903 vphi (every input on the net boosts it together); buft_x1 0.999 -> 0.998 / 0.960 -> 0.911 (its input charges lower behind M_T). Still buft_x1 >= buf_x1 at fan-out 4. Stage energy tt 1.72 -> 2.72 fJ (buf_x1), 3.06 -> 3.78 fJ (buft_x1). With lumped wire C on the net (schematic study, 10 fF) buf_x1's node fell to 0.68-0.86 vphi and buft_x1's stayed at 1.0: the case is a long net, not fan-out | simulate (a routed long net, extracted) |
| 8 | buft_x1 energy | adiabatic: G1/G2's charge taken back as the input's is | no phase is high both while the input rises and while it is recovered, so G1/G2's charge is dumped (phase i: when the next bit differs): at its claim (mos_ss, 125 C, 1.0 V) 2.24 / 2.19 fJ per stage per cycle at T = 50 / 100 ns against 1.00 / 0.88 fJ for buf_x1 (`build/reports/<cell>_chain.json` of the README's M_T run), nearly flat in T (at an earlier claim, tt 27 C 1.12 V: 2.54-2.84 fJ against 0.71-1.47 fJ). Phase i-1 costs about as much at the template's bits (15.6 against 15.3 fJ per bench cycle, mos_ss 125 C, T = 100 ns: the README's M_T table) and its energy rises with T. A gate on a DC rail would be adiabatic (a hand-edited bench on an earlier layout with M_T's gate on a pin of its own, tied to the kit's VDD: 6.0 fJ per bench cycle at tt, T = 100 ns, 6.9 at T = 50 ns) but nRERL has no DC rail | cell design |
| 9 | Liberty arcs in any neighbourhood | an output's table holds whatever stage drives and loads it | every cell is characterized between stages of `views.liberty.load_cell` (buf_x1): a buft_x1 output does not boost a buft_x1 input and misses the 80 % slew threshold there; and an output falls through the next stage's backward switch, gated by that stage's boosted output, so buft_x1's Y fall is 1.79 ns between buf_x1 stages but 7.77 ns when buf_x1 and buft_x1 alternate (tt, 27 C, 1.12 V, T = 100 ns; the Liberty's bench is now a steady inner stage between two buf_x1 stages on each side); in the flow-placed block (buf, inv, buft repeated) at its claim (slow, T = 50 ns) report_power of the ten inner stages sums 10-12.5 % under the second bench's chain of the same cells with the routed wire loads (15.55 against 17.78 fJ per cycle, run wide); per stage an inv_x1 in front of a buft_x1 takes 1.6 times its Liberty figure from its phases (the buft's input charge, dumped behind M_T, comes from them). `block.power_rel_tol` (0.15) holds the block's sum to this | views |
| 10 | nrerl_buft_x1 at 25 C (the typical PVT point) | an amplitude where buft_x1 meets every figure at all five process corners, shared with buf_x1/inv_x1 (1.12-1.15 V at 25 C) | no window even alone: at 1.08 V its undriven rail reaches 0.189 V (mos_ss, T = 50 ns, limit 0.18 V), at 1.10 V G2 peaks at 1.619 V (mos_ff, T = 50 ns). It is claimed only at 125 C (1.0 V); the typical Liberty holds buf_x1 and inv_x1; so the test block's typical sign-off STA times 8 of its 22 stage-to-stage checks (every pair with a buft_x1 has no arc at 25 C) and its flow times at the slow point | cell design (G1/G2's boost: M_T's diffusion or the logic switch's W; a test with MT at W = 0.8 um took G2 at mos_ff 1.12 V from 1.68 to 1.61 V but raised the ss undriven rail to 0.24 V) |
| 11 | Liberty slew index from the ideal edge | index_1 from a phase transition near 0 to past the largest claimed T | index_1 is 0.6 T for T = 25 ... 125 ns (15-75 ns): below T = 30 ns the stated full swing fails at mos_ss 25 C, 1.15 V (boost 1.110 V at T = 20 ns, 0.961 V at 10 ns; logic still right at 10 ns), and at T = 2 ns the chain gives wrong bits at mos_tt. The phase pins carry min_period = 6 x the smallest claimed T and max_transition = 0.6 x the largest, so STA flags a faster or slower phase | sizing loop (isolation switch W) |
| 12 | energy per cycle falls as T slows, at every claimed process corner and temperature | E(T = 100 ns) < E(T = 50 ns) | holds at 25 C for mos_tt, mos_ss, mos_sf, mos_fs (buf_x1 tt 0.823 -> 0.710 fJ); fails at mos_ff 25 C (buf_x1 0.754 -> 0.784 fJ) and at 125 C at every corner but mos_ss (buf_x1 tt 1.254 -> 1.722 fJ, ff 3.01 -> 5.34 fJ; buft_x1 tt 2.60 -> 3.07 fJ): the held stage's leakage (Liberty cell_leakage_power) times the 6T period outgrows the adiabatic saving. Tested where it holds (`sim.energy_falls_corners` at the nominal point, buft_x1 at mos_ss 125 C) | sizing loop (leakage: clamp and isolation switch W, L) |
| 13 | a routed stage-to-stage net within max_capacitance (full swing at mos_ss) | the block's Y -> next A net <= the Liberty's max_capacitance | flow-placed block (run wide): typ (25 C) all 8 buf_x1 outputs over it (into an inv_x1 input), Y 5.78-7.41 fF against 5.25 fF, YB 4.49-5.11 fF against 4.23 fF, no inv_x1 output; slow (125 C) 7 of 24 outputs over it (buft_x1 Y 6.75 fF against 5.18 fF, YB 5.96 against 4.15). With the stages abutted (the old fixed block) the wire alone (~0.76 fF) was already over what the mos_ss boost margin at 25 C leaves; flow placement adds 0.3-2.4 fF. STA reads the table (it runs to twice the extra load, extrapolated past it) | sizing loop (boost margin at ss) and placement (stages kept next to each other) |
| 16 | the rail-driver slice and the six-phase clocked power generator (nRERL paper, section IV, Fig. 11) | `nrerl_rdrv_x1` (T1, T2, M15, M16), the kit-cell mod-6 controller, a bench of the whole clocked power with an extracted chain and the energy split | not built: the phases come from ideal sources | a cell and bench of their own |
| 17 | the serialiser family | `nrerl_buf_x2`, `nrerl_xorp_x1` (with its a/b swap test), an entry cell, an exit cell with scale-down staging, ser4, des4 | not built | cells |
| 18 | PRBS7 and the full adder | built from the library, checked against their Verilog | not built | cells, block |
| 19 | the acceptance block | 16 stages feeding ser4/des4, with the counter and the rail drivers | 12 stages (`block.stages`) with the kit counter; ideal phase sources, no ser4/des4 | block |
| 20 | minimal width proved, and the drawn width checked from the GDS | every placement one site narrower enumerated and none routes; a GDS-only checker of width and devices | not built: device order by hand in the template (row 5) | place |
| 21 | the sizing loop's record | every candidate built, extracted, simulated and recorded; the least area that meets every figure | not built: widths by hand in the CDL (row 5) | sizing loop |
| 22 | a corner-sweep make target | one command that characterizes every kit PVT point a flow asks for | not built: `make library` writes the claimed points only | Makefile |
