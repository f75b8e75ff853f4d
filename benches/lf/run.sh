#!/usr/bin/env bash
# lf bench: precharge levels, settling at the count window, release drift and off draw
set -euo pipefail

source benches/common/deck.sh
deck_setup lf lf

echo "lf: transient, 1.2 us" >&2
deck_run lf

for n in mid_fin mid_win mid_c1win mid_c1fin lo_fin lo_win lo_c1win lo_c1fin hi_fin hi_win hi_c1win \
         hi_c1fin rel_a rel_b off_i on_i t_end; do
  value=$(measure "$n")
  declare "$n=$value"
done

awk -v a="$mid_win" -v b="$mid_fin" -v c="$mid_c1win" -v d="$mid_c1fin" \
    -v e="$lo_win" -v f="$lo_fin" -v g="$lo_c1win" -v h="$lo_c1fin" \
    -v i="$hi_win" -v j="$hi_fin" -v k="$hi_c1win" -v l="$hi_c1fin" \
    -v ra="$rel_a" -v rb="$rel_b" -v off="$off_i" -v on="$on_i" -v vdd="${SIGNOFF_VDD:-0.7}" '
  function abs(x) { return x < 0 ? -x : x }
  BEGIN {
    worst = 0
    n = split(a-b " " c-d " " e-f " " g-h " " i-j " " k-l, err, " ")
    for (q = 1; q <= n; q++) if (abs(err[q]) > worst) worst = abs(err[q])
    printf "lf_settle_mv = %.4f\n", 1000 * worst
    printf "lf_vlo_v = %.4f\n", f
    printf "lf_vmid_v = %.4f\n", b
    printf "lf_vhi_v = %.4f\n", j
    printf "lf_c1_offset_mv = %.3f\n", 1000 * (abs(d-b) > abs(h-f) ? (abs(d-b) > abs(l-j) ? d-b : l-j) : (abs(h-f) > abs(l-j) ? h-f : l-j))
    printf "lf_drift_mv = %.4f\n", 1000 * (rb - ra)
    printf "lf_off_uw = %.4f\n", 1e6 * abs(off) * vdd
    printf "lf_on_uw = %.2f\n", 1e6 * abs(on) * vdd
  }'
