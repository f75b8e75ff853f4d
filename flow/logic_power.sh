#!/usr/bin/env bash
# Control logic power estimate: es_ctrl synthesised to the ASAP7 LVT cells, activity from a netlist run
# in Icarus in the locked state, power from OpenSTA
# Usage: flow/logic_power.sh CLOCK_HZ INPUT_ACTIVITY OUT_DIR [NFRAC [NINT]]
#   CLOCK_HZ        reference rate, which is the fdiv rate in lock (250e6)
#   INPUT_ACTIVITY  toggles of each APB input bit a pclk cycle (0 for an idle bus)
#   NFRAC, NINT     ratio N = NINT + NFRAC / 2^24 for the simulated lock (0 and 20 by default)
# The steps are those of flow/logic_steps.sh, which the flow bench takes for the routed netlist too.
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

[[ $nfrac =~ ^[0-9]+$ && $nfrac -lt 16777216 ]] || { echo "logic_power: nfrac must be 0 to 2^24-1" >&2; exit 2; }
[[ $nint =~ ^[0-9]+$ && $nint -ge 14 && $nint -le 28 ]] || { echo "logic_power: nint must be 14 to 28" >&2; exit 2; }

source "$(dirname "${BASH_SOURCE[0]}")/logic_steps.sh"
logic_tools || exit 2
period_ps=$(logic_period "$clock_hz" "$activity") || exit 2

mkdir -p "$out_dir"
out_dir=$(cd "$out_dir" && pwd)
start=$(date +%s)

# Copy the typical-corner LVT libraries and synthesise
logic_libraries "$out_dir/lib"
logic_synthesise "$out_dir" "$period_ps"

# Simulate the netlist from reset to lock, record 4096 locked cycles and estimate the power at the reference rate
logic_netlist_power "$out_dir" "$out_dir/es_ctrl_netlist.v" "" "$period_ps" "$nint" "$nfrac" "$activity" \
    logic_power_mw logic_cells
echo "logic_power: done in $(( $(date +%s) - start )) s" >&2
