#!/usr/bin/env bash
# es_mmd highest input frequency, and the place of its half-cycle tap fdivh in the division cycle.
# Reads SIGNOFF_HEADER (corner models, .temp, vdd, rfac, cfac, wire), SIGNOFF_NETLIST (the leaf blocks),
# SIGNOFF_DIR (work folder), SIGNOFF_VDD; SIGNOFF_CORNER picks the start frequency (DIV_FSTART_GHZ overrides it).
# Highest input: the highest ck frequency at which moduli 8, 15 and 28 all divide correctly. Correct: every fdiv
# period from the third fdiv edge on (at least 3 periods) is the modulus times the ck period within a quarter of
# a ck period, and fdivh rises once in each, full swing (never at modulus 8, where it stays low). Moduli: 8
# (extension on), 15 (swallow in the first three cells, extension on), 28 (largest used in lock, extension
# off). When the start passes, the figure is the start, a lower bound (the start lies near twice the
# oscillator's top at every corner); otherwise frequencies step down by 3 % until all pass.
# Tap: one run at DIV_TAP_GHZ (default 5.5, the top of the output range, where the tap's delay is the largest
# share of a period) through every lock modulus 14 to 28 in steps of -3 to +4 a cycle, the modulator's swing,
# across the cells' range changes (15 and 16, 23 and 24), with p changed 3 input periods after each fdiv rise
# as the logic does. A first run at modulus 14 alone places the changes.
# About 1.3 CPU-minutes a corner for the highest input when the start passes, and 3.3 for the tap.
# DIV_JOBS (default 2) is the number of ngspice runs at a time; DIV_TAP=0 leaves the tap run out, for a bench
# that reads the highest input only.
# Prints div_fmax_ghz, div_tap_min_frac, div_tap_max_frac, div_tap_glitches; exits non-zero on a failed run,
# when the lowest frequency tried fails, or when the tap run's divider misses a modulus.
# Run from the project root; alone, with the five SIGNOFF_ variables set by hand (a header as signoff writes it,
# a netlist of es_div23_tspc, es_div23 and es_mmd_ext, and SPICE_USERINIT_DIR=build/spice).
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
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

# the modulus bits as constant sources
dc_bits() {
  local n=$1 i
  for i in 0 1 2 3 4; do echo "Vp$i pg$i 0 {vdd*$(((n >> i) & 1))}"; done
}

# one deck in DIR at F GHz with the bit sources of FILE, step and stop; fails when ngspice fails or stops early
simulate() {
  local dir=$1 fghz=$2 bits=$3 tstep=$4 tstop=$5 what=$6
  cat > "$dir/run.sp" <<EOF
* es_mmd at $what
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $work/kit.sp
.include $root/circuits/es_mmd.sp
.param fin=${fghz}e9
.include $bits
.include $root/benches/div/mmd_bench.inc
.tran $tstep $tstop 0 $tstep uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata $dir/mmd.dat v(ck) v(fdiv) v(fdivh)
echo "run_end"
.endc
.end
EOF
  if ! nice -n "${ES_NICE:-10}" ngspice -b "$dir/run.sp" > "$dir/run.log" 2>&1; then
    echo "error: ngspice failed at $what (see $dir/run.log)" >&2; return 1
  fi
  grep -q '^run_end' "$dir/run.log" || { echo "error: run at $what did not finish" >&2; return 1; }
  # the run must reach its stop time (ngspice can stop early and still exit 0)
  "$char" reached "$dir/mmd.dat" --stop "$tstop" > /dev/null 2> "$dir/measure.log" ||
    { echo "error: run at $what: $(tail -1 "$dir/measure.log")" >&2; return 1; }
}

