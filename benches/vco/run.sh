#!/usr/bin/env bash
# Oscillator bench: tuning of every band over the lock window, and the divider's margin over the oscillator's top
set -euo pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
measure=build/bin/es_measure
[ -x "$measure" ] || { echo "error: $measure is missing (make tools)" >&2; exit 1; }

# Tuning table of the ring, then the divider's highest correct input
bash benches/vco/osc.sh > "$SIGNOFF_DIR/osc.txt"
bash benches/div/fmax.sh > "$SIGNOFF_DIR/div.txt"
div_fmax=$(sed -n 's/^div_fmax_ghz = //p' "$SIGNOFF_DIR/div.txt")
[ -n "$div_fmax" ] || { echo "error: the divider bench printed no div_fmax_ghz" >&2; exit 1; }

# Coverage, overlap and margin over the corner's own lock window
vlo=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 - 0.125 }')
vhi=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 + 0.125 }')
"$measure" vco "$SIGNOFF_DIR/osc_table.txt" --vlo "$vlo" --vhi "$vhi" --div-fmax-ghz "$div_fmax"
echo "div_fmax_ghz = $div_fmax"
grep '^osc_rail_stops = ' "$SIGNOFF_DIR/osc.txt"
