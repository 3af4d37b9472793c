# Layout picture for the documentation
# Run: $PYTHON_EXE layout/plot.py build/gds/pa_stage.gds doc/pa_stage_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 960, 600

# drawn layers, lowest first: GDS layer, fill colour, stipple index (0 solid, 1 hollow)
STYLE = [
    ((1, 0), 0x2e8b57, 5), ((5, 0), 0xc04040, 5), ((128, 0), 0x8b0000, 2),
    ((8, 0), 0x3f6fd0, 9), ((10, 0), 0xb0b0b0, 10), ((30, 0), 0xe0a030, 11),
    ((50, 0), 0x9050c0, 12), ((67, 0), 0xd07080, 13), ((36, 0), 0x404040, 1),
    ((126, 0), 0xe0c000, 14), ((134, 0), 0x20a0a0, 15),
]


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-font", "0")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    for layer in (8, 10, 67, 134):
        label = lay.LayerPropertiesNode()
        label.source = f"{layer}/25@1"
        label.frame_color = label.fill_color = 0x000000
        view.insert_layer(view.end_layers(), label)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
