# Where the sign-off's time goes (issue 14)

Made by `tests/timing.py` (an ngspice shim that holds the whole test run to
one ngspice a core and logs each run for the result or test it was made for)
and pytest's `--durations`; every run writes its table to
`build/reports/ci_time.md`. Machine: 8 cores.

## Before

The landing of the flow-placed block (commit c89b8f2), clean clone, `HOME`
empty, `bash .ci/run`: 4,763 s, 680 test items. Its per-result times are
those its `--durations` printed, as issue 14 quotes them; the ngspice counts
are the issue's counts of that code's runs. Checked Liberty entries, counted
here by running that commit's own gates on its committed Liberty files (no
ngspice): 545 verdicts of the second bench (109 for each claimed PVT point
and cell) and 336 values of the fresh nominal Liberty (168 each for buf_x1
and inv_x1): 881.

| result | wall | ngspice runs |
|---|---|---|
| `test_liberty_agrees_with_bench2[pvt-cell]`, 5 items side by side | about 50 min each | about 97 each, 14-step searches in series |
| first block run | 31 min | 0 |
| fresh nominal Liberty (one shared result, one worker, a pool of 4) | 29 min | about 105 a cell |
| stripe runs | 8-13 min | 0 |
| supply recheck (`test_claims_are_the_fresh_choice`) | 13 min | 37 jobs (27 at -40 C) |
| cut-gate damage chains | 7-11 min a cell | |
| M_T's phase, fan-out 4 | 10-12 min | |

A clean-clone run of commit b951299 (the time table added, nothing else
changed) was cut off by the machine's restart after its fresh nominal
Liberty had finished: 1,702 s wall, 176 ngspice runs, 6,614 ngspice core-s
(under a load average near 40). The rest of that run was lost.

`make library` at c89b8f2: about an hour (issue 14: the supply search about
25 min, the characterization about 35 min); not run again at that commit.

## After

Commit fb05a30, clean clone with `../shared` beside it, `HOME` empty,
`bash .ci/run` on 8 cores: green, **1,735 s** (pytest 1,712 s), **883 test
items** (680 before), **915 Liberty entries** checked against a fresh
measurement (881 before: 545 second-bench verdicts as before, 370 from the
fresh Liberty items: every value of the nominal Liberty but setup and hold
column by column, and every claimed point's limits by their brackets);
438 ngspice runs, 220 ngspice core-min as the shim logged them (a run's
wall time while every core is busy). The table is that run's
`build/reports/ci_time.md`, cut here to the results named before.

| result | wall | ngspice runs |
|---|---|---|
| `test_liberty_agrees_with_bench2`: 50 items, one a (PVT point, cell, part) | longest item 136 s | 155 in all (a searched limit: its bracket, one to three rounds) |
| block runs: narrow, wide, stripe fixed, stripe unfixed (side by side) | 279, 277, 268, 144 s | 0 |
| fresh nominal Liberty: 8 column items (one shared result each, 5 runs side by side) and 4 references | columns 54-132 s | 44 |
| the limits' brackets (`test_limit_confirmed_by_its_bracket`, 25 items) | longest 135 s | 55 |
| supply edges (`test_edge_fails_as_recorded`, 45 items, one run each) | longest 46 s | 45 |
| each cell's chains at its claims (shared: buf_x1, inv_x1, buft_x1) | 595, 533, 577 s | 20, 20, 10 |
| cut-gate damage (`test_cut_backward_gate_loses_recovery`) | 537-599 s waiting for the chains, 137 s its own | 1 a cell |
| M_T's phase, fan-out 4 | 583, 462 s | 12, 10 |

The longest items now are the ones that wait for each cell's chains (made
first, beside the four flow runs) and the two benches of twelve and ten
runs side by side under a full machine; no item holds a search in series.

## After the verdict max step and issues 15-16

