#!/usr/bin/env bash
# Buffer bench: shortest output phase through gate enable and disable, the ring at 5.5 GHz
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD; prints the figures as name = number.
set -Eeuo pipefail
trap 'echo "error: buffer bench stopped at line $LINENO: $BASH_COMMAND" >&2' ERR

root=$(pwd)
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
bench_start=$SECONDS
measure=$root/build/bin/es_measure
steps=$root/build/bin/es_steps
for file in "$measure" "$steps" "$root/build/kit/asap7_L.sp" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"; do
  [ -f "$file" ] || { echo "error: $file is missing (make all)" >&2; exit 1; }
done
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$root/build/spice}"

target=5.5e9
toggles=16
# Largest time step of every run: against 1 ps it moved the shortest phase by 0.12 ps at tt, for half the CPU. The
# open runs that set vctrl take the gate run's step: 2 ps runs the ring 0.04 % slower than 1 ps, and a gate run at
# 2 ps from a vctrl set at 1 ps left a gap of 36 degrees in the sweep of the enables, against 22.5.
step=2p
open_stop=1.6e-9   # open runs: the ring settles within 0.9 ns of its kick
open_from=0.9e-9
tolerance_mv=1     # preset: the last open run within this of the target, some 0.05 % of the frequency
spacing=0.05       # second point of the preset, above V_mid; the secant may extrapolate from the two
en_first=1e-9      # gate run: first enable; the gate has closed on the ring's first cycles
gap_deg=45         # the enables must leave no gap over two sixteenths of the clock period
tolerance_pct=0.25 # the gate run's clock within this of the target

log() { echo "buffer: $*" >&2; }
figure() { sed -n "s/^$1 = //p" "$2"; }
number() { "$steps" "$@" | sed -n 's/^[a-z_]* = //p'; }
source "$root/benches/common/cpu.sh"

# Link the corner header and the netlist, with the kit buffer that the bench uses
mkdir -p "$dir"
ln -sf "$SIGNOFF_HEADER" "$dir/header.sp"
ln -sf "$SIGNOFF_NETLIST" "$dir/netlist.sp"
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" BUFx2_ASAP7_75t_L > "$dir/kit.sp"

# Write and run one deck: an open run (gate open, frequency and the gate's power) or the gate run
run_deck() { # run_deck NAME BAND VPRE JUMP open|gate
  local name=$1 band=$2 vpre=$3 jump=$4 kind=$5 work=$dir/$1 enable tran save before
  mkdir -p "$work"
  if [ "$kind" = open ]; then
    enable="Ven ens 0 {vdd}"
    tran=".tran 1p $open_stop 0 $step uic"
    save="v(ck_out) v(gate_en) v(clk_out) v(vctrl) v(vdd_out) i(vout)"
  else
    enable="Ven ens 0 PULSE(0 {vdd} {en_first} 20p 20p {en_high} {en_period})"
    tran=".tran 1p {en_first+$toggles*en_period} 0 $step uic"
    save="v(ck_out) v(gate_en) v(clk_out) v(ckg) v(vctrl)"
  fi
  cat > "$work/deck.sp" <<DECK
* es_vco band $band at vctrl $vpre V into es_clkgate and es_outbuf, $kind run
.include $dir/header.sp
.include $dir/netlist.sp
.include $root/circuits/es_vco.sp
.include $dir/kit.sp
.param band=$band vpre=$vpre jump=$jump
.param tck={1/$target} en_first=$en_first en_period={(6+1/16)*tck} en_high={3*tck-20p}
$enable
.include $root/benches/buffer/buffer_tb.sp
$tran
.control
set wr_singlescale
set wr_vecnames
run
wrdata $work/wave.txt $save
echo "buffer_done"
quit
.endc
.end
DECK
  # Run it below the closed-loop runs in priority; ASAP7 can stop early with exit code 0
  times > "$work/times.txt"
  before=$(cpu_seconds "$work/times.txt")
  if ! (cd "$work" && nice -n "${ES_NICE:-10}" ngspice -b deck.sp > run.log 2>&1) || ! grep -q '^buffer_done' "$work/run.log" ||
     grep -qiE 'aborted|timestep too small' "$work/run.log"; then
    echo "error: $name: simulation failed (see $work/run.log)" >&2
    exit 1
  fi
  times > "$work/times.txt"
  log "$name: $(number sum cpu "$(cpu_seconds "$work/times.txt")" "-$before") s of CPU"
}

