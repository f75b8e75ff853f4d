#!/usr/bin/env bash
# One band on the fine staircase
set -euo pipefail
dir=${1:?usage: refine.sh DIR BAND (after characterise.sh DIR; run with the SIGNOFF_ variables)}
band=${2:?usage: refine.sh DIR BAND}
: "${SIGNOFF_VDD:?}"
[[ $band =~ ^([0-9]|1[0-5])$ ]] || { echo "refine: band '$band' is not 0 to 15" >&2; exit 2; }
work=$dir/char
fine=$work/fine
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$(pwd)/build/spice}"
start=$SECONDS
for file in levels.rec header.sp netlist.sp kit.sp; do
  [ -e "$work/$file" ] || { echo "refine: $work/$file is missing (run characterise.sh first)" >&2; exit 1; }
done

# Lay the model bench's fine staircase once, for every band refined after it, so that the model reads the gain at
# the lock point of the band that a bench runs in from the same points as the model bench
if [ ! -s "$fine/stop.txt" ]; then
  rm -rf "$fine"
  mkdir -p "$fine"
  for file in header.sp netlist.sp kit.sp; do ln -s "$(readlink -f "$work/$file")" "$fine/$file"; done
  build/bin/es_char staircase --vdd "$SIGNOFF_VDD" --levels "$work/levels.rec" --pwl "$fine/staircase.sp" \
    --schedule "$fine/schedule.txt" --points fine | sed -n 's/^stop_s = //p' > "$fine/stop.txt"
  [ -s "$fine/stop.txt" ] || { echo "refine: no staircase" >&2; exit 1; }
  echo 3e-12 > "$fine/step.txt"
fi
# Run the band on it and write the parameter file again
rm -f "$fine/band$band".*
bash benches/vco/job.sh "$fine" "band$band"
bash benches/model/assemble.sh "$dir"
echo "refine: band $band on $(($(wc -l < "$fine/schedule.txt") - 1)) levels, parameters again, $((SECONDS - start)) s" >&2
