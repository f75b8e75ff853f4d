#!/usr/bin/env bash
# Corner header and ring netlist for noise runs outside sign-off
# usage: corner.sh CORNER DIR   (writes DIR/header.spice and DIR/cells.spice as sign-off writes them for the ring's
# cells, and prints the SIGNOFF_ assignments to source)
set -euo pipefail
corner=${1:?usage: corner.sh CORNER DIR}
dir=${2:?usage: corner.sh CORNER DIR}
limits=signoff/euphony.limits.toml
[ -f "$limits" ] || { echo "corner: $limits is missing (run from the project root)" >&2; exit 1; }
: "${PDK_ROOT:?}"

# Read the corner's process, supply, temperature and passive factors from the specification's corners
read -r process vdd temp rfac cfac < <(awk -v want="$corner" '
  /^\[\[corner\]\]/ { inside = 0 }
  /^name *=/ { gsub(/"/, "", $3); inside = ($3 == want) }
  inside && /^process *=/ { gsub(/"/, "", $3); process = $3 }
  inside && /^vdd *=/ { vdd = $3 }
  inside && /^temp *=/ { temp = $3 }
  inside && /^params *=/ { match($0, /rfac *= *[0-9.]+/); rfac = substr($0, RSTART, RLENGTH); sub(/.*= */, "", rfac)
                           match($0, /cfac *= *[0-9.]+/); cfac = substr($0, RSTART, RLENGTH); sub(/.*= */, "", cfac) }
  END { if (process != "" && vdd != "" && temp != "" && rfac != "" && cfac != "") print process, vdd, temp, rfac, cfac }
' "$limits")
[ -n "${cfac:-}" ] || { echo "corner: no corner '$corner' in $limits" >&2; exit 1; }

# Write the header and the netlist of the ring's cells
mkdir -p "$dir"
{
  echo "* $corner"
  echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_${process^^}.pm"
  echo ".option seed=1"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".param rfac=$rfac"
  echo ".param cfac=$cfac"
  echo ".include \"$(pwd)/circuits/wires_x1.sp\""
} > "$dir/header.spice"
cat circuits/es_vco_v2i.sp circuits/es_vco_cell.sp circuits/es_vco_d2s.sp > "$dir/cells.spice"
dir=$(cd "$dir" && pwd)
echo "export SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp"
echo "export SIGNOFF_RFAC=$rfac SIGNOFF_CFAC=$cfac SIGNOFF_CORNER=$corner SIGNOFF_DIR=$dir"
