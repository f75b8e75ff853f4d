#!/usr/bin/env bash
# Plots for the datasheet, made with gnuplot from a sign-off run's own files
# usage: docs/plots/make_plots.sh [tuning OSC_TABLE] [corners VCO_DIR] [lock LOOP_DIR]
#   OSC_TABLE  osc_table.txt of a vco bench run (band vctrl freq_hz), e.g. build/signoff/.../vco/tt_temp_125/osc_table.txt
#   VCO_DIR    the vco bench's folder of a sign-off run, e.g. build/signoff/euphony-wires1/spec/vco, holding
#              CORNER_temp_T/osc_table.txt and CORNER_temp_T/osc/levels.rec for the six corner and temperature points
#   LOOP_DIR   the folder of a loop bench run (signoff sim signoff/euphony.toml loop --corner tt), holding
#              header.spice, figures.txt, transistor/phase.txt, settling/phase.txt and model/phase.txt
# Writes docs/plots/tuning_tt.png, docs/plots/tuning_corners.png and docs/plots/lock_tt.png; all are generated files
# and are committed with this script.
set -euo pipefail
out=docs/plots
[ $# -ge 2 ] && [ $(($# % 2)) -eq 0 ] || { echo "usage: $0 [tuning OSC_TABLE] [corners VCO_DIR] [lock LOOP_DIR]" >&2; exit 2; }
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Tuning curves, one line a band
tuning() {
  local table=$1
  [ -f "$table" ] || { echo "error: $table is missing" >&2; exit 1; }
  sort -k1,1n -k2,2g "$table" | awk '$1 != last && NR > 1 { print ""; print "" } { print $2, $3 / 1e9; last = $1 }' \
    > "$work/tuning.dat"
  gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",9"
set output "$out/tuning_tt.png"
set title "Oscillator tuning, 16 bands (schematic, $(basename "$(dirname "$table")" | tr _ " "))"
set xlabel "vctrl (V)"
set ylabel "frequency (GHz)"
set grid
unset key
plot "$work/tuning.dat" using 1:2 with linespoints pointtype 7 pointsize 0.4
PLOT
  echo "make_plots: wrote $out/tuning_tt.png from $table" >&2
}

# Tuning curves at the six corner and temperature points, the lock window that each point's precharge makes marked
corners() {
  local vco=$1 point table levels plots="" index=0
  {
    echo "set terminal pngcairo size 960,600 font \",8\""
    echo "set termoption noenhanced"
    echo "set output \"$out/tuning_corners.png\""
    echo "set multiplot layout 2,3 title \"Oscillator tuning, 16 bands, with the lock window [V_lo, V_hi] (schematic, vco bench)\""
    echo "set grid"
    echo "unset key"
    echo "set xrange [0:0.75]"
    echo "set yrange [2.5:11]"
    echo "set xlabel \"vctrl (V)\""
    echo "set ylabel \"frequency (GHz)\""
  } > "$work/corners.gp"
  for point in tt_temp_-40 ss_temp_-40 ff_temp_-40 tt_temp_125 ss_temp_125 ff_temp_125; do
    table=$vco/$point/osc_table.txt
    levels=$vco/$point/osc/levels.rec
    [ -f "$table" ] && [ -f "$levels" ] || { echo "error: $table or $levels is missing" >&2; exit 1; }
    index=$((index + 1))
    sort -k1,1n -k2,2g "$table" | awk '$1 != last && NR > 1 { print ""; print "" } { print $2, $3 / 1e9; last = $1 }' \
      > "$work/corner$index.dat"
    read -r v_lo v_hi < <(awk '$1 == "level" && $2 == 0 { lo = $3 } $1 == "level" && $2 == 2 { hi = $3 } END { print lo, hi }' "$levels")
    [ -n "$v_lo" ] && [ -n "$v_hi" ] || { echo "error: no V_lo or V_hi in $levels" >&2; exit 1; }
    {
      echo "set title \"$(echo "$point" | sed 's/_temp_/, /') C\""
      echo "set arrow 1 from $v_lo, graph 0 to $v_lo, graph 1 nohead dashtype 2"
      echo "set arrow 2 from $v_hi, graph 0 to $v_hi, graph 1 nohead dashtype 2"
      echo "set arrow 3 from graph 0, first 4.37 to graph 1, first 4.37 nohead linecolor rgb \"gray40\""
      echo "set arrow 4 from graph 0, first 5.5 to graph 1, first 5.5 nohead linecolor rgb \"gray40\""
      echo "plot \"$work/corner$index.dat\" using 1:2 with linespoints pointtype 7 pointsize 0.3"
    } >> "$work/corners.gp"
  done
  echo "unset multiplot" >> "$work/corners.gp"
  gnuplot "$work/corners.gp"
  echo "make_plots: wrote $out/tuning_corners.png from $vco" >&2
}

# Lock transient: per-cycle phase error of the transistor run, the settling run and the model
lock() {
  local loop=$1 file
  for file in "$loop/figures.txt" "$loop/header.spice" "$loop/transistor/phase.txt" "$loop/settling/phase.txt"; do
    [ -f "$file" ] || { echo "error: $file is missing" >&2; exit 1; }
  done
  value() { sed -n "s/^$1 = //p" "$loop/figures.txt"; }
  local band trim settle_trim cycles agreement corner
  band=$(value band); trim=$(value trim); cycles=$(value transistor_cycles)
  agreement=$(value agreement_pct | cut -c1-4)
  settle_trim=$(value settling_trim)
  corner=$(sed -n '1s/^\* //p' "$loop/header.spice" 2> /dev/null)
  [ -n "$corner" ] || { echo "error: no corner in $loop/header.spice" >&2; exit 1; }
  [ -n "$band" ] && [ -n "$trim" ] && [ -n "$settle_trim" ] && [ -n "$cycles" ] \
    || { echo "error: band, trim or cycles missing from $loop/figures.txt" >&2; exit 1; }
  awk '$1 == "cycle" { print $2, $4 }' "$loop/transistor/phase.txt" > "$work/transistor.dat"
  awk '$1 == "cycle" { print $2, $4 }' "$loop/settling/phase.txt" > "$work/settling.dat"
  local model_plot=""
  if [ -f "$loop/model/phase.txt" ]; then
    awk '$1 == "cycle" { print $2, $4 }' "$loop/model/phase.txt" > "$work/model.dat"
    model_plot=", \"$work/model.dat\" using 1:2 with linespoints pointtype 6 pointsize 0.6 title \"model, same codes, from its own lock vctrl (agreement ${agreement:-n/a} %)\""
  fi
  gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",9"
set output "$out/lock_tt.png"
set title "Phase error after a 60 ps step, loop bench at $corner (schematic)\nband $band, trim $trim, N = 20; transistor run of $cycles reference cycles from its start set"
set xlabel "reference cycle after the release"
set ylabel "phase error at the PFD, fdiv minus ref (ps)"
set grid
set key top right
set label 1 "data: $(echo "$loop" | sed "s|^$(pwd)/||")" at screen 0.01, screen 0.02 font ",7" noenhanced
plot "$work/transistor.dat" using 1:2 with linespoints pointtype 7 pointsize 0.5 title "transistor run", \\
     "$work/settling.dat" using 1:2 with lines title "settling run (fitted oscillator and divider, trim $settle_trim, preset 1 mV high)"$model_plot
PLOT
  echo "make_plots: wrote $out/lock_tt.png from $loop" >&2
}

while [ $# -gt 0 ]; do
  case $1 in
    tuning) tuning "$2" ;;
    corners) corners "$2" ;;
    lock) lock "$2" ;;
    *) echo "usage: $0 [tuning OSC_TABLE] [corners VCO_DIR] [lock LOOP_DIR]" >&2; exit 2 ;;
  esac
  shift 2
done
