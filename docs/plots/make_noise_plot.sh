#!/usr/bin/env bash
# Phase noise by source at one corner, made with gnuplot from a model bench's spectra
# usage: docs/plots/make_noise_plot.sh SPECTRA [CORNER]
#   SPECTRA  noise_spectra.txt that the model bench writes with es_model bench --noise-out, e.g.
#            build/signoff/euphony-wires1/spec/model/tt/noise_spectra.txt
# Writes docs/plots/noise_CORNER.png (CORNER defaults to tt), a generated file that comes from the sign-off run
# whose spectra it reads.
set -euo pipefail
out=docs/plots
[ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: $0 SPECTRA [CORNER]" >&2; exit 2; }
spectra=$1
corner=${2:-tt}
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
[ -s "$spectra" ] || { echo "error: $spectra is missing or empty" >&2; exit 1; }

# Check the columns: frequency, the seven sources and the total
header=$(grep -m1 '^# f_hz' "$spectra" || true)
[ "$header" = "# f_hz ring tune pump bias resistor edges reference total" ] ||
  { echo "error: $spectra has no known column header" >&2; exit 1; }
rows=$(grep -vc '^#' "$spectra")
[ "$rows" -ge 2 ] || { echo "error: $spectra holds $rows rows" >&2; exit 1; }

# Draw each source and the total against offset frequency
gnuplot <<PLOT
set terminal pngcairo size 720,460 font ",9"
set output "$out/noise_$corner.png"
set title "Phase noise by source, 5.0 GHz, N = 20, spread off ($corner, model estimate)"
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%L}"
set xrange [1e4:1e8]
set yrange [-170:-70]
set grid
set key outside right
names = "ring tune pump bias resistor edges reference"
plot for [column = 2:8] "$spectra" using 1:column with lines linewidth 1.5 title word(names, column - 1), \
     "$spectra" using 1:9 with lines linewidth 2.5 linecolor rgb "black" title "total"
PLOT
echo "make_noise_plot: wrote $out/noise_$corner.png from $spectra ($rows frequencies)" >&2
