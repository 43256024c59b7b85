"""Picture of a GDS: klayout -zz -r layout/png.py -rd gds=IN -rd png=OUT [-rd width=W -rd height=H]"""

import pya

# layer: fill colour, or None for an outline only
STYLE = {
    31: (0x8080c0, None),      # NWell
    1: (0x40a040, 0x40a040),   # Activ
    5: (0xc03030, 0xc03030),   # GatPoly
    128: (0x806000, 0x806000), # PolyRes
    8: (0x3050d0, 0x3050d0),   # Metal1
    10: (0xc0a020, 0xc0a020),  # Metal2
    30: (0x20a0a0, 0x20a0a0),  # Metal3
    50: (0xa040c0, 0xa040c0),  # Metal4
    67: (0xe08030, 0xe08030),  # Metal5
    36: (0xf0a0a0, 0xf0a0a0),  # MIM
    126: (0x707070, 0x707070), # TopMetal1
    134: (0x303030, 0x303030), # TopMetal2
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    style = STYLE.get(props.source_layer) if props.source_datatype == 0 else None
    props.visible = style is not None
    if style:
        frame, fill = style
        props.frame_color = frame
        props.fill_color = fill if fill is not None else 0xffffff
        props.dither_pattern = 1 if fill is None else 5
        props.transparent = fill is None
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
view.save_image(png, int(globals().get("width", 1000)), int(globals().get("height", 600)))
