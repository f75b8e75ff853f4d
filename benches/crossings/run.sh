#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the specification's ranges, outside CI
set -euo pipefail
out=${1:?usage: run.sh OUT [CORNER...] (runs from the project root; writes OUT/CORNER/BENCH and docs/crossings.md)}
shift
corners=${*:-ss_cold ff_hot_low ff_rc_high ss_rc_low}
# lf holds es_lf, es_bias and the pump's levels; pump holds es_pfd and es_cp; vco holds the ring, its tuning
# stage, the output tap and the divider; buffer holds es_clkgate and es_outbuf
benches="lf pump vco buffer"
mkdir -p "$out"
made_from="commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- circuits benches tools || echo ', with uncommitted changes to its circuits, benches or tools')"

# Run one bench at one crossing and keep its exit code: a failed run is a result too
run_one() {
  local corner=$1 bench=$2 dir=$out/$1/$2 start=$SECONDS temp
  rm -rf "$dir"
  mkdir -p "$dir"
  # Run the rows that reach both temperature ends at the crossing's own temperature alone
  temp=$(awk -v c="$corner" '/^\[\[corner\]\]/ {n = ""} /^name *=/ {gsub(/[" ]/, "", $3); n = $3}
    n == c && /^temp *=/ {print $3}' benches/crossings/crossings.toml)
  [ -n "$temp" ] || { echo "crossings: no corner $corner in benches/crossings/crossings.toml" >&2; exit 1; }
  echo "crossings: $bench at $corner ($temp C) started" >&2
  set +e
  signoff sim benches/crossings/crossings.toml "$bench" --corner "$corner" --at "temp=$temp" --schematic \
    --out "$dir/run" > "$dir/sim.log" 2>&1
  echo $? > "$dir/exit"
  set -e
  echo $((SECONDS - start)) > "$dir/seconds"
  echo "crossings: $bench at $corner done in $((SECONDS - start)) s (exit $(cat "$dir/exit"))" >&2
}
export -f run_one
export out

# Run four benches at once: each runs two ngspice at a time
for corner in $corners; do
  for bench in $benches; do echo "$corner $bench"; done
done | xargs -P 4 -L 1 bash -c 'run_one "$0" "$1"'

# Write the record from every run, failures too
build/bin/es_crossings "$out" --corners "$(echo $corners | tr ' ' ,)" --benches "$(echo $benches | tr ' ' ,)" \
  --made-from "$made_from" > docs/crossings.md.new
mv docs/crossings.md.new docs/crossings.md
echo "crossings: docs/crossings.md written" >&2
