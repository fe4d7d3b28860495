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

    make library     # venv, build every cell, choose the amplitudes, write views/ and docs/datasheets/
    make test        # venv, then the whole sign-off as pytest (what .ci/run calls)

`make library` takes about 9 min on 8 cores (538 s, `docs/reports/ci_time.md`):
the cells 8 s, the supply search 98 s (102 chain runs), the characterization
of two PVT points 431 s (388 ngspice runs, every core busy throughout).
`make test` (what `.ci/run` calls) about 23 min on 8 cores (1,364 s, a
clean clone of c999e05, `docs/reports/ci_time.md`) and 76 min on two
(4,572 s, the same clone's run pinned to two cores).

Both create `.venv` (Python 3.11) from `requirements.txt`. The machine
provides the rest: `$PDK_ROOT/ihp-sg13g2` (the kit), `$FLOW_HOME`
(OpenROAD-flow-scripts with platform `ihp-sg13g2`), `$PYTHON_EXE` (a Python
with `klayout` and `docopt` for the kit's `run_drc.py`/`run_lvs.py`), and on
`PATH`: `ngspice`, `magic`, `openroad`, `sta`, `klayout`, `yosys`, `iverilog`/`vvp`, `verilator`.
Without the kit every test fails with `nokit`.

`make references` copies the source papers from `../shared/references/` into
`docs/references/` (committed; never retyped).

Packages: the specification names `z3-solver` or `ortools` for placement and routing;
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
| simulate | `nrerl/simulate.py` | extracted netlists (parts) | chains of one or several cells (stage k takes parts[k % len]; a part's phase_pins are its wiring), fanned out; Liberty arcs; Verilog twin |
| supply | `nrerl/supply.py` | every cell at the candidates of `sim.sweep.vphi_v`, five process corners, each temperature of `sim.temperatures_c` | `supply.claims` in the template (amplitude and cells per temperature) and `supply.edges` (the failing runs the claims stand on) |
| characterize | `nrerl/characterize.py` | extracted netlists, claims | per claimed kit PVT point its figures `views/nrerl_<pvt>_<vphi>V_<T>C.json` (tables, pin capacitances, energy per neighbourhood, leakage, where each limit's search stopped) |
| views | `nrerl/views.py` | GDS, hand CDL, `cells/<cell>.func.v`, claims, the figures | `views/<cell>.lef`, `.v`, `.cdl`; one `views/nrerl_<pvt>_<vphi>V_<T>C.lib` per claimed kit PVT point with its claimed cells, written from its figures |
| datasheet | `nrerl/datasheet.py` | the Liberty files and their figures | `docs/datasheets/<cell>.md` and its energy plot `<cell>_energy.svg` |
| second bench | `bench2/` | extracted netlists, a Liberty | every entry type measured anew with `.meas` decks, gated |
| checks | `nrerl/checks.py` | GDS, CDL | kit DRC item counts (from `.lyrdb`), kit LVS verdict (from its log), abutment, kit-row and mixed-row layouts, kit XOR |
| flow include | `views/nrerl.mk`, `views/flow/*.tcl` (hand); `views/nrerl_config.mk`, `views/nrerl_signoff.sdc` (written by views) | a user's ORFS design config | our views, site, CDL and four hooks in the user's flow: nets kept from buffering and clock trees, phase ports, rows cut under the power grid's stacks, phase lines |
| block | `block/` (Makefile, small Tcl and Python steps) on `tests/cases/block/` (the design) | views, the flow include | a flow-placed block: placement and net checks, kit DRC and LVS, sign-off STA (timing, power, constraints against the template) at every claimed PVT point |

## Template decisions

- **Site**: `nrerl_site`, 0.48 x 7.56 um, two kit rows (`CoreSite` 0.48 x 3.78)
  tall, declared in the generated LEF. A cell sits with its bottom on an even
  kit row (R0, VSS at the bottom).
- **Rails**: VSS on both outer Metal1 rails (y = 0 and 7.56, 0.44 um wide, as
  the kit's). The middle rail at 3.78 is **VDD**, the kit rows' own rail,
  carried through unbroken so kit rows left and right of a double-height cell
  stay joined and the flow's follow-pins land on it; no device of ours uses it.
- **NWell**: none; the cells are nMOS only.
- **Side keep-outs** (`neighbour` in the template, read off every cell of
  the kit's GDS by `tests/test_cell.py`): a kit neighbour's NWell runs up to
  0.30 um past its side edge (`sg13g2_slgcp_1`, both sides; `sg13g2_dlhq_1`,
  `o21ai_1`, `nor2b_1/_2` 0.27-0.30 on one) over y = 1.595-5.965 um of our
  cell (`sg13g2_dlhq_1` lowest), so our cells keep N+ Activ 0.61 um (that
  reach plus `NW.d` 0.31) from each side edge over y = 1.285-6.275 um: the
  outermost diffusions are notched by 0.04 um there, the cell no wider
  (13 sites each, as before). Their N+ Activ beside our tie starts 0.18 um
  above the VSS rail's centre (`sg13g2_fill_1`, 0.16 um from its edge), so our
  tie's pSD stops at 0.18 um: a grid step higher is a `pSD.d` beside every
  fill cell, and the tie's Activ (0.15 um) with `pSD.c1` (0.03) needs the
  same 0.18, so there is no slack either way. With these every cell is kit
  DRC clean with each of the kit's 84 row cells directly left and right, in
  both kit rows, ours in all four orientations, no padding (before: 72
  `NW.d` items a cell, three a side beside each of those five kit cells'
  wide sides).
- **Taps (LU.b)**: every cell is self-tapped: a pSD-PWell tie (Activ + pSD +
  one Cont per site) under each VSS rail over the whole cell width, so every
  N+ Activ of ours is within 4 um of a tie whatever stands beside it. Kit cells
  are self-tapped too, so any mix of rows meets LU.b (20 um) with no tap cells.
- **Pins**: A, AB, Y, YB and the four phases are vertical Metal2 bars on the
  0.48 um column grid (pitch = site width), one column each; the flow's
  router reaches them on its own Metal2 tracks. A bar is at least `M2.d` in area (a net in one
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
  line can drop a Via2 onto it (checked on the LEF and the GDS). Phases never run on a shared rail.
  The tracks keep `M3.b` from the Metal3 pads a power stripe's via stack
  puts on the rails (VDD's at 3.78: track 2 at 3.36 is 0.22 um away), so a
  line crosses any stripe.
- **Power grid**: a power stripe's via stack (Metal1 to TopMetal1) lands on
  every rail it crosses. On the middle rail it would short every Metal2 bar
  of ours that crosses the rail (all phase bars, Y, YB) to VDD; the router
  and the kit DRC see nothing wrong, only LVS does. Rather than a second
  cell or a narrower pin scheme (the bars must cross the rail to reach all
  six tracks), our rows are cut: after the power grid, `views/flow/cut_rows.tcl`
  removes from the rows of `nrerl_site` every site that comes within a
  layer's spacing of a power-grid shape on a layer our cells use (Metal2,
  and Metal3 where the drops sit) inside the band they use it in. The
  placers put our cells only on rows of our site, so none can stand under a
  VDD stripe; kit rows stay whole and kit cells fill the gap. A VSS
  stripe's stacks land on our outer rails, same net, 0.55 um from the
  nearest bar: our cells may stand under them. The cut is computed from
  the grid the design's own PDN drew, not from the platform's numbers.

## Supply

The six phases are shared, so one amplitude drives every cell at a
temperature. `nrerl.supply` chooses it per temperature of
`sim.temperatures_c` (the kit's PVT temperatures: -40, 25, 125 C) on the
extracted cells. A cell is legal at a candidate of `sim.sweep.vphi_v` when its
chain meets every stated figure (`supply.problems`: right bits; every
bootstrapped node (A/AB/Y/YB, buft_x1's G1/G2) under `VGS_MAX = 1.6` V of
`sg13g2_moslv_parm.lib`; the boost the next logic switch sees at least vphi;
the undriven rail under `sim.full_swing.low_max_v` over the whole token) at
**all five process corners** (`mos_tt`, `mos_ss`, `mos_ff`, `mos_sf`,
`mos_fs`) and both T of `sim.t_ns` (50, 100 ns). Per temperature the
candidate with the most legal cells wins, the highest of those (the better
swing); its legal cells are the claim, written to `supply.claims`.
Overstress is worst at the fast corners and slow T, function at the slow
corners and fast T, so each cell's runs (a sequence per temperature,
candidate and cell) start there and stop at the first failure. A sequence
also stops once another candidate beats its own whatever the rest give
(more legal cells than it can still reach, or as many and higher): the
claims are those of every sequence run out, with fewer runs. One run a core
at a time; the runs the committed claims and edges stand on go first, then
the candidate that may still have the most legal cells. They only order the
runs: the search decides, and a wrong hint costs runs, not the result
(`tests/test_supply.py` on made-up runs).

**Edges.** `make library` also writes `supply.edges`: the failing runs the
claims stand on, each at the process corner and T where the search saw it
fail: at an unclaimed temperature every cell at every candidate; at a
claimed one each unclaimed cell at the claim, at each higher candidate one
failing cell more than are unclaimed (fewer legal cells), at each lower one
as many (no more legal cells). CI runs each again, one test item an edge: a
run that now meets every figure fails CI, and so does one that cannot be
made (an ngspice error is no failure). With the claimed cells' own chains
at every corner and T this proves the claims are still the rule's choice
without searching again.

Legal candidates found (V; "-" none; every sequence run out to its first
failure at the verdict max step: `python -m nrerl.supply` with
`supply.Board.beaten` replaced by one that never stops a sequence, in a copy
of this commit, 314 chain runs in 256 s, its `build/supply/runs.json`):

| temperature | buf_x1 | inv_x1 | buft_x1 | claimed |
|---|---|---|---|---|
| -40 C | - (mos_ss boost 1.169 V at 1.2 V) | - (1.172 V at 1.2 V) | - (undriven rail 0.184 V at 1.2 V) | nothing: no fast Liberty (`GAPS.md`) |
| 25 C | 1.12-1.15 (1.18: A 1.602 V at mos_ff) | 1.12-1.18 | - (1.08: undriven 0.189 V at mos_ss; 1.10: G2 1.619 V at mos_ff) | **1.15 V**: buf_x1, inv_x1 |
| 125 C | 0.95-1.12 | 0.95-1.15 | 0.95-1.0 (1.05: G2 1.622 V at mos_ff) | **1.0 V**: all three |

So the typical Liberty (25 C, 1.15 V) holds buf_x1 and inv_x1, the slow one
(125 C, 1.0 V) all three, and there is no fast one. buft_x1's window at 25 C
is empty even alone (`GAPS.md`). The amplitude is the phase generator's:
it has to follow the temperature between 25 C (1.15 V) and 125 C (1.0 V);
buf_x1 and inv_x1 alone would share 1.12 V at both.

## Views a flow reads

`views/` holds, per cell, `<cell>.lef`, `<cell>.v` (the hand model plus a
specify block from the Liberty; clean under `verilator --lint-only -Wall`
and Icarus) and `<cell>.cdl` (the hand schematic), and one Liberty per
claimed kit PVT point, named as the kit names its own:
`nrerl_typ_1p15V_25C.lib` beside `sg13g2_stdcell_typ_1p20V_25C.lib` (mos_tt,
25 C) and `nrerl_slow_1p00V_125C.lib` beside `sg13g2_stdcell_slow_1p08V_125C.lib`
(mos_ss, 125 C), each stating its amplitude as `nom_voltage` and in its
operating conditions. The block hands them to ORFS as
`ADDITIONAL_TYP_LIBS` / `ADDITIONAL_SLOW_LIBS`; `ADDITIONAL_FAST_LIBS` stays
empty (no fast point). Beside each Liberty a JSON holds the figures it cannot
(per-neighbourhood energy, where the searches stopped); the datasheets in
`docs/datasheets/` are made from both.

Every view lists a cell's pins in the library's one order
(`views.pin_order`): the template entry's inputs, outputs and phases, then
VDD and VSS where the view has rails (CDL, LEF, extracted netlist; the
Verilog models and the Liberty carry none, as the kit's). Kit LVS of a cell
(`checks.run_lvs`) compares the layout against a schematic that instantiates
the cell's CDL by position in that order, as a SPICE deck or `write_cdl`
does, so a `.SUBCKT` line with two ports swapped is a mismatch; the kit deck
compares every device's W and L at KLayout's default tolerance, so a gate
drawn one manufacturing-grid step (`kit.grid_um`) narrower or longer is a
mismatch too (`tests/test_damage.py`, `tests/test_pin_order.py`).

What the Liberty says (each file's header states it too):

- **Bench.** Each cell is a steady inner stage: two stages of `buf_x1` drive
  it, two more load it, then a terminator; the bits are every 3-bit
  neighbourhood once (`views.liberty.bits`, de Bruijn). Tables are means over
  the window's tokens (a fall at each level's last crossing before
  PHI_BI's fall ends: at mos_ss 125 C, T = 25 ns buft_x1's YB rests on a
  plateau at 54 % of vphi between PHI_BL's and PHI_BI's falls, and a first
  crossing there swung its delay by 18 ns from token to token). index_1 is
  the related phase's 20-80 % transition,
  0.6 T for T = 25, 50, 100, 125 ns; index_2 the rail's own load: Y drives
  the load cell's A, YB its AB (each its own template), from that input's
  measured capacitance to twice the extra load `max_capacitance` allows, so
  a net over the limit is interpolated and STA reports the limit itself.
- **Energy is dissipation.** A stage's energy is what the whole chain
  dissipates because it is there: the chain with it less the chain without
  it. A load on one rail adds what the chain then dissipates more, per token
  on that rail (most of a load's charge comes back through the next stage's
  backward path). `rise_power` (a `power_lut_template` table, related to
  PHI_FL, one token per rise) holds that dissipation **less C V^2** (C the
  total output capacitance of the index, V `nom_voltage`): a power tool adds
  1/2 C V^2 per output transition, two per token, as switching power, so
  internal plus switching is the dissipation. The values are negative.
  OpenSTA's `report_power` on a chain of our cells with a VCD from the
  Verilog models gives the dissipation (`tests/test_sta.py`).
- **Leakage** (`cell_leakage_power`): the clock stopped while the stage holds
  a token (PHI_FI and PHI_FL high), the power its phase pins take over the
  second half of a 20 T hold.
- **Limits.** `max_capacitance` is the largest load at which the output still
  meets the stated full swing at `mos_ss` and the PVT's temperature, both
  claimed T (searched). `max_transition` on Y/YB is the largest output
  transition in the tables; on A/AB the same, so our outputs drive our
  inputs and nothing else: a kit input takes at most its library's
  `default_max_transition` (2.5 ns in the typical file) and our outputs ramp
  over tens of ns, so STA flags a kit input on one of our outputs. The phase
  pins carry `max_transition` (0.6 x 100 ns) and `min_period` (6 x 50 ns), the
  claimed T range.
- **Setup and hold** of the token on A/AB against PHI_FL's rise
  (`setup_rising` / `hold_rising`, indexed by PHI_FL's transition at the
  claimed T): the cell straight behind the bench's driver; setup is the
  latest token arrival (its 50 % point, the driver delayed) at which every
  token still gives the right bit with full swing, hold the earliest removal
  (a pull-down on A/AB) after PHI_FL's 50 % rise. Both searched (below).
- **Function.** `function` is rail level (buf_x1 Y = "A", YB = "AB"; inv_x1
  Y = "AB", YB = "A"): Yosys `read_liberty` without `-lib` makes a module
  per cell from it; the timing lives in the arcs.
- **Second bench.** `bench2/` measures every entry type again with plain
  SPICE decks and ngspice `meas` lines, its own Liberty reader and no code
  shared with `nrerl.simulate`/`nrerl.views` (only the template,
  `build.extracted` and the kit's paths). It builds the bench above anew and
  measures the corners of every table (delays and transitions of Y/YB, the
  energy compared as the dissipation it implies, pin capacitances and the
  index_2 base), leakage, setup/hold and max_capacitance. Each entry type has
  a relative tolerance (`views.bench2.rel_tol`: 3 % on delays, 2 % on
  transitions, 5 % on energy, 3 % on capacitance, 10 % on leakage, 2 % on
  setup, hold and max_capacitance, those plus one search step), tight
  enough to catch a factor of 2, an arc timed from PHI_FL's rise instead of
  PHI_BI's fall, rise for fall, and setup for hold; each gate is tested just
  past its limit on each side. A cell's check is split into parts (the
  static entries, the tables at one T, setup or hold at one T, leakage,
  max_capacitance), one test item each, that together make every verdict
  once. The searched limits are confirmed by a bracket (below), bench2's
  own: a run aimed at each end of the limit's window (its tolerance either
  side), aimed through the bench's ideal edges and judged on what the run
  measured; an end not yet decided runs again with the measured offset taken
  out (`views.bench2.bracket_rounds`), and still undecided is a failure.
  `python -m bench2.compare
  views/<lib> <cell>` prints one line an entry.
- **Searches.** In `make library` max_capacitance, setup and hold walk from
  the passing end in `views.liberty.search_coarse` strides to the first
  failure, then halve `search_steps` times: the limit is the first failure
  met from the passing side. A check of a committed limit does not search
  again: these limits are monotone in their knob, so its **bracket**, the
  committed knob meeting every stated figure and a search step past it
  not, proves a fresh search would stop within a step of it, in two runs
  side by side instead of up to 14 in series (`tests/test_characterize.py`, every claimed PVT point and cell;
  each limit moved by a step plus one more, up and down, must fail; a run
  that cannot be made, a missing netlist or a waveform cut short, is an
  error, never a side).
- **Verdict benches.** A bench that judges only levels and times (the
  limits' benches, and the supply's chains) runs at a max step of
  `sim.verdict_max_step_frac` (0.02 T); one that measures energy (the
  tables, leakage, the chains every other test reads) at `sim.max_step_frac`
  (0.005 T), where the energy integral needs it. Between the two ngspice's
  error control keeps the waveform: levels moved 0.3 mV, setup gaps 1-8 ps, and
  `make library` found the same claims and edges and two limits one search
  step on, in a third of the run time. CI runs every limit at the nominal T
  and one edge a temperature again at the energy step: within a step, the
  same failures. (A bench that ngspice stops early, "Timestep too small" when a
  shifted source's corner lands a rounding error from a step, is run again
  at a slightly smaller max step, `sim.max_step_retry_scales`; one that
  still stops is an error: a short waveform once read as a failing token.)

## Using the cells in an ORFS design

After `make library`, in the design's `config.mk` (platform `ihp-sg13g2`):

    export NRERL_PHASE_NETS = phi[0] phi[1] phi[2] phi[3] phi[4] phi[5]
    include <this repo>/views/nrerl.mk

`NRERL_PHASE_NETS` names the six phase ports in phase order (a stage at
phase i has PHI_FI, PHI_FL, PHI_BL, PHI_BI on phases i .. i+3). The include
sets `ADDITIONAL_LEFS`, `ADDITIONAL_GDS`, `ADDITIONAL_SITES` (our double-height
site, whose rows the floorplan puts on even kit rows only),
`ADDITIONAL_TYP_LIBS` / `ADDITIONAL_SLOW_LIBS` (the platform reads these, not
`ADDITIONAL_LIBS`; no fast Liberty exists, `GAPS.md`) and `CDL_FILE` (the
kit's CDL and ours), and four hooks. The platform's own fill cells, decaps
among them, stand beside ours (the block keeps them: 0 DRC items).

| hook | script | what |
|---|---|---|
| `POST_SYNTH_TCL` | `views/flow/dont_touch.tcl` | every net on our pins dont_touch: port buffering, repair and clock-tree synthesis leave the phases and the dual-rail nets alone |
| `POST_FLOORPLAN_TCL` | `views/flow/phase_ports.tcl` | each phase port on Metal4 at the bottom die edge, under its spine |
| `POST_PDN_TCL` | `views/flow/cut_rows.tcl` | our rows cut where the power grid's stacks are (Template decisions) |
| `PRE_GLOBAL_ROUTE_TCL` | `views/flow/phase_lines.tcl` | the phase lines: per double row holding our cells a Metal3 line on each of the six tracks over every stage of the row, a Via2 where each phase bar crosses its phase's track, per phase a Metal4 spine right of the core from its port through a Via3 on each of its lines; the phase nets become special nets, so the router keeps off them; our stages are locked |

The hook stops the flow with one line if a stage's phase pins are not on
consecutive phases, a bar misses its track, or a line or spine would come
within spacing of the power grid. A design that sets one of these hooks
itself sources ours from its own: the include says so and stops. The flow's
SDC leaves the phases out (as clocks, clock-tree synthesis would buffer
them); sign-off STA reads `views/nrerl_signoff.sdc` after it: the phases as
clocks at the fastest claimed T (period 6T, edges at their 50 % points,
transition 0.6 T), a clock-path transition limit at the slowest, and the
derates `views.signoff`. LVS: `run_lvs.py` on `write_cdl -include_fillers
-masters $CDL_FILE` (the flow's own `make lvs` fails as installed). A design
that uses `nrerl_buft_x1` runs its flow at the slow point
(`export LIB_FILES = $(SLOW_LIB_FILES)`): buft_x1 has no typical Liberty.

## Block

The test block is a user's design: `tests/cases/block/config.mk` includes
`views/nrerl.mk` and nothing else of ours. `block/Makefile`
(`block/run.sh <run dir> <run>`) writes its top (`block/netlist.tcl`: a chain
of `block.stages` = 12 stages cycling through every cell of the library, stage
k on phases k..k+3, beside the kit counter `tests/cases/block/counter.v`,
mod `block.counter_modulus` = 6, which the flow's Yosys maps to kit cells),
runs ORFS to the end with the platform's defaults (port buffering and
timing-driven placement on; our cells are placed by global and detailed
placement, nothing fixed by hand), then:
- checks placement (`block/check_place.tcl`, on the flow's placement and on
  the routed block): every stage on a row of our site with its bottom on an
  even kit row, inside the core, overlapping nothing, every power-grid
  shape at its layer's spacing from the cell's metal, dpl's `check_placement`
  clean; how far the nearest VDD stack is;
- checks nets (`block/check_nets.tcl`): the phases and chain nets reach only
  our pins and ports and stay dont_touch; the phase nets carry their lines
  (a test holds every line, drop and spine against the template);
- checks that the routed GDS's top cell has pin shapes on the kit's
  datatype 2 (copying any a flow writes on `block.flow_pin_datatype`; the
  platform here writes 2 itself, and the sign-off log says `copied=0
  top_pins=27`), runs the kit's
  `run_drc.py --no_density` (items from the `.lyrdb`) and `run_lvs.py
  --run_mode=deep` against `write_cdl -include_fillers` with the flow's
  `CDL_FILE`;
- sign-off STA at each claimed PVT point (`block/sta.tcl`): that point's
  Liberty files as the flow reads them, the flow's SPEF, the flow's SDC,
  `views/nrerl_signoff.sdc` and `tests/cases/block/signoff.sdc` (the chain's
  ports); the worst setup and hold slack from each stage into the next,
  judged against the claims by `block/sta_pairs.py` (every claimed pair
  timed and met, no unclaimed pair timed, no line unread: `STA met`), the
  inputs no constraint reaches, an arc against our table
  (`block/sta_arc.py`), `report_power` of our stages with the activity of an
  Icarus run of the routed netlist (`tests/cases/block/block_tb.v`, the kit's
  and our Verilog models; a VCD that ends before its window or leaves a pin
  unannotated stops the step), and the constraints STA held and the corner/RC
  pair it read against the template (`block/spec.py`).

Two runs, `block.runs`: 180 and 157 kit sites wide at placement density
0.65 and 0.45. The phase spines right of the core pull the chain there,
across the VDD stripe at 50.3 um into the core: stages sit beside it on both
sides. The stripe test (`block.stripe_run`, six stages) moves stage 4 onto
that stripe before detailed placement (`tests/cases/block/under_stripe.tcl`):
with the cut rows the placer takes it off again and the block signs off;
with the rows made whole (`uncut_rows.tcl`) it stays, the stack shorts its
phase bars to VDD, and LVS fails. The odd-row test moves a placed stage
onto the odd kit row above (VDD at its bottom): `check_placement` and ours
refuse it and detailed placement puts it back on an even row.

Block figures (this commit; `build/tests/run-*/shared/block-*/signoff/`):

| figure | run wide | run narrow |
|---|---|---|
| core (die) | 86.40 x 56.70 um (122.88 x 94.50) | 75.36 x 56.70 um (111.84 x 94.50) |
| placement density, utilisation | 0.65, 17 % | 0.45, 20 % |
| cells | 12 stages (4 of each); the counter: 3 `sg13g2_dfrbpq_1`, 8 gates, 3 clock-tree buffers; 4 port buffers (none on a chain port) | same |
| beside the VDD stripe (50.3-52.5 um into the core) | u_nrerl0, u_nrerl10 left of it (0.56 um edge to stack), u_nrerl1 right of it (0.48 um), u_nrerl2, u_nrerl9 (1.44 um) | u_nrerl0, u_nrerl1, u_nrerl10 (0.56 um), u_nrerl3 (1.44 um) |
| kit DRC (`--no_density`), kit LVS | 0 items, match | 0 items, match |
| STA slow (125 C, 1.0 V), T = 50 ns: worst setup / hold slack into a stage | 26.2 / 115.1 ns, all 22 checks timed | 25.8 / 115.2 ns, all 22 timed |
| STA typ (25 C, 1.15 V) | 40.7 / 141.3 ns, 8 of 22 timed (buft_x1 unclaimed, `GAPS.md` row 10) | 40.7 / 141.3 ns, 8 of 22 |
| report_power of the ten inner stages (slow) against the second bench's chain with the routed loads | 15.55 against 17.78 fJ per cycle (-12.5 %, `GAPS.md` row 9) | 16.62 against 18.46 fJ (-10.0 %) |

The stripe runs: with the fix stage 4 ends 0.56 um beside the stripe,
0 DRC items, LVS match; without it it stays on the stripe, LVS mismatch
(and one kit DRC item).

## Figures (this commit, extracted cells)

From the committed Liberty files and their figures (`views/*.json`); each
cell's one-page datasheet is `docs/datasheets/<cell>.md`. Energy is the
stage's dissipation per cycle (one token a cycle) at one stage of load,
averaged over every 3-bit data neighbourhood (the whole chain's difference);
the range is the spread over the eight neighbourhoods of the stage's own
dissipation at its terminals. For buf_x1 (the load cell) the two agree; a
cell that loads its neighbours differently moves their dissipation too, which
only the chain difference holds (buft_x1, slow, T = 100 ns: 1.97 fJ against
1.59 fJ at its own terminals).

| figure | nrerl_buf_x1 | nrerl_inv_x1 | nrerl_buft_x1 |
|---|---|---|---|
| size | 13 sites x 1 double row = 6.24 x 7.56 um = 47.17 um2 | same | same |
| claimed | 25 C at 1.15 V, 125 C at 1.0 V | 25 C at 1.15 V, 125 C at 1.0 V | 125 C at 1.0 V |
| energy, typ (tt 25 C), T = 50 / 100 ns | 0.789 / 0.683 fJ (0.554-0.804 at 100 ns) | 0.858 / 0.742 fJ (0.643-0.903) | not claimed |
| energy, slow (ss 125 C), T = 50 / 100 ns | 0.986 / 0.869 fJ (0.760-0.971) | 1.064 / 0.930 fJ (0.894-1.003) | 2.066 / 1.973 fJ (0.977-2.192) |
| leakage, clock stopped holding a token: typ / slow | 398 / 779 pW | 403 / 784 pW | - / 729 pW |
| Y delay PHI_FL rise -> Y rise, typ / slow, T = 100 ns | 0.798 / 2.894 ns | 0.817 / 3.098 ns | - / 2.857 ns |
| setup / hold of A/AB against PHI_FL, typ, T = 50 / 100 ns | 13.2, 13.7 / 10.6, 14.2 ns | 8.2, 7.3 / 10.2, 15.0 ns | - |
| setup / hold, slow, T = 50 / 100 ns | 19.7, 22.2 / 28.2, 31.4 ns | 15.2, 15.0 / 27.5, 31.4 ns | 18.7, 20.8 / 38.3, 56.3 ns |
| max_capacitance over the load input, typ / slow | +0.72 / +1.81 fF | +0.66 / +1.75 fF | - / +0.81 fF |
| kit DRC | 0 items alone, in a 5 x 5 mirrored abutment array, between kit cells | same | same |
| kit LVS against the hand CDL | match | match | match |

`max_capacitance` is small: at mos_ss the boost the next logic switch sees is
only a few % over vphi, so an output drives one stage and well under 1 fF of
wire at 25 C.

## Energy per bit of delay

A token moves one stage per phase step T and a bit period is 6 T, so one bit
of delay costs six stages; the kit's shift register delays a bit by one
`sg13g2_dfrbp_1` per bit period. Both at the same bit rate, mos_tt, 25 C;
ours the whole-chain dissipation per stage (typical Liberty figures) times
six, the kit's its VDD energy per flop plus what a CMOS driver at the kit's
VDD spends on its CLK pin (`python -m nrerl.per_bit`):

| T (ns) | nRERL cell | nRERL fJ/bit | kit flop fJ/bit | ratio |
|---|---|---|---|---|
| 50 | nrerl_buf_x1 | 4.74 | 47.2 | 9.97 |
| 50 | nrerl_inv_x1 | 5.15 | 47.2 | 9.17 |
| 100 | nrerl_buf_x1 | 4.1 | 47.2 | 11.5 |
| 100 | nrerl_inv_x1 | 4.45 | 47.2 | 10.6 |

Not counted on our side: the six-phase generator's own losses (ideal phase
sources recover all charge). On the kit's side only the flop's CLK pin, no
clock wiring or tree: a lower bound.

### M_T's phase (nrerl_buft_x1)

Why MT1/MT2 take phase i (PHI_FI) is in `cells/nrerl_buft_x1.cdl`. The
extracted chain with M_T's gate split onto its own pin (a deliberate test
bug, `tests/patches.py`), on each phase, at buft_x1's claim (mos_ss, 125 C,
1.0 V; whole bench's energy per cycle, every source). Run: `.venv/bin/python -m pytest tests/test_sim.py -k "wrong or isolation or fanout"` on this commit's cells, its `build/reports/isolation_phase_nrerl_buft_x1.json`:

| M_T's gate | bench, T = 100 ns | per stage T = 50 / 100 ns | verdict |
|---|---|---|---|
| phase i (chosen) | 15.3 fJ | 2.237 / 2.186 fJ | every stated figure met |
| phase i+1 | 19.8 fJ | | logic breaks, boost 0.37 V at T = 50 ns |
| phase i+2 | 519 fJ | | logic breaks, undriven rail 0.92 V |
| phase i+3 | 78.1 fJ | | logic breaks, boost 0.59 V |
| phase i+4 | 363 fJ | | logic breaks, boost 0.63 V |
| phase i-1 | 15.6 fJ | 2.075 / 2.225 fJ | energy rises as T slows |

### Fan-out of 4 (buft_x1 against buf_x1)

The input net of one inner stage loaded by three more extracted inputs of the
same cell, each with its own load, at the pair's claim (125 C, 1.0 V), T =
100 ns, every process corner (two shown; fan-out 1 -> 4). Run: `.venv/bin/python -m pytest tests/test_sim.py -k "wrong or isolation or fanout"` on this commit's cells, its `build/reports/fanout_nrerl_buft_x1.json`:

| | n1 high, tt | n1 high, ss | stage energy, tt | stage energy, ss | bench energy, tt |
|---|---|---|---|---|---|
| buf_x1 | 0.994 -> 0.995 vphi | 0.899 -> 0.903 | 1.72 -> 2.72 fJ | 0.88 -> 1.66 fJ | 12.3 -> 23.0 fJ |
| buft_x1 | 0.999 -> 0.998 vphi | 0.960 -> 0.911 | 3.06 -> 3.78 fJ | 2.18 -> 2.74 fJ | 21.5 -> 39.6 fJ |

buft_x1's logic node stays the higher of the two, but not for the reason the
paper gives: four same-phase inputs on a net all boost it together, so
buf_x1's node holds or rises with fan-out while buft_x1's falls. What
buft_x1 is for is a long net (`GAPS.md`).

### An isolation gate on the wrong phase

One inner stage of each chain with PHI_FI on phase k+1 (instead of k), or
PHI_BI on k+4 (instead of k+3) (deliberate test bugs, `tests/patches.py`);
the whole bench's energy per cycle (every source) against the correct chain,
T = 100 ns, at each cell's claim (buf_x1, inv_x1: mos_tt, 25 C, 1.15 V;
buft_x1: mos_ss, 125 C, 1.0 V). Threshold: the correct chain's own spread
(its inner stages' largest energy difference) times the bench's seven
instances. Run: `.venv/bin/python -m pytest tests/test_sim.py -k "wrong or isolation or fanout"` on this commit's cells, its `build/reports/wrong_phase_<cell>_<pin>.json`:

| cell | correct | PHI_FI on k+1 | PHI_BI on k+4 | threshold |
|---|---|---|---|---|
| buf_x1 | 5.01 fJ | 8.15 fJ (+3.13, logic right) | 5.92 fJ (+0.90, logic right) | 0.080 fJ |
| inv_x1 | 5.16 fJ | 8.41 fJ (+3.24, logic right) | 6.14 fJ (+0.98, logic right) | 0.078 fJ |
| buft_x1 | 15.33 fJ | 17.47 fJ (+2.14, logic wrong) | 15.65 fJ (+0.32, logic right) | 0.143 fJ |

The figures of a test run are in `build/reports/` (chains, kit reference,
M_T's phase, fan-out, wrong phase) and the block's under
`build/tests/run-*/shared/block/`.

## Tests

**The gap list.** `GAPS.md` holds every figure of the specification not met
and every part of it not built, one row each, and `.ci/run` prints it last. A
test of a row's figure that fails is a listed miss: it carries
`@pytest.mark.gap(<row>)` (`tests/gaps.py`), CI prints it under "listed
misses" and does not fail on it; once it passes, or its row is gone, it
fails CI (`tests/test_targets.py`: the logic node at the phase, the undriven
rail's first target, energy falling with T at every claimed corner, the
fast Liberty, buft_x1 at 25 C).

`make test` runs `tests/` with pytest-xdist, one worker a core, tests handed
out one by one, the flow runs first. Every test that takes the `cell` fixture runs for every cell of
the template: adding a cell adds all of its tests. The results several tests
read (layout, extraction, chains, a fresh table column, the block run) are
made once a test run under `build/tests/run-<id>/shared/` behind a file lock,
by whichever worker asks first; each worker's own benches run in
`build/tests/run-<id>/<worker>/`, one ngspice thread a run. An ngspice shim
first on `PATH` (`tests/timing.py`) holds the whole run to one ngspice a
core, so a bench may hand out all its runs side by side, and logs each run
for the time table: at the end the run writes `build/reports/ci_time.md`
(per shared result and per test its wall time, ngspice runs and their
core time) and prints the count of test items and of Liberty entries
checked against a fresh measurement. The heavy checks are cut into items
of a few runs each: the fresh Liberty per (cell, T) column and per limit
(`tests/test_characterize.py`), the second bench per (PVT point, cell, part),
the supply per edge.

Every sign-off step is a test, per cell: kit DRC (main and extra rules,
`--no_density`) alone, in an abutment array, between kit cells and beside
every one of the kit's row cells on either side (planted neighbours one grid
step past each side keep-out must fail); kit LVS
against the hand CDL; kit XOR; the extracted chain at every run of its supply
claim (five process corners, both T, each claimed temperature) against the
Verilog model, full swing over the whole token, peak bootstrapped node,
energy against T and against the kit flop; the views regenerated equal (LEF,
CDL, the Liberty written from its figures, Verilog); the nominal Liberty's
tables, pin capacitances and leakage measured anew column by column, and
every claimed PVT point's limits confirmed by their brackets
(`tests/test_characterize.py`); every Liberty entry type of every
claimed PVT point against the second bench (`tests/test_bench2.py`); OpenSTA
reading our Liberty beside the kit's with no warning, `report_power` on a
chain of our cells against the stage's dissipation, max_transition and
min_period biting (`tests/test_sta.py`); Yosys reading the Liberty without
`-lib`, Verilator `-Wall` and Icarus on the models (`tests/test_tools.py`);
the datasheets against the Liberty (`tests/test_datasheet.py`); energy per bit
of delay against the kit flop (`tests/test_per_bit.py`); the wrong-phase
energy step; and the five damages (Metal1 space under M1.b, M3's gate contact
removed, A and AB swapped or M3's gate cut, a LEF pin moved, a Liberty delay
halved), each caught by its owner check; LVS alone (the copy DRC clean) on
one gate drawn a grid step narrower, one a grid step longer, and on a CDL
with Y and YB or PHI_FL and PHI_BL swapped in its `.SUBCKT` line; every view
writer on a GDS with a pin shorted, unlabelled or labelled off its shape
(one line naming the cell and the pin, nothing written). Across cells: mixed rows, a mixed
chain, M_T's phase, fan-out 4, the supply claims (the claimed cells' chains
at every corner and T; every edge of `supply.edges` fails again).
The flow (`tests/test_block.py`, both runs): the one command passes; placed
by the flow's placers, every placement check clean, stages beside a VDD
stripe; nets and phase lines against the template; kit DRC and LVS; STA
timing every claimed stage pair at every claimed PVT point, the arc against
our table, the constraints and the corner/RC pair against the template (each
kind one printed digit off must fail); `report_power` against the second
bench's chain (`bench2/chain.py`, `tests/test_bench2_chain.py`); the stripe
test, the odd-row test, swapped phase pins caught by the block's LVS, and
the include refusing a missing or short `NRERL_PHASE_NETS` or a hook of the
design's own. The hooks' gates, each at its limit and a grid step past it on
each side (`tests/test_hooks.py`): the row cut, the lines' spacing to the
power grid, the bars against the tracks, the phase order, the placement
check's clearance; every phase bar crosses all six tracks in the LEF and the
GDS (`tests/test_views.py`). A broken or mistyped template, a bad CDL size
and a missing kit get a one-line error and leave the built GDS and the views
as they were.
`GAPS.md` lists every figure not yet met; `.ci/run` prints it last.
