#!/usr/bin/env bash
# pump dev bench: Icp by code, up/down mismatch over the compliance range, idle leakage
set -euo pipefail

source benches/common/deck.sh
deck_setup pump pump

echo "pump: 24 codes and levels" >&2
deck_run pump
points=$(grep -c '^point ' pump.log || true)
[ "$points" -eq 24 ] || { echo "pump: $points of 24 points" >&2; exit 1; }

awk '
  function abs(x) { return x < 0 ? -x : x }
  $1 == "point" {
    iu = abs($4); id = abs($5)
    avg = (iu + id) / 2
    mis = 100 * abs(iu - id) / avg
    if (mis > worst) worst = mis
    if ($3 == 0.35) { up[$2] = iu; dn[$2] = id }
    if ($3 == 0.15 || $3 == 0.55) { if (!lo[$2] || avg < lo[$2]) lo[$2] = avg }
  }
  $1 == "leak" { if (abs($3) > leak) leak = abs($3) }
  $1 == "supply" { supply = $2 }
  END {
    for (k = 0; k < 8; k++) printf "icp_k%d_ua = %.3f\n", k, 1e6 * (up[k] + dn[k]) / 2
    for (k = 1; k < 8; k++) {
      r = (up[k] + dn[k]) / (up[k-1] + dn[k-1])
      if (k == 1 || r > rmax) rmax = r
      if (k == 1 || r < rmin) rmin = r
    }
    printf "icp_step_min = %.4f\n", rmin
    printf "icp_step_max = %.4f\n", rmax
    printf "icp_span = %.4f\n", (up[7] + dn[7]) / (up[0] + dn[0])
    printf "icp_edge_drop_pct = %.2f\n", 100 * (1 - lo[7] / ((up[7] + dn[7]) / 2))
    printf "pump_mismatch_pct = %.3f\n", worst
    printf "pump_leak_na = %.4f\n", 1e9 * leak
    printf "pump_supply_ua = %.2f\n", 1e6 * supply
  }' pump.log
