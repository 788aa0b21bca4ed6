"""Render the drawn core to a small PNG for the datasheet (doc/).

    klayout -zz -r layout/layout_png.py -rd gds=build/layout/ensmill_core.gds -rd png=doc/ensmill_core_layout.png
"""
import pya

gds = globals().get("gds", "build/layout/ensmill_core.gds")
png = globals().get("png", "doc/ensmill_core_layout.png")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
# the layers that show the floorplan: wells, diffusion, poly, the metals, MIM
show = {(64, 20): "#80c080", (65, 20): "#40a040", (66, 20): "#d03030",
        (67, 20): "#7070ff", (68, 20): "#3050c0", (69, 20): "#c040c0",
        (70, 20): "#e0a000", (71, 20): "#00a0a0", (89, 44): "#a08040"}
ly = view.cellview(0).layout()
for li in ly.layer_indexes():
    info = ly.get_info(li)
    colour = show.get((info.layer, info.datatype))
    if colour is None:
        continue
    lp = pya.LayerPropertiesNode()
    lp.source = f"{info.layer}/{info.datatype}@1"
    lp.fill_color = lp.frame_color = int(colour[1:], 16)
    lp.dither_pattern = 5
    view.insert_layer(view.end_layers(), lp)
view.remove_unused_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
# the image's height from the core's aspect (a long, low floorplan)
box = view.cellview(0).cell.dbbox()
view.save_image(png, 1000, max(200, int(1000 * box.height() / box.width()) + 40))
