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
