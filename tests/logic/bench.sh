#!/usr/bin/env bash
set -uo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
params=model/params/tt.txt
model="model/petal_channel.sv tests/logic/petal_cal_tb.sv rtl/petal_cal.sv"

fail() { echo "logic bench: $*" >&2; exit 1; }

# BUILDS
[ -s "$params" ] || fail "no model parameters in $params"
iverilog -g2012 -Wall -o "$work/petal_cal_tb.vvp" $model > "$work/build.log" 2>&1 || fail "Icarus build failed"
iverilog -g2012 -Wall -o "$work/petal_cal_reset_tb.vvp" tests/logic/petal_cal_reset_tb.sv rtl/petal_cal.sv \
  >> "$work/build.log" 2>&1 || fail "Icarus build of the reset test failed"
verilator --binary --timing --quiet -Wno-ZERODLY -j 1 --top-module petal_cal_tb -Mdir "$work/verilator" \
  -o petal_cal_tb $model >> "$work/build.log" 2>&1 || fail "Verilator build failed"

# RUNS
# A bench with failed cases ends in $fatal, so its status is not the verdict: its closing count is.
vvp -n "$work/petal_cal_tb.vvp" +params="$params" > "$work/icarus.log" 2>&1
"$work/verilator/petal_cal_tb" +params="$params" > "$work/verilator.log" 2>&1
vvp -n "$work/petal_cal_reset_tb.vvp" > "$work/reset.log" 2>&1

# COUNTS
failed() {
  local lines
  lines=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$1")
  [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "$1 has no single closing count"
  printf '%s\n' "$lines" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/'
}

icarus=$(failed "$work/icarus.log") || exit 1
verilator=$(failed "$work/verilator.log") || exit 1
reset=$(failed "$work/reset.log") || exit 1
unknown=$(grep -E '^unknown outputs: [0-9]+$' "$work/reset.log" | sed -E 's/.*: //')
[ "$(printf '%s\n' "$unknown" | grep -c .)" = 1 ] || fail "reset.log has no single count of unknown outputs"

echo "failures = $((icarus + verilator + reset))"
echo "icarus_failures = $icarus"
echo "verilator_failures = $verilator"
echo "reset_failures = $reset"
echo "unknown_outputs = $unknown"
