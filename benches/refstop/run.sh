#!/usr/bin/env bash
# refstop bench: C1 step while the reference is missing and before en falls; rst holds up and dn low
set -euo pipefail

source benches/common/deck.sh
deck_setup refstop refstop

echo "refstop: transient, 230 ns" >&2
deck_run refstop

for n in upw dnw c1_a c1_b vc_a vc_b c1_c vc_lock up_rst dn_rst t_end; do
  value=$(measure "$n")
  declare "$n=$value"
done

awk -v upw="$upw" -v dnw="$dnw" -v c1a="$c1_a" -v c1b="$c1_b" -v vca="$vc_a" -v vcb="$vc_b" \
    -v c1c="$c1_c" -v lock="$vc_lock" -v uprst="$up_rst" -v dnrst="$dn_rst" '
  function abs(x) { return x < 0 ? -x : x }
  BEGIN {
    printf "pfd_up_width_ps = %.2f\n", 1e12 * upw
    printf "pfd_dn_width_ps = %.2f\n", 1e12 * dnw
    printf "refstop_vctrl_lock_v = %.4f\n", lock
    printf "refstop_c1_mv = %.3f\n", 1000 * abs(c1b - c1a)
    printf "refstop_vctrl_mv = %.3f\n", 1000 * abs(vcb - vca)
    printf "refstop_c1_hold_mv = %.3f\n", 1000 * abs(c1c - c1b)
    printf "refstop_rst_up_v = %.4f\n", uprst
    printf "refstop_rst_dn_v = %.4f\n", dnrst
  }'
