#!/usr/bin/env bash
# lf bench: precharge levels, settling at the count window, release drift and off draw
set -euo pipefail

root=$(pwd)
source benches/common/cpu.sh
source benches/common/deck.sh
deck_setup lf lf

echo "lf: transient, 1.2 us" >&2
deck_run lf

# Figures from the run's measures; a missing one fails the bench
"$root/build/bin/es_char" lf "$deck_log" --vdd "${SIGNOFF_VDD:-0.7}"
cpu_report lf
