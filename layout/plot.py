# ============================================================================
# plot.py  Generates doc/tia_input_layout.png and doc/postamp_layout.png
# ============================================================================

# run with KLayout's Python ($PYTHON_EXE) after make layout

import os

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
BLOCKS = {"tia_input": 560, "postamp": 640}


def plot(name, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join("build/gds", name + ".gds"), True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(os.path.join("doc", name + "_layout.png"), width, height)


if __name__ == "__main__":
    for name, width in BLOCKS.items():
        plot(name, width)
