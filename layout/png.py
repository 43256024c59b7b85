"""Render a GDS to a small PNG: klayout -zz -r layout/png.py -rd gds=IN -rd png=OUT"""

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
shown = {1: "#3c9a3c", 5: "#d03030", 8: "#3050d0", 10: "#c0a020", 30: "#20a0a0", 50: "#a040c0",
         67: "#e07020", 126: "#606060", 134: "#a0a0a0", 31: "#c8c8f0", 36: "#f0c0c0"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    props = node.dup()
    number = node.source_layer
    props.visible = number in shown
    if props.visible:
        props.fill_color = props.frame_color = int(shown[number][1:], 16)
        props.dither_pattern = 1 if number not in (31, 36) else 0
    view.set_layer_properties(iterator, props)
    iterator.next()
view.zoom_fit()
view.save_image(png, int(width) if "width" in globals() else 1000, int(height) if "height" in globals() else 800)
