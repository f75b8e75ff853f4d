#!/usr/bin/env bash
# Run the MASH d_cosim smoke deck in ngspice
set -euo pipefail

out_dir=${1:-build/cosim}
mkdir -p "$out_dir"

command -v ngspice >/dev/null || { echo "run_cosim_smoke: ngspice not found" >&2; exit 2; }
[[ -f build/cosim/es_mash_cosim.vvp ]] || { echo "run_cosim_smoke: build/cosim/es_mash_cosim.vvp missing (make cosim)" >&2; exit 2; }

# Run the deck from the project root, where its image path points
echo "run_cosim_smoke: running tests/rtl/cosim_smoke.sp" >&2
start=$(date +%s)
SPICE_USERINIT_DIR=build/spice ngspice -b tests/rtl/cosim_smoke.sp > "$out_dir/cosim_smoke.log" 2>&1
echo "run_cosim_smoke: done in $(( $(date +%s) - start )) s" >&2

# Read every figure; a missing one is a failure
figure() {
    local value
    value=$(sed -n "s/^$1 = \([-0-9.e+]*\)$/\1/p" "$out_dir/cosim_smoke.log" | tail -n 1)
    [[ -n "$value" ]] || { echo "run_cosim_smoke: no $1 in $out_dir/cosim_smoke.log" >&2; exit 1; }
    echo "$value"
}

status=0
for name in p_mean_int p_mean_frac p_min_frac p_max_frac p_delay_ps t_end_ns; do
    value=$(figure "$name")
    echo "$name = $value"
    declare "$name=$value"
done

# Check the means, the range and that the run reached its last clock edge
check() {
    if ! awk -v v="$2" -v lo="$3" -v hi="$4" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "run_cosim_smoke: $1 = $2 outside [$3, $4]" >&2
        status=1
    fi
}
check p_mean_int "$p_mean_int" 19.999 20.001
check p_mean_frac "$p_mean_frac" 19.499 19.501
check p_min_frac "$p_min_frac" 16 19
check p_max_frac "$p_max_frac" 20 23
check p_delay_ps "$p_delay_ps" 1 100
check t_end_ns "$t_end_ns" 597 599
exit $status
