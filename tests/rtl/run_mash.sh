#!/usr/bin/env bash
# Run the es_mash testbench in Icarus
# Usage: tests/rtl/run_mash.sh [OUT_DIR [DESIGN]]; DESIGN is rtl/es_mash.sv or a gate-level copy of it
set -euo pipefail

out_dir=${1:-build/rtl}
design=${2:-rtl/es_mash.sv}
mkdir -p "$out_dir"
[[ -f $design ]] || { echo "run_mash: missing $design" >&2; exit 2; }

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run_mash: $tool not found" >&2; exit 2; }
done

# Compile the modulator and its testbench
echo "run_mash: compiling $design" >&2
iverilog -g2012 -o "$out_dir/tb_es_mash.vvp" -s tb_es_mash "$design" tests/rtl/tb_es_mash.sv

# Run it and keep the log beside the compiled bench
echo "run_mash: running" >&2
status=0
vvp -n "$out_dir/tb_es_mash.vvp" > "$out_dir/tb_es_mash.log" 2>&1 || status=$?
grep -E '^(FAIL|reset_unknowns|[0-9]+ passed)' "$out_dir/tb_es_mash.log" >&2 || true

# Read the summary line; a missing one is a failure
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out_dir/tb_es_mash.log" | tail -n 1 || true)
unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$out_dir/tb_es_mash.log" | tail -n 1)
if [[ -z "$summary" || -z "$unknowns" ]]; then
    echo "run_mash: no summary in $out_dir/tb_es_mash.log" >&2
    exit 1
fi
passed=${summary%% passed*}
failed=${summary#*, }
failed=${failed%% failed}

echo "mash_cases_passed = $passed"
echo "mash_failures = $failed"
echo "mash_reset_unknowns = $unknowns"

if [[ $status -ne 0 || $failed -ne 0 || $unknowns -ne 0 ]]; then
    exit 1
fi
