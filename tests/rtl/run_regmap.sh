#!/usr/bin/env bash
# Test the register map generator
# Usage: tests/rtl/run_regmap.sh ES_REGMAP OUT_DIR
set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: $0 ES_REGMAP OUT_DIR" >&2
    exit 2
fi
regmap=$1
out_dir=$2
cases=tests/cases/regmap
mkdir -p "$out_dir"
[[ -x $regmap ]] || { echo "run_regmap: $regmap not built" >&2; exit 2; }

passed=0
failed=0
pass() { passed=$((passed + 1)); echo "run_regmap: ok   $1" >&2; }
fail() { failed=$((failed + 1)); echo "run_regmap: FAIL $1" >&2; }

# Regenerate from the project's map; the committed copies must match
if "$regmap" rtl/es_regs.map --header "$out_dir/es_regs.h" --package "$out_dir/es_regs_pkg.sv" 2>/dev/null \
    && cmp -s "$out_dir/es_regs.h" sw/es_regs.h && cmp -s "$out_dir/es_regs_pkg.sv" rtl/es_regs_pkg.sv; then
    pass "committed header and package match rtl/es_regs.map (else run make regs)"
else
    fail "committed header and package match rtl/es_regs.map (else run make regs)"
fi

# Check known values in the good case: shifted masks, combined reset, state codes
if "$regmap" "$cases/good.map" --header "$out_dir/good.h" --package "$out_dir/good_pkg.sv" 2>/dev/null \
    && grep -qx '#define ES_CTRL_MODE_MASK 0x00000070u' "$out_dir/good.h" \
    && grep -qx '#define ES_CTRL_RESET 0x00000051u' "$out_dir/good.h" \
    && grep -qx '#define ES_STATUS_OFFSET 0x08u' "$out_dir/good.h" \
    && grep -q '^#define ES_STATE_RUN 3u ' "$out_dir/good.h" \
    && grep -q "localparam logic \[31:0\] CTRL_WRITE_MASK = 32'h00000071;" "$out_dir/good_pkg.sv" \
    && sed -n 2p "$out_dir/good.h" | grep -q 'Generated from'; then
    pass "good map: masks, resets, offsets, states"
else
    fail "good map: masks, resets, offsets, states"
fi

# Every broken map and a missing one must be refused, writing nothing
for map in "$cases"/*.map missing.map; do
    name=$(basename "$map" .map)
    [[ $name == good ]] && continue
    rm -f "$out_dir/bad.h"
    if "$regmap" "$map" --header "$out_dir/bad.h" 2>"$out_dir/$name.err"; then
        fail "$name refused"
    elif [[ -e $out_dir/bad.h ]]; then
        fail "$name refused without output"
    else
        pass "$name refused: $(tail -n 1 "$out_dir/$name.err")"
    fi
done

echo "regmap_cases_passed = $passed"
echo "regmap_failures = $failed"
[[ $failed -eq 0 && $passed -gt 0 ]]
