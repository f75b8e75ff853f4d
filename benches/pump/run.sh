#!/usr/bin/env bash
# Pump bench: Icp by code, reference spur, static phase error under mismatch, dynamic gain, dummy node through a
# long pulse, at the band, trim and lock vctrl that the logic chooses at this corner
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; prints the figures as name = number.
set -Eeuo pipefail
trap 'echo "error: pump bench stopped at line $LINENO: $BASH_COMMAND" >&2' ERR

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
bench_start=$SECONDS
char=$root/build/bin/es_char
model=$root/build/bin/es_model
for file in "$char" "$model" "$root/build/kit/asap7_L.sp" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"; do
  [ -f "$file" ] || { echo "error: $file is missing (make all)" >&2; exit 1; }
done
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$root/build/spice}"

ratio=20
fref=250e6
period=4e-9
sigma_mv=15        # threshold offset at one fin; each device gets sigma / sqrt(nfin) x a normal draw
seeds=16
near_ps=10         # the nominal zero-charge runs sit this far either side of the sources' alignment
gain_ps="25 50 100 145"   # phase steps of the dynamic gain about the zero-charge offset, either sign
pulse_ps=400       # the long pulse at code 7
tolerance_ps=1     # the spur run's zero-charge phase at most this far from its cycles at the offset
spur_tries=4
seed_ps=35         # each seed runs each code at its nominal zero-charge offset and this far either side
refine_ps=0.5      # the worst seed's zero-charge phases at most this far from a measured cycle

source "$root/benches/pump/deck.sh"
number() { "$root/build/bin/es_steps" "$@" | sed -n 's/^[a-z_]* = //p'; }
seconds_since() { echo $((SECONDS - $1)); }
source "$root/benches/common/cpu.sh"

# Netlist of every run: the sign-off cells, the kit buffer and its copy for fb
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" BUFx2_ASAP7_75t_L > "$dir/kit.sp"
cat "$SIGNOFF_NETLIST" "$dir/kit.sp" > "$dir/cells.sp"
"$char" mismatch "$dir/cells.sp" --copy BUFx2_ASAP7_75t_L=BUFx2_fb --out "$dir/nominal.sp" > /dev/null

# Check that the devices take delvtrand: the current must move as for a gate moved by the same offset
part_start=$SECONDS
mkdir -p "$dir/delvtrand"
ln -sf "$SIGNOFF_HEADER" "$dir/delvtrand/header.sp"
cp benches/pump/delvtrand.sp "$dir/delvtrand/delvtrand.sp"
( cd "$dir/delvtrand" && nice -n "${ES_NICE:-10}" ngspice -b delvtrand.sp > run.log 2>&1 ) && grep -q '^delvtrand_done' "$dir/delvtrand/run.log" \
  || { echo "error: the delvtrand check did not run" >&2; tail -5 "$dir/delvtrand/run.log" >&2; exit 1; }
"$char" delvtrand "$dir/delvtrand/run.log" > "$dir/delvtrand/figures.txt"
delvtrand_seconds=$(seconds_since $part_start)
pump_log "delvtrand moves the current as a gate shift: $(pump_figure delvtrand_nmos_gate_ratio "$dir/delvtrand/figures.txt") (nmos), $(pump_figure delvtrand_pmos_gate_ratio "$dir/delvtrand/figures.txt") (pmos)"

# Band, trim and lock vctrl that the logic chooses, through a partial characterisation; its pump job is the DC
# table of Icp by code. 4 ps band steps: the code and lock point need no finer ring.
char_step=4e-12
source "$root/benches/common/codes.sh"
part_start=$SECONDS
codes_shared "$dir/model" $ratio "$char_step"
codes_seconds=$(seconds_since $part_start)
v_mid=$(sed -n 's/^pre_level 1 //p' "$params")
[ -n "$v_mid" ] || { echo "error: no V_mid (pre_level 1) in $params" >&2; exit 1; }

