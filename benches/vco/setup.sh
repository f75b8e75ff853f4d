#!/usr/bin/env bash
# Precharge levels and vctrl staircase for the oscillator runs
set -euo pipefail
work=${1:?usage: setup.sh WORK (run from the project root with the SIGNOFF_ variables)}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
char=$root/build/bin/es_char
for file in "$char" "$root/build/kit/asap7_L.sp" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -f "$file" ] || { echo "setup: $file is missing (make all)" >&2; exit 1; }
done

# Link the header and the netlist beside the decks, with the kit cells the benches use
rm -rf "$work"
mkdir -p "$work"
ln -s "$SIGNOFF_HEADER" "$work/header.sp"
ln -s "$SIGNOFF_NETLIST" "$work/netlist.sp"
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" BUFx2_ASAP7_75t_L INVx2_ASAP7_75t_L > "$work/kit.sp"

# Run the precharge levels and the filter's .ac
cp benches/lf/levels.sp "$work/levels.sp"
if ! (cd "$work" && nice -n "${ES_NICE:-10}" ngspice -b levels.sp > levels.log 2>&1) || ! grep -q '^levels_done' "$work/levels.log" ||
   grep -qiE 'aborted|timestep too small|could not be simulated' "$work/levels.log"; then
  echo "setup: precharge levels: simulation failed (see $work/levels.log)" >&2
  exit 1
fi
grep '^level ' "$work/levels.log" > "$work/levels.rec"
echo "setup: precharge levels $(cut -d' ' -f3 "$work/levels.rec" | tr '\n' ' ')V" >&2

# Write the staircase through 0, V_lo, V_hi and vdd; the caller writes the band runs' step (step.txt)
"$char" staircase --vdd "$SIGNOFF_VDD" --levels "$work/levels.rec" --pwl "$work/staircase.sp" \
  --schedule "$work/schedule.txt" | sed -n 's/^stop_s = //p' > "$work/stop.txt"
[ -s "$work/stop.txt" ] || { echo "setup: no staircase" >&2; exit 1; }
