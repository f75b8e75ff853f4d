#!/usr/bin/env bash
# Noise view's block runs at the N = 20 lock point
set -euo pipefail
usage="usage: run.sh WORK PARAMS (writes WORK/noise.txt, the ring, tuning-stage and front-end records concatenated;
run from the project root with the SIGNOFF_ variables)"
work=${1:?$usage}
params=${2:?$usage}
model=build/bin/es_model
[ -x "$model" ] || { echo "noise: $model is missing (make all)" >&2; exit 1; }
[ -s "$params" ] || { echo "noise: no parameter file $params" >&2; exit 1; }
mkdir -p "$work"
rm -f "$work/noise.txt" "$work/ring.rec" "$work/tune.rec" "$work/frontend.rec"
start=$SECONDS

# Find the logic's lock point at N = 20
"$model" calibrate "$params" --ratio 20 > "$work/calibrate.txt" ||
  { echo "noise: es_model calibrate failed at N = 20" >&2; exit 1; }
for figure in band trim vctrl_lock_v; do
  grep -q "^$figure = " "$work/calibrate.txt" || { echo "noise: calibrate gave no $figure" >&2; exit 1; }
done
echo "noise: lock point at N = 20: $(tr '\n' ' ' < "$work/calibrate.txt")" >&2

# Run the ring, the tuning stage and the front end, two at a time
bash benches/common/pool.sh 2 benches/noise/job.sh "$work" ring tune frontend

# Check each record and concatenate them
for part in ring tune frontend; do
  [ -s "$work/$part.rec" ] || { echo "noise: $part.rec is missing or empty" >&2; exit 1; }
done
cat "$work/ring.rec" "$work/tune.rec" "$work/frontend.rec" > "$work/noise.txt"
echo "noise: records in $work/noise.txt" >&2
echo "noise_wall_s = $((SECONDS - start))"
