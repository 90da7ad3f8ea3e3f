#!/usr/bin/env bash
# Takes rudbio_ctrl through the kit's stock OpenROAD flow and prints its figures as name = number.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
results="$work/results/sky130hd/rudbio_ctrl/base"
reports="$work/reports/sky130hd/rudbio_ctrl/base"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

orfs() {
  make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

flow_variable() {
  orfs "print-$1" | sed -n "s/^$1: //p"
}

# FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
start=$(date +%s)
if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"

# FIGURES
export RESULTS_DIR="$results" REPORTS_DIR="$reports" CTRL_SDC_FILE="$root/flow/rudbio_ctrl.sdc"
SLOW_LIB_FILES=$(flow_variable SLOW_LIB_FILES)
FAST_LIB_FILES=$(flow_variable FAST_LIB_FILES)
export SLOW_LIB_FILES FAST_LIB_FILES
if ! openroad -exit -no_init -threads 2 "$root/flow/report.tcl" >"$work/report.log" 2>&1; then
  cat "$work/report.log" >&2
  echo "error: the report on the final database failed" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ = ' "$work/report.log"
for figure in setup_slack_ns hold_slack_ns route_violations; do
  if ! grep -q "^$figure = " "$work/report.log"; then
    echo "error: $figure missing from $work/report.log" >&2
    exit 1
  fi
done
