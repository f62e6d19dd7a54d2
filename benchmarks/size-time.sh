#!/usr/bin/env bash
# benchmarks/size-time.sh: the time of lunt size on two cores, and its candidate count (run make tables first)
set -euo pipefail
cd "$(dirname "$0")/.."
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
start=$(date +%s.%N)
taskset -c 0,1 bin/lunt size blocks/lunt_vga/datasheet.yaml "$out" --tables build/tables
end=$(date +%s.%N)
echo "lunt size: $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.1f", b - a }') s on cores 0 and 1; $(grep -o 'Candidates evaluated: [0-9]*' "$out/sizing-log.md")"
