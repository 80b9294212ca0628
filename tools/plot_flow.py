# plot_flow.py: docs/plots/flow_routed.png, a picture of guphi_ctrl's routed block from the flow's
# final GDS (build/flow/results/asap7/guphi_ctrl/base/6_final.gds, made by flow/flow.tcl), drawn
# with the kit's layer properties (the asap7 platform's KLayout/asap7.lyp) by KLayout's own
# renderer (the klayout module of $PYTHON_EXE): the metals M1 to M7 and their vias.
# Run from the project's root: $PYTHON_EXE tools/plot_flow.py [GDS] [PNG]
# docs/plots/flow_routed.png: from the CI run of 9a31a10 (2026-12-22; the logic that reads each
# lane's sampling edge): the 37.1 um square block at 55 % core utilisation, signals on M2 to M5, no
# M6 straps.
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
    root, "build", "flow", "results", "asap7", "guphi_ctrl", "base", "6_final.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "docs", "plots", "flow_routed.png")
flow_home = os.environ.get("FLOW_HOME")
if not flow_home:
    sys.exit("error: FLOW_HOME is not set (the OpenROAD flow's folder, for the kit's layer properties)")
lyp = os.path.join(flow_home, "platforms", "asap7", "KLayout", "asap7.lyp")
for path, what in ((gds, "GDS"), (lyp, "layer properties")):
    if not os.path.exists(path):
        sys.exit(f"error: no {what} at {path}")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
# the routing: M1 to M7 and the vias between them, drawn datatype, in the kit's colours and
# patterns; the base layers, boundaries and pins are hidden so the wiring shows
shown = {19, 20, 30, 40, 50, 60, 70, 21, 25, 35, 45, 55, 65}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = node.source_layer in shown and node.source_datatype == 0
    it.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.save_image(png, 700, 700)
print(f"wrote {png}")
