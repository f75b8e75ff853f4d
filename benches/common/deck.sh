# Shared steps of the single-deck benches (sourced, not run)
# deck_setup BENCH DECK: links the corner header, the netlist and the kit cells beside a copy of the deck
# deck_run DECK: runs it, failing on an ngspice error, below the closed-loop runs in priority
# measure NAME: a .meas value from the run's log; a missing one fails the bench

deck_setup() {
  local bench=$1 deck=$2 root
  root=$(pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
  mkdir -p "$SIGNOFF_DIR"
  cd "$SIGNOFF_DIR"
  ln -sf "$SIGNOFF_HEADER" header.sp
  ln -sf "$SIGNOFF_NETLIST" netlist.sp
  ln -sf "$root/build/kit/asap7_L.sp" kit.sp
  cp "$root/benches/$bench/$deck.sp" "$deck.sp"
}

deck_run() {
  local deck=$1
  nice -n "${ES_NICE:-10}" ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { tail -20 "$deck.log" >&2; exit 1; }
  deck_log=$deck.log
}

measure() {
  local value
  value=$(awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' "$deck_log" | tail -1)
  [ -n "$value" ] || { echo "$1: measure missing in $deck_log" >&2; exit 1; }
  echo "$value"
}
