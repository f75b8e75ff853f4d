#!/usr/bin/env bash
# One mismatch seed: the charge a cycle at code 0 and at the trimmed code, at three offsets about each nominal zero
set -euo pipefail
dir=${1:?usage: seed.sh WORK seedN (run from the project root by run.sh, which exports the PUMP_ variables)}
name=${2:?usage: seed.sh WORK seedN}
seed=${name#seed}
[[ $seed =~ ^[0-9]+$ ]] || { echo "seed.sh: '$name' is not seedN" >&2; exit 2; }
: "${PUMP_TRIM:?}" "${PUMP_VLOCK:?}" "${PUMP_OFFSETS_RESET:?}" "${PUMP_OFFSETS_TRIM:?}" "${PUMP_SIGMA_MV:?}"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_HEADER:?}"
root=$(pwd)
char=$root/build/bin/es_char
vdd=$SIGNOFF_VDD
period=4e-9
v_start=$PUMP_VLOCK
source "$root/benches/pump/deck.sh"

# Write this seed's netlist, run both codes on it and take each zero-charge phase between the cycles
mkdir -p "$dir/$name"
"$char" mismatch "$dir/cells.sp" --seed "$seed" --sigma-mv "$PUMP_SIGMA_MV" --copy BUFx2_ASAP7_75t_L=BUFx2_fb \
  --out "$dir/$name/netlist.sp" > /dev/null 2> "$dir/$name/mismatch.log" \
  || { echo "error: $name: $(tail -1 "$dir/$name/mismatch.log")" >&2; exit 1; }
pump_clocks "$name" "$PUMP_OFFSETS_RESET" "$PUMP_OFFSETS_TRIM"
pump_deck "$name" "$dir/$name/netlist.sp" "v(x0.ref) v(x0.fb) i(v.x0.vprobe) v(vc0) v(x0.xcp.dum) v(x1.ref) v(x1.fb) \
  i(v.x1.vprobe) v(vc1) v(x1.xcp.dum)" 0 "$PUMP_TRIM"
pump_run "$name"
: > "$dir/$name/spe.rec"
for front in 0 1; do
  pump_cycles "$name" "$front" --pair "v(x$front.xcp.dum),v(vc$front)"
  kind=$([ "$front" = 0 ] && echo reset || echo trim)
  "$char" zero "$dir/$name/cycles_$front.rec" --max-step 1e-9 --range 1.4e-9 > "$dir/$name/zero_$front.txt" \
    2> "$dir/$name/zero_$front.log" \
    || { echo "error: $name: $(tail -1 "$dir/$name/zero_$front.log")" >&2; exit 1; }
  echo "spe_$kind $seed $(pump_figure zero_phase_s "$dir/$name/zero_$front.txt")" >> "$dir/$name/spe.rec"
  # the dummy node's idle offset from vctrl before the first cycle's pulses
  echo "dum_$kind $seed $(sed -n 's/^pair 0 [^ ]* //p' "$dir/$name/cycles_$front.rec")" >> "$dir/$name/spe.rec"
done
pump_log "$name: zero charge at $(pump_figure zero_phase_s "$dir/$name/zero_0.txt") s (code 0), $(pump_figure zero_phase_s "$dir/$name/zero_1.txt") s (code $PUMP_TRIM), in $(cat "$dir/$name/seconds") s"
