#!/usr/bin/env bash
# Front-end noise at the lock point: pump, bias, filter resistor, PFD and divider
set -euo pipefail
usage="usage: frontend.sh WORK VCTRL TRIM (writes WORK/frontend.rec; run from the project root with the SIGNOFF_
variables). The pump's noise is read with UP and DN both on, as in the reset overlap, and es_bias's share is its
devices' part of the same run. The filter resistor's noise is its own part of a .noise of es_lf. The PFD and the
divider each hold their output stages at half the supply for .noise, and short transients give the edges' slopes."
work=${1:?$usage}
vctrl=${2:?$usage}
trim=${3:?$usage}
[[ $vctrl =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "frontend: vctrl '$vctrl' is not a number" >&2; exit 2; }
[[ $trim =~ ^[0-7]$ ]] || { echo "frontend: trim '$trim' is not a code 0 to 7" >&2; exit 2; }
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
: "${SIGNOFF_RFAC:?}" "${SIGNOFF_CFAC:?}" "${SIGNOFF_CORNER:?}"
root=$(pwd)
tool=$root/build/bin/es_frontend
[ -x "$tool" ] || { echo "frontend: $tool is missing (make all)" >&2; exit 1; }
dir=$work/frontend
mkdir -p "$dir"
rm -f "$work/frontend.rec"
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$root/build/spice}"
start=$SECONDS

# Link the corner, the netlist and the kit cells beside the decks, and write the lock point
ln -sf "$SIGNOFF_HEADER" "$dir/header.sp"
ln -sf "$SIGNOFF_NETLIST" "$dir/netlist.sp"
ln -sf "$root/build/kit/asap7_L.sp" "$dir/kit.sp"
printf '.param vctrl_lock=%s t0=%d t1=%d t2=%d\n' "$vctrl" $((trim & 1)) $(((trim >> 1) & 1)) $(((trim >> 2) & 1)) \
  > "$dir/point.sp"

# Run one deck; it must print its done line and no error
run_deck() {
  local deck=$1
  cp "$root/benches/noise/$deck.sp" "$dir/$deck.sp"
  TIMEFORMAT="frontend: $deck: %U s user, %S s system"
  if ! time (cd "$dir" && nice -n "${ES_NICE:-10}" ngspice -b "$deck.sp" > "$deck.log" 2>&1) ||
     ! grep -q "^${deck}_done" "$dir/$deck.log" ||
     grep -qiE '^error|aborted|timestep too small|could not be simulated|failed!' "$dir/$deck.log"; then
    echo "frontend: $deck: simulation failed (see $dir/$deck.log)" >&2
    exit 1
  fi
}

echo "frontend: corner $SIGNOFF_CORNER, vctrl $vctrl V, trim $trim" >&2
for deck in pump_noise resistor_noise pfd_input_hold pfd_output_hold pfd_slope div_hold div_slope; do
  run_deck "$deck"
done

# Check the holds, then turn the spectra and edges into the record
"$tool" thresholds "$dir/pfd_input_hold.log" "$dir/pfd_output_hold.log" "$dir/div_hold.log" \
  --vdd "$SIGNOFF_VDD" --tolerance 0.005
{
  echo "# Front-end noise at $SIGNOFF_CORNER, schematic: .noise with the BSIM-CMG default noise parameters"
  echo "pump_vctrl_v $vctrl"
  echo "pump_trim $trim"
  "$tool" pump "$dir/pump_noise.txt" --from 1e3 --to 3e7 --group .xbias.
  "$tool" resistor "$dir/resistor_noise.txt" --device r.xlf.rz
  # The fb side's firing stack and inverter match the reference side's, so each counts twice
  "$tool" jitter pfd_jitter_s --vdd "$SIGNOFF_VDD" --after 200e-12 \
    --stage "$dir/pfd_input_noise.txt:$dir/pfd_slope.txt:v(xpfd.ya):fall:2" \
    --stage "$dir/pfd_output_noise.txt:$dir/pfd_slope.txt:v(lead):rise:2"
  "$tool" jitter divider_jitter_s --vdd "$SIGNOFF_VDD" --after 500e-12 \
    --stage "$dir/div_latch_noise.txt:$dir/div_slope.txt:v(xf.mb):fall:1" \
    --stage "$dir/div_driver_noise.txt:$dir/div_slope.txt:v(fdiv):rise:1"
  echo "reference_floor_dbc_hz -150  # stated, not simulated"
} > "$dir/frontend.rec"
mv "$dir/frontend.rec" "$work/frontend.rec"
echo "frontend: $work/frontend.rec after $((SECONDS - start)) s" >&2
