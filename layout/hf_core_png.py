# hf_core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640

# Implant and boundary layers, hidden so that the wiring shows
HIDDEN = {(14, 0), (189, 0)}

# N-well and thick-oxide marker, drawn as outlines
OUTLINED = {(31, 0), (44, 0)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hf_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/hf_core_layout.png"
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    print(f"hf_core_png: reading {gds}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    view.max_hier()

    # Hide the implants and outline the wells and thick oxide
    for node in view.each_layer():
        layer = (node.source_layer, node.source_datatype)
        if layer in HIDDEN:
            node.visible = False
        elif layer in OUTLINED:
            node.dither_pattern = 1
    view.zoom_fit()

    # Size the picture to the cell
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(db.DVector(1.0, 1.0)))
    view.save_image(png, WIDTH, height)
    print(f"hf_core_png: wrote {png}, {WIDTH} by {height} pixels, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
