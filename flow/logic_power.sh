#!/usr/bin/env bash
# Control logic power estimate: es_ctrl synthesised to the ASAP7 LVT cells, activity from a netlist run
# in Icarus in the locked state, power from OpenSTA
# Usage: flow/logic_power.sh CLOCK_HZ INPUT_ACTIVITY OUT_DIR [NFRAC [NINT]]
#   CLOCK_HZ        reference rate, which is the fdiv rate in lock (250e6)
#   INPUT_ACTIVITY  toggles of each APB input bit a pclk cycle (0 for an idle bus)
#   NFRAC, NINT     ratio N = NINT + NFRAC / 2^24 for the simulated lock (0 and 20 by default)
set -euo pipefail

if [[ $# -lt 3 || $# -gt 5 ]]; then
    echo "usage: $0 CLOCK_HZ INPUT_ACTIVITY OUT_DIR [NFRAC [NINT]]" >&2
    exit 2
fi
clock_hz=$1
activity=$2
out_dir=$3
nfrac=${4:-0}
nint=${5:-20}

number='^[0-9]+([.][0-9]*)?([eE][-+]?[0-9]+)?$'
for value in "$clock_hz" "$activity"; do
    [[ $value =~ $number ]] || { echo "logic_power: not a number: $value" >&2; exit 2; }
done
[[ $nfrac =~ ^[0-9]+$ && $nfrac -lt 16777216 ]] || { echo "logic_power: nfrac must be 0 to 2^24-1" >&2; exit 2; }
[[ $nint =~ ^[0-9]+$ && $nint -ge 14 && $nint -le 28 ]] || { echo "logic_power: nint must be 14 to 28" >&2; exit 2; }
awk -v f="$clock_hz" -v a="$activity" 'BEGIN { exit !(f > 0 && a >= 0 && a <= 1) }' \
    || { echo "logic_power: need CLOCK_HZ > 0 and 0 <= INPUT_ACTIVITY <= 1" >&2; exit 2; }

for tool in yosys sta iverilog vvp gzip timeout; do
    command -v "$tool" >/dev/null || { echo "logic_power: $tool not found" >&2; exit 2; }
done

platform=${ORFS_PLATFORM:-/opt/orfs/flow/platforms/asap7}
lib_dir=$platform/lib/NLDM
mkdir -p "$out_dir/lib"
out_dir=$(cd "$out_dir" && pwd)
start=$(date +%s)

# Copy the typical-corner LVT libraries, unzipped
echo "logic_power: libraries from $lib_dir" >&2
libs=()
for name in AO_LVT_TT_nldm_211120 INVBUF_LVT_TT_nldm_220122 OA_LVT_TT_nldm_211120 \
            SIMPLE_LVT_TT_nldm_211120 SEQ_LVT_TT_nldm_220123; do
    source_lib=$lib_dir/asap7sc7p5t_$name.lib
    target_lib=$out_dir/lib/asap7sc7p5t_$name.lib
    if [[ -f $source_lib.gz ]]; then
        gzip -dc "$source_lib.gz" > "$target_lib"
    elif [[ -f $source_lib ]]; then
        cp "$source_lib" "$target_lib"
    else
        echo "logic_power: missing $source_lib(.gz)" >&2
        exit 1
    fi
    libs+=("$target_lib")
done

period_ps=$(awk -v f="$clock_hz" 'BEGIN { printf "%.3f", 1e12 / f }')
export LOGIC_LIBS="${libs[*]}"
export LOGIC_SEQ_LIB=$out_dir/lib/asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib
export LOGIC_OUT=$out_dir
export LOGIC_PERIOD_PS=$period_ps
export LOGIC_ACTIVITY=$activity

# Synthesise; abc hangs with a long TMPDIR
echo "logic_power: synthesis" >&2
TMPDIR=/tmp yosys -q -l "$out_dir/synth.log" -c flow/logic_synth.tcl > /dev/null

# Simulate the netlist from reset to lock, then record 4096 locked cycles
echo "logic_power: activity at nint=$nint nfrac=$nfrac, input activity $activity" >&2
iverilog -g2012 -o "$out_dir/logic_activity.vvp" -s logic_activity "$out_dir/es_ctrl_sim.v" flow/logic_activity.sv \
    > "$out_dir/activity_build.log" 2>&1 || { echo "logic_power: activity bench does not build, see $out_dir/activity_build.log" >&2; exit 1; }
timeout 150 vvp -n "$out_dir/logic_activity.vvp" +period_ps="${period_ps%.*}" +cycles=4096 +nint="$nint" \
    +nfrac="$nfrac" +vcd="$out_dir/activity.vcd" > "$out_dir/activity.log" 2>&1 \
    || { echo "logic_power: activity run failed or timed out, see $out_dir/activity.log" >&2; exit 1; }
grep -q 'locked throughout' "$out_dir/activity.log" \
    || { echo "logic_power: the netlist did not stay locked, see $out_dir/activity.log" >&2; exit 1; }
grep '^logic_activity:' "$out_dir/activity.log" >&2

# Estimate the power
echo "logic_power: power at $clock_hz Hz" >&2
sta -no_init -no_splash -exit flow/logic_power.tcl > "$out_dir/sta.log" 2>&1 \
    || { echo "logic_power: sta failed, see $out_dir/sta.log" >&2; exit 1; }

# Read the total (watts) and the cell count; a missing one is a failure
total_w=$(awk '$1 == "Total" && NF >= 5 { value = $5 } END { if (value != "") print value }' "$out_dir/power.txt")
cells=$(sed -n 's/^logic_cells = \([0-9]*\)$/\1/p' "$out_dir/sta.log")
if [[ -z "$total_w" || -z "$cells" ]] || ! [[ $total_w =~ ^[0-9.eE+-]+$ ]]; then
    echo "logic_power: no total power or cell count in $out_dir" >&2
    exit 1
fi
unannotated=$(awk '$1 == "unannotated" { print $2 }' "$out_dir/sta.log")
if [[ "$unannotated" != "0" ]]; then
    echo "logic_power: ${unannotated:-unknown} pins without activity, see $out_dir/sta.log" >&2
    exit 1
fi
if grep -q '^Error' "$out_dir/sta.log"; then
    echo "logic_power: errors in $out_dir/sta.log" >&2
    exit 1
fi

awk -v w="$total_w" 'BEGIN { printf "logic_power_mw = %.6f\n", w * 1e3 }'
echo "logic_cells = $cells"
echo "logic_power: done in $(( $(date +%s) - start )) s" >&2
