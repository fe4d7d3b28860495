#!/usr/bin/env bash
# Run the test block end to end: block/run.sh <workdir> <run> [VAR=value ...]
# <run> names a block run of the template (block.runs, block.stripe_run).
# The design is tests/cases/block/ with views/nrerl.mk (views/, build/cells/);
# extra arguments go to make, and through it to ORFS (e.g. PRE_DETAIL_PLACE_TCL=<hook>).
# Exit 0 only when the placement and net checks, kit DRC (0 items), kit LVS
# (match) and sign-off STA (slacks, the arc, the constraints) all pass.
set -euo pipefail
if [[ $# -lt 2 ]]; then
  echo "usage: $0 <workdir> <run> [VAR=value ...]" >&2
  exit 2
fi
here="$(cd "$(dirname "$0")" && pwd)"
work="$(realpath -m "$1")"
run="$2"
shift 2
# -k: a failed step does not hide the verdicts of the steps beside it
exec make -k --no-print-directory -f "$here/Makefile" NRERL_WORK="$work" NRERL_RUN="$run" "$@" all
