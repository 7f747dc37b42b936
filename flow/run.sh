#!/usr/bin/env bash
set -euo pipefail

repo="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${FLOW_BUILD_DIR:-$repo/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
threads="${FLOW_THREADS:-2}"

for tool in make yosys openroad klayout jq; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "flow: $tool not found" >&2
        exit 2
    fi
done
if [[ ! -f "$flow_home/Makefile" ]]; then
    echo "flow: no OpenROAD-flow-scripts in $flow_home" >&2
    exit 2
fi

# abc can hang with a long TMPDIR or no TERM
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"
export FLOW_HOME="$flow_home"

# STOCK FLOW
# The flow leaves scratch files in its working folder, so it runs from the build folder and
# never from FLOW_HOME.
# The flow's own make lvs fails as installed, so only finish is made.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$repo/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$threads" \
        finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 3
fi

# FIGURES
logs="$work/logs/sky130hd/bit_recovery/base"

metric() {
    local file="$logs/$1" key="$2" value
    if ! value="$(jq -e --arg key "$key" '.[$key] | numbers' "$file" 2>/dev/null)"; then
        echo "flow: no number for $key in $file" >&2
        exit 4
    fi
    echo "$value"
}

# A slack at or beyond the 10 us period is OpenSTA's value for no timed path at all, not a
# result, so it stops the bench.
slack() {
    local value
    value="$(metric 6_report.json "$1")" || exit 4
    if ! awk -v slack="$value" 'BEGIN { exit !(slack > -10000 && slack < 10000) }'; then
        echo "flow: $1 = $value is not the slack of a timed path" >&2
        exit 4
    fi
    echo "$value"
}

setup="$(slack finish__timing__setup__ws)"
hold="$(slack finish__timing__hold__ws)"
violations="$(metric 5_2_route.json detailedroute__route__drc_errors)"
if [[ ! "$violations" =~ ^[0-9]+$ ]]; then
    echo "flow: route violations $violations is not a count" >&2
    exit 4
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
