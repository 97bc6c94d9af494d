#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "${1:-${SIGNOFF_DIR:?name a run folder or set SIGNOFF_DIR}}")
kit=$PDK_ROOT/ihp-sg13g2
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$run/orfs/results/ihp-sg13g2/petal_cal/base
logs=$run/orfs/logs/ihp-sg13g2/petal_cal/base

# GATE-LEVEL BENCH
# The routed netlist takes the place of rtl/petal_cal.sv; the top is named after the last file.
bench_files=(model/petal_channel.sv tests/logic/petal_cal_tb.sv)
bench_args=(+params="$root/model/params/tt.txt")

drc_job=
fail() {
  echo "flow: $*" >&2
  if [[ -n $drc_job ]]; then
    pkill -P "$drc_job" || true
    kill "$drc_job" 2> /dev/null || true
  fi
  exit 1
}

# Runs a command into its own log, and shows the log's end if it fails.
step() {
  local log=$1
  shift
  "$@" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "$(basename "$log" .log) failed, see $log"; }
}

# The last number after a key in a log ("figure key value" or "key = value"), or a failure.
read_figure() {
  local value
  value=$(awk -v key="$2" '
    $1 == "figure" && $2 == key { value = $3 }
    $1 == key && $2 == "=" { value = $3 }
    END { print value }' "$1")
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no $2 in $1"
  echo "$value"
}

rm -rf "$run/orfs" "$run/gate" "$run/drc" "$run/cold" "$run"/sta_*.log "$run/cold.log"
mkdir -p "$run/gate" "$run/drc"
cd "$run"

# SYNTHESIS TO GDS
step "$run/orfs.log" make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$run/orfs" NUM_CORES=1 finish
for file in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# KIT DRC ON THE FINAL GDS
# The main and the maximal deck, flat on one thread, run beside the steps below.
drc() {
  local deck=$kit/libs.tech/klayout/tech/drc
  local name
  for name in main maximal; do
    local file=$deck/ihp-sg13g2.drc
    [[ $name == maximal ]] && file=$deck/rule_decks/sg13g2_maximal.drc
    klayout -b -r "$file" -rd input="$results/6_final.gds" -rd topcell=petal_cal \
      -rd report="$run/drc/$name.lyrdb" -rd log="$run/drc/$name.txt" \
      -rd run_mode=flat -rd threads=1 > "$run/drc/$name.log" 2>&1 || return 1
    grep -Eq "(tables '[a-z ]+'|maximum ruleSet) completed" "$run/drc/$name.log" || return 1
  done
}
drc &
drc_job=$!

# GATE-LEVEL RUN
models=("$kit/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v" "$kit/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
top=$(basename "${bench_files[-1]}" .sv)
step "$run/gate/compile.log" iverilog -g2012 -o "$run/gate/bench.vvp" -s "$top" -s petal_cal_dump \
  "${models[@]}" "$results/6_final.v" "${bench_files[@]/#/$root/}" "$root/flow/vcd_dump.v"
(cd "$run/gate" && vvp -n bench.vvp "${bench_args[@]}") > "$run/gate/sim.log" 2>&1 && gate_status=0 || gate_status=$?
counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$run/gate/sim.log" | tail -n 1) ||
  fail "the gate-level bench printed no count, see $run/gate/sim.log"
gate_failures=$(awk '{ print $3 }' <<< "$counts")

# The deepest scope that holds petal_cal's ports is the routed netlist.
scope=$(awk '
  $1 == "$scope" { path[++depth] = $3; next }
  $1 == "$upscope" { depth--; next }
  $1 == "$var" && $5 == "cal_sat" && depth > best {
    best = depth; found = path[1]
    for (level = 2; level <= depth; level++) found = found "/" path[level]
  }
  $1 == "$enddefinitions" { exit }
  END { print found }' "$run/gate/dump.vcd")
[[ -n $scope ]] || fail "petal_cal is not in $run/gate/dump.vcd"

# TIMING AT EACH CORNER, POWER AT TYPICAL
export PETAL_RESULTS=$results PETAL_FLOW=$root/flow
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  PETAL_LIB=$lib/sg13g2_stdcell_$corner.lib \
    step "$run/sta_${corner%%_*}.log" openroad -no_init -threads 1 -exit "$root/flow/report.tcl"
done
PETAL_LIB=$lib/sg13g2_stdcell_typ_1p20V_25C.lib PETAL_VCD=$run/gate/dump.vcd PETAL_SCOPE=$scope \
  PETAL_ANTENNAS=$run/antennas.txt step "$run/sta_typ.log" openroad -no_init -threads 1 -exit "$root/flow/report.tcl"

for log in "$run"/sta_*.log; do
  ! grep -q "^Warning: There" "$log" || fail "check_setup found paths left out, see $log"
done
grep -q "^vcd  *[1-9]" "$run/sta_typ.log" || fail "no activity read from the VCD, see $run/sta_typ.log"
power_w=$(awk '$1 == "Total" && NF == 6 { print $5 }' "$run/sta_typ.log")
[[ -n $power_w ]] || fail "no total power in $run/sta_typ.log"
antennas=$(sed -nE 's/.*Found ([0-9]+) net violations.*/\1/p' "$run/sta_typ.log" | tail -n 1)
[[ -n $antennas ]] || fail "no antenna count in $run/sta_typ.log"
routing=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no routing violations in $logs/5_2_route.json"

# SLOW AND COLD CORNER AT TRANSISTOR LEVEL
# The kit has no Liberty at 1.08 V and -40 C, so the routed cells run in ngspice at ss against the RTL.
step "$run/cold.log" env PYTHONPATH="$root" python3 -m meas.cold_logic "$results" "$run/cold"

wait "$drc_job" || fail "the kit's DRC did not run to its end, see $run/drc"
[[ -s $run/drc/main.lyrdb && -s $run/drc/maximal.lyrdb ]] || fail "the kit's DRC wrote no report, see $run/drc"
drc_count=$(cat "$run/drc/main.lyrdb" "$run/drc/maximal.lyrdb" | grep -c "<item>" || true)

# FIGURES
setup_slow=$(read_figure "$run/sta_slow.log" setup)
hold_slow=$(read_figure "$run/sta_slow.log" hold)
setup_fast=$(read_figure "$run/sta_fast.log" setup)
hold_fast=$(read_figure "$run/sta_fast.log" hold)
cells=$(read_figure "$run/sta_typ.log" cells)
area=$(read_figure "$run/sta_typ.log" area)
cold_mismatches=$(read_figure "$run/cold.log" cold_mismatches)
cold_latest=$(read_figure "$run/cold.log" cold_latest_ns)
cold_tree=$(read_figure "$run/cold.log" cold_tree_ns)
cold_cpu=$(read_figure "$run/cold.log" cold_cpu_s)
lesser() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

echo "slack_slow_ns = $(lesser "$setup_slow" "$hold_slow")"
echo "slack_fast_ns = $(lesser "$setup_fast" "$hold_fast")"
echo "violations = $((routing + antennas + drc_count))"
echo "power_uw = $(awk -v watts="$power_w" 'BEGIN { printf "%.3f", watts * 1e6 }')"
echo "cells = $cells"
echo "area_um2 = $area"
echo "gate_failures = $gate_failures"
echo "cold_mismatches = $cold_mismatches"
echo "cold_latest_ns = $cold_latest"
echo "cold_tree_ns = $cold_tree"
echo "cold_cpu_s = $cold_cpu"

{
  echo "slow: setup $setup_slow ns, hold $hold_slow ns"
  echo "fast: setup $setup_fast ns, hold $hold_fast ns"
  echo "violations: routing $routing, antenna nets $antennas, kit DRC $drc_count"
  echo "activity: $scope in $run/gate/dump.vcd"
  echo "ss, 1.08 V, -40 C: $cold_mismatches mismatches, latest output edge $cold_latest ns, tree $cold_tree ns"
  grep -E "^(latest output edge|[0-9]+ cells)" "$run/cold.log" || true
  times
} > "$run/summary.txt"

# Failed cases are a figure, which the logic_gate_level row judges; a bench that stops without any is a crash.
[[ $gate_status -eq 0 || $gate_failures -gt 0 ]] || fail "the gate-level bench stopped ($counts), see $run/gate/sim.log"
