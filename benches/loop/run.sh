#!/usr/bin/env bash
# Closed-loop bench: transistor run and settling run at one corner
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; prints the loop figures as name = number.
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/es_measure
cosim=$root/build/cosim/es_mash_cosim.vvp
for file in "$measure" "$cosim" "$root/build/kit/asap7_L.sp" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"; do
  [ -f "$file" ] || { echo "error: $file is missing (make all)" >&2; exit 1; }
done

ratio=20
fref=250e6
target=$(awk -v n=$ratio -v f=$fref 'BEGIN { printf "%.6e", n * f }')
step_ps=60
trel=8e-9
cycles=40
settle_cycles=100
vmid=$(awk -v v=$vdd 'BEGIN { printf "%.6f", v / 2 }')

log() { echo "loop: $*" >&2; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
figure() { sed -n "s/^$1 = //p" "$2"; }

# Kit cells used by the parents and the benches
cells=$(cat circuits/es_pll.sp circuits/es_vco.sp circuits/es_mmd.sp benches/loop/settle_tb.sp \
  | grep -o '[A-Za-z0-9]*_ASAP7_75t_L' | sort -u)
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" $cells > "$dir/kit.sp"

# Write one run's deck: deck NAME BODY TSTOP TMAX PARAMS...; signals to save in $saves
deck() {
  local name=$1 body=$2 tstop=$3 tmax=$4; shift 4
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
    case $body in
      pll_tb.sp) echo ".include \"$dir/bias_ic_pll.sp\"" ;;
      settle_tb.sp) echo ".include \"$dir/bias_ic.sp\"" ;;
    esac
    echo ".include \"$root/benches/loop/$body\""
    echo ".option method=trap klu abstol=1e-10 chgtol=1e-15 vntol=1e-5"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p $tstop 0 $tmax uic"
    echo "wrdata $dir/$name/wave.txt $saves"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/$name/deck.sp"
}

# Run one deck; fail on an ngspice error or a run cut short
simulate() {
  local name=$1 tstop=$2 start=$SECONDS
  ( cd "$dir/$name" && ngspice -b deck.sp > run.log 2>&1 ) || { echo "error: ngspice failed in $name" >&2; tail -20 "$dir/$name/run.log" >&2; exit 1; }
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$dir/$name/run.log"; then
    echo "error: $name: $(grep -iE '^(error|fatal)|aborted|timestep too small' "$dir/$name/run.log" | head -1)" >&2; exit 1
  fi
  local last
  last=$(tail -1 "$dir/$name/wave.txt" | awk '{ print $1 }')
  awk -v a="$last" -v b="$tstop" 'BEGIN { exit !(a >= 0.999 * b) }' || { echo "error: $name stopped at $last s of $tstop" >&2; exit 1; }
  echo $((SECONDS - start)) > "$dir/$name/seconds"
}

bits() { # bits PREFIX WIDTH CODE
  local i; for ((i = 0; i < $2; i++)); do echo "bit_$1$i=$(( ($3 >> i) & 1 ))"; done
}

# Open-loop run of the whole analog part: band, trim, preset; frequency of clk_out after start-up.
# The ring's start from uic pushes charge into vctrl within 20 ps, so vctrl starts $jump below the C1 node and
# lands on it; each run measures the push again and the mean vctrl over the frequency window.
jump=0
open_run() { # open_run NAME BAND TRIM VCTRL TSTOP
  local name=$1 band=$2 trim=$3 v=$4 tstop=$5
  saves="v(clk_out) v(fdiv) v(xpll.ref) v(refsrc) v(xpll.vctrl)"
  deck "$name" pll_tb.sp "$tstop" 4p $(bits b 4 "$band") $(bits t 3 "$trim") "vpre=$v" "jump=$jump" "tref=0.5n" "trel=1"
  simulate "$name" "$tstop"
  "$measure" freq "$dir/$name/wave.txt" --sig "v(clk_out)" --from 1n > "$dir/$name/freq.txt"
  "$measure" level "$dir/$name/wave.txt" --sig "v(xpll.vctrl)" --at 20e-12 > "$dir/$name/start.txt"
  "$measure" level "$dir/$name/wave.txt" --sig "v(xpll.vctrl)" --from 1n > "$dir/$name/mean.txt"
  calc "$(figure value_v "$dir/$name/start.txt") - ($v - $jump)" > "$dir/$name/jump"
  figure mean_v "$dir/$name/mean.txt" > "$dir/$name/vctrl"
  figure freq_hz "$dir/$name/freq.txt"
}

