#!/usr/bin/env bash
# Bands bench: the oscillator's step from band 7 to band 8 at the corner's lock window
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's variables; prints the figures as name = number.
# Band 7 to 8 is the carry into the top bit of the band code (0111 to 1000), where every bit changes, and the
# logic's binary search starts at band 8 and needs the frequency to rise with the code.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?}
model=$root/build/bin/es_model
for file in "$model" "$root/build/bin/es_steps"; do
  [ -x "$file" ] || { echo "error: $file is missing (make all)" >&2; exit 1; }
done
source "$root/benches/common/cpu.sh"

# Bands 7 and 8 with the corner's precharge levels, at the model bench's 4 ps step (benches/model/run.sh)
bash benches/model/characterise.sh "$dir" --step 4e-12 --bands 7 8 > "$dir/char.txt"

# Step from band 7 to band 8 at V_lo, V_mid and V_hi, and the least of the three
"$model" bands "$dir/params.txt" --from 7 --to 8 > "$dir/bands.txt" 2> "$dir/bands.log" ||
  { echo "error: es_model bands failed: $(tail -1 "$dir/bands.log")" >&2; exit 1; }
cat "$dir/bands.log" >&2
# Its figures under the carry's names; es_model prints all four or none
sed -n 's/^band_step_/band_carry_step_/p' "$dir/bands.txt" > "$dir/carry.txt"
[ "$(wc -l < "$dir/carry.txt")" = 4 ] ||
  { echo "error: es_model bands printed $(wc -l < "$dir/carry.txt") figures, not 4" >&2; exit 1; }

cat "$dir/char.txt" "$dir/carry.txt" | tee "$dir/figures.txt"
cpu_report bands
