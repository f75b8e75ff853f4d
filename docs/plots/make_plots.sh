#!/usr/bin/env bash
# Plots for the datasheet, made with gnuplot from a sign-off run's own files
# usage: docs/plots/make_plots.sh OSC_TABLE LOOP_DIR
#   OSC_TABLE  osc_table.txt of a vco bench run (band vctrl freq_hz), e.g. build/signoff/.../vco/tt_temp_125/osc_table.txt
#   LOOP_DIR   the folder of a loop bench run, holding transistor/phase.txt, transistor/wave.txt, settling/phase.txt
# Writes docs/plots/tuning_tt.png and docs/plots/lock_tt.png; both are generated files and are committed with this script.
set -euo pipefail
table=${1:?osc_table.txt}
loop=${2:?loop run folder}
out=docs/plots
for file in "$table" "$loop/transistor/phase.txt" "$loop/transistor/wave.txt" "$loop/settling/phase.txt"; do
  [ -f "$file" ] || { echo "error: $file is missing" >&2; exit 1; }
done
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Tuning curves, one line a band
sort -k1,1n -k2,2g "$table" | awk '$1 != last && NR > 1 { print ""; print "" } { print $2, $3 / 1e9; last = $1 }' > "$work/tuning.dat"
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

# Lock transient: per-cycle phase error of both runs
awk '$1 == "cycle" { print $2, $4 }' "$loop/transistor/phase.txt" > "$work/transistor.dat"
awk '$1 == "cycle" { print $2, $4 }' "$loop/settling/phase.txt" > "$work/settling.dat"
gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",9"
set output "$out/lock_tt.png"
set title "Phase error after a phase step (schematic, tt)"
set xlabel "reference cycle"
set ylabel "phase error at the PFD (ps)"
set grid
plot "$work/transistor.dat" using 1:2 with linespoints pointtype 7 pointsize 0.5 title "transistor run", \\
     "$work/settling.dat" using 1:2 with lines title "settling run (behavioural oscillator and divider)"
PLOT
echo "make_plots: wrote $out/tuning_tt.png and $out/lock_tt.png" >&2
