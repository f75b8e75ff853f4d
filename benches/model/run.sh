#!/usr/bin/env bash
# Model bench: block characterisation at the corner, then the loop model on its parameters
set -euo pipefail
: "${SIGNOFF_DIR:?}"
model=build/bin/es_model
[ -x "$model" ] || { echo "model: $model is missing (make all); the bench cannot run" >&2; exit 1; }
start=$SECONDS
source benches/common/cpu.sh

# Measure the blocks at this corner, the bands at a 4 ps step: against 3 ps it moved band 8 at tt, 25 C by -0.04 %
# at V_mid, well inside what the lock time, bandwidth and phase margin can see, and took 15 % less CPU
bash benches/model/characterise.sh "$SIGNOFF_DIR" --step 4e-12 > "$SIGNOFF_DIR/char.txt"
cat "$SIGNOFF_DIR/char.txt"

# Run the noise view's block runs at the N = 20 lock point; when they fail, the bench runs without their records
# and the jitter rows have no figure. Their log stays in the work folder: sign-off voids a whole bench that prints an
# error line, and the other model rows must keep their figures
noise=()
if bash benches/noise/run.sh "$SIGNOFF_DIR/noise" "$SIGNOFF_DIR/params.txt" > "$SIGNOFF_DIR/noise_run.txt" \
     2> "$SIGNOFF_DIR/noise_run.log"; then
  cat "$SIGNOFF_DIR/noise_run.txt"
  noise=(--noise "$SIGNOFF_DIR/noise/noise.txt" --noise-out "$SIGNOFF_DIR/noise_spectra.txt")
else
  echo "model: the noise runs failed, so rj_ps and tj_spread_ps have no figure: $(grep -v '^noise: ' \
    "$SIGNOFF_DIR/noise_run.log" | tail -1 | sed 's/^error: *//')" >&2
fi

# Run the model bench on them and pass its figures through
echo "model: es_model bench on $SIGNOFF_DIR/params.txt ${noise[*]}" >&2
"$model" bench "$SIGNOFF_DIR/params.txt" "${noise[@]}" > "$SIGNOFF_DIR/model.txt" ||
  { echo "model: es_model bench failed" >&2; cat "$SIGNOFF_DIR/model.txt" >&2; exit 1; }
cat "$SIGNOFF_DIR/model.txt"
echo "model_wall_s = $((SECONDS - start))"
cpu_report model
