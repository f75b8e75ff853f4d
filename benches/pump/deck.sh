# Pump bench runs (sourced, not run)
# pump_clocks NAME OFFSETS [SECOND]: clock sources and schedule of run NAME, the fb offsets comma-separated
# pump_deck NAME NETLIST SAVES CODE [CODE]: one front end a code, the second on the second fb source
# pump_run NAME: runs it, failing on an ngspice error or a run cut short
# pump_cycles NAME FRONT [OPTIONS...]: charge and phase of each cycle of front end FRONT (0 or 1) into cycles_FRONT.rec

pump_log() { echo "pump: $*" >&2; }
pump_figure() { sed -n "s/^$1 = //p" "$2"; }

pump_clocks() {
  local name=$1 offsets=$2 second=${3:-} extra=()
  mkdir -p "$dir/$name"
  [ -z "$second" ] || extra=(--second "$second")
  "$char" clocks --vdd "$vdd" --period "$period" --offsets "$offsets" "${extra[@]}" --out "$dir/$name/clocks.sp" \
    --schedule "$dir/$name/schedule.txt" > "$dir/$name/clocks.txt" 2> "$dir/$name/clocks.log" \
    || { echo "error: $name: $(tail -1 "$dir/$name/clocks.log")" >&2; exit 1; }
  pump_figure stop_s "$dir/$name/clocks.txt" > "$dir/$name/stop"
}

pump_deck() {
  local name=$1 netlist=$2 saves=$3 front code bit fb; shift 3
  {
    echo "* Euphony-Spread pump bench: $name"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$netlist\""
    echo ".include \"$root/benches/pump/front.sp\""
    echo ".include \"$dir/$name/clocks.sp\""
    echo "vdd vdd 0 {vdd}"
    front=0
    for code in "$@"; do
      for bit in 0 1 2; do echo "vt$bit$front t$bit$front 0 {vdd*$(( (code >> bit) & 1 ))}"; done
      fb=fbi; [ "$front" = 0 ] || fb=fbi2
      echo "x$front refi $fb rsti t0$front t1$front t2$front vc$front vdd pump_front"
      # Start the filter at the lock point; the rest from the operating point with the detector held in reset
      echo ".ic v(vc$front)=$v_start v(x$front.xlf.c1n)=$v_start"
      front=$((front + 1))
    done
    # A 50 ps limit with trtol = 1 and reltol = 5e-4 put the zero-charge phase within 0.4 ps of a 1 ps limit at
    # tt; the default tolerances stopped at ff, -40 C on the ref buffer's input after the first edge. Gmin
    # stepping fails on these decks, and source stepping alone takes a third of the time.
    echo ".option method=trap trtol=1 reltol=5e-4 abstol=1e-10 chgtol=1e-15 rshunt=1e9 gminsteps=0"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p $(cat "$dir/$name/stop") 0 50p"
    echo "wrdata $dir/$name/wave.txt $saves"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/$name/deck.sp"
}

pump_run() {
  local name=$1 start=$SECONDS retry
  ( cd "$dir/$name" && nice -n "${ES_NICE:-10}" ngspice -b deck.sp > run.log 2>&1 ) \
    || { echo "error: ngspice failed in $name" >&2; tail -20 "$dir/$name/run.log" >&2; exit 1; }
  # A run that stops on its step is run again: where its operating point failed, first with gmin stepping (source
  # stepping alone failed for some seeds at ff, -40 C), then with source stepping and 100 MOhm in place of 1 GOhm
  # on every node (both failed for a seed of a faulty pump at ff, -40 C; 100 MOhm draws at most 7 nA from a node,
  # and such a run says so in the bench's log); where it stopped later, at a 4 ps limit (at 50 ps
  # Newton stopped on the ref buffer's input a few tens of ps after a ref edge for some seeds at ff and in faulty
  # designs)
  for retry in 1 2 3; do
    grep -qi 'too small' "$dir/$name/run.log" || break
    if grep -qiE 'op failed|initial timepoint' "$dir/$name/run.log" && grep -q ' gminsteps=0$' "$dir/$name/deck.sp" &&
       grep -q ' rshunt=1e9\( \|$\)' "$dir/$name/deck.sp"; then
      pump_log "$name: no operating point by source stepping, run again with gmin stepping"
      sed -i 's/ gminsteps=0$//' "$dir/$name/deck.sp"
    elif grep -qiE 'op failed|initial timepoint' "$dir/$name/run.log" && grep -q ' rshunt=1e9\( \|$\)' "$dir/$name/deck.sp"; then
      pump_log "$name: no operating point by gmin stepping either, run again by source stepping with 100 MOhm on every node"
      sed -i 's/ rshunt=1e9\( .*\)\?$/ rshunt=1e8 gminsteps=0/' "$dir/$name/deck.sp"
    elif grep -q '^tran 1p [^ ]* 0 50p$' "$dir/$name/deck.sp"; then
      pump_log "$name: stopped on its step$(grep -io 'too small; time = [^,]*' "$dir/$name/run.log" | head -1 | sed 's/.*= / at /;s/$/ s/'), run again at a 4 ps limit"
      sed -i 's/^\(tran 1p [^ ]* 0\) 50p$/\1 4p/' "$dir/$name/deck.sp"
    else
      break
    fi
    ( cd "$dir/$name" && nice -n "${ES_NICE:-10}" ngspice -b deck.sp > run.log 2>&1 ) \
      || { echo "error: ngspice failed in $name" >&2; tail -20 "$dir/$name/run.log" >&2; exit 1; }
  done
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|too small' "$dir/$name/run.log"; then
    echo "error: $name: the run stopped: $(grep -iE '^(error|fatal)|aborted' "$dir/$name/run.log" | head -1 | sed 's/[Tt]imestep too small/step limit/')" >&2
    exit 1
  fi
  "$char" reached "$dir/$name/wave.txt" --stop "$(cat "$dir/$name/stop")" > /dev/null 2> "$dir/$name/reached.log" \
    || { echo "error: $name: $(tail -1 "$dir/$name/reached.log")" >&2; exit 1; }
  echo $((SECONDS - start)) > "$dir/$name/seconds"
}

pump_cycles() {
  local name=$1 front=$2; shift 2
  "$char" cycles "$dir/$name/wave.txt" --schedule "$dir/$name/schedule.txt" --column $((front + 1)) \
    --ref "v(x$front.ref)" --fb "v(x$front.fb)" --current "i(v.x$front.vprobe)" --vdd "$vdd" --period "$period" "$@" \
    > "$dir/$name/cycles_$front.rec" 2> "$dir/$name/cycles_$front.log" \
    || { echo "error: $name: $(tail -1 "$dir/$name/cycles_$front.log")" >&2; exit 1; }
}
