#!/usr/bin/env bash
# pump dev bench: Icp by code, up/down mismatch over the compliance range, idle leakage
set -euo pipefail

root=$(pwd)
source benches/common/deck.sh
deck_setup pump pump

echo "pump: 8 codes at 5 levels" >&2
deck_run pump
points=$(grep -c '^point ' pump.log || true)
[ "$points" -eq 40 ] || { echo "pump: $points of 40 points" >&2; exit 1; }

# Figures from the printed points, idle leakage and supply current
grep -E '^(point|idle|supply) ' pump.log > pump.rec
"$root/build/bin/es_char" pump pump.rec
