#!/usr/bin/env bash
# Ring noise by impulse sensitivity and cyclostationary device noise
# usage: ring.sh WORK BAND VCTRL   (from the project root with the SIGNOFF_ variables; writes WORK/ring.rec)
set -euo pipefail
usage="usage: ring.sh WORK BAND VCTRL"
work=${1:?$usage}
band=${2:?$usage}
vctrl=${3:?$usage}
[[ $band =~ ^([0-9]|1[0-5])$ ]] || { echo "ring: band '$band' is not 0 to 15" >&2; exit 2; }
[[ $vctrl =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "ring: vctrl '$vctrl' is not a number" >&2; exit 2; }
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_TEMP:?}"
root=$(pwd)
noise=$root/build/bin/es_noise
for file in "$noise" "$root/build/kit/asap7_L.sp" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -f "$file" ] || { echo "ring: $file is missing (make all)" >&2; exit 1; }
done
dir=$work/ring
rm -rf "$dir"
mkdir -p "$dir/noise"
dir=$(cd "$dir" && pwd)
rm -f "$work/ring.rec"
start=$SECONDS

# kick plan: 16 pairs of +-0.5 fC, 3 cycles apart, read from 2 cycles after each kick
pairs=16
cycles=3
charge=0.5e-15
settle=2
# the ring settles from its start within 1.5 ns; the first kick comes at 2 ns
from=1.5e-9
first=2e-9
free_stop=2.6e-9
points=12

log() { echo "ring: $*" >&2; }
figure() { sed -n "s/^$1 = //p" "$2"; }
source benches/noise/deck.sh

# Take the kit buffers that drive the band bits
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" BUFx2_ASAP7_75t_L > "$dir/kit.sp"

# Run the ring unkicked: its period, and the bias points of one settled cycle
transient_deck free "$free_stop"
simulate free
"$noise" cycle "$dir/free.txt" --from "$from" --points "$points" --bias "$dir/bias.txt" > "$dir/free.fig"
log "free-running $(figure free_f0_hz "$dir/free.fig") Hz, $((SECONDS - start)) s"

# Read the fixed loads' bias vbf, which the noise runs hold
vbf=$("$root/build/bin/es_measure" level "$dir/free.txt" --sig "v(xvco.vbf)" --from "$from" 2> "$dir/vbf.log" \
  | sed -n 's/^mean_v = //p')
[ -n "$vbf" ] || { echo "ring: no level of vbf in the unkicked run (see $dir/vbf.log)" >&2; exit 1; }

# Plan the kicks on its period, and write the kicked deck and the noise deck
"$noise" kicks --bias "$dir/bias.txt" --start "$first" --pairs "$pairs" --cycles "$cycles" --charge "$charge" \
  --list "$dir/kicks.txt" --source "$dir/kicks.sp" > "$dir/kicks.fig"
transient_deck kick "$(figure stop_s "$dir/kicks.fig")" "$dir/kicks.sp"
"$noise" holds "$dir/bias.txt" --sense a0p,ckp --folder "$dir/noise" --out "$dir/holds.sp" > /dev/null
{
  echo "* Ring noise: short-circuit noise current of the held ring nodes, band $band, vctrl $vctrl V"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$root/circuits/es_vco.sp\""
  echo ".include \"$dir/kit.sp\""
  echo ".param band=$band vctl=$vctrl"
  echo ".include \"$root/benches/noise/ring_tb.sp\""
  # vbp and vbf are held too: the tuning stage's noise on them is its own term. vbf is static, so its level over the
  # unkicked run's last cycles holds it; a large capacitor there instead stalls the transient operating point.
  echo ".include \"$dir/holds.sp\""
  echo "Vhold_vbf xvco.vbf 0 dc $vbf"
  # 1 GOhm on every node gives the band bits' kit buffers and the tuning stage's start-up switches an operating
  # point at ff, -40 C; its noise current is some 60 dB under the ring nodes' own
  echo ".option rshunt=1e9"
  echo ".end"
} > "$dir/noise.sp"

# Run the kicked transient and the noise runs side by side
simulate kick & kick_job=$!
simulate noise & noise_job=$!
failed=0
wait "$kick_job" || failed=1
wait "$noise_job" || failed=1
[ "$failed" = 0 ] || exit 1
log "kick and noise runs done, $((SECONDS - start)) s"

# Read the ISF from the kicks, fit the device noise at each bias point, and combine them
"$noise" isf "$dir/kick.txt" --kicks "$dir/kicks.txt" --from "$from" --settle "$settle" --isf "$dir/isf.txt" \
  > "$dir/isf.fig" 2> "$dir/isf.log" || { tail -1 "$dir/isf.log" >&2; exit 1; }
"$noise" sources "$dir/noise" --bias "$dir/bias.txt" --sense a0p,ckp --temp "$SIGNOFF_TEMP" \
  --out "$dir/sources.txt" > "$dir/sources.fig" 2> "$dir/sources.log" || { tail -1 "$dir/sources.log" >&2; exit 1; }
f0=$(figure ring_f0_hz "$dir/isf.fig")
kicks=$(figure ring_kicks "$dir/isf.fig")
"$noise" ring --isf "$dir/isf.txt" --sources "$dir/sources.txt" --f0 "$f0" --band "$band" --vctrl "$vctrl" \
  --kicks "$kicks" --rec "$work/ring.rec" > "$dir/ring.fig" 2> "$dir/ring.log" || { tail -1 "$dir/ring.log" >&2; exit 1; }
cat "$dir/ring.log" >&2

# Print the figures, with the CPU time of the ngspice runs and the steps
cat "$dir/isf.fig" "$dir/sources.fig" "$dir/ring.fig"
for name in ring_band ring_vctrl_v ring_f0_hz ring_white_rad2hz ring_flicker_rad2hz2 ring_kicks ring_bias_points; do
  grep -q "^$name " "$work/ring.rec" || { echo "ring: $name missing from $work/ring.rec" >&2; exit 1; }
done
times > "$dir/times.txt"
cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; ++i) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
                          printf "%.1f", total }' "$dir/times.txt")
echo "ring_cpu_s = $cpu"
echo "ring_wall_s = $((SECONDS - start))"