# Icp by code from the characterisation's DC table, and at the trimmed code and code 7 at the lock point
table=$dir/model/char/pump.rec
"$char" icp "$table" --vmid "$v_mid" --code "$trim" --vctrl "$v_start" > "$dir/icp_trim.txt"
"$char" icp "$table" --vmid "$v_mid" --code 7 --vctrl "$v_start" > "$dir/icp_7.txt"
icp_up=$(pump_figure icp_up_a "$dir/icp_trim.txt")
icp_dn=$(pump_figure icp_dn_a "$dir/icp_trim.txt")

# Oscillator's local gain at the lock point, from the band's table of the same characterisation
"$model" linear "$params" --band "$band" --trim "$trim" --ratio $ratio > "$dir/linear.txt" 2> "$dir/linear.log" \
  || { echo "error: es_model linear failed" >&2; tail -3 "$dir/linear.log" >&2; exit 1; }
kvco_ghz=$(pump_figure kvco_ghz_per_v "$dir/linear.txt")
pump_log "band $band, trim $trim, lock vctrl $v_start V, Kvco $kvco_ghz GHz/V, Icp $icp_up / $icp_dn A"

# Zero-charge offsets at code 0 and the trimmed code: two cycles, fb behind and ahead of ref at the sources
part_start=$SECONDS
offsets=$(number product a -$near_ps 1e-12),$(number product b $near_ps 1e-12)
pump_clocks zero "$offsets" "$offsets"
pump_deck zero "$dir/nominal.sp" "v(x0.ref) v(x0.fb) i(v.x0.vprobe) v(x1.ref) v(x1.fb) i(v.x1.vprobe)" 0 "$trim"
pump_log "zero-charge run: code 0 and $trim, fb -$near_ps and +$near_ps ps at the sources"
pump_run zero
for front in 0 1; do
  pump_cycles zero $front
  "$char" zero "$dir/zero/cycles_$front.rec" --range 1.4e-9 > "$dir/zero/zero_$front.txt"
done
offset_reset=$(pump_figure zero_offset_s "$dir/zero/zero_0.txt")
offset_trim=$(pump_figure zero_offset_s "$dir/zero/zero_1.txt")
zero_seconds=$(seconds_since $part_start)
pump_log "zero charge at $(pump_figure zero_phase_s "$dir/zero/zero_0.txt") s (code 0), $(pump_figure zero_phase_s "$dir/zero/zero_1.txt") s (code $trim) at the detector"

# Spur and gain run at the trimmed code: six cycles at the offset, whose last four give the ripple, then the
# gain's phase steps about it. The next offset, while the charge a cycle is off zero, comes from the run's own
# cycles from the sixth on.
spur_run() { # spur_run NAME OFFSET
  local name=$1 zero=$2 list step
  list=$zero,$zero,$zero,$zero,$zero,$zero
  for step in $gain_ps; do list=$list,$(number sum o "$zero" "$(number product s -$step 1e-12)"); done
  for step in $gain_ps; do list=$list,$(number sum o "$zero" "$(number product s $step 1e-12)"); done
  pump_clocks "$name" "$list"
  pump_deck "$name" "$dir/nominal.sp" "v(x0.ref) v(x0.fb) i(v.x0.vprobe) v(vc0)" "$trim"
  pump_run "$name"
  pump_cycles "$name" 0
  "$char" zero "$dir/$name/cycles_0.rec" --cycles 5,6,7,8,9,10,11,12,13 \
    --tolerance "$(number product t $tolerance_ps 1e-12)" --max-step 1e-9 --range 1.4e-9 > "$dir/$name/zero.txt"
}

# Long pulse at code 7, UP then DN, each followed by two cycles at the zero-charge offset
pulse_run() {
  local up down
  up=$(number sum o "$offset_trim" "$(number product s -$pulse_ps 1e-12)")
  down=$(number sum o "$offset_trim" "$(number product s $pulse_ps 1e-12)")
  pump_clocks pulse "$offset_trim,$up,$offset_trim,$offset_trim,$down,$offset_trim,$offset_trim"
  pump_deck pulse "$dir/nominal.sp" "v(x0.ref) v(x0.fb) i(v.x0.vprobe) v(vc0) v(x0.xcp.dum) v(x0.lag) v(x0.lead)" 7
  pump_run pulse
  pump_cycles pulse 0 --pair "v(x0.xcp.dum),v(vc0)" --up "v(x0.lag)" --dn "v(x0.lead)"
  "$char" pulse "$dir/pulse/cycles_0.rec" --icp-up "$(pump_figure icp_up_a "$dir/icp_7.txt")" \
    --icp-dn "$(pump_figure icp_dn_a "$dir/icp_7.txt")" --base 0 --up-cycle 1 --dn-cycle 4 --after 2 \
    > "$dir/pulse/figures.txt"
}

