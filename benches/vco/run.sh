#!/usr/bin/env bash
# Oscillator bench
set -euo pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
work=$SIGNOFF_DIR/osc
export SPICE_USERINIT_DIR="${SPICE_USERINIT_DIR:-$(pwd)/build/spice}"
start=$SECONDS
source benches/common/cpu.sh

# Measure the precharge levels at this corner and temperature, and lay the staircase through them
bash benches/vco/setup.sh "$work"

# Run the bands at a 4 ps step: against 3 ps it moved band 8 at tt, 25 C by -0.14 % at vctrl = 0 and -0.04 % at
# V_mid, and took 15 % less CPU there and 13 % less in band 15 at ff, -40 C, where 5 ps stopped (failure note
# "Oscillator bench: a 5 ps step stops band 15 at ff, -40 C")
echo 4e-12 > "$work/step.txt"

# Run the divider's limit and the sixteen bands one at a time: sign-off runs eight bench jobs at once, six of them
# this bench's, and ngspice runs beyond the cores cost CPU (sixteen band runs side by side on 8 cores took 20.4 s of
# CPU each, eight 17.2 s, one alone 17.0 s)
echo "osc: $(($(wc -l < "$work/schedule.txt") - 1)) vctrl levels a band, one ngspice at a time" >&2
bash benches/common/pool.sh 1 benches/vco/job.sh "$work" fmax $(printf 'band%d ' $(seq 15 -1 0))

# Keep the tuning table (band vctrl freq_hz, 0 where the ring stops) for the tuning plot
cat "$work"/band*.rec | sed -n 's/^vco //p' > "$SIGNOFF_DIR/osc_table.txt"

# Judge coverage, overlap and margin over the measured window
build/bin/es_char window "$work/levels.rec" "$work"/band*.rec --vdd "$SIGNOFF_VDD" \
  --div-fmax-ghz "$(cut -d' ' -f2 "$work/fmax.rec")"
# Print the divider's half-cycle tap: its least and greatest place in the cycle at 5.5 GHz, and its glitches
cat "$work/tap.txt"
echo "osc_wall_s = $((SECONDS - start))"
cpu_report vco
