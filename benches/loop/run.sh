#!/usr/bin/env bash
# Closed-loop bench: transistor run and settling run at one corner
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; prints the loop figures as name = number.
set -Eeuo pipefail
trap 'echo "error: loop bench stopped at line $LINENO: $BASH_COMMAND" >&2' ERR

root=$(pwd)
source "$root/benches/common/cpu.sh"
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
bench_start=$SECONDS
measure=$root/build/bin/es_measure
steps=$root/build/bin/es_steps
model=$root/build/bin/es_model
characterise=$root/benches/model/characterise.sh
cosim=$root/build/cosim/es_mash_cosim.vvp
for file in "$measure" "$steps" "$characterise" "$cosim" "$root/build/kit/asap7_L.sp" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"; do
  [ -f "$file" ] || { echo "error: $file is missing (make all)" >&2; exit 1; }
done

# The loop bench is the sign-off's longest chain: its runs, its own characterisation's among them, go at the
# ordinary priority, and the block runs of the benches beside it (ES_NICE unset: nice 10) yield to them
export ES_NICE=0

ratio=20
fref=250e6
period=4e-9
target=5e9          # ratio x fref
step_ps=60          # reference ahead of fdiv at the first edge after the release
rise=20e-12         # reference source edges
release_min=8e-9    # ring started and divider running before the release
cycles=20           # transistor run: a 30-cycle run at tt crossed zero at cycle 11, held -18 ps from 20 on
settle_cycles=100
crossover=5.5e6     # trim by search only

log() { echo "loop: $*" >&2; }
figure() { sed -n "s/^$1 = //p" "$2"; }
number() { "$steps" "$@" | sed -n 's/^[a-z_]* = //p'; }

# Kit cells used by the parents and the benches
cells=$(cat circuits/es_pll.sp circuits/es_vco.sp circuits/es_mmd.sp benches/loop/pll_tb.sp \
  benches/loop/settle_tb.sp | grep -o '[A-Za-z0-9]*_ASAP7_75t_L' | sort -u)
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" $cells > "$dir/kit.sp"

