#!/usr/bin/env bash
# Model parameter file from the records
set -euo pipefail
usage="usage: assemble.sh DIR all|measured (reads DIR/char, writes DIR/params.txt; run with the SIGNOFF_ variables)"
dir=${1:?$usage}
bands=${2:?$usage}
[ "$bands" = all ] || [ "$bands" = measured ] || { echo "$usage" >&2; exit 2; }
: "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}" "${SIGNOFF_RFAC:?}" "${SIGNOFF_CFAC:?}" "${SIGNOFF_CORNER:?}"
work=$dir/char

# Check every record and write the parameter file; with 'measured', the bands and divider limit not run are named
# unmeasured
records=("$work/levels.rec" "$work/filter.rec" "$work/precharge.rec" "$work/pfd.rec" "$work/pump.rec")
if [ "$bands" = all ] || [ -e "$work/fmax.rec" ]; then records+=("$work/fmax.rec"); fi
build/bin/es_char assemble "${records[@]}" "$work"/band*.rec --corner "$SIGNOFF_CORNER" --vdd "$SIGNOFF_VDD" \
  --temp "$SIGNOFF_TEMP" --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC" --fref 250e6 --bands "$bands" \
  --out "$dir/params.txt"
