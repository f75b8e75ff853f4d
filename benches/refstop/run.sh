#!/usr/bin/env bash
# refstop bench: C1 step while the reference is missing and before en falls, the settled hold after it, and rst
# holding up and dn low, at the trim code that the logic chooses at this corner
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}"
start=$SECONDS
source benches/common/cpu.sh
ratio=20
fout=5e9

# Find the logic's band and trim at N = 20 from a partial characterisation; 4 ps band steps move the ring by 0.04 %,
# far less than a trim step
source benches/common/codes.sh
codes_shared "$SIGNOFF_DIR/model" $ratio 4e-12
kvco=$(build/bin/es_model linear "$params" --band "$band" --trim "$trim" --ratio $ratio | sed -n 's/^kvco_ghz_per_v = //p')
[ -n "$kvco" ] || { echo "refstop: es_model linear printed no gain" >&2; exit 1; }
codes_s=$((SECONDS - start))

# Write the trim bits for the deck
source benches/common/deck.sh
deck_setup refstop refstop
echo ".param bit_t0=$((trim & 1)) bit_t1=$(((trim >> 1) & 1)) bit_t2=$(((trim >> 2) & 1))" > codes.sp

echo "refstop: transient, 130 ns, band $band, trim $trim" >&2
deck_run refstop

# Figures from the run's measures; a missing one fails the bench
"$root/build/bin/es_char" refstop "$deck_log" --kvco "${kvco}e9" --fout $fout
echo "refstop_band = $band"
echo "refstop_trim = $trim"
echo "refstop_kvco_ghz_per_v = $kvco"
echo "refstop_codes_s = $codes_s"
echo "refstop_bench_s = $((SECONDS - start))"
cpu_report refstop
