# Routed logic picture

# Writes doc/plots/flow_layout.png from the flow's GDS of the routed logic, e.g.
#   $PYTHON_EXE doc/plots/flow_layout.py RUN_FOLDER
# where RUN_FOLDER is the flow bench's run folder.
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 2:
    sys.exit("usage: flow_layout.py RUN_FOLDER")
folder = os.path.abspath(sys.argv[1])
root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = os.path.join(folder, "results", "asap7", "rx_logic", "base", "6_final.gds")
layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "asap7", "KLayout", "asap7.lyp")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"flow_layout: missing {path}")

# load the layout with the kit's layer colours
print(f"flow_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Show only the drawn routing metals and vias above M1, because the cells' own layers hide the
# wiring at this size.
routing = {f"M{n}" for n in range(2, 10)} | {f"V{n}" for n in range(1, 9)}
for layer in view.each_layer():
    words = (layer.name or "").split()
    layer.visible = len(words) == 5 and words[3] in routing and words[4] == "drawing"
    layer.dither_pattern = 0
    layer.transparent = False
view.zoom_fit()

# save a small image
target = os.path.join(root, "doc", "plots", "flow_layout.png")
view.save_image(target, 800, 800)
print(f"flow_layout: wrote {target}")
