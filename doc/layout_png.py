import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#80808040", "nwell"),
    ((65, 20), "#30a030", "diff"),
    ((66, 20), "#d03030", "poly"),
    ((67, 20), "#a060c0", "li"),
    ((68, 20), "#3060e0", "met1"),
    ((69, 20), "#e0a020", "met2"),
    ((70, 20), "#20b0b0", "met3"),
    ((71, 20), "#c04080", "met4"),
]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:7], 16)
        props.frame_color = int(colour[1:7], 16)
        props.dither_pattern = 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