Commit c999e05 (this session's last code: the verdict max step, the kit
neighbour and LVS checks, the garble tests), clean clone with `../shared`
beside it, `HOME` empty, `bash .ci/run` on 8 cores, a quiet machine: green,
**1,364 s** (pytest 1,336 s), **1,133 test items**, **915 Liberty entries**
checked against a fresh measurement; 480 ngspice runs, 156 core-min as the
shim logged them; 11 listed misses (`GAPS.md` rows 1, 4, 6, 10, 12). From
that run's `build/reports/ci_time.md`:

| result | wall | ngspice runs |
|---|---|---|
| `test_liberty_agrees_with_bench2`: 50 items | longest item 91 s | 155 |
| block runs: narrow, wide, stripe fixed, stripe unfixed | 199, 196, 185, 109 s | 0 |
| each cell's chains at its claims (inv_x1, buft_x1, buf_x1) | 446, 444, 407 s | 20, 10, 20 |
| the limits' brackets (25 items) | longest 66 s | 55 (at the verdict max step) |
| each limit at the nominal T at the energy max step (15 items) | longest 62 s | 35 |
| supply edges (45 items) | longest 13 s | 45 (at the verdict max step; 46 s before) |
| M_T's phase, fan-out 4 | 449, 363 s | 12, 10 |
| kit DRC beside every kit cell (3 items) | longest 186 s | 0 |
| cut-gate damage | 454-481 s, mostly waiting for the chains | 1 a cell |

The same commit on two cores: a clean clone as above, `.ci/run` under
`taskset -c 6,7` (nproc 2: two pytest workers, two ngspice slots) while the
machine's other six cores were all but idle: green, **4,572 s** (76 min;
pytest 4,527 s), 1,133 items, 915 Liberty entries, 480 ngspice runs, 120
core-min; the longest items the cut-gate damage (setup 348-496 s, waiting
for the chains), M_T's phase 370 s, fan-out 339 s, a block run 336 s. Within
the 120-minute hard limit a later 2-core machine has; a machine of two real
cores was not run.

## make library

`make library` on a quiet machine, each step timed by the shell around it:

| run | build | supply | characterize | views, datasheets | wall |
|---|---|---|---|---|---|
| the stages side by side, every supply sequence run out, searches without a guess (the working tree before 1714cb6, not committed) | 10 s | 1,368 s, 295 runs | 1,180 s, 405 runs | 3 s | 2,561 s |
| commit 1714cb6: supply run by run, stopped where beaten, the committed claims and edges first; searches from the last figures' guess | 10 s | 352 s, 102 runs | 893 s, 405 runs (116 core-min) | 3 s | 1,258 s |
| commit fb05a30: the load limit's T one after the other | 8 s | 342 s, 102 runs | 1,038 s, 390 runs (135 core-min) | 2 s | 1,391 s |
| commit aed52b9 again, in the session that made the next row, ngspice runs logged by a wrapper | 13 s | 442 s, 102 runs (57 core-min) | 854 s, 413 runs (111 core-min) | 2 s | 1,311 s |
| the next commit: supply chains and limit benches at the verdict max step (`sim.verdict_max_step_frac`, 0.02 T instead of 0.005 T) | 8 s | 98 s, 102 runs (12 core-min) | 431 s, 388 runs (55 core-min) | 1 s | **538 s** |

Every core ran an ngspice run from the characterization's first minute to
its last but one in these runs: the time is the runs' own (the same runs
took 16 % longer on average in the fb05a30 run than in the 1714cb6 one).
Up to aed52b9 every run wrote the same claims, edges, figures, Liberty files
and datasheets as committed (the aed52b9 run again: the same but for the
last digits of a few values, at 1e-8 of them). The verdict max step ran the
supply's chains 4.6 times and the characterization's runs 2 times faster in
core time; it wrote the same claims and edges, and moved two limits by one
search step (slow point: buft_x1's max_capacitance 0.8125 -> 0.84375 fF,
inv_x1's setup at T = 100 ns knob 0.84375 -> 0.8496 T, 15.04 -> 14.45 ns),
and with it buft_x1's slow tables (their loads are fractions of the limit);
the other setup figures 1-8 ps shorter, the hold figures the same, the rest
by their last digits.
