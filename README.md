# nRERL cells for IHP SG13G2

nMOS-only adiabatic standard cells: the nRERL stage of Lim, Kim and Chae
(JSSC 2000, `docs/references/`), with bootstrapped logic switches, forward and
backward isolation switches, cross-coupled clamps and six-phase clocked power,
sized for the kit's `sg13_lv_nmos`. The views (LEF, Liberty, Verilog, GDS)
drop in beside the kit's own rows in an OpenROAD-flow-scripts block.

Cells (each its hand CDL `cells/<cell>.cdl`, hand model `cells/<cell>.func.v`,
template entry and `views/<cell>.*`; the Liberty holds them all):

| cell | what | devices |
|---|---|---|
| `nrerl_buf_x1` | the buffer of Fig. 6(a), Y = A | M1-M10 |
| `nrerl_inv_x1` | the inverter, Y = not A: the buffer's ten devices with the output roles crossed (N1 feeds YB, M3 is gated by YB) | M1-M10 |
| `nrerl_buft_x1` | the buffer with the input isolation switches M_T of Fig. 4(c) (section II-C) on PHI_FI: the logic switches' gates G1/G2 sit behind MT1/MT2 | M1-M10, MT1, MT2 |

## Set-up on a fresh machine

    make library     # venv, build every cell, choose the phase amplitude, write views/
    make test        # venv, then the whole sign-off as pytest (what .ci/run calls)

