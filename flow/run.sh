#!/usr/bin/env bash
# towlna_seq through the stock OpenROAD flow for ihp-sg13g2 in build/flow, then its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "no flow at FLOW_HOME (${FLOW_HOME:-unset})" >&2
    exit 1
fi
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# The flow writes only under WORK_HOME, so the installed flow stays untouched. Its lvs
# target fails as installed, and finish does not need it.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" TOWLNA_ROOT="$root" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "the flow failed; see $work/flow.log" >&2
    exit 1
fi

reports=$work/reports/ihp-sg13g2/towlna_seq/base
logs=$work/logs/ihp-sg13g2/towlna_seq/base
for file in "$reports/6_corner_slack.rpt" "$reports/6_finish.rpt" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || { echo "missing report: $file" >&2; exit 1; }
done

# worst of setup and hold at each corner
number='^-?[0-9]+(\.[0-9]+)?$'
worst() {
    local setup hold
    setup=$(awk -v corner="$1" '$1 == corner && $2 == "setup" {print $3}' "$reports/6_corner_slack.rpt")
    hold=$(awk -v corner="$1" '$1 == corner && $2 == "hold" {print $3}' "$reports/6_corner_slack.rpt")
    if ! [[ $setup =~ $number && $hold =~ $number ]]; then
        echo "unreadable slack at $1 in $reports/6_corner_slack.rpt" >&2
        return 1
    fi
    awk -v setup="$setup" -v hold="$hold" 'BEGIN {print (setup < hold) ? setup : hold}'
}
slow=$(worst slow)
fast=$(worst fast)

# The corner lines must agree with the flow's own worst setup slack over both corners.
overall=$(awk '/^worst slack max/ {print $4}' "$reports/6_finish.rpt" | tail -n 1)
setups=$(awk '$2 == "setup" {print $3}' "$reports/6_corner_slack.rpt" | sort -g | head -n 1)
if ! [[ $overall =~ $number ]] || awk -v a="$overall" -v b="$setups" 'BEGIN {exit !((a - b) > 0.01 || (b - a) > 0.01)}'; then
    echo "corner slack $setups disagrees with the finish report's worst slack ${overall:-none}" >&2
    exit 1
fi

# detailed router: its last count, and one entry a violation in its report
counted=$(sed -n 's/.*Number of violations = \([0-9]\+\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
listed=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
if ! [[ $counted =~ ^[0-9]+$ ]] || [ "$counted" != "$listed" ]; then
    echo "router count ${counted:-none} against $listed entries in $reports/5_route_drc.rpt" >&2
    exit 1
fi

echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "route_violations = $counted"
