# Control logic power steps
# Sourced by flow/logic_power.sh (synthesised netlist) and flow/flow.sh (routed netlist), so that
# both take the same libraries, activity run and power read-out. Each function reports on stderr and returns
# non-zero when its step fails.

logic_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
logic_figures=$logic_root/build/bin/es_flow_figures
logic_platform=${ORFS_PLATFORM:-/opt/orfs/flow/platforms/asap7}

# Check the tools: logic_tools
logic_tools() {
  local tool
  for tool in yosys sta iverilog vvp gzip timeout; do
    command -v "$tool" > /dev/null || { echo "logic_power: $tool not found" >&2; return 1; }
  done
  [ -x "$logic_figures" ] || { echo "logic_power: $logic_figures is missing (make all)" >&2; return 1; }
}

# Check the rate and input activity and give the period in ps: logic_period CLOCK_HZ INPUT_ACTIVITY
logic_period() {
  local line
  line=$("$logic_figures" clock --hz "$1" --activity "$2") || return 1
  echo "${line#period_ps = }"
}

# Copy the kit's typical-corner LVT libraries, unzipped: logic_libraries DIR; sets LOGIC_LIBS and LOGIC_SEQ_LIB
logic_libraries() {
  local dir=$1 name source_lib target_lib libs=()
  mkdir -p "$dir"
  echo "logic_power: libraries from $logic_platform/lib/NLDM" >&2
  for name in AO_LVT_TT_nldm_211120 INVBUF_LVT_TT_nldm_220122 OA_LVT_TT_nldm_211120 \
              SIMPLE_LVT_TT_nldm_211120 SEQ_LVT_TT_nldm_220123; do
    source_lib=$logic_platform/lib/NLDM/asap7sc7p5t_$name.lib
    target_lib=$dir/asap7sc7p5t_$name.lib
    if [ -f "$source_lib.gz" ]; then
      gzip -dc "$source_lib.gz" > "$target_lib" || return 1
    elif [ -f "$source_lib" ]; then
      cp "$source_lib" "$target_lib" || return 1
    else
      echo "logic_power: missing $source_lib(.gz)" >&2
      return 1
    fi
    libs+=("$target_lib")
  done
  export LOGIC_LIBS="${libs[*]}"
  export LOGIC_SEQ_LIB=$dir/asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib
}

# Synthesise es_ctrl to OUT/es_ctrl_netlist.v: logic_synthesise OUT PERIOD_PS
logic_synthesise() {
  local out=$1
  mkdir -p "$out"
  echo "logic_power: synthesis" >&2
  # Run from the project's top, which the script's source list names; abc hangs with a long TMPDIR
  (cd "$logic_root" && LOGIC_OUT=$out LOGIC_PERIOD_PS=$2 TMPDIR=/tmp \
    yosys -q -l "$out/synth.log" -c flow/logic_synth.tcl > /dev/null) \
    || { echo "logic_power: synthesis failed, see $out/synth.log" >&2; return 1; }
}

# Model a netlist's kit cells for Icarus in OUT/es_ctrl_sim.v: logic_sim_model NETLIST OUT
logic_sim_model() {
  local netlist=$1 out=$2
  mkdir -p "$out"
  LOGIC_NETLIST=$netlist LOGIC_SIM=$out/es_ctrl_sim.v TMPDIR=/tmp \
    yosys -q -l "$out/sim_model.log" -c "$logic_root/flow/logic_sim_model.tcl" > /dev/null \
    || { echo "logic_power: no cell models for $netlist, see $out/sim_model.log" >&2; return 1; }
}

# Run OUT/es_ctrl_sim.v from reset to lock, then record 4096 locked cycles in OUT/activity.vcd:
# logic_activity OUT PERIOD_PS NINT NFRAC
logic_activity() {
  local out=$1 period_ps=$2 nint=$3 nfrac=$4
  echo "logic_power: activity at nint=$nint nfrac=$nfrac" >&2
  iverilog -g2012 -o "$out/logic_activity.vvp" -s logic_activity "$out/es_ctrl_sim.v" \
    "$logic_root/flow/logic_activity.sv" > "$out/activity_build.log" 2>&1 \
    || { echo "logic_power: activity bench does not build, see $out/activity_build.log" >&2; return 1; }
  timeout 300 vvp -n "$out/logic_activity.vvp" +period_ps="$period_ps" +cycles=4096 +nint="$nint" \
    +nfrac="$nfrac" +vcd="$out/activity.vcd" > "$out/activity.log" 2>&1 \
    || { echo "logic_power: activity run failed or timed out, see $out/activity.log" >&2; return 1; }
  grep -q 'locked throughout' "$out/activity.log" \
    || { echo "logic_power: the netlist did not stay locked, see $out/activity.log" >&2; return 1; }
  grep '^logic_activity:' "$out/activity.log" >&2
}

# Print the power of a netlist at the typical corner from OUT/activity.vcd as NAME (mW), and its cell count as
# CELLS_NAME if given; SPEF is the extracted wires of a routed netlist, or '' for none:
# logic_power_figure OUT NETLIST SPEF PERIOD_PS INPUT_ACTIVITY NAME [CELLS_NAME]
logic_power_figure() {
  local out=$1 netlist=$2 spef=$3 period_ps=$4 activity=$5 name=$6 cells_name=${7:-}
  echo "logic_power: power of $netlist" >&2
  LOGIC_OUT=$out LOGIC_NETLIST=$netlist LOGIC_SPEF=$spef LOGIC_PERIOD_PS=$period_ps LOGIC_ACTIVITY=$activity \
    sta -no_init -no_splash -exit "$logic_root/flow/logic_power.tcl" > "$out/sta.log" 2>&1 \
    || { echo "logic_power: sta failed, see $out/sta.log" >&2; return 1; }
  "$logic_figures" power --report "$out/power.txt" --log "$out/sta.log" --name "$name" \
    ${cells_name:+--cells-name "$cells_name"}
}

# Power of a netlist from its own locked activity, in OUT: logic_netlist_power OUT NETLIST SPEF PERIOD_PS NINT NFRAC
# INPUT_ACTIVITY NAME [CELLS_NAME]
logic_netlist_power() {
  local out=$1 netlist=$2
  logic_sim_model "$netlist" "$out" || return 1
  logic_activity "$out" "$4" "$5" "$6" || return 1
  logic_power_figure "$out" "$netlist" "$3" "$4" "$7" "$8" "${9:-}"
}
