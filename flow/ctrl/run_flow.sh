#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$root/build/ctrl_flow

fail() {
  echo "ctrl_flow: $*" >&2
  exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not on the path"
done

# FLOW
# Yosys's abc hangs on a long TMPDIR, so it is pinned to /tmp.
export TMPDIR=/tmp
export NUM_CORES=2
orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
echo "flow took $((SECONDS - start)) s" >"$work/run_time.txt"

# FIGURES
# The figures step reads the same results, SDC and Liberty as the flow.
names=(RESULTS_DIR REPORTS_DIR SDC_FILE RCX_RULES CORNERS SLOW_LIB_FILES FAST_LIB_FILES)
settings=$("${orfs[@]}" "${names[@]/#/print-}" 2>&1) || fail "the flow's settings could not be read"
for name in "${names[@]}"; do
  value=$(sed -n "s/^$name: //p" <<<"$settings")
  [ -n "$value" ] || fail "the flow gives no $name"
  export "$name=$value"
done
export WORK_HOME=$work
openroad -exit -no_init "$here/figures.tcl" >"$work/figures.log" 2>&1 \
  || fail "the figures step failed, see $work/figures.log"

number='-?[0-9]+(\.[0-9]+)?'
setup=$(sed -nE "s/^setup_slack_ns = ($number)$/\1/p" "$work/figures.log")
hold=$(sed -nE "s/^hold_slack_ns = ($number)$/\1/p" "$work/figures.log")
violations=$(sed -nE 's/^route_violations = ([0-9]+)$/\1/p' "$work/figures.log")
[ "$(wc -w <<<"$setup")" = 1 ] || fail "no single setup slack in $work/figures.log"
[ "$(wc -w <<<"$hold")" = 1 ] || fail "no single hold slack in $work/figures.log"
[ "$(wc -w <<<"$violations")" = 1 ] || fail "no single violation count in $work/figures.log"

# The router's own report must agree with the markers kept in the final database.
report=$REPORTS_DIR/5_route_drc.rpt
[ -f "$report" ] || fail "missing $report"
reported=$(grep -c '^violation type' "$report" || true)
[ "$reported" = "$violations" ] || fail "$report lists $reported violations, the final database $violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