# Run the spur run and the pulse run side by side
part_start=$SECONDS
pump_log "spur and gain run beside the pulse run at code 7"
pulse_run &
pulse_pid=$!
spur=spur1
spur_run $spur "$offset_trim"
tries=1
while :; do
  residual=$(number product r "$(pump_figure zero_step_s "$dir/$spur/zero.txt")" 1e12)
  pump_log "$spur: the charge a cycle is $residual ps from zero"
  [ "$(pump_figure zero_within "$dir/$spur/zero.txt")" = 1 ] && break
  # A design whose charge will not null still gets its ripple read, with the residual printed beside it
  [ "$tries" -lt $spur_tries ] || { pump_log "the charge a cycle is still $residual ps from zero after $tries runs"; break; }
  tries=$((tries + 1))
  next=spur$tries
  spur_run $next "$(pump_figure zero_offset_s "$dir/$spur/zero.txt")"
  spur=$next
done
offset_trim=$(pump_figure zero_offset_s "$dir/$spur/zero.txt")
wait $pulse_pid || { echo "error: the pulse run failed" >&2; exit 1; }
spur_seconds=$(seconds_since $part_start)

# Ripple of vctrl over cycles 2 to 5, the spur it makes with the local gain, and the dynamic gain
from=$(number sum f "$(sed -n 's/^cycle 2 \([^ ]*\) .*/\1/p' "$dir/$spur/cycles_0.rec")" "$(number product h $period -0.5)")
"$char" ripple "$dir/$spur/wave.txt" --sig "v(vc0)" --freq $fref --from "$from" --cycles 4 > "$dir/ripple.txt"
ripple_v=$(number product v "$(pump_figure ripple_uv "$dir/ripple.txt")" 1e-6)
"$char" spur --kvco "$(number product k "$kvco_ghz" 1e9)" --ripple "$ripple_v" --fref $fref > "$dir/spur.txt"
"$char" gain "$dir/$spur/cycles_0.rec" --icp-up "$icp_up" --icp-dn "$icp_dn" --from 20e-12 --to 150e-12 \
  --zero "$(sed -n 's/^cycle 5 [^ ]* \([^ ]*\) .*/\1/p' "$dir/$spur/cycles_0.rec")" > "$dir/gain.txt"

# Mismatch seeds, two at a time, each code at three offsets about its nominal zero
part_start=$SECONDS
about() { # about OFFSET: the offset and seed_ps either side, comma-separated
  echo "$(number sum a "$1" "$(number product s -$seed_ps 1e-12)"),$1,$(number sum b "$1" "$(number product s $seed_ps 1e-12)")"
}
export PUMP_TRIM=$trim PUMP_VLOCK=$v_start PUMP_SIGMA_MV=$sigma_mv
export PUMP_OFFSETS_RESET=$(about "$offset_reset") PUMP_OFFSETS_TRIM=$(about "$offset_trim")
pump_log "mismatch: $seeds seeds, delvtrand = $sigma_mv mV / sqrt(nfin) x a normal draw on every device"
bash benches/common/pool.sh 2 benches/pump/seed.sh "$dir" $(seq -f 'seed%g' 1 $seeds)
cat "$dir"/seed*/spe.rec > "$dir/spe_seeds.rec"
"$char" worst "$dir/spe_seeds.rec" > "$dir/worst_seeds.txt"
mismatch_seconds=$(seconds_since $part_start)

