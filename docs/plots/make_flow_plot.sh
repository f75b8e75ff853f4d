#!/usr/bin/env bash
# Routed es_ctrl, drawn by OpenROAD's gui in batch from a flow bench run
# usage: docs/plots/make_flow_plot.sh RUN
#   RUN  the flow bench's work folder, e.g. build/flow/orfs or build/signoff/.../orfs
# Writes docs/plots/flow_routed.png, a generated file that comes from the run whose layout it draws.
set -euo pipefail
out=docs/plots/flow_routed.png
[ $# -eq 1 ] || { echo "usage: $0 RUN" >&2; exit 2; }
run=$(cd "$1" && pwd)
odb=$run/results/asap7/es_ctrl/base/6_final.odb
readout=$run/timing.txt
for tool in openroad convert; do
  command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done
[ -s "$odb" ] && [ -s "$readout" ] || { echo "error: $odb or $readout is missing or empty" >&2; exit 1; }
cells=$(sed -n 's/^cells \([0-9][0-9]*\)$/\1/p' "$readout")
area=$(sed -n 's/^core_area_um2 \([0-9.]*\)$/\1/p' "$readout")
[ -n "$cells" ] && [ -n "$area" ] || { echo "error: $readout has no cells or core_area_um2" >&2; exit 1; }

# Draw the routing over the cells, without fill, taps and power nets
cat > "$run/plot.tcl" << TCL
read_db $odb
gui::show "source $run/plot_view.tcl" false
TCL
cat > "$run/plot_view.tcl" << TCL
gui::fit
gui::set_display_controls "*" visible false
gui::set_display_controls "Layers/*" visible true
gui::set_display_controls "Nets/*" visible true
gui::set_display_controls "Nets/Power" visible false
gui::set_display_controls "Nets/Ground" visible false
gui::set_display_controls "Instances/*" visible true
gui::set_display_controls "Instances/Physical/*" visible false
gui::set_display_controls "Shape Types/*" visible true
save_image -width 640 $run/plot_full.png
TCL
echo "flow plot: drawing $odb" >&2
QT_QPA_PLATFORM=offscreen XDG_RUNTIME_DIR=${XDG_RUNTIME_DIR:-/tmp} \
  timeout 300 openroad -no_init -no_splash -exit "$run/plot.tcl" > "$run/plot.log" 2>&1 \
  || { echo "error: openroad could not draw the layout, see $run/plot.log" >&2; exit 1; }
[ -s "$run/plot_full.png" ] || { echo "error: openroad wrote no image, see $run/plot.log" >&2; exit 1; }

# Reduce to 16 colours and add the caption
caption=$(printf 'es_ctrl routed: %s cells on %.0f um2 of core, fill and power hidden (ORFS asap7, flow bench)' \
  "$cells" "$area")
convert "$run/plot_full.png" -colors 16 -background white -gravity south -splice 0x22 -fill black -pointsize 13 \
  -annotate +0+4 "$caption" PNG8:"$out"
echo "flow plot: wrote $out" >&2
