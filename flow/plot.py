# ============================================================================
# plot.py  Generates doc/cal_sar_layout.png from the routed GDS
# ============================================================================

# run with KLayout's Python ($PYTHON_EXE) after sh flow/run.sh

import os
import sys

import klayout.lay as lay

WORK = os.environ.get("SIGNOFF_DIR") or "build/flow"
GDS = os.path.join(WORK, "results/sky130hd/cal_sar/base/6_final.gds")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
IMAGE = "doc/cal_sar_layout.png"
WIDTH = 480

# diffusion, poly, li1 and met1 to met5
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20)}


def main():
    if not os.path.exists(GDS):
        sys.exit("plot.py: no routed GDS at " + GDS)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(IMAGE, WIDTH, height)


main()
