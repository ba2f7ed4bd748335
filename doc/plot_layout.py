# Conveyor layout plot

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ccii.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ccii_layout.png"

# load the layout with the drawing layers only
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# colour the layers that show the floorplan
colours = {
    (64, 18): "#c0c0c0",  # deep n-well
    (64, 20): "#e0d080",  # n-well
    (65, 20): "#40a040",  # diffusion
    (66, 20): "#d03030",  # poly
    (67, 20): "#9060c0",  # local interconnect
    (68, 20): "#3070d0",  # metal1
    (69, 20): "#d070a0",  # metal2
    (70, 20): "#30a0a0",  # metal3
    (71, 20): "#a06020",  # metal4
    (89, 44): "#606060",  # MIM cap
}
layout = view.cellview(0).layout()
for properties in view.each_layer():
    info = layout.get_info(properties.layer_index())
    key = (info.layer, info.datatype)
    properties.visible = key in colours
    if key in colours:
        properties.fill_color = int(colours[key][1:], 16)
        properties.frame_color = int(colours[key][1:], 16)
        properties.dither_pattern = 1 if key[0] < 68 else 5

# write a small image
view.zoom_fit()
print(f"writing {png}")
view.save_image(png, 900, 900)
