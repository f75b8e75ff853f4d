#!/usr/bin/env bash
# Oscillator tuning: every band at vctrl 0, V_lo, V_mid, V_hi and vdd, at the corner of $SIGNOFF_HEADER.
# Writes $SIGNOFF_DIR/osc_table.txt (band vctrl freq_hz) and prints the oscillator's figures.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
root=$(pwd)
work="$SIGNOFF_DIR/osc"
mkdir -p "$work"
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$root/build/spice}"

# Take the kit buffer (with its parasitic subcircuits) from the kit netlist unless the block netlist has it.
# Including the whole kit netlist a second time makes ngspice's parse take minutes.
kit_cells="$work/kit_cells.sp"
bash benches/common/kitcells.sh "$SIGNOFF_NETLIST" BUFx2_ASAP7_75t_L > "$kit_cells"

# Write one deck a band; the waveform of the output tap goes to bandN.txt.
for band in $(seq 0 15); do
    cat > "$work/band$band.sp" <<DECK
* es_vco band $band
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/es_vco.sp
.include $kit_cells
.param band=$band
.include $root/benches/vco/osc_band.sp
.control
set wr_singlescale
set wr_vecnames
tran 1p 7.4n 0 2p uic
wrdata $work/band$band.txt v(ck_out)
quit
.endc
.end
DECK
done

# Run two at a time, below the closed-loop runs in priority since those are the longest chain of a sign-off run.
echo "osc: 16 bands, two ngspice runs at a time" >&2
start=$(date +%s)
seq 0 15 | xargs -P 2 -I{} sh -c \
    'nice -n 10 ngspice -b "$1/band$2.sp" > "$1/band$2.log" 2>&1; echo $? > "$1/band$2.rc"; echo "osc: band $2 done" >&2' _ "$work" {}
echo "osc: runs took $(( $(date +%s) - start )) s" >&2

# Frequency of each level from its last 1.0 ns; a level with too few edges did not oscillate.
table="$SIGNOFF_DIR/osc_table.txt"
: > "$table"
failed=0
rail_stops=0
levels="0:0.8e-9:1.78e-9 $(awk -v v="$SIGNOFF_VDD" 'BEGIN {
    printf "%.4f:2.2e-9:3.18e-9 %.4f:3.6e-9:4.58e-9 %.4f:5.0e-9:5.98e-9 %s:6.4e-9:7.38e-9", v / 2 - 0.125, v / 2, v / 2 + 0.125, v }')"
for band in $(seq 0 15); do
    log="$work/band$band.log"
    if [ "$(cat "$work/band$band.rc")" != 0 ] || ! grep -q '^iosc_vmid ' "$log" || [ ! -s "$work/band$band.txt" ]; then
        echo "osc: band $band: simulation failed (see $log)" >&2
        failed=1
        continue
    fi
    for level in $levels; do
        IFS=: read -r vctrl from to <<< "$level"
        if freq=$(build/bin/es_measure freq "$work/band$band.txt" --sig "v(ck_out)" --from "$from" --to "$to" 2>> "$log" \
                  | sed -n 's/^freq_hz = //p') && [ -n "$freq" ]; then
            echo "$band $vctrl $freq" >> "$table"
        elif [ "$vctrl" = 0 ] || [ "$vctrl" = "$SIGNOFF_VDD" ]; then
            # a stop at a rail is the DR-6 figure; the window's figures still stand
            echo "osc: band $band vctrl $vctrl: no oscillation at the rail" >&2
            rail_stops=$((rail_stops + 1))
        else
            echo "osc: band $band vctrl $vctrl: no oscillation" >&2
            failed=1
        fi
    done
done

# Power and duty cycle at V_mid, output tap, in the band nearest 5 GHz.
best=$(awk -v vmid="$(awk -v v="$SIGNOFF_VDD" 'BEGIN {printf "%.4f", v / 2}')" \
    '$2 == vmid {d = $3 - 5e9; if (d < 0) d = -d; if (best == "" || d < bd) {best = $1; bd = d}} END {print best}' "$table")
if [ -n "$best" ]; then
    awk -v vdd="$SIGNOFF_VDD" -v band="$best" -v table="$table" -v vmid="$(awk -v v="$SIGNOFF_VDD" 'BEGIN {printf "%.4f", v / 2}')" '
        $1 == "iosc_vmid" {p = -$3 * vdd * 1e3}
        $1 == "tr_vmid" {tr = $3} $1 == "tf1_vmid" {tf1 = $3} $1 == "tf2_vmid" {tf2 = $3}
        $1 == "per_vmid" {per = $3}
        END {
            tf = (tf1 > tr ? tf1 : tf2)
            while ((getline line < table) > 0) { split(line, f, " "); if (f[1] == band && f[2] == vmid) fr = f[3] }
            printf "osc_power_band = %d\nosc_power_freq_ghz = %.3f\nosc_power_mw = %.3f\n", band, fr / 1e9, p
            printf "osc_duty_pct = %.1f\n", 100 * (tf - tr) / per
        }' "$work/band$best.log"
fi

# Extremes of the table.
awk -v vlo="$(awk -v v="$SIGNOFF_VDD" 'BEGIN {printf "%.4f", v / 2 - 0.125}')" \
    -v vhi="$(awk -v v="$SIGNOFF_VDD" 'BEGIN {printf "%.4f", v / 2 + 0.125}')" '
    $1 == 0 && $2 == vhi {lo = $3}
    $1 == 15 && $2 == vlo {hi = $3}
    $1 == 15 && $2 == 0 {top = $3}
    END {
        if (lo != "") printf "osc_band0_vhi_ghz = %.3f\n", lo / 1e9
        if (hi != "") printf "osc_band15_vlo_ghz = %.3f\n", hi / 1e9
        if (top != "") printf "osc_band15_v0_ghz = %.3f\n", top / 1e9
    }' "$table"

echo "osc_rail_stops = $rail_stops"

if [ "$failed" != 0 ]; then
    echo "osc: FAILED: a run failed or a point did not oscillate" >&2
    exit 1
fi
echo "osc: $(wc -l < "$table") points in $table" >&2
