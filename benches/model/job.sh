#!/usr/bin/env bash
# One characterisation job
set -euo pipefail
work=${1:?usage: job.sh WORK precharge|pfd|pump|fmax|bandN (WORK made by benches/vco/setup.sh)}
job=${2:?usage: job.sh WORK JOB}
root=$(pwd)
char=$root/build/bin/es_char
start=$SECONDS

# Run one deck in the work folder; it must print its done line
run_deck() {
  local deck=$1
  cp "$root/$2" "$work/$deck.sp"
  # a failed operating point leaves its old values printed: any abort fails the deck
  if ! (cd "$work" && nice -n "${ES_NICE:-10}" ngspice -b "$deck.sp" > "$deck.log" 2>&1) || ! grep -q "^${deck}_done" "$work/$deck.log" ||
     grep -qiE 'aborted|timestep too small|could not be simulated' "$work/$deck.log"; then
    echo "char: $deck: simulation failed (see $work/$deck.log)" >&2
    exit 1
  fi
}

case $job in
  precharge)
    run_deck precharge benches/model/precharge.sp
    "$char" reached "$work/precharge_wave.txt" --stop 200e-9 > /dev/null 2> "$work/precharge.measure"
    "$char" settle "$work/precharge_wave.txt" --sig 'v(xlf.c1n)' --from 2e-9 --levels "$work/levels.rec" --level 2 \
      > "$work/precharge.rec" 2>> "$work/precharge.measure" ;;
  pfd)
    run_deck pfd benches/model/pfd.sp
    "$char" reached "$work/pfd_wave.txt" --stop 21e-9 > /dev/null 2> "$work/pfd.measure"
    "$char" pfd "$work/pfd_wave.txt" --vdd "$SIGNOFF_VDD" --ref 'v(ref)' --fb 'v(fb)' --up 'v(lead)' --dn 'v(lag)' \
      > "$work/pfd.rec" 2>> "$work/pfd.measure" ;;
  pump)
    run_deck pump benches/pump/pump.sp
    grep -E '^(point|leak) ' "$work/pump.log" > "$work/pump.rec" ;;
  *)
    exec bash benches/vco/job.sh "$work" "$job" ;;
esac
echo "char: $job done in $((SECONDS - start)) s" >&2
