# Shared steps of the ring's noise runs (sourced, not run)
# transient_deck NAME STOP [INCLUDE]: the ring at $band and $vctrl in $dir, its six nodes, vbp and vbf written to NAME.txt
# simulate NAME: runs it, failing on an ngspice error, a missing done line or a run cut short

# ngspice's start-up file with the kit's OSDI models, where sign-off has not set its own
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$root/build/spice}"

# Write a transient deck: the ring started from a push on a0p, trap, 2 ps largest step
transient_deck() { # transient_deck NAME STOP [INCLUDE]
  local name=$1 stop=$2 extra=${3:-}
  {
    echo "* Ring noise: $name run, band $band, vctrl $vctrl V"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/es_vco.sp\""
    echo ".include \"$dir/kit.sp\""
    echo ".param band=$band vctl=$vctrl"
    echo ".include \"$root/benches/noise/ring_tb.sp\""
    [ -n "$extra" ] && echo ".include \"$extra\""
    echo ".ic v(xvco.a0p)={vdd} v(xvco.a0n)=0"
    # A 2 ps largest step with the kicks' 1 ps points beside them: a uniform 1 ps step made the phase wander by
    # 30 fs over ten cycles, where this one holds it within 1 fs.
    echo ".option method=trap klu abstol=1e-10 chgtol=1e-15 vntol=1e-5"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p $stop 0 2p"
    echo "wrdata $dir/$name.txt v(xvco.a0p) v(xvco.a0n) v(xvco.a1p) v(xvco.a1n) v(ckp) v(ckn) v(xvco.vbp) v(xvco.vbf)"
    echo "echo ${name}_done"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/$name.sp"
}

# Run one deck; fail on an ngspice error, a missing done line or a run cut short
simulate() { # simulate NAME
  local name=$1
  if ! (cd "$dir" && nice -n "${ES_NICE:-10}" ngspice -b "$name.sp" > "$name.log" 2>&1) ||
     ! grep -q "^${name}_done" "$dir/$name.log" ||
     grep -qiE '^(error|fatal)|aborted|timestep too small|could not be simulated' "$dir/$name.log"; then
    echo "noise: $name run failed (see $dir/$name.log)" >&2
    return 1
  fi
}
