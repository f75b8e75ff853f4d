#!/usr/bin/env bash
# es_mmd highest input frequency: the highest ck frequency at which moduli 8, 15 and 28 all divide correctly.
# Reads SIGNOFF_HEADER (corner models, .temp, vdd, rfac, cfac, wire), SIGNOFF_NETLIST (the leaf blocks),
# SIGNOFF_DIR (work folder); SIGNOFF_CORNER picks the start frequency (DIV_FSTART_GHZ overrides it).
# Correct: every fdiv period from the third fdiv edge on (at least 3 periods) is the modulus times the ck
# period within a quarter of a ck period. Moduli: 8 (extension on), 15 (swallow in the first three cells,
# extension on), 28 (largest used in lock, extension off). Frequencies step by 3 %: one step up when the
# start passes (then a lower bound), or down until all pass; about 3 to 4 CPU-minutes a corner.
# Prints div_fmax_ghz; exits non-zero on a failed run, or when the lowest frequency tried fails.
# Run from the project root.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
root=$(pwd)
measure=$root/build/bin/es_measure
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" circuits/es_mmd.sp benches/div/mmd_bench.inc "$measure"; do
  [ -e "$f" ] || { echo "error: $f is missing" >&2; exit 1; }
done

case "${SIGNOFF_CORNER:-tt}" in
  ss) start=12 ;;
  ff) start=19 ;;
  *)  start=17 ;;
esac
start=${DIV_FSTART_GHZ:-$start}
step=1.03
max_up=1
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
  local tin tstop tstep
  tin=$(awk -v f="$fghz" 'BEGIN { printf "%.6e", 1e-9 / f }')
  tstop=$(awk -v t="$tin" -v n="$n" 'BEGIN { printf "%.6e", t * (5.2 * n + 24) }')
  tstep=$(awk -v t="$tin" -v s="$steps_per_cycle" 'BEGIN { printf "%.4e", t / s }')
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
  if ! nice -n 10 ngspice -b "$dir/run.sp" > "$dir/run.log" 2>&1; then
    echo "error: ngspice failed at $fghz GHz, modulus $n (see $dir/run.log)" >&2; return 1
  fi
  grep -q '^run_end' "$dir/run.log" || { echo "error: run at $fghz GHz, modulus $n did not finish" >&2; return 1; }
  # the run must reach its stop time (ngspice can stop early and still exit 0)
  awk -v ts="$tstop" 'NR > 1 { t = $1 } END { exit !(t >= 0.999 * ts) }' "$dir/mmd.dat" ||
    { echo "error: run at $fghz GHz, modulus $n stopped before $tstop s" >&2; return 1; }
  # ngspice may write a time point twice at a breakpoint; es_measure needs strictly rising time
  awk 'NR == 1 { print; next } NR == 2 || $1 + 0 > last { print; last = $1 + 0 }' "$dir/mmd.dat" > "$dir/mmd_u.dat"
  if ! "$measure" edges "$dir/mmd_u.dat" --sig 'v(fdiv)' --level "$(awk -v v="${SIGNOFF_VDD:-0.7}" 'BEGIN { print v / 2 }')" \
    > "$dir/fdiv.edges" 2> "$dir/measure.log"; then
    # no fdiv edge at all is a divider failure; any other complaint is a failed measurement
    grep -q 'no rising edges' "$dir/measure.log" ||
      { echo "error: es_measure failed on $dir/mmd_u.dat: $(cat "$dir/measure.log")" >&2; return 1; }
  fi
  awk -v t="$tin" -v n="$n" '
    { e[NR] = $1 }
    END {
      bad = 0; k = 0
      for (i = 4; i <= NR; i++) { k++; p = (e[i] - e[i - 1]) / t; if (p < n - 0.25 || p > n + 0.25) bad++ }
      print (k >= 3 && bad == 0) ? "pass" : "fail"
      printf "periods %d, wrong %d\n", k, bad > "/dev/stderr"
    }' "$dir/fdiv.edges" > "$dir/verdict" 2> "$dir/periods.log"
  echo "div fmax: $fghz GHz modulus $n: $(cat "$dir/verdict") ($(cat "$dir/periods.log"), $((SECONDS - t0)) s)" >&2
}

# all moduli at one frequency, two ngspice at a time; echoes pass or fail
try_freq() {
  local fghz=$1 pids=() dirs=() n status=0
  for n in $moduli; do
    dirs+=("$work/f${fghz}_n$n")
    run_one "$fghz" "$n" "$work/f${fghz}_n$n" & pids+=($!)
    if [ ${#pids[@]} -eq 2 ]; then wait "${pids[0]}" || status=1; pids=("${pids[1]}"); fi
  done
  for p in "${pids[@]}"; do wait "$p" || status=1; done
  [ $status -eq 0 ] || return 1
  local d
  for d in "${dirs[@]}"; do [ "$(cat "$d/verdict")" = pass ] || { echo fail; return 0; }; done
  echo pass
}

freq() { awk -v s="$start" -v r="$step" -v k="$1" 'BEGIN { printf "%.3f", s * r ^ k }'; }

best=""
v=$(try_freq "$(freq 0)") || exit 1
if [ "$v" = pass ]; then
  best=$(freq 0)
  for k in $(seq 1 $max_up); do
    v=$(try_freq "$(freq "$k")") || exit 1
    [ "$v" = pass ] || break
    best=$(freq "$k")
    [ "$k" -lt "$max_up" ] || echo "div fmax: passes at the top of the range searched; the figure is a lower bound" >&2
  done
else
  for k in $(seq 1 $max_down); do
    v=$(try_freq "$(freq "-$k")") || exit 1
    if [ "$v" = pass ]; then best=$(freq "-$k"); break; fi
  done
fi
[ -n "$best" ] || { echo "error: the divider fails at every frequency tried" >&2; exit 1; }
echo "div_fmax_ghz = $best"
