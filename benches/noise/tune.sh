#!/usr/bin/env bash
# Tuning stage noise referred to vctrl
set -euo pipefail
usage="usage: tune.sh WORK VCTRL (run from the project root with the SIGNOFF_ variables; writes WORK/tune.rec)"
work=${1:?$usage}
vctrl=${2:?$usage}
[[ $vctrl =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "tune: vctrl '$vctrl' is not a number" >&2; exit 2; }
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
root=$(pwd)
tool=$root/build/bin/es_tune_noise
for file in "$tool" "$root/build/kit/asap7_L.sp" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -f "$file" ] || { echo "tune: $file is missing (make all)" >&2; exit 1; }
done
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$root/build/spice}"
dir=$work/tune
# The ring level is read in a middle band: the band sets the fins, not the loads' current
band=8
rm -rf "$dir"
rm -f "$work/tune.rec"
mkdir -p "$dir"

# Link the header and the netlist beside the decks, with the kit buffer for the band bits
ln -s "$SIGNOFF_HEADER" "$dir/header.sp"
ln -s "$SIGNOFF_NETLIST" "$dir/netlist.sp"
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" BUFx2_ASAP7_75t_L > "$dir/kit.sp"

# Run one ngspice deck below the closed-loop runs in priority; ASAP7 can stop early with exit code 0
run_deck() {
  local name=$1
  if ! (cd "$dir" && nice -n "${ES_NICE:-10}" ngspice -b "$name.sp" > "$name.log" 2>&1) ||
     ! grep -q "^${name}_done" "$dir/$name.log" || grep -qiE '^error|aborted|timestep too small' "$dir/$name.log"; then
    echo "tune: $name: simulation failed (see $dir/$name.log)" >&2
    exit 1
  fi
}

# Run the ring at vctrl in a middle band and take its mean output level over whole cycles after 1 ns
cat > "$dir/level.sp" <<DECK
* es_vco mean output level at $vctrl V, band $band
.include $dir/header.sp
.include $dir/netlist.sp
.include $root/circuits/es_vco.sp
.include $dir/kit.sp
.param vc=$vctrl band=$band
.include $root/benches/noise/tune_level.sp
.control
set wr_singlescale
set wr_vecnames
tran 1p 2.2n 0 2p uic
wrdata $dir/level.txt v(ckp) v(ckn)
echo "level_done"
quit
.endc
.end
DECK
run_deck level
"$tool" level "$dir/level.txt" --from 1e-9 --positive 'v(ckp)' --negative 'v(ckn)' > "$dir/level.out" ||
  { echo "tune: no ring level at $vctrl V" >&2; exit 1; }
vcm=$(sed -n 's/^ring_mean_v = //p' "$dir/level.out")
echo "tune: ring at $(sed -n 's/^ring_freq_hz = //p' "$dir/level.out") Hz in band $band, mean level $vcm V" >&2

# Run .noise with the cells held at that level, from 1 kHz to 100 MHz at ten points a decade
cat > "$dir/noise.sp" <<DECK
* es_vco_v2i noise at $vctrl V, cells at $vcm V
.include $dir/header.sp
.include $dir/netlist.sp
.param vc=$vctrl vcm=$vcm
.include $root/benches/noise/tune.sp
.control
op
print v(vbp) v(vbf) i(vsense)
if v(xv2i.run) < v(xv2i.st)
  echo "error: the start-up timer has not run out at the operating point, so the filter is open"
  quit
end
noise v(sense) vc dec 10 1k 100meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata $dir/noise.txt all
echo "noise_done"
quit
.endc
.end
DECK
run_deck noise
echo "tune: operating point $(grep -E '^(v\(vbp\)|v\(vbf\)|i\(vsense\)) = ' "$dir/noise.log" | tr '\n' ' ')" >&2

# Fit the stage's own noise and write the record
"$tool" fit "$dir/noise.txt" --instance xv2i --vctrl "$vctrl" --from 1e3 --to 1e8 --record "$work/tune.rec" \
  --spectrum "$dir/spectrum.txt"
echo "tune: $work/tune.rec written; CPU time of the script, then of its runs:" >&2
times >&2
