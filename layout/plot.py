"""Writes the layout pictures in doc/ from the GDS files in build/gds; run with klayout -zz -r."""
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers only; pins and text would clutter the views
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0)}


def snapshot(gds, cell_name, path, width, height):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell_name).cell_index(), 0)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


snapshot("build/gds/fb_array.gds", "fb_bitcell", "doc/fb_bitcell.png", 700, 260)
snapshot("build/gds/fb_array.gds", "fb_array", "doc/fb_array.png", 1200, 430)
snapshot("build/gds/fb_column.gds", "fb_column", "doc/fb_column.png", 300, 900)
snapshot("build/gds/fb_core.gds", "fb_core", "doc/fb_core.png", 1200, 600)
