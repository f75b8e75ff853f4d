#!/usr/bin/env bash
# One noise-view block run at the lock point in WORK/calibrate.txt
set -euo pipefail
work=${1:?usage: job.sh WORK ring|tune|frontend (WORK/calibrate.txt from es_model calibrate)}
job=${2:?usage: job.sh WORK ring|tune|frontend}
figure() { sed -n "s/^$1 = //p" "$work/calibrate.txt"; }
band=$(figure band)
trim=$(figure trim)
vctrl=$(figure vctrl_lock_v)
start=$SECONDS

# Keep each script's own figures in the work folder, so that only the model's reach the bench's output
case $job in
  ring) bash benches/noise/ring.sh "$work" "$band" "$vctrl" > "$work/ring.txt" ;;
  tune) bash benches/noise/tune.sh "$work" "$vctrl" > "$work/tune.txt" ;;
  frontend) bash benches/noise/frontend.sh "$work" "$vctrl" "$trim" > "$work/frontend.txt" ;;
  *) echo "noise: unknown job '$job'" >&2; exit 2 ;;
esac
echo "noise: $job done in $((SECONDS - start)) s" >&2
