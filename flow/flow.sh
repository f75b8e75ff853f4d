#!/usr/bin/env bash
# Logic layout: es_ctrl through the ORFS asap7 flow
# Runs synthesis to the final report with flow/config.mk and flow/constraint.sdc, then times the routed and
# extracted layout at the slow and fast corners. Prints setup_slack_ns and hold_slack_ns (worst of both corners),
# each corner's slacks, route_violations, cells and the areas as name = number. Then estimates the logic's power at
# the typical corner from the routed netlist with its clock tree and extracted wires (logic_power_routed_mw), locked
# at N = 20 from 250 MHz with the APB idle, as the loop bench takes the synthesised netlist's (logic_power_mw).
# Exits non-zero when a step fails or a report is missing or garbled. Works in $SIGNOFF_DIR/orfs and $SIGNOFF_DIR/power, or build/flow outside signoff.
set -euo pipefail

root=$(pwd)
source "$root/benches/common/cpu.sh"
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
power=${SIGNOFF_DIR:-$root/build/flow}/power
flow_home=${FLOW_HOME:-/opt/orfs/flow}
figures=$root/build/bin/es_flow_figures
export NUM_CORES=${NUM_CORES:-2}
# Run the flow's own make alone: a calling make's job server and flags race its floorplan rules
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

log() { echo "flow: $*" >&2; }

for file in "$flow_home/Makefile" "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/timing_readout.tcl" \
            "$figures"; do
  [ -f "$file" ] || { echo "error: $file is missing (make all; FLOW_HOME names the ORFS flow)" >&2; exit 1; }
done
for tool in make openroad yosys klayout; do
  command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done
source "$root/flow/logic_steps.sh"
logic_tools || exit 1
period_ps=$(logic_period 250e6 0)

# Start from an empty work folder, since the flow keeps what it finds
rm -rf -- "$work" "$power"
mkdir -p "$work" "$power"
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
reports=$work/reports/asap7/es_ctrl/base
results=$work/results/asap7/es_ctrl/base
logs=$work/logs/asap7/es_ctrl/base

# Run each stage, timed; a failed stage ends the bench with the end of its log
TIMEFORMAT='%R %U %S'
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  status=0
  { time "${orfs[@]}" "$stage" >> "$work/flow.log" 2>&1 || status=$?; } 2> "$work/time_$stage.txt"
  if [ $status -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow's $stage failed (exit $status), see $work/flow.log" >&2
    exit 1
  fi
  read -r wall user system < "$work/time_$stage.txt"
  log "$stage done: $wall s wall, $user s user, $system s system"
done
# The flow's make lvs fails as installed, so the routed layout is not compared with its netlist here; the routed
# netlist's power below is read from 6_final.v and 6_final.spef, which the flow writes from the same database.

# Time the routed layout with its extracted parasitics at each corner, and count its cells
cat > "$work/readout.tcl" << 'TCL'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
source $::env(FLOW_TIMING_TCL)
set lines [timing_lines $::env(CORNERS)]
report_check_types -min_pulse_width -max_slew -max_capacitance -max_fanout -violators
set block [ord::get_db_block]
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [lsearch -exact {CORE CORE_TIEHIGH CORE_TIELOW} [$master getType]] >= 0 } {
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] }]
  }
}
set um [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
lappend lines "cells $cells"
lappend lines "cell_area_um2 [expr { $area / $um / $um }]"
lappend lines "core_area_um2 [expr { double([$core dx]) * [$core dy] / $um / $um }]"
write_readout $lines $::env(FLOW_READOUT)
TCL
status=0
# The read-out loads both kit corners itself, whatever the configuration gave the flow to repair
FLOW_READOUT=$work/timing.txt FLOW_TIMING_TCL=$root/flow/timing_readout.tcl "${orfs[@]}" run RUN_SCRIPT="$work/readout.tcl" CORNERS="slow fast" \
  SLOW_LIB_FILES='$(WC_NLDM_LIB_FILES)' FAST_LIB_FILES='$(BC_NLDM_LIB_FILES)' > "$work/readout.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
  tail -n 30 "$work/readout.log" >&2
  echo "error: the timing read-out failed (exit $status), see $work/readout.log" >&2
  exit 1
fi
log "flow and read-out done in $(( $(date +%s) - start )) s"

# Turn the read-out and the router's report into figures
"$figures" --timing "$work/timing.txt" --corners slow,fast --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log"

# Estimate the logic's power from the routed netlist with its extracted wires
logic_libraries "$power/lib"
logic_netlist_power "$power/routed" "$results/6_final.v" "$results/6_final.spef" "$period_ps" 20 0 0 \
  logic_power_routed_mw
log "power done in $(( $(date +%s) - start )) s from the flow's start"
cpu_report flow
