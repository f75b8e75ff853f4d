#!/usr/bin/env bash
# Model parameter file from the records
set -euo pipefail
dir=${1:?usage: assemble.sh DIR (reads DIR/char, writes DIR/params.txt; run with the SIGNOFF_ variables)}
: "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}" "${SIGNOFF_RFAC:?}" "${SIGNOFF_CFAC:?}" "${SIGNOFF_CORNER:?}"
work=$dir/char

# Take each band refined on the fine staircase (DIR/char/fine/bandN.rec) in place of its coarse record
bands=()
for band in $(seq 0 15); do
  if [ -f "$work/fine/band$band.rec" ]; then
    bands+=("$work/fine/band$band.rec")
  else
    bands+=("$work/band$band.rec")
  fi
done
# Check every record and write the parameter file
build/bin/es_char assemble "$work/levels.rec" "$work/filter.rec" "$work/fmax.rec" "$work/precharge.rec" \
  "$work/pfd.rec" "$work/pump.rec" "${bands[@]}" --corner "$SIGNOFF_CORNER" --vdd "$SIGNOFF_VDD" \
  --temp "$SIGNOFF_TEMP" --rfac "$SIGNOFF_RFAC" --cfac "$SIGNOFF_CFAC" --fref 250e6 --out "$dir/params.txt"