# Start-up state: an operating point of the reference buffer, control buffers, PFD, pump, bias and filter with
# vctrl held at V; the ring and the divider have none, so the transistor runs start from these values and uic
operating_point() { # operating_point V
  local v=$1
  mkdir -p "$dir/op"
  {
    echo ".model osc_fit d_osc(cntl_array=[0 $vdd] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"
    echo "Vhold vctrl 0 $v"
  } > "$dir/op/extra.sp"
  {
    echo "* Euphony-Spread loop bench: operating point with vctrl at $v V"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$dir/kit.sp\""
    echo ".param bit_t0=0 bit_t1=0 bit_t2=1 vpre=$v tref=1n trel=1"
    echo ".include \"$dir/op/extra.sp\""
    echo ".include \"$root/benches/loop/settle_tb.sp\""
    # 1 GOhm on every node lets the kit buffers converge at ff, -40 C; it sets only the starting state
    echo ".option rshunt=1e9"
    echo ".control"
    echo "op"
    echo "print all > $dir/op/op.txt"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/op/deck.sp"
  ( cd "$dir/op" && ngspice -b deck.sp > run.log 2>&1 ) || { echo "error: operating point failed" >&2; exit 1; }
  grep -qE '^xbias\.' "$dir/op/op.txt" || { echo "error: no bias nodes in the operating point" >&2; exit 1; }
  # nodes that es_pll has under the same names; vctrl and the C1 node take the preset instead
  local pattern='^(x(bias|cp|lf|pfd|refbuf|buf[a-z0-9]+)\.[^#]*|icp|ipre|lead|leadb|lag|lagb|ref|[ts][0-2]i|prei|eni|rsti)$'
  grep -E '^[^ ]+ = ' "$dir/op/op.txt" | awk -v p="$pattern" '$1 ~ p && $1 != "xlf.c1n" { print $1, $3 }' > "$dir/op/nodes.txt"
  awk '{ printf ".ic v(xpll.%s)=%s\n", $1, $2 }' "$dir/op/nodes.txt" > "$dir/bias_ic_pll.sp"
  awk '{ printf ".ic v(%s)=%s\n", $1, $2 }' "$dir/op/nodes.txt" > "$dir/bias_ic.sp"
  log "operating point at $v V: $(wc -l < "$dir/bias_ic.sp") nodes"
}
operating_point "$vmid"

# Band: binary search at V_mid for the highest band not above the target, then the nearer of it and the next
trim_mid=4
band=0
for bit in 8 4 2 1; do
  try=$((band | bit))
  f=$(open_run "band$try" "$try" "$trim_mid" "$vmid" 2.5e-9)
  log "band $try at V_mid: $f Hz"
  if awk -v f="$f" -v t="$target" 'BEGIN { exit !(f <= t) }'; then band=$try; fi
done
f_band=$(figure freq_hz "$dir/band$band/freq.txt" 2>/dev/null || true)
[ -n "$f_band" ] || f_band=$(open_run "band$band" "$band" "$trim_mid" "$vmid" 2.5e-9)
if [ "$band" -lt 15 ]; then
  next=$((band + 1))
  f_next=$(figure freq_hz "$dir/band$next/freq.txt" 2>/dev/null || true)
  [ -n "$f_next" ] || f_next=$(open_run "band$next" "$next" "$trim_mid" "$vmid" 2.5e-9)
  if awk -v a="$f_band" -v b="$f_next" -v t="$target" 'BEGIN { exit !(log(b / t) ^ 2 < log(a / t) ^ 2) }'; then
    band=$next; f_band=$f_next
  fi
fi
log "band $band: $f_band Hz at V_mid"
jump=$(cat "$dir/band$band/jump")
log "vctrl start-up push in band $band: $jump V"

# Preset: the vctrl that gives the target, by secant steps on short open-loop runs of the whole analog part,
# then one long run at the preset that checks it and gives the fdiv edges for the phase step
v_a=$(calc "$vmid - 0.04"); v_b=$(calc "$vmid + 0.04")
open_run pre_a "$band" "$trim_mid" "$v_a" 3e-9 > /dev/null &
open_run pre_b "$band" "$trim_mid" "$v_b" 3e-9 > /dev/null
wait
f_a=$(figure freq_hz "$dir/pre_a/freq.txt")
f_b=$(figure freq_hz "$dir/pre_b/freq.txt")
[ -n "$f_a" ] && [ -n "$f_b" ] || { echo "error: no frequency from the preset runs" >&2; exit 1; }
v_a=$(cat "$dir/pre_a/vctrl"); v_b=$(cat "$dir/pre_b/vctrl")
kvco=$(calc "($f_b - $f_a) / ($v_b - $v_a)")
log "Kvco $kvco Hz/V over V_mid +- 40 mV"
awk -v k="$kvco" 'BEGIN { exit !(k < 0) }' || { echo "error: the ring does not slow as vctrl rises (Kvco $kvco)" >&2; exit 1; }
fit_points="$v_a $f_a
$v_b $f_b"
tries=0
while :; do
  # the secant through the two measured points nearest the target
  vpre=$(printf '%s\n' "$fit_points" | awk -v t="$target" '
    { d = ($2 - t) < 0 ? t - $2 : $2 - t; v[NR] = $1; f[NR] = $2; e[NR] = d }
    END {
      a = 1; for (i = 2; i <= NR; i++) if (e[i] < e[a]) a = i
      b = (a == 1) ? 2 : 1; for (i = 1; i <= NR; i++) if (i != a && e[i] < e[b]) b = i
      printf "%.7f %.6e", v[a] + (t - f[a]) * (v[b] - v[a]) / (f[b] - f[a]), (f[b] - f[a]) / (v[b] - v[a]) }')
  read -r vpre slope <<< "$vpre"
  tries=$((tries + 1))
  [ "$tries" -le 6 ] || { echo "error: no preset within 0.2 mV after 6 runs" >&2; exit 1; }
  f=$(open_run "pre$tries" "$band" "$trim_mid" "$vpre" 3e-9)
  v_mean=$(cat "$dir/pre$tries/vctrl")
  fit_points="$fit_points
$v_mean $f"
  log "mean vctrl $v_mean V for a preset of $vpre V"
  error_mv=$(calc "($f - $target) / $slope * 1000")
  log "preset $vpre V: $f Hz, $error_mv mV from the target (local Kvco $slope Hz/V)"
  if awk -v e="$error_mv" 'BEGIN { exit !(e < 0.2 && e > -0.2) }'; then break; fi
done
operating_point "$vpre"
open=$dir/open
long=0
while :; do
  long=$((long + 1))
  f=$(open_run open "$band" "$trim_mid" "$vpre" "$(calc "$trel + 5e-9")")
  error_mv=$(calc "($f - $target) / $slope * 1000")
  v_mean=$(cat "$dir/open/vctrl")
  log "long open-loop run at $vpre V: $f Hz, $error_mv mV from the target, mean vctrl $v_mean V"
  if awk -v e="$error_mv" 'BEGIN { exit !(e < 0.3 && e > -0.3) }'; then break; fi
  [ "$long" -lt 3 ] || { echo "error: the preset is $error_mv mV from the target after $long long runs" >&2; exit 1; }
  vpre=$(calc "$vpre - $error_mv / 1000")
done

# Trim: the pump code nearest Icp R = 2 pi N fc / |Kvco| for a 5.5 MHz crossover (nominal Icp by code)
trim=$(awk -v k="$slope" -v n=$ratio -v r="${SIGNOFF_RFAC:-1}" 'BEGIN {
  split("35 42 49 56 66 79 92 105", icp, " ")
  want = 2 * 3.14159265 * n * 5.5e6 / ((k < 0 ? -k : k) * 7.2e3 * r)
  best = 0; err = 1e9
  for (c = 0; c < 8; c++) { e = log(icp[c + 1] * 1e-6 / want); e = e < 0 ? -e : e; if (e < err) { err = e; best = c } }
  print best }')
log "trim $trim"

# Phase step: the reference edge at the PFD leads the open-loop fdiv edge after the release by step_ps
"$measure" edges "$open/wave.txt" --sig "v(fdiv)" > "$open/fdiv_edges.txt"
"$measure" edges "$open/wave.txt" --sig "v(refsrc)" > "$open/src_edges.txt"
"$measure" edges "$open/wave.txt" --sig "v(xpll.ref)" > "$open/ref_edges.txt"
t_fdiv=$(awk -v t="$trel" '$1 > t + 0.5e-9 { print $1; exit }' "$open/fdiv_edges.txt")
buffer=$(paste "$open/src_edges.txt" "$open/ref_edges.txt" | awk 'NR == 2 { printf "%.6e", $2 - $1 }')
[ -n "$t_fdiv" ] && [ -n "$buffer" ] || { echo "error: no fdiv or reference edge in the open-loop run" >&2; exit 1; }
tref=$(calc "$t_fdiv - $step_ps * 1e-12 - $buffer - 4e-9 * int(($t_fdiv - 1e-9) / 4e-9)")
log "fdiv edge $t_fdiv s, reference buffer $buffer s, first reference edge at $tref s"

# Settling run: transistor PFD, pump, filter and bias; oscillator and divider fitted to the open-loop runs above,
# trim one step low (where a lower code exists) and the preset 1 mV off, so the tail is the slow one
settle_trim=$(( trim > 0 ? trim - 1 : 0 ))
settle_vpre=$(calc "$v_mean + 0.001")
trel_s=2e-9
# the long run at the preset first, then each short run at least 5 mV from every point kept
fit=$(printf '%s %s\n%s\n' "$v_mean" "$f" "$fit_points" | awk '
    { ok = 1; for (i = 1; i <= n; i++) { d = $1 - kept[i]; if (d < 0) d = -d; if (d < 0.005) ok = 0 } }
    ok { kept[++n] = $1; print }' | sort -g | awk -v n=$ratio -v vdd="$vdd" '
  { v[NR] = $1; f[NR] = $2 / n }
  END {
    lo = f[1] - (f[2] - f[1]) / (v[2] - v[1]) * v[1]
    hi = f[NR] + (f[NR] - f[NR - 1]) / (v[NR] - v[NR - 1]) * (vdd - v[NR])
    cntl = "0"; freq = sprintf("%.9e", lo)
    for (i = 1; i <= NR; i++) if (i == 1 || v[i] - v[i - 1] > 1e-6) { cntl = cntl " " v[i]; freq = freq sprintf(" %.9e", f[i]) }
    printf "cntl_array=[%s %s] freq_array=[%s %.9e]", cntl, vdd, freq, hi }')
awk -v fit="$fit" 'BEGIN { if (fit ~ /-/) exit 1 }' || { echo "error: fitted oscillator table has a negative frequency: $fit" >&2; exit 1; }
f_settle=$(calc "($f + ($settle_vpre - $v_mean) * $slope) / $ratio")
t_osc=$(calc "$trel_s + 2e-9")
phase0=$(calc "180 - 360 * $t_osc * $f_settle - 360 * int(($t_osc * $f_settle) - 0.5 + 1e-9)")
phase0=$(awk -v p="$phase0" 'BEGIN { while (p < 0) p += 360; while (p >= 360) p -= 360; printf "%.6f", p }')
tref_s=$(calc "$t_osc - 60e-12 - $buffer - 4e-9 * int(($t_osc - 1e-9) / 4e-9)")
mkdir -p "$dir/settling"
echo ".model osc_fit d_osc($fit duty_cycle=0.5 init_phase=$phase0 rise_delay=1e-12 fall_delay=1e-12)" > "$dir/settling/extra.sp"
echo ".ic v(vctrl)={vpre} v(xlf.c1n)={vpre}" >> "$dir/settling/extra.sp"
tstop_s=$(calc "$trel_s + $settle_cycles * 4e-9 + 1e-9")
saves="v(fdiv) v(ref) v(vctrl)"
deck settling settle_tb.sp "$tstop_s" 4p $(bits t 3 "$settle_trim") "vpre=$settle_vpre" "jump=0" "tref=$tref_s" "trel=$trel_s"
log "settling run: $settle_cycles reference cycles, trim $settle_trim, preset $settle_vpre V, beside the transistor run"
simulate settling "$tstop_s" &
settling_pid=$!

# Transistor run: every block transistors, 40 reference cycles after the release
tstop=$(calc "$trel + $cycles * 4e-9 + 1e-9")
saves="v(clk_out) v(fdiv) v(xpll.ref) v(xpll.vctrl) v(vdd) i(vdd)"
deck transistor pll_tb.sp "$tstop" 4p $(bits b 4 "$band") $(bits t 3 "$trim") "vpre=$vpre" "jump=$jump" "tref=$tref" "trel=$trel"
log "transistor run: $cycles reference cycles"
simulate transistor "$tstop"
wait "$settling_pid" || { echo "error: the settling run failed" >&2; exit 1; }
"$measure" phase "$dir/settling/wave.txt" --ref "v(ref)" --fb "v(fdiv)" --from "$trel_s" > "$dir/settling/phase.txt"
wave=$dir/transistor/wave.txt
"$measure" phase "$wave" --ref "v(xpll.ref)" --fb "v(fdiv)" --from "$trel" > "$dir/transistor/phase.txt"
"$measure" count "$wave" --ref "v(xpll.ref)" --osc "v(clk_out)" --ratio $ratio --last 10 > "$dir/transistor/count.txt"
t_last10=$(calc "$tstop - 1e-9 - 40e-9")
"$measure" power "$wave" --v "v(vdd)" --i "i(vdd)" --from "$t_last10" --to "$(calc "$tstop - 1e-9")" > "$dir/transistor/power.txt"
bash flow/logic_power.sh "$fref" 0 "$dir/logic" 0 $ratio > "$dir/logic.txt" 2> "$dir/logic.log" \
  || { echo "error: logic power estimate failed" >&2; tail -5 "$dir/logic.log" >&2; exit 1; }

# Figures, each named for its run
log "transistor run: band $band, trim $trim, preset $vpre V, $(cat "$dir/transistor/seconds") s"
log "settling run: $(cat "$dir/settling/seconds") s"
analog=$(figure power_mw "$dir/transistor/power.txt")
logic=$(figure logic_power_mw "$dir/logic.txt")
[ -n "$analog" ] && [ -n "$logic" ] || { echo "error: power figures missing" >&2; exit 1; }
echo "start_error_ps = $(figure start_error_ps "$dir/transistor/phase.txt")"
echo "correction_pct = $(figure correction_pct "$dir/transistor/phase.txt")"
echo "count_error = $(figure count_error "$dir/transistor/count.txt")"
echo "fout_ghz = $(figure fout_ghz "$dir/transistor/count.txt")"
echo "power_mw = $(calc "$analog + $logic")"
echo "analog_power_mw = $analog"
echo "logic_power_mw = $logic"
echo "end_error_ps = $(figure end_error_ps "$dir/settling/phase.txt")"
echo "settling_start_error_ps = $(figure start_error_ps "$dir/settling/phase.txt")"
echo "band = $band"
echo "trim = $trim"
echo "vctrl_preset_v = $vpre"
echo "preset_error_mv = $error_mv"
echo "kvco_ghz_per_v = $(calc "$slope / 1e9")"
echo "transistor_run_s = $(cat "$dir/transistor/seconds")"
echo "settling_run_s = $(cat "$dir/settling/seconds")"
