#!/usr/bin/env bash
# Run an es_ctrl testbench in Icarus
# Usage: tests/rtl/run_ctrl.sh BENCH OUT_DIR [DESIGN_FILE...]
#   BENCH        tb_es_ctrl_reset or tb_es_ctrl_smoke (tests/rtl/BENCH.sv)
#   DESIGN_FILE  the logic to test, the RTL by default (a netlist can stand in)
set -euo pipefail

if [[ $# -lt 2 ]]; then
    echo "usage: $0 BENCH OUT_DIR [DESIGN_FILE...]" >&2
    exit 2
fi
bench=$1
out_dir=$2
shift 2
if [[ $# -gt 0 ]]; then
    design=("$@")
else
    design=(rtl/es_regs_pkg.sv rtl/es_sync2.sv rtl/es_reset_sync.sv rtl/es_apply.sv rtl/es_gray.sv
            rtl/es_monitor.sv rtl/es_triangle.sv rtl/es_edge_sample.sv rtl/es_missing_edge.sv
            rtl/es_lockdet.sv rtl/es_seq.sv rtl/es_regs.sv rtl/es_mash.sv rtl/es_ctrl.sv)
fi
mkdir -p "$out_dir"

for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null || { echo "run_ctrl: $tool not found" >&2; exit 2; }
done
for file in "${design[@]}" "tests/rtl/$bench.sv"; do
    [[ -f $file ]] || { echo "run_ctrl: missing $file" >&2; exit 2; }
done

# Compile the logic and the testbench; the package comes first, added for a netlist
sources=()
[[ " ${design[*]}" == *es_regs_pkg.sv* ]] || sources+=(rtl/es_regs_pkg.sv)
sources+=("${design[@]}" "tests/rtl/$bench.sv")
echo "run_ctrl: compiling $bench" >&2
iverilog -g2012 -o "$out_dir/$bench.vvp" -s "$bench" "${sources[@]}"

# Run it with a time limit and keep the log
echo "run_ctrl: running $bench" >&2
start=$(date +%s)
status=0
timeout 120 vvp -n "$out_dir/$bench.vvp" > "$out_dir/$bench.log" 2>&1 || status=$?
grep -E '^(ok|FAIL|reset_unknowns|[0-9]+ passed)' "$out_dir/$bench.log" >&2 || true
echo "run_ctrl: $bench done in $(( $(date +%s) - start )) s" >&2

# Read the summary line; a missing one is a failure
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out_dir/$bench.log" | tail -n 1 || true)
if [[ -z "$summary" ]]; then
    echo "run_ctrl: no summary in $out_dir/$bench.log" >&2
    exit 1
fi
passed=${summary%% passed*}
failed=${summary#*, }
failed=${failed%% failed}
echo "${bench#tb_}_cases_passed = $passed"
echo "${bench#tb_}_failures = $failed"

# The reset test also reports its unknown output bits
if [[ $bench == tb_es_ctrl_reset ]]; then
    unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$out_dir/$bench.log" | tail -n 1)
    if [[ -z "$unknowns" ]]; then
        echo "run_ctrl: no reset_unknowns in $out_dir/$bench.log" >&2
        exit 1
    fi
    echo "reset_unknowns = $unknowns"
    [[ $unknowns -eq 0 ]] || status=1
fi

if [[ $status -ne 0 || $failed -ne 0 || $passed -eq 0 ]]; then
    exit 1
fi
