#!/usr/bin/env bash
# Ring's phase diffusion under an injected noise current against the ISF's prediction, at tt
# usage: check.sh WORK   (from the project root; about 50 CPU-minutes on two ngspice, outside CI)
set -euo pipefail
work=${1:?usage: check.sh WORK}
root=$(pwd)
noise=$root/build/bin/es_noise
[ -x "$noise" ] || { echo "check: $noise is missing (make all)" >&2; exit 1; }
start=$SECONDS

# the logic's lock point at tt, N = 20
band=7
vctrl=0.3375
# seeded white current into a0p, 4e-22 A^2/Hz one-sided (some 13 times the devices' own white density at that
# node): about 220 fs of timing jitter a cycle, a sample every 2 ps, so flat within 6 % to 50 GHz
seed=1
density=4e-22
step=2e-12
from=2e-9
stop=202e-9
lags=8

log() { echo "check: $*" >&2; }
figure() { sed -n "s/^$1 = //p" "$2"; }

# Write the corner's header and the ring's netlist as sign-off writes them
mkdir -p "$work"
eval "$(bash benches/noise/corner.sh tt "$work/corner")"

# Measure the ISF at the lock point
bash benches/noise/ring.sh "$work" "$band" "$vctrl" > "$work/ring.txt"
log "ISF measured, $((SECONDS - start)) s"

# Write the seeded current and a zero current on the same points
dir=$(cd "$work/ring" && pwd)
"$noise" inject --seed "$seed" --density "$density" --step "$step" --from "$from" --stop "$stop" \
  --out "$dir/injected.sp" > /dev/null
"$noise" inject --seed "$seed" --density "$density" --step "$step" --from "$from" --stop "$stop" --zero \
  --out "$dir/zero.sp" > /dev/null

# Run both long transients side by side
source benches/noise/deck.sh
transient_deck noisy "$stop" "$dir/injected.sp"
transient_deck clean "$stop" "$dir/zero.sp"
simulate noisy & noisy_job=$!
simulate clean & clean_job=$!
failed=0
wait "$noisy_job" || failed=1
wait "$clean_job" || failed=1
[ "$failed" = 0 ] || exit 1
log "noisy and clean runs done, $((SECONDS - start)) s"

# Compare the diffusion of the edges with the ISF's prediction for the density
"$noise" diffusion "$dir/noisy.txt" "$dir/clean.txt" --isf "$dir/isf.txt" --seed "$seed" --density "$density" \
  --step "$step" --from "$from" --settle 3e-9 --lags "$lags" > "$work/check.txt"
cat "$work/check.txt"
times > "$work/times.txt"
awk 'NR == 2 { for (i = 1; i <= 2; ++i) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
               printf "check_cpu_s = %.1f\n", total }' "$work/times.txt"
echo "check_wall_s = $((SECONDS - start))"
