#!/usr/bin/env bash
# Block characterisation for the loop model
set -euo pipefail
usage="usage: characterise.sh DIR --step S [--bands B... | --add B...] (writes DIR/params.txt; run from the project
root with the SIGNOFF_ variables). S is the band runs' largest time step in seconds. Without bands: all sixteen, a
whole parameter file. --bands: the other blocks but the divider's limit, and bands B, a partial file whose other
bands and divider limit are named unmeasured. --add: bands B added to an earlier partial run, at its step."
dir=${1:?$usage}
shift
[ "${1:-}" = --step ] && [ -n "${2:-}" ] || { echo "$usage" >&2; exit 2; }
step=$2
shift 2
mode=all
bands=$(seq 15 -1 0)
if [ $# -gt 0 ]; then
  case $1 in
    --bands) mode=partial ;;
    --add) mode=add ;;
    *) echo "$usage" >&2; exit 2 ;;
  esac
  shift
  [ $# -gt 0 ] || { echo "$usage" >&2; exit 2; }
  for band in "$@"; do
    [[ $band =~ ^([0-9]|1[0-5])$ ]] || { echo "char: band '$band' is not 0 to 15" >&2; exit 2; }
  done
  bands="$*"
fi
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
: "${SIGNOFF_RFAC:?}" "${SIGNOFF_CFAC:?}" "${SIGNOFF_CORNER:?}"
work=$dir/char
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$(pwd)/build/spice}"
start=$SECONDS
jobs=()

if [ "$mode" = add ]; then
  [ -s "$work/stop.txt" ] && [ -s "$work/filter.rec" ] ||
    { echo "char: no earlier partial run in $work to add bands to" >&2; exit 1; }
  [ "$(cat "$work/step.txt")" = "$step" ] ||
    { echo "char: the earlier run's step is $(cat "$work/step.txt") s, not $step s" >&2; exit 1; }
  for band in $bands; do
    [ ! -e "$work/band$band.rec" ] || { echo "char: band $band is characterised already" >&2; exit 1; }
  done
else
  # Measure the precharge levels and the filter, and lay the staircase through the levels
  bash benches/vco/setup.sh "$work"
  build/bin/es_char filter "$work/levels_ac.txt" > "$work/filter.rec"

  # Lay the staircase again on the seven points that the logic's search and gain count read; the tuning is straight
  # across the window
  build/bin/es_char staircase --vdd "$SIGNOFF_VDD" --levels "$work/levels.rec" --pwl "$work/staircase.sp" \
    --schedule "$work/schedule.txt" --points read | sed -n 's/^stop_s = //p' > "$work/stop.txt"
  [ -s "$work/stop.txt" ] || { echo "char: no staircase" >&2; exit 1; }
  echo "$step" > "$work/step.txt"
  # A partial run leaves out the divider's limit: the oscillator bench's div_margin row holds it, and the bench
  # that asks for a partial file runs the divider in its own transistor run
  if [ "$mode" = all ]; then jobs=(fmax precharge pfd pump); else jobs=(precharge pfd pump); fi
  # The model reads the divider's highest input only: leave its half-cycle tap run to the oscillator bench
  export DIV_TAP=0
fi

# Run the divider's limit, the precharge, the PFD, the pump and the bands, two ngspice at a time, since sign-off
# runs eight bench jobs at once and ngspice runs beyond the cores cost CPU (see benches/vco/run.sh)
for band in $bands; do jobs+=("band$band"); done
echo "char: $(($(wc -l < "$work/schedule.txt") - 1)) vctrl levels a band, bands $(echo $bands), two ngspice at a time" >&2
bash benches/common/pool.sh 2 benches/model/job.sh "$work" "${jobs[@]}"

# Check every record and write the parameter file
bash benches/model/assemble.sh "$dir" "$([ "$mode" = all ] && echo all || echo measured)"
echo "char_wall_s = $((SECONDS - start))"
echo "char: parameters in $dir/params.txt after $((SECONDS - start)) s" >&2
