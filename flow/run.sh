#!/usr/bin/env bash
# ready_timer through the stock OpenROAD flow on sky130hd, then its figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
logs=$work/logs/sky130hd/ready_timer/base
reports=$work/reports/sky130hd/ready_timer/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# Yosys's abc can hang under another TMPDIR.
export TMPDIR=/tmp
flow=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2)

# synthesis to the final report
# Make runs in the work folder, because some steps write into the current one.
rm -rf "${work:?}"
mkdir -p "$work"
start=$SECONDS
if ! "${flow[@]}" >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi

# both corners in the final report
for corner in slow fast; do
  grep -q "^read_liberty -corner $corner " "$logs/6_report.log" \
    || fail "the final report did not read the $corner library"
done

# detailed routing violations
# The router's last count must agree with the violations in its report.
route_log=$logs/5_2_route.log
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report"
violations=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"
reported=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)
[ "$violations" = "$reported" ] \
  || fail "the router counted $violations violations, its report lists $reported"

# slack, power and area from the final database
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=6_figures \
    >>"$work/flow.log" 2>&1; then
  grep "^figures:" "$work/flow.log" >&2 || tail -n 20 "$work/flow.log" >&2
  fail "the figures could not be read from the final database"
fi
if grep "WARNING STA-" "$logs/6_figures.log" >&2; then
  fail "the constraints or parasitics did not read cleanly"
fi
grep " corner, worst " "$logs/6_figures.log" || fail "no slack at either corner"

# figures
figures=$reports/6_figures.txt
[ -f "$figures" ] || fail "no $figures"
for name in setup_slack_ns hold_slack_ns power_uw area_um2 cell_area_um2; do
  grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures" || fail "no $name in $figures"
done
echo "flow: $((SECONDS - start)) s"
cat "$figures"
echo "route_violations = $violations"
