#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SUKMATCH_ROOT="$root")

setting() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  echo "flow: the stock flow stopped, see build/flow/flow.log" >&2
  exit 1
fi

# TIMING AT BOTH CORNERS
export RESULTS_DIR=$(setting RESULTS_DIR)
export SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
export FAST_LIB_FILES=$(setting FAST_LIB_FILES)
export SDC_FILE=$root/flow/constraint.sdc
logs=$(setting LOG_DIR)
openroad -no_init -exit flow/report.tcl > "$work/timing.rpt" 2>&1

slow=($(sed -n 's/^slack slow //p' "$work/timing.rpt"))
fast=($(sed -n 's/^slack fast //p' "$work/timing.rpt"))
if [[ ${#slow[@]} -ne 2 || ${#fast[@]} -ne 2 ]]; then
  echo "flow: no slack from the timing run, see build/flow/timing.rpt" >&2
  exit 1
fi

# ROUTING, ANTENNA AND ELECTRICAL VIOLATIONS
violations=$(python3 - "$logs" <<'PYTHON'
import json, sys
route = json.load(open(f"{sys.argv[1]}/5_2_route.json"))
final = json.load(open(f"{sys.argv[1]}/6_report.json"))
keys = [(route, "detailedroute__route__drc_errors"),
        (route, "detailedroute__antenna__violating__nets"),
        (final, "finish__timing__drv__max_slew"),
        (final, "finish__timing__drv__max_cap"),
        (final, "finish__timing__drv__max_fanout")]
print(sum(int(metrics[key]) for metrics, key in keys))
PYTHON
)

min() { python3 -c "import sys; print(f'{min(map(float, sys.argv[1:])):.3f}')" "$@"; }
echo "violations = $violations"
echo "setup_slack_ns = $(min "${slow[0]}" "${fast[0]}")"
echo "hold_slack_ns = $(min "${slow[1]}" "${fast[1]}")"
