import sys

import klayout.lay as lay

WIDTH = 800

# Drawing layers only, bottom to top, with their colours
STYLE = [
    ((64, 20), 0x8c8c8c, 7),   # nwell
    ((65, 20), 0x2ca02c, 0),   # diff
    ((65, 44), 0x1f5f1f, 0),   # tap
    ((66, 20), 0xd62728, 0),   # poly
    ((67, 20), 0x9467bd, 5),   # li
    ((68, 20), 0x1f77b4, 5),   # met1
    ((69, 20), 0xff7f0e, 9),   # met2
    ((70, 20), 0x17becf, 10),  # met3
    ((71, 20), 0xbcbd22, 11),  # met4
    ((89, 44), 0xe377c2, 12),  # capm
    ((86, 20), 0x7f7f7f, 13),  # rpm
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.active_cellview().cell = top

    # Only the listed layers, so implants and markers do not hide the devices
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
