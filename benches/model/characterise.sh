#!/usr/bin/env bash
# Block characterisation for the loop model
set -euo pipefail
usage="usage: characterise.sh DIR (writes DIR/params.txt; run from the project root with the SIGNOFF_ variables)"
dir=${1:?$usage}
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
: "${SIGNOFF_RFAC:?}" "${SIGNOFF_CFAC:?}" "${SIGNOFF_CORNER:?}"
work=$dir/char
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$(pwd)/build/spice}"
start=$SECONDS

# Measure the precharge levels and the filter, and lay the staircase through the levels
bash benches/vco/setup.sh "$work"
build/bin/es_char filter "$work/levels_ac.txt" > "$work/filter.rec"

# Lay the staircase again on the seven points that the logic's search and gain count read; the tuning is straight
# across the window, and a bench that needs finer steps refines the band it runs in (benches/model/refine.sh)
build/bin/es_char staircase --vdd "$SIGNOFF_VDD" --levels "$work/levels.rec" --pwl "$work/staircase.sp" \
  --schedule "$work/schedule.txt" --points read | sed -n 's/^stop_s = //p' > "$work/stop.txt"
[ -s "$work/stop.txt" ] || { echo "char: no staircase" >&2; exit 1; }
# Keep the band runs at a 3 ps step: the model's table and gain come from them
echo 3e-12 > "$work/step.txt"

# Run the divider's limit, the precharge, the PFD, the pump and the sixteen bands, four ngspice at a time
echo "char: $(($(wc -l < "$work/schedule.txt") - 1)) vctrl levels a band, four ngspice at a time" >&2
bash benches/common/pool.sh 4 benches/model/job.sh "$work" fmax precharge pfd pump $(printf 'band%d ' $(seq 15 -1 0))

# Check every record and write the parameter file
bash benches/model/assemble.sh "$dir"
echo "char_wall_s = $((SECONDS - start))"
echo "char: parameters in $dir/params.txt after $((SECONDS - start)) s" >&2
