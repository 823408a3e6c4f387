#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
cd "$root"

verilator --lint-only -Wall --top-module ostinato_logic rtl/*.sv

yosys -l "$work/yosys.log" -q -p "read_slang rtl/*.sv; hierarchy -top ostinato_logic; synth -top ostinato_logic; stat" > /dev/null

# ABC logs its own note on a combinational network inside scorr with an
# "ABC: Warning" prefix, so only lines that Yosys itself starts with Warning count
if grep -E '^(Warning|ERROR)|^Warnings: [1-9]|reported [1-9][0-9]* problems' "$work/yosys.log"; then
  echo "yosys reported warnings or errors" >&2
  exit 1
fi

cells="$(awk '/ cells$/ {count = $1} END {print count}' "$work/yosys.log")"
if [[ -z "$cells" ]]; then
  echo "no cell count in the yosys log" >&2
  exit 1
fi
echo "cells = $cells"
