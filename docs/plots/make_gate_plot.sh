#!/usr/bin/env bash
# Gate waveforms through one enable and one disable, made with gnuplot from a buffer bench run
# usage: docs/plots/make_gate_plot.sh RUN [TOGGLE [CORNER]]
#   RUN     the buffer bench's folder of one corner, e.g. build/signoff/buffer-tt/spec/buffer/tt
#   TOGGLE  which of the sixteen enables and its disable to draw (default: the one with the shortest phase)
# Writes docs/plots/gate_CORNER.png (CORNER defaults to tt), a generated file that comes from the bench run whose
# waveform it reads.
set -euo pipefail
out=docs/plots
[ $# -ge 1 ] && [ $# -le 3 ] || { echo "usage: $0 RUN [TOGGLE [CORNER]]" >&2; exit 2; }
run=$1
wave=$run/gate/wave.txt
figures=$run/gate/figures.txt
corner=${3:-tt}
measure=build/bin/es_measure
command -v gnuplot > /dev/null || { echo "error: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
[ -x "$measure" ] || { echo "error: $measure is missing (make all)" >&2; exit 1; }
[ -s "$wave" ] && [ -s "$figures" ] || { echo "error: $wave or $figures is missing or empty" >&2; exit 1; }
figure() { sed -n "s/^$1 = //p" "$figures"; }

# Check the columns that the gate run writes
header=$(head -1 "$wave" | tr -s ' ' | sed 's/^ //; s/ $//')
[ "$header" = "time v(ck_out) v(gate_en) v(clk_out) v(ckg) v(vctrl)" ] ||
  { echo "error: $wave has the columns '$header', not the gate run's" >&2; exit 1; }

# Find the enable's and the disable's edges at the gate
toggle=${2:-$(figure worst_toggle)}
[[ $toggle =~ ^([1-9]|1[0-6])$ ]] || { echo "error: toggle '$toggle' is not 1 to 16" >&2; exit 1; }
rise=$("$measure" edges "$wave" --sig "v(gate_en)" 2> /dev/null | sed -n "${toggle}p")
fall=$("$measure" edges "$wave" --sig "v(gate_en)" --fall 2> /dev/null | sed -n "${toggle}p")
[ -n "$rise" ] && [ -n "$fall" ] || { echo "error: $wave has no enable $toggle" >&2; exit 1; }

# Draw the clock, the enable and the output, stacked, from a little before the enable to after the gate has closed
gnuplot <<PLOT
set terminal pngcairo size 760,420 font ",9" noenhanced
set output "$out/gate_$corner.png"
set title sprintf("Gate enable and disable %d at 5.5 GHz, shortest phase %.1f ps over all sixteen ($corner, schematic)", $toggle, $(figure min_phase_ps))
set xlabel "time (ns)"
set ylabel "V, stacked"
set xrange [$rise * 1e9 - 0.3 : $fall * 1e9 + 0.75]
set yrange [-0.1 : 2.65]
set ytics ("0" 0, "clk_out" 0.35, "0" 0.9, "gate_en" 1.25, "0" 1.8, "ck_out" 2.15)
set grid xtics
set key off
set arrow from $rise * 1e9, graph 0 to $rise * 1e9, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set arrow from $fall * 1e9, graph 0 to $fall * 1e9, graph 1 nohead dashtype 2 linecolor rgb "gray40"
plot "$wave" using (\$1 * 1e9):(\$2 + 1.8) every ::1 with lines linewidth 1.5 linecolor rgb "navy", \
     "$wave" using (\$1 * 1e9):(\$3 + 0.9) every ::1 with lines linewidth 1.5 linecolor rgb "dark-green", \
     "$wave" using (\$1 * 1e9):4 every ::1 with lines linewidth 2 linecolor rgb "dark-red"
PLOT
echo "make_gate_plot: wrote $out/gate_$corner.png from $wave (toggle $toggle)" >&2
