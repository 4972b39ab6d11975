#!/usr/bin/env bash
# tc_search through the stock flow

set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/tc_search/base
logs=$work/logs/sky130hd/tc_search/base
reports=$work/reports/sky130hd/tc_search/base

# Check the tools and the kit
[[ -f $root/flow/config.mk && -f $root/rtl/tc_search.sv ]] || { echo "run.sh: run it from the project root" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout; do
  command -v $tool > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# Point TMPDIR at /tmp, because the flow's abc hangs on a long TMPDIR when TERM is unset, as in CI
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

# Start from an empty run
rm -rf "$work"/{logs,objects,reports,results,timing} "$work/flow.log"
mkdir -p "$work/timing"

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" $stage >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: $stage failed, see $work/flow.log" >&2
    exit 1
  fi
done
[[ -f $results/6_final.odb ]] || { echo "flow: 6_final.odb is missing" >&2; exit 1; }

# Time each corner on its own
for corner in slow fast; do
  echo "timing: $corner" >&2
  if ! TC_SEARCH_CORNER=$corner TC_SEARCH_RESULTS=$results TC_SEARCH_TIMING=$work/timing \
      TC_SEARCH_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -exit "$root/flow/corners.tcl" > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    echo "timing: $corner failed" >&2
    exit 1
  fi
done

# Take the worst slack of both corners
worst() {
  awk -v name=$1 '$1 == name && $2 ~ /^-?[0-9.]+$/ { found++; if (found == 1 || $2 < low) low = $2 }
    END { if (found != 2) exit 1; printf "%.3f\n", low }' "$work/timing/slow.slack" "$work/timing/fast.slack"
}
setup=$(worst setup) || { echo "timing: setup slack missing at a corner" >&2; exit 1; }
hold=$(worst hold) || { echo "timing: hold slack missing at a corner" >&2; exit 1; }

# Count routing and antenna violations
echo "route: counting violations" >&2
for file in "$logs/5_2_route.log" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [[ -f $file ]] || { echo "route: $file is missing" >&2; exit 1; }
done
routed=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\./\1/p' "$logs/5_2_route.log" | tail -n 1)
listed=$(grep -c '^violation type: ' "$reports/5_route_drc.rpt" || true)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\./\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $routed && -n $antenna ]] || { echo "route: no violation count in 5_2_route.log" >&2; exit 1; }

# Compare the router's last count with its report
if (( routed != listed )); then
  echo "route: the log counts $routed violations but 5_route_drc.rpt lists $listed" >&2
  exit 1
fi

# Print the figures
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((routed + antenna))"
