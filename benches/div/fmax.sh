#!/usr/bin/env bash
# es_mmd highest input frequency: the highest ck frequency at which moduli 8, 15 and 28 all divide correctly.
# Reads SIGNOFF_HEADER (corner models, .temp, vdd, rfac, cfac, wire), SIGNOFF_NETLIST (the leaf blocks),
# SIGNOFF_DIR (work folder); SIGNOFF_CORNER picks the start frequency (DIV_FSTART_GHZ overrides it).
# Correct: every fdiv period from the third fdiv edge on (at least 3 periods) is the modulus times the ck
# period within a quarter of a ck period. Moduli: 8 (extension on), 15 (swallow in the first three cells,
# extension on), 28 (largest used in lock, extension off). When the start passes, the figure is the start, a
# lower bound (the start lies near twice the oscillator's top at every corner); otherwise frequencies step down
# by 3 % until all pass. About 1.5 CPU-minutes a corner when the start passes.
# DIV_JOBS (default 2) is the number of ngspice runs at a time.
# Prints div_fmax_ghz; exits non-zero on a failed run, or when the lowest frequency tried fails.
# Run from the project root.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
root=$(pwd)
char=$root/build/bin/es_char
jobs=${DIV_JOBS:-2}
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" circuits/es_mmd.sp benches/div/mmd_bench.inc "$char"; do
  [ -e "$f" ] || { echo "error: $f is missing" >&2; exit 1; }
done

case "${SIGNOFF_CORNER:-tt}" in
  ss) start=12 ;;
  ff) start=19 ;;
  *)  start=17 ;;
esac
start=${DIV_FSTART_GHZ:-$start}
step=1.03
max_down=8
moduli="28 8 15"
steps_per_cycle=40

work=$SIGNOFF_DIR/div_fmax
mkdir -p "$work"
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" INVx2_ASAP7_75t_L BUFx2_ASAP7_75t_L > "$work/kit.sp"

# one run: writes $dir/verdict (pass or fail) or exits non-zero when the simulation itself fails
run_one() {
  local fghz=$1 n=$2 dir=$3
  mkdir -p "$dir"
  local plan tstop tstep
  plan=$("$char" divider-plan --start-ghz "$fghz" --ratio 1 --rung 0 --modulus "$n" \
    --steps-per-cycle "$steps_per_cycle" 2> /dev/null) || { echo "error: no divider run plan" >&2; return 1; }
  tstop=$(sed -n 's/^stop_s = //p' <<< "$plan")
  tstep=$(sed -n 's/^step_s = //p' <<< "$plan")
  cat > "$dir/run.sp" <<EOF
* es_mmd at $fghz GHz, modulus $n
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $work/kit.sp
.include $root/circuits/es_mmd.sp
.param fin=${fghz}e9 b0=$((n & 1)) b1=$(((n >> 1) & 1)) b2=$(((n >> 2) & 1)) b3=$(((n >> 3) & 1)) b4=$(((n >> 4) & 1))
.include $root/benches/div/mmd_bench.inc
.tran $tstep $tstop 0 $tstep uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata $dir/mmd.dat v(ck) v(fdiv)
echo "run_end"
.endc
.end
EOF
  local t0=$SECONDS
  if ! nice -n "${ES_NICE:-10}" ngspice -b "$dir/run.sp" > "$dir/run.log" 2>&1; then
    echo "error: ngspice failed at $fghz GHz, modulus $n (see $dir/run.log)" >&2; return 1
  fi
  grep -q '^run_end' "$dir/run.log" || { echo "error: run at $fghz GHz, modulus $n did not finish" >&2; return 1; }
  # the run must reach its stop time (ngspice can stop early and still exit 0), then every period be right
  "$char" reached "$dir/mmd.dat" --stop "$tstop" > /dev/null 2> "$dir/measure.log" ||
    { echo "error: run at $fghz GHz, modulus $n: $(tail -1 "$dir/measure.log")" >&2; return 1; }
  "$char" divider "$dir/mmd.dat" --modulus "$n" --fin "${fghz}e9" --vdd "${SIGNOFF_VDD:-0.7}" \
    > "$dir/verdict.txt" 2> "$dir/periods.log" ||
    { echo "error: es_char failed on $dir/mmd.dat: $(cat "$dir/periods.log")" >&2; return 1; }
  if grep -q '^div_pass = 1$' "$dir/verdict.txt"; then echo pass; else echo fail; fi > "$dir/verdict"
  echo "div fmax: $fghz GHz modulus $n: $(cat "$dir/verdict") ($(cat "$dir/periods.log"), $((SECONDS - t0)) s)" >&2
}

# all moduli at one frequency, $jobs ngspice at a time; echoes pass or fail
try_freq() {
  local fghz=$1 pids=() dirs=() n status=0
  for n in $moduli; do
    dirs+=("$work/f${fghz}_n$n")
    run_one "$fghz" "$n" "$work/f${fghz}_n$n" & pids+=($!)
    if [ ${#pids[@]} -ge "$jobs" ]; then wait "${pids[0]}" || status=1; pids=("${pids[@]:1}"); fi
  done
  for p in "${pids[@]}"; do wait "$p" || status=1; done
  [ $status -eq 0 ] || return 1
  local d
  for d in "${dirs[@]}"; do [ "$(cat "$d/verdict")" = pass ] || { echo fail; return 0; }; done
  echo pass
}

# frequency of rung K of the ladder from the start
freq() {
  "$char" divider-plan --start-ghz "$start" --ratio "$step" --rung "$1" --modulus 8 --steps-per-cycle 40 2> /dev/null |
    sed -n 's/^fghz = //p'
}

best=""
v=$(try_freq "$(freq 0)") || exit 1
if [ "$v" = pass ]; then
  best=$(freq 0)
  echo "div fmax: passes at the start; the figure is a lower bound" >&2
else
  for k in $(seq 1 $max_down); do
    v=$(try_freq "$(freq "-$k")") || exit 1
    if [ "$v" = pass ]; then best=$(freq "-$k"); break; fi
  done
fi
[ -n "$best" ] || { echo "error: the divider fails at every frequency tried" >&2; exit 1; }
echo "div_fmax_ghz = $best"
