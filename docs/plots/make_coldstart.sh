#!/usr/bin/env bash
# Cold-start plot of the loop model at N = 20: frequency, vctrl, codes and sequencer state against time
# usage: docs/plots/make_coldstart.sh PARAMS
#   PARAMS  a parameter file of the characterisation bench, e.g. build/char/tt/params.txt
# Writes docs/plots/coldstart_CORNER.png (a generated file, committed with this script) from an es_model trace,
# whose cycles stay in build/plots/coldstart_CORNER.txt.
set -euo pipefail
out=docs/plots
work=build/plots
ratio=20
stop_us=50
[ $# -eq 1 ] || { echo "usage: $0 PARAMS" >&2; exit 2; }
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
[ -f "$1" ] || { echo "error: $1 is missing" >&2; exit 1; }
params=$(realpath "$1")

# Work from the project root
cd "$(dirname "$0")/../.."

# Build the model and take the corner's name from the parameter file
make --no-print-directory -s model
corner=$(awk '$1 == "corner" { print $2; exit }' "$params")
[ -n "$corner" ] || { echo "error: no corner record in $params" >&2; exit 1; }
mkdir -p "$work"
trace=$work/coldstart_$corner.txt
png=$out/coldstart_$corner.png

# Run the cold start, spread on 5 us after the lock, one triangle period after it
echo "make_coldstart: es_model trace at N = $ratio, corner $corner" >&2
build/bin/es_model trace "$params" --ratio "$ratio" --stop-us "$stop_us" --out "$trace" > "$work/coldstart_$corner.figures"
value() {
  local found
  found=$(sed -n "s/^$1 = //p" "$work/coldstart_$corner.figures")
  [ -n "$found" ] || { echo "error: es_model trace printed no $1" >&2; exit 1; }
  echo "$found"
}
target=$(value target_ghz)
floor=$(value spread_floor_ghz)
lock=$(value lock_time_us)
band=$(value band)
trim=$(value trim)
spread_at=$(value spread_at_us)
echo "make_coldstart: lock flag at $lock us, band $band, trim $trim, spread on at $spread_at us" >&2

# Label the state axis from the register map
state_tics=$(awk '$1 == "state" { printf "%s\"%s\" %s", sep, $2, $3; sep = ", " }' rtl/es_regs.map)
[ -n "$state_tics" ] || { echo "error: no state records in rtl/es_regs.map" >&2; exit 1; }

# Draw five panels on one time axis
gnuplot <<PLOT
set terminal pngcairo noenhanced size 640,480 font ",7"
set output "$png"
set multiplot title "model, cold start at N = $ratio, $corner parameters (schematic block measurements)\\nlock flag at $lock us (band $band, trim $trim), 0.5 % down-spread requested at $spread_at us" font ",8"
set xrange [-0.5:$stop_us]
set grid
set lmargin at screen 0.14
set rmargin at screen 0.97
set ytics nomirror
set key top right samplen 2 spacing 0.8 font ",6" opaque
set style line 1 linecolor rgb "#1f5fa8" linewidth 1
set style line 2 linecolor rgb "#b0b0b0" pointtype 7 pointsize 0.15
set style line 3 linecolor rgb "#c03030" dashtype 2 linewidth 1
set style line 4 linecolor rgb "#2a8a2a" dashtype 2 linewidth 1
set style line 5 linecolor rgb "#d08020" linewidth 1.2
set format x ""
set arrow 1 from $lock, graph 0 to $lock, graph 1 nohead linecolor rgb "#707070" dashtype 3
set arrow 2 from $spread_at, graph 0 to $spread_at, graph 1 nohead linecolor rgb "#707070" dashtype 3

# Frequency over the whole cold start
set tmargin at screen 0.89
set bmargin at screen 0.75
set label 1 "lock" at $lock, graph 0.82 offset 0.4, 0 font ",6"
set label 2 "spread on" at $spread_at, graph 0.82 offset 0.4, 0 font ",6"
set ylabel "f (GHz)"
set yrange [4:7.5]
set ytics 1
plot "$trace" using 1:12 with lines linestyle 1 title "ring, each ref cycle", \\
     $target with lines linestyle 3 title "target $target GHz"

# Frequency near the target
unset label 1
unset label 2
set tmargin at screen 0.735
set bmargin at screen 0.545
set ylabel "f (GHz)"
set yrange [4.955:5.02]
set ytics 0.02
set key bottom right noopaque
set label 3 "target" at 11, $target, 0 offset 0, 0.5 font ",6" textcolor rgb "#c03030"
set label 4 "0.995 target" at 11, $floor, 0 offset 0, 0.5 font ",6" textcolor rgb "#2a8a2a"
plot "$trace" using 1:12 with points linestyle 2 title "each ref cycle", \\
     "$trace" using 1:13 with lines linestyle 1 title "mean over 64 ref cycles", \\
     $target with lines linestyle 3 notitle, \\
     $floor with lines linestyle 4 notitle
unset label 3
unset label 4
set key top right

# Control voltage
set tmargin at screen 0.53
set bmargin at screen 0.42
set ylabel "vctrl (V)"
set yrange [0:0.7]
set ytics 0.2
plot "$trace" using 1:11 with lines linestyle 1 notitle

# Band and trim codes
set tmargin at screen 0.405
set bmargin at screen 0.285
set ylabel "code"
set yrange [-1:16]
set ytics 4
plot "$trace" using 1:4 with steps linestyle 1 title "band", \\
     "$trace" using 1:5 with steps linestyle 5 title "trim"

# Sequencer state as STATUS reads it
set tmargin at screen 0.27
set bmargin at screen 0.08
set ylabel "state"
set autoscale y
set offsets 0, 0, 0.5, 0.5
set ytics ($state_tics) font ",6"
set format x "%g"
set xlabel "time from reset release (us)"
plot "$trace" using 1:2 with steps linestyle 1 notitle
unset multiplot
PLOT
[ -s "$png" ] || { echo "error: gnuplot wrote no $png" >&2; exit 1; }
echo "make_coldstart: wrote $png from $trace" >&2
