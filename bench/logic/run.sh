#!/usr/bin/env bash
# Search logic testbench in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

echo "logic: compiling tc_search and its testbench" >&2
iverilog -g2012 -Wall -o "$out/tc_search_tb.vvp" -s tc_search_tb \
  "$root/bench/logic/tc_search_tb.sv" "$root/rtl/tc_search.sv"

echo "logic: running" >&2
vvp -n "$out/tc_search_tb.vvp" | tee "$out/tc_search_tb.log"

# Fail unless the testbench reached its summary
grep -q '^failures = ' "$out/tc_search_tb.log"
grep -q '^unknown_outputs = ' "$out/tc_search_tb.log"