# one run: writes $dir/verdict (pass or fail) or exits non-zero when the simulation itself fails
run_one() {
  local fghz=$1 n=$2 dir=$3
  mkdir -p "$dir"
  local plan tstop tstep
  plan=$("$char" divider-plan --start-ghz "$fghz" --ratio 1 --rung 0 --modulus "$n" \
    --steps-per-cycle "$steps_per_cycle" 2> /dev/null) || { echo "error: no divider run plan" >&2; return 1; }
  tstop=$(sed -n 's/^stop_s = //p' <<< "$plan")
  tstep=$(sed -n 's/^step_s = //p' <<< "$plan")
  dc_bits "$n" > "$dir/bits.sp"
  local t0=$SECONDS
  simulate "$dir" "$fghz" "$dir/bits.sp" "$tstep" "$tstop" "$fghz GHz, modulus $n" || return 1
  # every period right and the tap clean in each
  "$char" divider "$dir/mmd.dat" --modulus "$n" --fin "${fghz}e9" --vdd "$SIGNOFF_VDD" \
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

if [ "${DIV_TAP:-1}" = 0 ]; then
  echo "div tap: not run (DIV_TAP=0)" >&2
  exit 0
fi

# Find the input period of the tap run; its step is 2 ps, since at ff, -40 C a sequence run stopped at 4.5 and
# 4 ps (failure note "es_mmd tap run: timestep too small at ff, -40 C")
tap_ghz=${DIV_TAP_GHZ:-5.5}
tap_moduli=14,16,15,19,16,14,18,15,17,20,23,24,21,25,22,26,23,27,24,28,25
t0=$SECONDS
tap=$work/tap
mkdir -p "$tap/first" "$tap/run"
"$char" divider-plan --start-ghz "$tap_ghz" --ratio 1 --rung 0 --modulus 14 --steps-per-cycle 40 \
  > "$tap/period.txt" 2> "$tap/period.log" || { echo "error: tap run: $(tail -1 "$tap/period.log")" >&2; exit 1; }
tin=$(sed -n 's/^tin_s = //p' "$tap/period.txt")
tap_step=2e-12

# Run modulus 14 alone for its first three fdiv rises
dc_bits 14 > "$tap/first/bits.sp"
first_stop=$("$root/build/bin/es_steps" product stop "$tin" 66 | sed -n 's/^stop = //p')
[ -n "$first_stop" ] || { echo "error: tap run: no stop time from the input period '$tin'" >&2; exit 1; }
simulate "$tap/first" "$tap_ghz" "$tap/first/bits.sp" "$tap_step" "$first_stop" "$tap_ghz GHz, modulus 14 alone" ||
  exit 1

# Plan the p changes after the third of those rises, then run the sequence
"$char" tap-plan "$tap/first/mmd.dat" --moduli "$tap_moduli" --fin "${tap_ghz}e9" --vdd "$SIGNOFF_VDD" \
  --sources "$tap/run/bits.sp" --plan "$tap/plan.rec" > "$tap/plan.txt" 2> "$tap/plan.log" ||
  { echo "error: tap plan: $(tail -1 "$tap/plan.log")" >&2; exit 1; }
stop=$(sed -n 's/^stop_s = //p' "$tap/plan.txt")
simulate "$tap/run" "$tap_ghz" "$tap/run/bits.sp" "$tap_step" "$stop" "$tap_ghz GHz, the tap's modulus sequence" ||
  exit 1

# Place the tap in each cycle; a cycle off its planned modulus fails
"$char" tap "$tap/run/mmd.dat" --plan "$tap/plan.rec" --fin "${tap_ghz}e9" --vdd "$SIGNOFF_VDD" \
  > "$tap/figures.txt" 2> "$tap/measure.log" || { echo "error: tap: $(tail -1 "$tap/measure.log")" >&2; exit 1; }
sed 's/^es_char: /div tap: /' "$tap/measure.log" >&2
echo "div tap: $(sed -n 's/^div_tap_cycles = //p' "$tap/figures.txt") cycles at $tap_ghz GHz, $((SECONDS - t0)) s" >&2
grep -E '^div_tap_(min_frac|max_frac|glitches) = ' "$tap/figures.txt"
