#!/usr/bin/env bash
# Idle pump bench: the enabled pump's current into vctrl with no pulse, and the disabled pump's leakage
# Runs the characterisation's DC deck (benches/pump/pump.sp: code 3 idle at 0.15, 0.35 and 0.55 V, every code's Icp,
# the leakage with en low) and prints the largest idle current and leakage, in nA, as name = number.
set -euo pipefail

root=$(pwd)
source "$root/benches/common/cpu.sh"
source "$root/benches/common/deck.sh"
deck_setup pump pump

echo "idle: DC sweeps of the pump, enabled and disabled" >&2
deck_run pump
grep -q '^pump_done' "$deck_log" || { echo "error: the pump deck did not finish (see $deck_log)" >&2; exit 1; }
grep -E '^(idle|leak) ' "$deck_log" > idle.rec
"$root/build/bin/es_char" idle idle.rec
cpu_report idle