# Refine the worst seed's zero-charge phases: one cycle at each estimate, until the estimate lies within
# refine_ps of a measured cycle
part_start=$SECONDS
worst=seed$(pump_figure spe_seed "$dir/worst_seeds.txt")
refines=0
while :; do
  refines=$((refines + 1))
  name=refine$refines
  pump_clocks $name "$(pump_figure zero_offset_s "$dir/$worst/zero_0.txt")" "$(pump_figure zero_offset_s "$dir/$worst/zero_1.txt")"
  pump_deck $name "$dir/$worst/netlist.sp" "v(x0.ref) v(x0.fb) i(v.x0.vprobe) v(x1.ref) v(x1.fb) i(v.x1.vprobe)" 0 "$trim"
  pump_run $name
  within=1
  stuck=0
  for front in 0 1; do
    pump_cycles $name $front --index-from $((2 + refines))
    cat "$dir/$name/cycles_$front.rec" >> "$dir/$worst/cycles_$front.rec"
    # A zero that the search can't place (held at the clocks' reach, two cycles at one phase) keeps the last
    # estimate: the static phase error is then printed as not refined, and the spur above stands
    if "$char" zero "$dir/$worst/cycles_$front.rec" --tolerance "$(number product t $refine_ps 1e-12)" \
      --max-step 1e-9 --range 1.4e-9 > "$dir/$name/zero_$front.txt" 2> "$dir/$name/zero_$front.log"; then
      mv "$dir/$name/zero_$front.txt" "$dir/$worst/zero_$front.txt"
      [ "$(pump_figure zero_within "$dir/$worst/zero_$front.txt")" = 1 ] || within=0
    else
      pump_log "$worst, refinement $refines: $(tail -n 1 "$dir/$name/zero_$front.log"); the last estimate stands"
      within=0
      stuck=1
    fi
  done
  pump_log "$worst, refinement $refines: zero charge at $(pump_figure zero_phase_s "$dir/$worst/zero_0.txt") s (code 0), $(pump_figure zero_phase_s "$dir/$worst/zero_1.txt") s (code $trim)"
  [ $within = 1 ] && break
  [ $stuck = 0 ] || break
  [ $refines -lt 3 ] || { pump_log "$worst: not within $refine_ps ps of a measured cycle after 3 refinements"; break; }
done
{
  grep -v "^spe_[a-z]* ${worst#seed} " "$dir/spe_seeds.rec"
  echo "spe_reset ${worst#seed} $(pump_figure zero_phase_s "$dir/$worst/zero_0.txt")"
  echo "spe_trim ${worst#seed} $(pump_figure zero_phase_s "$dir/$worst/zero_1.txt")"
} > "$dir/spe.rec"
"$char" worst "$dir/spe.rec" > "$dir/worst.txt"
refine_seconds=$(seconds_since $part_start)

# Figures
{
  echo "band = $band"
  echo "trim = $trim"
  echo "vctrl_lock_v = $v_start"
  echo "vmid_v = $v_mid"
  grep -E '^icp_(min_ua|max_ua|span|mismatch_pct|mismatch_code|mismatch_vctrl_v) = ' "$dir/icp_trim.txt"
  "$root/build/bin/es_steps" product icp_trim_up_ua "$icp_up" 1e6
  "$root/build/bin/es_steps" product icp_trim_dn_ua "$icp_dn" 1e6
  cat "$dir/spur.txt"
  echo "ripple_uv = $(pump_figure ripple_uv "$dir/ripple.txt")"
  echo "kvco_ghz_per_v = $kvco_ghz"
  echo "spur_residual_ps = $residual"
  echo "spur_runs = $tries"
  grep -E '^spe_' "$dir/worst.txt"
  echo "spe_refined_seed = ${worst#seed}"
  echo "spe_refined_runs = $refines"
  echo "spe_refined_within = $within"
  "$root/build/bin/es_steps" product spe_unrefined_ps "$(pump_figure spe_ps "$dir/worst_seeds.txt")" 1
  cat "$dir/gain.txt"
  cat "$dir/pulse/figures.txt"
  cat "$dir/delvtrand/figures.txt"
  echo "sigma_mv = $sigma_mv"
  echo "codes_s = $codes_seconds"
  echo "delvtrand_s = $delvtrand_seconds"
  echo "zero_s = $zero_seconds"
  echo "spur_pulse_s = $spur_seconds"
  echo "mismatch_s = $mismatch_seconds"
  echo "refine_s = $refine_seconds"
  echo "bench_s = $((SECONDS - bench_start))"
} | tee "$dir/figures.txt"
cpu_report pump
