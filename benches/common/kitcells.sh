#!/usr/bin/env bash
# Kit cells that a bench uses but the sign-off netlist lacks
# usage: kitcells.sh NETLIST CELL... > kit.sp   (cells and their parasitic subcircuits from build/kit/asap7_L.sp)
set -euo pipefail
netlist=$1; shift
kit=build/kit/asap7_L.sp
[ -f "$kit" ] || { echo "error: $kit is missing (make kit)" >&2; exit 1; }
[ -f "$netlist" ] || { echo "error: $netlist is missing" >&2; exit 1; }
for cell in "$@"; do
  if grep -qi "^\.subckt $cell " "$netlist"; then continue; fi
  # the cell and the PM_<cell>% parasitic networks it instantiates
  awk -v cell="$cell" '
    tolower($1) == ".subckt" && ($2 == cell || index($2, "PM_" cell "%") == 1) { copy = 1; if ($2 == cell) found = 1 }
    copy { print }
    copy && tolower($1) == ".ends" { copy = 0 }
    END { if (!found) exit 1 }' "$kit" || { echo "error: kit cell $cell not found" >&2; exit 1; }
done
