#!/usr/bin/env bash
# Synth bench: es_ctrl synthesised as for the logic's power (flow/logic_steps.sh), then timed before layout (no
# wires, ideal clocks) with OpenSTA against flow/constraint.sdc at the kit's slow and fast Liberty corners, the
# flow's WC and BC NLDM libraries. Prints synth_setup_slack_ns (setup and recovery) and synth_hold_slack_ns (hold
# and removal), each the worst of both corners, each corner's slacks, the cells, their area and the bench's CPU time
# and allocation as name = number.
# Exits non-zero when a step fails or a report is missing or garbled. Works in $SIGNOFF_DIR, or build/synth.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/synth}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
figures=$root/build/bin/es_flow_figures
# Evaluate the flow's own make files alone, whatever make calls this bench
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

log() { echo "synth: $*" >&2; }
source "$root/benches/common/cpu.sh"

for file in "$flow_home/platforms/asap7/config.mk" "$root/flow/config.mk" "$root/flow/constraint.sdc" \
            "$root/flow/synth_timing.tcl" "$figures" "$root/build/bin/es_steps"; do
  [ -f "$file" ] || { echo "error: $file is missing (make all; FLOW_HOME names the ORFS flow)" >&2; exit 1; }
done
source "$root/flow/logic_steps.sh"
logic_tools || exit 1
period_ps=$(logic_period 250e6 0)

# Start from empty folders
for folder in lib slow fast netlist sta; do
  rm -rf -- "${work:?}/$folder"
  mkdir -p "$work/$folder"
done

# The slow and fast corners' libraries as the platform names them for the flow's VT; unzipped copies
corner_libraries() { # corner_libraries VARIABLE DIR
  local variable=$1 dir=$2 files file target
  files=$(printf 'include %s\ninclude %s\nprint:\n\t@echo $(%s)\n' "$root/flow/config.mk" \
            "$flow_home/platforms/asap7/config.mk" "$variable" |
          make -s -f - PLATFORM_DIR="$flow_home/platforms/asap7" DESIGN_CONFIG="$root/flow/config.mk" print) \
    || { echo "error: the platform's $variable could not be read" >&2; return 1; }
  [ -n "$files" ] || { echo "error: the platform names no $variable" >&2; return 1; }
  for file in $files; do
    target=$dir/$(basename "$file" .gz)
    if [[ $file == *.gz ]]; then
      gzip -dc "$file" > "$target" || return 1
    else
      cp "$file" "$target" || return 1
    fi
    echo "$target"
  done
}
slow_libs=$(corner_libraries WC_NLDM_LIB_FILES "$work/slow" | paste -sd ' ')
fast_libs=$(corner_libraries BC_NLDM_LIB_FILES "$work/fast" | paste -sd ' ')
log "slow corner: $(cd "$work/slow" && echo *)"
log "fast corner: $(cd "$work/fast" && echo *)"

# Synthesise as the power steps do, at the typical corner's libraries and the reference period
logic_libraries "$work/lib"
logic_synthesise "$work/netlist" "$period_ps"

# Time the netlist at both corners
status=0
SYNTH_SLOW_LIBS=$slow_libs SYNTH_FAST_LIBS=$fast_libs SYNTH_NETLIST=$work/netlist/es_ctrl_netlist.v \
  SYNTH_SDC=$root/flow/constraint.sdc SYNTH_READOUT=$work/sta/timing.txt \
  sta -no_init -no_splash -exit "$root/flow/synth_timing.tcl" > "$work/sta/sta.log" 2>&1 || status=$?
if [ $status -ne 0 ] || grep -q '^Error' "$work/sta/sta.log"; then
  tail -n 20 "$work/sta/sta.log" >&2
  echo "error: the timing failed (exit $status), see $work/sta/sta.log" >&2
  exit 1
fi
"$figures" synth --timing "$work/sta/timing.txt" --corners slow,fast > "$work/figures.txt"

cat "$work/figures.txt"
cpu_report synth
