#!/usr/bin/env bash
# One oscillator job: the divider's limit or one band over the staircase
set -euo pipefail
work=${1:?usage: job.sh WORK fmax|bandN (WORK made by benches/vco/setup.sh)}
job=${2:?usage: job.sh WORK JOB}
root=$(pwd)
char=$root/build/bin/es_char
start=$SECONDS

case $job in
  fmax)
    # one divider run at a time, so that a pool stays at its number of ngspice
    DIV_JOBS=1 SIGNOFF_DIR=$work bash benches/div/fmax.sh > "$work/fmax.out" 2> "$work/fmax.log" ||
      { echo "osc: divider: $(tail -1 "$work/fmax.log")" >&2; exit 1; }
    sed -n 's/^div_fmax_ghz = /div_fmax_ghz /p' "$work/fmax.out" > "$work/fmax.rec"
    [ -s "$work/fmax.rec" ] || { echo "osc: divider: no div_fmax_ghz" >&2; exit 1; }
    # Keep the half-cycle tap's figures for the bench to print, unless the tap run was left out
    if [ "${DIV_TAP:-1}" != 0 ]; then
      grep -E '^div_tap_(min_frac|max_frac|glitches) = ' "$work/fmax.out" > "$work/tap.txt" || true
      [ "$(wc -l < "$work/tap.txt")" = 3 ] || { echo "osc: divider: no tap figures" >&2; exit 1; }
    fi
    echo "osc: divider's highest correct input $(cut -d' ' -f2 "$work/fmax.rec") GHz, $((SECONDS - start)) s" >&2 ;;
  band*)
    band=${job#band}
    stop=$(cat "$work/stop.txt")
    # Take the maximum step that the bench chose (step.txt, in seconds, such as 4e-12)
    [ -s "$work/step.txt" ] || { echo "osc: band $band: $work/step.txt is missing (its bench writes the step)" >&2; exit 1; }
    step=$(cat "$work/step.txt")
    [[ $step =~ ^[1-9]e-12$ ]] || { echo "osc: band $band: step '$step' in $work/step.txt is not 1e-12 to 9e-12 s" >&2; exit 1; }
    # Write the band's deck at a maximum step
    band_deck() {
      cat > "$work/$job.sp" <<DECK
* es_vco band $band over the vctrl staircase
.include $work/header.sp
.include $work/netlist.sp
.include $root/circuits/es_vco.sp
.include $root/circuits/es_mmd.sp
.include $work/kit.sp
.param band=$band
.include $work/staircase.sp
.include $root/benches/vco/osc_band.sp
.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $1 uic
wrdata $work/$job.txt v(ck_out) v(ck_div) v(fdiv) i(vosc) v(ckp) v(ckn)
echo "band_done"
quit
.endc
.end
DECK
    }
    # Run it below the closed-loop runs in priority; ASAP7 can stop early with exit code 0. A run that stops on
    # a step too small is run once more at a step 1 ps shorter (band 10 at ff, -40 C stopped at 1.38 ns on 4 ps
    # with the precharge levels of the two-diode mid level, and ran through on 3 ps)
    band_failed() {
      ! nice -n "${ES_NICE:-10}" ngspice -b "$work/$job.sp" > "$work/$job.log" 2>&1 || ! grep -q '^band_done' "$work/$job.log" ||
        grep -qiE 'aborted|timestep too small' "$work/$job.log"
    }
    band_deck "$step"
    if band_failed; then
      retry=$(( ${step%e-12} - 1 ))e-12
      [ "$retry" != 0e-12 ] || { echo "osc: band $band: simulation failed (see $work/$job.log)" >&2; exit 1; }
      mv "$work/$job.log" "$work/$job.first.log"
      echo "osc: band $band: stopped at a $step s step (see $work/$job.first.log); once more at $retry s" >&2
      band_deck "$retry"
      ! band_failed || { echo "osc: band $band: simulation failed (see $work/$job.log)" >&2; exit 1; }
    fi
    # Measure each level; es_char fails when the run stopped before the last level
    "$char" band "$work/$job.txt" --schedule "$work/schedule.txt" --band "$band" --vdd "$SIGNOFF_VDD" \
      > "$work/$job.rec" 2> "$work/$job.measure" ||
      { echo "osc: band $band: $(tail -1 "$work/$job.measure")" >&2; exit 1; }
    echo "osc: band $band done in $((SECONDS - start)) s" >&2 ;;
  *)
    echo "osc: unknown job $job" >&2
    exit 1 ;;
esac
