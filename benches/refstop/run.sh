#!/usr/bin/env bash
# refstop bench: C1 step while the reference is missing and before en falls; rst holds up and dn low
set -euo pipefail

root=$(pwd)
source benches/common/deck.sh
deck_setup refstop refstop

echo "refstop: transient, 230 ns" >&2
deck_run refstop

# Figures from the run's measures; a missing one fails the bench
"$root/build/bin/es_char" refstop "$deck_log"