# Write one run's deck: deck NAME BODY TSTOP START PARAMS...; START is the start set, signals to save in $saves
deck() {
  local name=$1 body=$2 tstop=$3 start=$4; shift 4
  mkdir -p "$dir/$name"
  {
    echo "* Euphony-Spread loop bench: $name"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$dir/kit.sp\""
    for parent in es_vco es_mmd es_pll; do echo ".include \"$root/circuits/$parent.sp\""; done
    for assignment in "$@"; do echo ".param $assignment"; done
    echo ".model mash d_cosim(simulation=\"ivlng\" sim_args=[\"$cosim\"] delay=10p)"
    [ -f "$dir/$name/extra.sp" ] && echo ".include \"$dir/$name/extra.sp\""
    echo ".include \"$start\""
    echo ".include \"$root/benches/loop/$body\""
    echo ".option method=trap klu abstol=1e-10 chgtol=1e-15 vntol=1e-5"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p $tstop 0 4p uic"
    echo "wrdata $dir/$name/wave.txt $saves"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/$name/deck.sp"
}

# Run one deck; fail on an ngspice error or a run cut short
simulate() {
  local name=$1 tstop=$2 start=$SECONDS
  ( cd "$dir/$name" && nice -n "${ES_NICE:-10}" ngspice -b deck.sp > run.log 2>&1 ) \
    || { echo "error: ngspice failed in $name" >&2; tail -20 "$dir/$name/run.log" >&2; exit 1; }
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$dir/$name/run.log"; then
    echo "error: $name: $(grep -iE '^(error|fatal)|aborted|timestep too small' "$dir/$name/run.log" | head -1)" >&2
    exit 1
  fi
  [ -s "$dir/$name/wave.txt" ] || { echo "error: $name wrote no waveform" >&2; exit 1; }
  "$steps" reached "$dir/$name/wave.txt" --stop "$tstop" > /dev/null 2> "$dir/$name/reached.log" \
    || { echo "error: $name: $(tail -1 "$dir/$name/reached.log")" >&2; exit 1; }
  echo $((SECONDS - start)) > "$dir/$name/seconds"
  log "$name: $(cat "$dir/$name/seconds") s"
}

bits() { # bits PREFIX WIDTH CODE
  local i; for ((i = 0; i < $2; i++)); do echo "bit_$1$i=$(( ($3 >> i) & 1 ))"; done
}

# Operating point of the reference buffer, control buffers, PFD, pump, bias and filter with vctrl held at V and
# the pump at trim K; its node voltages are the start set of both lock runs, vdd included, so that no capacitor
# to a supply starts charged (the ring and the divider have none and start from uic)
operating_point() { # operating_point NAME V K
  local name=$1 v=$2 k=$3
  mkdir -p "$dir/$name"
  {
    echo ".model osc_fit d_osc(cntl_array=[0 $vdd] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"
    echo "Vhold vctrl 0 $v"
  } > "$dir/$name/extra.sp"
  {
    echo "* Euphony-Spread loop bench: operating point with vctrl at $v V, trim $k"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$dir/kit.sp\""
    echo ".param $(bits t 3 "$k" | tr '\n' ' ') vpre=$v tref=1n trel=1"
    echo ".include \"$dir/$name/extra.sp\""
    echo ".include \"$root/benches/loop/settle_tb.sp\""
    # 1 GOhm on every node lets the kit buffers converge at ff, -40 C; it sets only the starting state
    echo ".option rshunt=1e9"
    echo ".control"
    echo "op"
    echo "print all > $dir/$name/op.txt"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/$name/deck.sp"
  ( cd "$dir/$name" && nice -n "${ES_NICE:-10}" ngspice -b deck.sp > run.log 2>&1 ) \
    || { echo "error: operating point $name failed" >&2; tail -5 "$dir/$name/run.log" >&2; exit 1; }
  "$steps" start-set "$dir/$name/op.txt" --pll "$dir/$name/start_pll.sp" --settle "$dir/$name/start_settle.sp" \
    > "$dir/$name/start.txt" 2> "$dir/$name/start.log" \
    || { echo "error: no start set from $name: $(tail -1 "$dir/$name/start.log")" >&2; exit 1; }
  log "operating point $name at $v V, trim $k: pbu $(figure pbu_dc_v "$dir/$name/start.txt") V, dum $(figure dum_offset_mv "$dir/$name/start.txt") mV from vctrl"
}

# Open-loop run of the whole analog part: frequency of clk_out after start-up, mean vctrl, push of the ring's start.
# The ring's start from uic pushes charge into vctrl within 20 ps, so vctrl starts JUMP below the C1 node.
open_run() { # open_run NAME BAND TRIM VCTRL TSTOP START JUMP
  local name=$1 band=$2 trim=$3 v=$4 tstop=$5 start=$6 jump=$7 initial
  saves="v(clk_out) v(fdiv) v(xpll.ref) v(refsrc) v(xpll.vctrl)"
  deck "$name" pll_tb.sp "$tstop" "$start" $(bits b 4 "$band") $(bits t 3 "$trim") "vpre=$v" "jump=$jump" \
    "tref=0.5n" "trel=1"
  simulate "$name" "$tstop"
  "$measure" freq "$dir/$name/wave.txt" --sig "v(clk_out)" --from 1n > "$dir/$name/freq.txt" 2>> "$dir/$name/measure.log"
  "$measure" level "$dir/$name/wave.txt" --sig "v(xpll.vctrl)" --from 1n > "$dir/$name/mean.txt" 2>> "$dir/$name/measure.log"
  initial=$(number sum initial "$v" "$(number product minus "$jump" -1)")
  "$steps" push "$dir/$name/wave.txt" --sig "v(xpll.vctrl)" --at 20e-12 --initial "$initial" > "$dir/$name/push.txt"
  echo "$v $(figure freq_hz "$dir/$name/freq.txt")" > "$dir/$name/point"
  echo "$(figure mean_v "$dir/$name/mean.txt") $(figure freq_hz "$dir/$name/freq.txt")" > "$dir/$name/mean_point"
}

# Push of the ring's start on vctrl: a 0.1 ns run from the start set
push_run() { # push_run BAND TRIM VCTRL START
  saves="v(xpll.vctrl)"
  deck push pll_tb.sp 0.1e-9 "$4" $(bits b 4 "$1") $(bits t 3 "$2") "vpre=$3" "jump=0" "tref=0.5n" "trel=1"
  simulate push 0.1e-9
  "$steps" push "$dir/push/wave.txt" --sig "v(xpll.vctrl)" --at 20e-12 --initial "$3" > "$dir/push/push.txt"
  jump=$(figure push_v "$dir/push/push.txt")
  log "vctrl start-up push: $jump V"
}

# Run open-loop runs side by side, at most four at once; fail if any failed
open_runs() { # open_runs BAND TRIM TSTOP START JUMP NAME:VCTRL...
  local band=$1 trim=$2 tstop=$3 start=$4 jump=$5 pids=() run; shift 5
  [ $# -le 4 ] || { echo "error: $# open-loop runs at once, at most 4" >&2; exit 1; }
  for run in "$@"; do
    open_run "${run%%:*}" "$band" "$trim" "${run#*:}" "$tstop" "$start" "$jump" &
    pids+=($!)
  done
  for run in "${pids[@]}"; do wait "$run" || { echo "error: an open-loop run failed" >&2; exit 1; }; done
}

# Block measurements of this corner for the model, Icp by code among them, and the band, trim and lock vctrl that
# the logic's search and gain count choose (benches/common/codes.sh). The bands' step stays at 3 ps: the model's lock
# point must match the transistor run's within a fraction of a mV, and 4 ps moves the ring by 0.04 %.
char_step=3e-12
source "$root/benches/common/codes.sh"

# Band by binary search on open-loop runs at V_mid; the trim follows from the measured Icp by code once the preset
# runs have measured the gain. Stands in only where the model is not built.
codes_by_search() {
  v_start=$vmid
  : > "$dir/bands.txt"
  local next=8
  while [ -n "$next" ]; do
    open_run "band$next" "$next" 4 "$v_start" 2.5e-9 "$dir/op_start/start_pll.sp" 0
    echo "$next $(figure freq_hz "$dir/band$next/freq.txt")" >> "$dir/bands.txt"
    log "band $next at V_mid: $(figure freq_hz "$dir/band$next/freq.txt") Hz"
    "$steps" band "$dir/bands.txt" --target $target > "$dir/band_choice.txt"
    next=$(figure next "$dir/band_choice.txt")
  done
  band=$(figure band "$dir/band_choice.txt")
  trim=pending
  log "band $band by search"
}

# Choose band and trim
vmid=$(number product vmid "$vdd" 0.5)
codes_characterise "$dir/model" "$char_step"
if [ -x "$model" ]; then
  codes_from_model "$dir/model" $ratio "$char_step"
  operating_point op_start "$v_start" "$trim"
  source_of_codes=model
else
  log "es_model is not built: band by search, trim from the measured pump current"
  operating_point op_start "$vmid" 4
  codes_by_search
  source_of_codes=search
fi

# Preset: four short open-loop runs about the start value side by side, then secant steps; each run starts vctrl
# below the C1 node by the ring's push, so the preset is the vctrl that both meet at
trim_open=$([ "$trim" = pending ] && echo 4 || echo "$trim")
preset_start=$SECONDS
push_run "$band" "$trim_open" "$v_start" "$dir/op_start/start_pll.sp"
first=()
for offset in -0.012 -0.004 0.004 0.012; do
  first+=("pre${offset/-/m}:$(number sum v "$v_start" "$offset")")
done
open_runs "$band" "$trim_open" 3e-9 "$dir/op_start/start_pll.sp" "$jump" "${first[@]}"
: > "$dir/points.txt"
: > "$dir/mean_points.txt"
for run in "${first[@]}"; do
  cat "$dir/${run%%:*}/point" >> "$dir/points.txt"
  cat "$dir/${run%%:*}/mean_point" >> "$dir/mean_points.txt"
done
"$steps" preset "$dir/points.txt" --target $target --tolerance-mv 0.2 --spacing 0.005 > "$dir/preset.txt"
tries=0
while :; do
  vpre=$(figure vctrl_v "$dir/preset.txt")
  slope=$(figure slope_hz_per_v "$dir/preset.txt")
  tries=$((tries + 1))
  [ "$tries" -le 6 ] || { echo "error: no preset within 0.2 mV after 6 runs" >&2; exit 1; }
  open_run "pre$tries" "$band" "$trim_open" "$vpre" 3e-9 "$dir/op_start/start_pll.sp" "$jump"
  cat "$dir/pre$tries/point" >> "$dir/points.txt"
  cat "$dir/pre$tries/mean_point" >> "$dir/mean_points.txt"
  "$steps" preset "$dir/points.txt" --target $target --tolerance-mv 0.2 --spacing 0.005 > "$dir/preset.txt"
  log "preset $vpre V: $(figure freq_hz "$dir/pre$tries/freq.txt") Hz, $(figure last_error_mv "$dir/preset.txt") mV from the target (Kvco $slope Hz/V)"
  [ "$(figure done "$dir/preset.txt")" = 1 ] && break
done
slope=$(figure slope_hz_per_v "$dir/preset.txt")
last_point=$(cat "$dir/pre$tries/mean_point")

# Trim by search: the code nearest Icp R = 2 pi N fc / |Kvco| on the measured pump table
if [ "$trim" = pending ]; then
  r=$(sed -n 's/^lf_r_ohm[[:space:]]*\([^[:space:]#]*\).*/\1/p' "$params")
  [ -n "$r" ] || { echo "error: no lf_r_ohm record in $params" >&2; exit 1; }
  "$steps" trim "$params" --vctrl "$vpre" --kvco "$slope" --ratio $ratio --crossover $crossover --r "$r" \
    > "$dir/trim.txt"
  trim=$(figure trim "$dir/trim.txt")
  log "trim $trim by search: Icp $(figure icp_ua "$dir/trim.txt") uA for $(figure wanted_ua "$dir/trim.txt") uA"
fi

# Start sets at the preset for the transistor run and, 1 mV off with trim one step low, for the settling run
settle_trim=$(( trim > 0 ? trim - 1 : 0 ))
settle_vpre=$(number sum v "$vpre" 0.001)
operating_point op_final "$vpre" "$trim" &
op_pid=$!
operating_point op_settle "$settle_vpre" "$settle_trim"
wait $op_pid || { echo "error: operating point at the preset failed" >&2; exit 1; }

# Settling run: transistor PFD, pump, filter and bias; oscillator and divider fitted to the open-loop runs, the
# last run first, each other at least 5 mV from every point kept
{ echo "$last_point"; grep -vxF "$last_point" "$dir/mean_points.txt" || true; } > "$dir/fit_points.txt"
fit=$("$steps" fit "$dir/fit_points.txt" --ratio $ratio --vdd "$vdd" --spacing 0.005)
"$measure" edges "$dir/pre$tries/wave.txt" --sig "v(refsrc)" > "$dir/pre$tries/source_edges.txt" 2>> "$dir/pre$tries/measure.log"
"$measure" edges "$dir/pre$tries/wave.txt" --sig "v(xpll.ref)" > "$dir/pre$tries/reference_edges.txt" 2>> "$dir/pre$tries/measure.log"
buffer=$(number buffer --source "$dir/pre$tries/source_edges.txt" --reference "$dir/pre$tries/reference_edges.txt" \
  --before 3e-9 --period $period)
release_s=6e-9     # settling run: the pump's start from uic has settled
"$steps" settle-timing --release $release_s --freq "${last_point#* }" --slope "$slope" --vpreset "${last_point% *}" \
  --vstart "$settle_vpre" --ratio $ratio --buffer "$buffer" --step-ps $step_ps --period $period --rise $rise \
  --cycles $settle_cycles > "$dir/settle_timing.txt"
mkdir -p "$dir/settling"
echo ".model osc_fit d_osc($fit duty_cycle=0.5 init_phase=$(figure osc_phase_deg "$dir/settle_timing.txt") rise_delay=1e-12 fall_delay=1e-12)" \
  > "$dir/settling/extra.sp"
echo ".ic v(vctrl)={vpre} v(xlf.c1n)={vpre}" >> "$dir/settling/extra.sp"
tstop_s=$(figure stop_s "$dir/settle_timing.txt")
saves="v(fdiv) v(ref) v(vctrl) v(xcp.dum) v(xcp.pbu)"
deck settling settle_tb.sp "$tstop_s" "$dir/op_settle/start_settle.sp" $(bits t 3 "$settle_trim") \
  "vpre=$settle_vpre" "jump=0" "tref=$(figure reference_start_s "$dir/settle_timing.txt")" "trel=$release_s"
log "settling run: $settle_cycles reference cycles, trim $settle_trim, preset $settle_vpre V, beside the long runs"
simulate settling "$tstop_s" &
settling_pid=$!

# Long open-loop run at the preset from the transistor run's start set: checks the preset, gives the fdiv edges
# Seed its secant with the four wide runs alone: the short runs near the target read the ring some 0.5 mV faster
# than a long run at ss, and beside them the secant stalled on the long runs' own error
head -4 "$dir/points.txt" > "$dir/long_points.txt"
long=0
while :; do
  long=$((long + 1))
  [ "$long" -le 3 ] || { echo "error: the preset is $error_mv mV from the target after 3 long runs" >&2; exit 1; }
  open_run open "$band" "$trim" "$vpre" "$(number sum t $release_min 7e-9)" "$dir/op_final/start_pll.sp" "$jump"
  cat "$dir/open/point" >> "$dir/long_points.txt"
  "$steps" preset "$dir/long_points.txt" --target $target --tolerance-mv 0.3 --spacing 0.005 > "$dir/long_preset.txt"
  error_mv=$(figure last_error_mv "$dir/long_preset.txt")
  log "long open-loop run at $vpre V: $(figure freq_hz "$dir/open/freq.txt") Hz, $error_mv mV from the target"
  [ "$(figure done "$dir/long_preset.txt")" = 1 ] && break
  vpre=$(figure vctrl_v "$dir/long_preset.txt")
  operating_point op_final "$vpre" "$trim"
done
slope=$(figure slope_hz_per_v "$dir/long_preset.txt")
preset_seconds=$((SECONDS - preset_start))
log "preset search and long run: $preset_seconds s"

# Phase step: released between two fdiv edges, the reference edge at the PFD step_ps ahead of the second
open=$dir/open
"$measure" edges "$open/wave.txt" --sig "v(fdiv)" > "$open/fdiv_edges.txt" 2>> "$open/measure.log"
"$measure" edges "$open/wave.txt" --sig "v(refsrc)" > "$open/source_edges.txt" 2>> "$open/measure.log"
"$measure" edges "$open/wave.txt" --sig "v(xpll.ref)" > "$open/reference_edges.txt" 2>> "$open/measure.log"
"$steps" timing --fdiv "$open/fdiv_edges.txt" --source "$open/source_edges.txt" --reference "$open/reference_edges.txt" \
  --release $release_min --step-ps $step_ps --period $period --rise $rise --cycles $cycles > "$dir/timing.txt"
release=$(figure release_s "$dir/timing.txt")
tref=$(figure reference_start_s "$dir/timing.txt")
tstop=$(figure stop_s "$dir/timing.txt")
log "release at $release s, fdiv edge $(figure fdiv_edge_s "$dir/timing.txt") s, reference from $tref s"

# Transistor run: every block transistors, from the start set at the preset
saves="v(clk_out) v(fdiv) v(xpll.ref) v(xpll.vctrl) v(xpll.xcp.dum) v(xpll.xcp.pbu) v(vdd) i(vdd)"
deck transistor pll_tb.sp "$tstop" "$dir/op_final/start_pll.sp" $(bits b 4 "$band") $(bits t 3 "$trim") \
  "vpre=$vpre" "jump=$jump" "tref=$tref" "trel=$release"
log "transistor run: $cycles reference cycles, band $band, trim $trim, preset $vpre V"
simulate transistor "$tstop" &
transistor_pid=$!

# Logic power beside the runs
bash flow/logic_power.sh "$fref" 0 "$dir/logic" 0 $ratio > "$dir/logic.txt" 2> "$dir/logic.log" \
  || { echo "error: logic power estimate failed" >&2; tail -5 "$dir/logic.log" >&2; exit 1; }

# Model: the same phase step from the same codes, started at its own lock vctrl of this band and trim, so that
# it too starts in frequency lock; and from the transistor run's preset, where its tuning's offset adds a
# frequency step
if [ "$source_of_codes" = model ]; then
  "$model" linear "$params" --band "$band" --trim "$trim" --ratio $ratio > "$dir/model/linear.txt" \
    2> "$dir/model/linear.log" || { echo "error: es_model linear failed" >&2; exit 1; }
  v_model=$(figure vctrl_lock_v "$dir/model/linear.txt")
  for start in locked:$v_model preset:$vpre; do
    "$model" step "$params" --band "$band" --trim "$trim" --ratio $ratio --vctrl "${start#*:}" --vc1 "${start#*:}" \
      --step-ps $step_ps --release "$release" --cycles $cycles --out "$dir/model/phase_${start%%:*}.txt" \
      2> "$dir/model/step_${start%%:*}.log" \
      || { echo "error: es_model step failed" >&2; tail -5 "$dir/model/step_${start%%:*}.log" >&2; exit 1; }
  done
  cp "$dir/model/phase_locked.txt" "$dir/model/phase.txt"
  log "model: lock vctrl $v_model V in band $band, trim $trim"
fi

wait $transistor_pid || { echo "error: the transistor run failed" >&2; exit 1; }
wait $settling_pid || { echo "error: the settling run failed" >&2; exit 1; }

# Start state at the release in both runs: dum within 2 mV of vctrl, pbu within 2 mV of its operating point
"$steps" start "$dir/transistor/wave.txt" --at "$release" --vctrl "v(xpll.vctrl)" --dum "v(xpll.xcp.dum)" \
  --pbu "v(xpll.xcp.pbu)" --pbu-dc "$(figure pbu_dc_v "$dir/op_final/start.txt")" --limit-mv 2 \
  > "$dir/transistor/start.txt" 2> "$dir/transistor/start.log" \
  || { echo "error: transistor run: $(tail -1 "$dir/transistor/start.log")" >&2; exit 1; }
"$steps" start "$dir/settling/wave.txt" --at "$release_s" --vctrl "v(vctrl)" --dum "v(xcp.dum)" --pbu "v(xcp.pbu)" \
  --pbu-dc "$(figure pbu_dc_v "$dir/op_settle/start.txt")" --limit-mv 2 \
  > "$dir/settling/start.txt" 2> "$dir/settling/start.log" \
  || { echo "error: settling run: $(tail -1 "$dir/settling/start.log")" >&2; exit 1; }

# Phase, count and power
wave=$dir/transistor/wave.txt
"$measure" phase "$dir/settling/wave.txt" --ref "v(ref)" --fb "v(fdiv)" --from "$release_s" > "$dir/settling/phase.txt"
"$measure" phase "$wave" --ref "v(xpll.ref)" --fb "v(fdiv)" --from "$release" > "$dir/transistor/phase.txt"
"$measure" count "$wave" --ref "v(xpll.ref)" --osc "v(clk_out)" --ratio $ratio --last 10 > "$dir/transistor/count.txt"
last_ref=$(number sum t "$release" "$(number product c $cycles $period)")
"$measure" power "$wave" --v "v(vdd)" --i "i(vdd)" --from "$(number sum t "$last_ref" -40e-9)" --to "$last_ref" \
  > "$dir/transistor/power.txt"
analog=$(figure power_mw "$dir/transistor/power.txt")
logic=$(figure logic_power_mw "$dir/logic.txt")
[ -n "$analog" ] && [ -n "$logic" ] || { echo "error: power figures missing" >&2; exit 1; }

# Agreement of the model with the transistor run
if [ "$source_of_codes" = model ]; then
  for start in locked preset; do
    "$model" agree "$params" "$dir/model/phase_$start.txt" "$dir/transistor/phase.txt" > "$dir/model/agree_$start.txt" \
      2> "$dir/model/agree_$start.log" \
      || { echo "error: es_model agree failed" >&2; tail -3 "$dir/model/agree_$start.log" >&2; exit 1; }
  done
fi

# Figures, each named for its run, kept beside the runs for the plots
log "transistor run: $(cat "$dir/transistor/seconds") s, settling run: $(cat "$dir/settling/seconds") s"
{
  echo "start_error_ps = $(figure start_error_ps "$dir/transistor/phase.txt")"
  echo "correction_pct = $(figure correction_pct "$dir/transistor/phase.txt")"
  echo "transistor_end_error_ps = $(figure end_error_ps "$dir/transistor/phase.txt")"
  echo "count_error = $(figure count_error "$dir/transistor/count.txt")"
  echo "fout_ghz = $(figure fout_ghz "$dir/transistor/count.txt")"
  echo "start_dum_mv = $(figure start_dum_mv "$dir/transistor/start.txt")"
  echo "start_pbu_mv = $(figure start_pbu_mv "$dir/transistor/start.txt")"
  echo "dum_offset_mv = $(figure dum_offset_mv "$dir/op_final/start.txt")"
  "$steps" sum power_mw "$analog" "$logic"
  echo "analog_power_mw = $analog"
  echo "logic_power_mw = $logic"
  echo "end_error_ps = $(figure end_error_ps "$dir/settling/phase.txt")"
  echo "settling_start_error_ps = $(figure start_error_ps "$dir/settling/phase.txt")"
  echo "settling_start_dum_mv = $(figure start_dum_mv "$dir/settling/start.txt")"
  echo "settling_start_pbu_mv = $(figure start_pbu_mv "$dir/settling/start.txt")"
  echo "settling_trim = $settle_trim"
  if [ "$source_of_codes" = model ]; then
    echo "agreement_pct = $(figure agreement_pct "$dir/model/agree_locked.txt")"
    echo "agreement_at_preset_pct = $(figure agreement_pct "$dir/model/agree_preset.txt")"
    echo "correction_ratio = $(figure correction_ratio "$dir/model/agree_locked.txt")"
    "$steps" product model_vctrl_offset_mv "$(number sum d "$v_model" "$(number product m "$vpre" -1)")" 1000
    echo "model_correction_pct = $(figure correction_pct "$dir/model/phase_locked.txt")"
    echo "model_end_error_ps = $(figure end_error_ps "$dir/model/phase_locked.txt")"
  fi
  echo "band = $band"
  echo "trim = $trim"
  if [ "$source_of_codes" = model ]; then echo "bands_characterised = $((2 + $(cat "$dir/model/bands_added")))"; fi
  echo "vctrl_preset_v = $vpre"
  echo "preset_error_mv = $error_mv"
  "$steps" product kvco_ghz_per_v "$slope" 1e-9
  echo "transistor_cycles = $cycles"
  echo "characterisation_s = $(cat "$dir/model/seconds")"
  if [ "$source_of_codes" = model ]; then echo "band_search_s = $(cat "$dir/model/search_seconds")"; fi
  echo "preset_search_s = $preset_seconds"
  echo "transistor_run_s = $(cat "$dir/transistor/seconds")"
  echo "settling_run_s = $(cat "$dir/settling/seconds")"
  echo "bench_s = $((SECONDS - bench_start))"
} | tee "$dir/figures.txt"
cpu_report loop

# Fail on a start state not held, after the figures, so that the run's other figures stay readable in its log
for run in transistor:op_final settling:op_settle; do
  if [ "$(figure start_held "$dir/${run%%:*}/start.txt")" != 1 ]; then
    echo "error: ${run%%:*} run: start state not held at the release: dum $(figure start_dum_mv "$dir/${run%%:*}/start.txt") mV from vctrl (its operating point $(figure dum_offset_mv "$dir/${run#*:}/start.txt") mV), pbu $(figure start_pbu_mv "$dir/${run%%:*}/start.txt") mV from its operating point, limit 2 mV" >&2
    held=0
  fi
done
[ "${held:-1}" = 1 ] || exit 1