Both create `.venv` (Python 3.11) from `requirements.txt`. The machine
provides the rest: `$PDK_ROOT/ihp-sg13g2` (the kit), `$FLOW_HOME`
(OpenROAD-flow-scripts with platform `ihp-sg13g2`), `$PYTHON_EXE` (a Python
with `klayout` and `docopt` for the kit's `run_drc.py`/`run_lvs.py`), and on
`PATH`: `ngspice`, `magic`, `openroad`, `sta`, `klayout`, `yosys`, `iverilog`/`vvp`.
Without the kit every test fails with `nokit`.

`make references` copies the source papers from `../shared/references/` into
`docs/references/` (committed; never retyped).

Packages: the guide names `z3-solver` or `ortools` for placement and routing;
we use `ortools` (CP-SAT), served on PyPI. `klayout-pex` needs Python 3.12, so
Magic (`ext2spice` with `cthresh 0`, `extresist`) is the extractor. Every
package the project imports is served; nothing is replaced.

## Stages

One module a stage, data one way; every number is in
`template/sg13g2_nrerl.yaml` and nowhere else.

| stage | module | in | out |
|---|---|---|---|
| template | `nrerl/template.py` | `template/sg13g2_nrerl.yaml` | checked dict |
| netlist | `nrerl/netlist.py` | hand CDL `cells/<cell>.cdl` | devices, pins |
| place | `nrerl/place.py` | devices + device order | gates, contacts, Activ |
| route | `nrerl/route.py` | placement (CP-SAT, fixed seed, conflict limit) | Metal1 segments, Via1, a Metal2 bar per pin (its pin) and per internal net that crosses the VDD rail (G1/G2) |
| draw | `nrerl/draw.py` | placement + routing | `build/cells/<cell>.gds` |
| extract | `nrerl/extract.py`, `nrerl/tcl/extract.tcl` | GDS | Magic RC netlist |
| simulate | `nrerl/simulate.py` | extracted netlists (parts) | chains of one or several cells, rewired or fanned out; Liberty arcs; Verilog twin |
| supply | `nrerl/supply.py` | every cell at the candidates of `sim.sweep.vphi_v` | `phases.vphi_v` in the template |
| views | `nrerl/views.py` | GDS, extracted netlist, `cells/<cell>.func.v` | `views/<cell>.lef`, `views/<cell>.v`, one `views/nrerl_<corner>_<vphi>V_27C.lib` per corner with every cell |
| checks | `nrerl/checks.py` | GDS, CDL | kit DRC item counts (from `.lyrdb`), kit LVS verdict (from its log), abutment, kit-row and mixed-row layouts, kit XOR |
| block | `block/` (Makefile, config.mk, small Tcl steps) | views | ORFS run, placement and net checks, kit DRC and LVS of the routed block, STA arc |

## Template decisions

- **Site**: `nrerl_site`, 0.48 x 7.56 um, two kit rows (`CoreSite` 0.48 x 3.78)
  tall, declared in the generated LEF. A cell sits with its bottom on an even
  kit row (R0, VSS at the bottom).
- **Rails**: VSS on both outer Metal1 rails (y = 0 and 7.56, 0.44 um wide, as
  the kit's). The middle rail at 3.78 is **VDD**, the kit rows' own rail,
  carried through unbroken so kit rows left and right of a double-height cell
  stay joined and the flow's follow-pins land on it; no device of ours uses it.
- **NWell**: none; the cells are nMOS only. Kit neighbours' NWell reaches
  0.24 um into our cell around the VDD rail; our N+ Activ stays `NW.d` from it.
- **Taps (LU.b)**: every cell is self-tapped: a pSD-PWell tie (Activ + pSD +
  one Cont per site) under each VSS rail over the whole cell width, so every
  N+ Activ of ours is within 4 um of a tie whatever stands beside it. Kit cells
  are self-tapped too, so any mix of rows meets LU.b (20 um) with no tap cells.
- **Pins**: A, AB, Y, YB and the four phases are vertical Metal2 bars on the
  0.48 um column grid (pitch = site width), one column each; Metal2 tracks in
  the block use the same grid. A bar is at least `M2.d` in area (a net in one
  half, like buft_x1's A, may have a single Via1). An internal net with
  terminals in both halves (buft_x1's G1/G2) gets a Metal2 bar too, not a pin.
- **Devices**: each half holds one diffusion chain in the template's order
  (`lower`, `upper`); buft_x1's MT1/MT2 share the input nets' diffusion with
  M7/M8, so its upper chain is as long as the lower one and the cell keeps the
  buffer's 13 sites.
- **Phases**: six trapezoids, rise T, high T, fall T, low 3T (period 6T),
  phase j delayed by jT. A stage at phase i takes PHI_FI, PHI_FL, PHI_BL,
  PHI_BI from phases i, i+1, i+2, i+3 (`phases.pin_offsets`). The phase lines have fixed Metal3 tracks
  at y = 1.44 + k 0.96 um (k = 0..5); every phase bar crosses all six, so any
  line can drop a Via2 onto it. Phases never run on a shared rail.

## Supply

One amplitude drives every cell (the six phases are shared), so
`nrerl.supply` chooses it on all extracted cells together: the highest
candidate of `sim.sweep.vphi_v` at which every cell's chain meets every stated
figure at every claimed corner (mos_tt, mos_ss) and transition time
(`sim.t_ns`): right bits, bootstrapped nodes (A/AB/Y/YB, and buft_x1's G1/G2)
under `VGS_MAX = 1.6` V (`sg13g2_moslv_parm.lib`), the boost the next logic
switch sees at least vphi, the undriven rail under `full_swing.low_max_v` over
the whole token (`supply.problems`). Candidates are tried from the top; a
candidate falls at its first failing run. It writes `phases.vphi_v` into the
template; the test suite checks that every cell meets every figure there and
that every higher candidate fails somewhere.

The window is narrow: buft_x1's G1/G2, boosted with only MT's diffusion
beside them, cap it from above (1.15 V puts G2 at 1.652 V, tt, T = 100 ns);
ss boosts cap it from below (at 1.10 V inv_x1's output boosts to 1.098 V
< vphi, ss, T = 50 ns). Chosen: **1.12 V**.

Claimed: mos_tt and mos_ss, 27 C, T from 50 to 100 ns (the Liberty's index).
Not claimed: hot corners (see `GAPS.md`).

## Block

`block/run.sh <run dir>` (or `make -f block/Makefile NRERL_WORK=<run dir> all`)
writes a structural netlist (`block/netlist.tcl`: six `nrerl_buf_x1` stages on
six phase ports beside a kit shift register of `sg13g2_inv_1` and
`sg13g2_dfrbp_1`), runs ORFS on `ihp-sg13g2` with our LEF, Liberty and GDS as
additional views, places our stages FIXED on an even kit row pair before the
power grid (`block/place_nrerl.tcl`) with kit cells around them, keeps every
net on our pins dont_touch (no buffer or clock tree lands on a phase), then
checks placement and nets in OpenROAD, copies the flow's datatype-16 pins to
the kit's datatype 2, runs the kit's `run_drc.py --no_density` (items counted
from the `.lyrdb`) and `run_lvs.py` against `write_cdl -include_fillers` plus
our CDL and the kit's, and has OpenSTA report the PHI_FL -> Y arc of a stage
with the six phases as clocks. Every number comes from the template through
`block/template_mk.py`. The flow's own `make lvs` is not used.

## Figures (this commit, 1.12 V, extracted cells)

| figure | nrerl_buf_x1 | nrerl_inv_x1 | nrerl_buft_x1 |
|---|---|---|---|
| size | 13 sites x 1 double row = 6.24 x 7.56 um = 47.17 um2 | same | same |
| peak bootstrapped node, tt (T = 50 / 100 ns) | 1.412 / 1.442 V (A) | 1.369 / 1.406 V (Y) | 1.565 / 1.595 V (G2) |
| peak bootstrapped node, ss | 1.269 / 1.311 V | 1.213 / 1.260 V | 1.432 / 1.473 V |
| energy per stage per cycle, tt (T = 50 / 100 ns) | 0.835 / 0.712 fJ | 0.855 / 0.727 fJ | 2.595 / 2.535 fJ |
| energy per stage per cycle, ss | 1.470 / 1.106 fJ | 1.557 / 1.160 fJ | 2.836 / 2.661 fJ |
| boost the next logic switch sees (min) | tt 1.310 V, ss 1.142 V | tt 1.297 V, ss 1.138 V | tt 1.433 V, ss 1.262 V |
| undriven rail, whole token (max) | 0.100 V | 0.107 V | 0.139 V |
| logic node n1 (min, of vphi) | tt 0.87, ss 0.69 | tt 0.87, ss 0.69 | tt 0.95, ss 0.78 |
| kit flop chain (`sg13g2_dfrbp_1`, 1.2 V, same bit rate) per bit per stage | 40-42 fJ, 28-59 x ours | 26-58 x | 14-17 x |
| kit DRC | 0 items alone, in a 5 x 5 mirrored abutment array, between kit cells | same | same |
| kit LVS against the hand CDL | match | match | match |

All three cells, in all four orientations, among `sg13g2_inv_1`,
`sg13g2_nand2_1`, `sg13g2_dfrbp_1` and fills in three seeded mixed double
rows: 0 kit DRC items. A mixed chain (buf, buft, inv in turn) gives the
Verilog models' bits. The routed block (six buf_x1 stages, kit shift
register): die 90.24 x 94.5 um, 0 DRC items, LVS match, the STA arc equal to
the Liberty table.

### M_T's phase (nrerl_buft_x1)

Why MT1/MT2 take phase i (PHI_FI) is in `cells/nrerl_buft_x1.cdl`. The
extracted chain with M_T's gate split onto its own pin, on each phase (whole
bench's energy per cycle, every source; tt, 1.12 V):

| M_T's gate | T = 100 ns | per stage T = 50 / 100 ns | verdict |
|---|---|---|---|
| phase i (chosen) | 17.8 fJ | 2.595 / 2.535 fJ | every stated figure met |
| phase i+1 | 23.5 fJ | | logic breaks, G not isolated during the boost |
| phase i+2 | 1390 fJ | | logic breaks, G never charged |
| phase i+3 | 157 fJ | | logic breaks, G never charged |
| phase i+4 | 1040 fJ | | logic breaks, G charged to half |
| phase i-1 | 15.4 fJ | 2.138 / 2.188 fJ | energy rises as T slows (non-adiabatic: G's charge dumped every token) |

### Fan-out of 4 (buft_x1 against buf_x1)

The input net of one inner stage loaded by three more extracted inputs of the
same cell, each with its own load (T = 100 ns, 1.12 V; fan-out 1 -> 4):

| | n1 high, tt | n1 high, ss | stage energy, tt | stage energy, ss | bench energy, tt |
|---|---|---|---|---|---|
| buf_x1 | 0.922 -> 0.942 vphi | 0.753 -> 0.770 | 0.71 -> 1.85 fJ | 1.11 -> 1.81 fJ | 5.0 -> 9.4 fJ |
| buft_x1 | 0.990 -> 0.966 vphi | 0.835 -> 0.789 | 2.53 -> 3.37 fJ | 2.66 -> 3.23 fJ | 17.8 -> 33.0 fJ |

buft_x1's logic node stays the higher of the two, but not for the reason the
paper gives: four same-phase inputs on a net all boost it together, so
buf_x1's b rises with fan-out. What buft_x1 is for is a long net (`GAPS.md`).

### An isolation gate on the wrong phase

One inner stage of each chain with PHI_FI on phase k+1 (instead of k), or
PHI_BI on k+4 (instead of k+3); the whole bench's energy per cycle (every
source) against the correct chain (tt, T = 100 ns, 1.12 V). Threshold: the
correct chain's own spread (its inner stages' largest energy difference) times
the bench's seven instances.

| cell | correct | PHI_FI on k+1 | PHI_BI on k+4 | threshold |
|---|---|---|---|---|
| buf_x1 | 5.02 fJ | 8.01 fJ (+2.99, logic right) | 5.85 fJ (+0.84, logic right) | 0.076 fJ |
| inv_x1 | 5.18 fJ | 8.28 fJ (+3.10, logic right) | 6.08 fJ (+0.91, logic right) | 0.074 fJ |
| buft_x1 | 17.80 fJ | 20.57 fJ (+2.78, logic wrong) | 18.25 fJ (+0.45, logic right) | 0.115 fJ |

The figures of a test run are in `build/reports/` (chains, kit reference,
M_T's phase, fan-out, wrong phase) and the block's under
`build/tests/run-*/shared/block/`.

## Tests

`make test` runs `tests/` with pytest-xdist, one worker a core, tests handed
out one by one. Every test that takes the `cell` fixture runs for every cell of
the template: adding a cell adds all of its tests. The heavy results (layout,
extraction, chains, a fresh Liberty, the block run) are made once a test run
under `build/tests/run-<id>/shared/` behind a file lock, by whichever worker
asks first; each worker's own benches run in `build/tests/run-<id>/<worker>/`,
one ngspice thread a run.

Every sign-off step is a test, per cell: kit DRC (main and extra rules,
`--no_density`) alone, in an abutment array and between kit cells; kit LVS
against the hand CDL; kit XOR; the extracted chain against the Verilog model
at tt and ss, full swing over the whole token, peak bootstrapped node, energy
against T and against the kit flop; the views regenerated equal (LEF,
Liberty, Verilog) and one arc and the energy re-simulated in a real chain; the
wrong-phase energy step; and the five damages (Metal1 space under M1.b, M3's
gate contact removed, A and AB swapped or M3's gate cut, a LEF pin moved, a
Liberty delay halved), each caught by its owner check. Across cells: mixed
rows, a mixed chain, M_T's phase, fan-out 4, the supply choice, the routed
block. A broken or mistyped template, a bad CDL size and a missing kit get a
one-line error and leave the built GDS and the views as they were.
`GAPS.md` lists every figure not yet met; `.ci/run` prints it last.
