#!/usr/bin/env bash
# Builds and runs both sequencer testbenches in Icarus, and prints their counts
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# bench top, figure
for bench in "towlna_seq_tb failures" "towlna_seq_reset_tb unknown_outputs"; do
    read -r top figure <<< "$bench"
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" \
        "$root/rtl/towlna_seq.sv" "$root/tb/$top.sv"
    if ! vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1; then
        cat "$work/$top.log" >&2
        echo "$top did not finish" >&2
        exit 1
    fi
    count=$(sed -n "s/^$figure = \([0-9]\+\)\$/\1/p" "$work/$top.log")
    if ! [[ $count =~ ^[0-9]+$ ]]; then
        cat "$work/$top.log" >&2
        echo "no count of $figure in $work/$top.log" >&2
        exit 1
    fi
    grep -v "^$figure = \|\$finish called" "$work/$top.log" || true
    echo "$figure = $count"
done
