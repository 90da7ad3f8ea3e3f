#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
starts="0 1 2"
mkdir -p "$work"

fail() {
  echo "run_logic: $*" >&2
  exit 1
}

for tool in iverilog vvp yosys python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || fail "$file not found"
done

# GATE NETLIST
python3 rtl/synth_spice.py rtl/rudbio_ctrl.sv "$work/rudbio_ctrl.spice" --verilog "$work/rudbio_ctrl.v" \
  || fail "synthesis failed"

# COMPILE
compile() {
  local output=$1
  shift
  iverilog -g2012 -Wall -Wno-timescale -I tb -o "$work/$output" "$@" > "$work/$output.compile.log" 2>&1 || {
    cat "$work/$output.compile.log" >&2
    fail "iverilog failed on $output"
  }
}
gates=(-DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 "$work/rudbio_ctrl.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
compile bench_rtl tb/rudbio_ctrl_model.sv tb/rudbio_ctrl_bench.sv rtl/rudbio_ctrl.sv
compile bench_gate tb/rudbio_ctrl_model.sv tb/rudbio_ctrl_bench.sv "${gates[@]}"
compile reset_rtl tb/rudbio_ctrl_reset.sv rtl/rudbio_ctrl.sv
compile reset_gate tb/rudbio_ctrl_reset.sv "${gates[@]}"

# SIMULATE
# Each run must end in exactly one result line, which the figures are summed from.
simulate() {
  local program=$1 name=$2 pattern=$3
  shift 3
  local log="$work/$name.log"
  vvp -n "$work/$program" "$@" > "$log" 2>&1 || {
    cat "$log" >&2
    fail "vvp failed on $name"
  }
  grep -v -e '^bench result:' -e '^reset result:' -e '\$finish called' "$log" || true
  [ "$(grep -c -E "$pattern" "$log")" -eq 1 ] || fail "$name printed no single result line"
  result=$(grep -E "$pattern" "$log")
}

failures=0
cycles=0
sequences=0
for netlist in rtl gate; do
  simulate "bench_$netlist" "bench_$netlist" '^bench result: failures [0-9]+ cycles [0-9]+ sequences [0-9]+$'
  read -r _ _ _ count _ compared _ run <<< "$result"
  failures=$((failures + count))
  cycles=$((cycles + compared))
  sequences=$((sequences + run))
done

unknowns=0
resets=0
for netlist in rtl gate; do
  for start in $starts; do
    simulate "reset_$netlist" "reset_${netlist}_start$start" '^reset result: unknowns [0-9]+ resets [0-9]+$' "+start=$start"
    read -r _ _ _ count _ points <<< "$result"
    unknowns=$((unknowns + count))
    resets=$((resets + points))
  done
done

# FIGURES
echo "bench_cycles = $cycles"
echo "bench_sequences = $sequences"
echo "reset_points = $resets"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
