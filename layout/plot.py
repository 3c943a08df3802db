import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (64, 20): "#8080ff",   # nwell
    (65, 20): "#40c040",   # diffusion
    (66, 20): "#d04040",   # poly
    (66, 13): "#ffa0a0",   # poly resistor marker
    (67, 20): "#a060ff",   # li
    (68, 20): "#4070ff",   # met1
    (69, 20): "#d040d0",   # met2
    (70, 20): "#20b0b0",   # met3
    (71, 20): "#e0a000",   # met4
    (89, 44): "#604000",   # capm
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), color in LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = 5 if layer in (70, 71, 89) else 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    if len(sys.argv) > 7:
        box = db.DBox(*(float(value) for value in sys.argv[4:8]))
    else:
        box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


main()