# Run the ring open at one band and vctrl, and read its frequency after it has settled
open_run() { # open_run NAME BAND VPRE JUMP
  run_deck "$@" open
  "$steps" reached "$dir/$1/wave.txt" --stop $open_stop > /dev/null 2> "$dir/$1/reached.log" ||
    { echo "error: $1: $(tail -1 "$dir/$1/reached.log")" >&2; exit 1; }
  "$measure" freq "$dir/$1/wave.txt" --sig "v(ck_out)" --from $open_from > "$dir/$1/freq.txt" 2> "$dir/$1/freq.log" ||
    { echo "error: $1: $(tail -1 "$dir/$1/freq.log")" >&2; exit 1; }
}

# Search the band at V_mid as the logic does, from band 8; the first run also measures the start-up's push on vctrl
v_mid=$(number product v_mid "$vdd" 0.5)
jump=0
: > "$dir/bands.txt"
next=8
while :; do
  open_run "band$next" "$next" "$v_mid" "$jump"
  freq=$(figure freq_hz "$dir/band$next/freq.txt")
  echo "$next $freq" >> "$dir/bands.txt"
  if [ "$next" = 8 ]; then
    jump=$(number push "$dir/band8/wave.txt" --sig "v(vctrl)" --at 20e-12 --initial "$v_mid")
  fi
  log "band $next at V_mid $v_mid V: $freq Hz"
  "$steps" band "$dir/bands.txt" --target $target > "$dir/band_choice.txt"
  next=$(figure next "$dir/band_choice.txt")
  [ -n "$next" ] || break
done
band=$(figure band "$dir/band_choice.txt")
log "band $band, start-up push on vctrl $jump V"

# Set vctrl by secant from V_mid and a second point above it, until an open run lands within tolerance
freq=$(grep "^$band " "$dir/bands.txt" | cut -d' ' -f2)
echo "$v_mid $freq" > "$dir/points.txt"
vctrl=$(number sum v "$v_mid" $spacing)
tries=0
while :; do
  tries=$((tries + 1))
  [ $tries -le 4 ] || { echo "error: the preset did not land within $tolerance_mv mV in 4 runs" >&2; exit 1; }
  open_run "preset$tries" "$band" "$vctrl" "$jump"
  freq=$(figure freq_hz "$dir/preset$tries/freq.txt")
  echo "$vctrl $freq" >> "$dir/points.txt"
  log "band $band at $vctrl V: $freq Hz"
  "$steps" preset "$dir/points.txt" --target $target --tolerance-mv $tolerance_mv --spacing 0.005 > "$dir/preset.txt"
  vctrl=$(figure vctrl_v "$dir/preset.txt")
  [ "$(figure done "$dir/preset.txt")" = 1 ] && break
done
last=preset$tries
power=$("$measure" power "$dir/$last/wave.txt" --v "v(vdd_out)" --i "i(vout)" --from $open_from 2> /dev/null | sed -n 's/^power_mw = //p')
[ -n "$power" ] || { echo "error: no gate and buffer power from $last" >&2; exit 1; }
log "vctrl $vctrl V by secant, slope $(figure slope_hz_per_v "$dir/preset.txt") Hz/V"

# Toggle the enable at sixteen phases of the clock period: each period of the enable is 6 1/16 clock periods, high
# for 3, so each enable and each disable lands a sixteenth of a period later in the clock's cycle than the one before
run_deck gate "$band" "$vctrl" "$jump" gate
"$measure" gate "$dir/gate/wave.txt" --ck "v(ck_out)" --en "v(gate_en)" --out "v(clk_out)" \
  --from "$(number sum from $en_first -1e-10)" --toggles $toggles --max-gap-deg $gap_deg \
  --target-hz $target --tolerance-pct $tolerance_pct > "$dir/gate/figures.txt" 2> "$dir/gate/measure.log" ||
  { echo "error: gate run: $(tail -1 "$dir/gate/measure.log")" >&2; exit 1; }
log "gate run: $(grep -c '^es_measure: [ed]' "$dir/gate/measure.log") toggles measured"

# Print the figures, with the run's CPU time (ngspice and the measurements, user and system)
cat "$dir/gate/figures.txt"
echo "band = $band"
echo "vctrl_v = $vctrl"
echo "push_mv = $(number product push "$jump" 1000)"
echo "gate_power_open_mw = $power"
echo "buffer_wall_s = $((SECONDS - bench_start))"
cpu_report buffer
