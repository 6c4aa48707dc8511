"""Generates doc/ring_core_layout.png from the built GDS with KLayout (run through $PYTHON_EXE)."""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ring_core_layout.png"

# Drawn layers of sky130 (GDS layer, datatype), colour and KLayout stipple
LAYERS = [
    ((64, 20), "nwell", 0x9090ff, 1),
    ((65, 20), "diff", 0x30a030, 5),
    ((65, 44), "tap", 0x308030, 5),
    ((66, 20), "poly", 0xd03030, 5),
    ((67, 20), "li1", 0xa0a0a0, 5),
    ((68, 20), "met1", 0x4060ff, 5),
    ((69, 20), "met2", 0xff40ff, 5),
    ((70, 20), "met3", 0x40c0c0, 5),
    ((89, 44), "capm", 0xffa000, 5),
    ((71, 20), "met4", 0xc0c040, 5),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), name, colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 960)
print(f"wrote {png}")
