# Band, trim and lock vctrl that the logic chooses at this corner (sourced, not run)
# codes_characterise WORK STEP: block measurements for the model with bands 0 and 8 into WORK/params.txt
# codes_from_model WORK RATIO STEP: the logic's search and gain count through the model; a band that the search reads
#   and the characterisation has not run is run, and the calibration again, until it locks. Sets band, trim, v_start
#   and params, and writes WORK/calibrate.txt, WORK/bands_added, WORK/seconds and WORK/search_seconds.
# codes_shared WORK RATIO STEP: both of the above, once a sign-off run for the same corner header, netlist, kit cells,
#   ratio and step: the first bench to ask derives them, a later one waits for it and copies its WORK, so that the
#   pump and refstop benches derive the logic's codes once a corner. The shared copy lies two folders above
#   SIGNOFF_DIR: in a sign-off run, the run's spec folder, which sign-off empties before each run.
# Band 0 is where the ring runs in reset, band 8 the search's first.

codes_log() { echo "codes: $*" >&2; }
codes_figure() { sed -n "s/^$1 = //p" "$2"; }

codes_characterise() {
  local work=$1 step=$2 start=$SECONDS root
  root=$(pwd)
  mkdir -p "$work"
  codes_log "characterisation of the blocks for the model, bands 0 and 8, step $step s"
  bash "$root/benches/model/characterise.sh" "$work" --step "$step" --bands 0 8 > "$work/characterise.log" 2>&1 \
    || { echo "error: benches/model/characterise.sh failed" >&2; tail -5 "$work/characterise.log" >&2; exit 1; }
  params=$work/params.txt
  [ -s "$params" ] || { echo "error: the characterisation wrote no $params" >&2; exit 1; }
  echo $((SECONDS - start)) > "$work/seconds"
  codes_log "characterisation: $(cat "$work/seconds") s"
}

codes_calibrate() { # codes_calibrate OUT RATIO
  local model
  model=$(pwd)/build/bin/es_model
  "$model" calibrate "$params" --ratio "$2" > "$1" 2> "${1%.txt}.log" \
    || { echo "error: es_model calibrate failed" >&2; tail -5 "${1%.txt}.log" >&2; exit 1; }
  need=$(codes_figure need_band "$1")
  band=$(codes_figure band "$1")
  trim=$(codes_figure trim "$1")
  v_start=$(codes_figure vctrl_lock_v "$1")
  [ -n "$need" ] || { [ -n "$band" ] && [ -n "$trim" ] && [ -n "$v_start" ]; } \
    || { echo "error: es_model calibrate printed no band, trim or vctrl_lock_v" >&2; exit 1; }
}

codes_from_model() {
  local work=$1 ratio=$2 step=$3 start=$SECONDS added=0 root
  root=$(pwd)
  params=$work/params.txt
  codes_calibrate "$work/calibrate.txt" "$ratio"
  while [ -n "$need" ]; do
    added=$((added + 1))
    [ "$added" -le 14 ] || { echo "error: the calibration asked for more than the sixteen bands" >&2; exit 1; }
    bash "$root/benches/model/characterise.sh" "$work" --step "$step" --add "$need" > "$work/add_$need.log" 2>&1 \
      || { echo "error: band $need: benches/model/characterise.sh failed" >&2; tail -5 "$work/add_$need.log" >&2; exit 1; }
    codes_log "band $need characterised for the search"
    codes_calibrate "$work/calibrate.txt" "$ratio"
  done
  codes_log "model calibration: band $band, trim $trim, lock vctrl $v_start V, $added band(s) added"
  echo "$added" > "$work/bands_added"
  echo $((SECONDS - start)) > "$work/search_seconds"
}

codes_shared() {
  local work=$1 ratio=$2 step=$3 root key store lock
  root=$(pwd)
  # comment lines left out: sign-off names each bench in its netlist's first line
  key=$({ cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/build/kit/asap7_L.sp"; echo "ratio $ratio step $step"; } |
    grep -v '^\*' | sha256sum | cut -c1-16)
  store=$(cd "$SIGNOFF_DIR/../.." && pwd)/codes_$key
  exec {lock}> "$store.lock"
  flock "$lock"
  if [ -s "$store/made_by" ]; then
    rm -rf -- "$work"
    cp -a "$store" "$work"
    params=$work/params.txt
    codes_calibrate "$work/calibrate.txt" "$ratio"
    [ -z "$need" ] || { echo "error: the shared codes in $store ask for band $need" >&2; exit 1; }
    codes_log "band $band, trim $trim, lock vctrl $v_start V, as derived by $(cat "$store/made_by") in this run"
  else
    codes_characterise "$work" "$step"
    codes_from_model "$work" "$ratio" "$step"
    rm -rf -- "$store.part"
    cp -a "$work" "$store.part"
    echo "$SIGNOFF_DIR" > "$store.part/made_by"
    mv "$store.part" "$store"
  fi
  flock -u "$lock"
  exec {lock}>&-
}
