# Generates doc/plots/cmldiv_layout.png from build/layout/cmldiv.gds (make layout-plot).
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour
LAYERS = [
    (64, 20, 0x9a9a9a),  # nwell
    (65, 20, 0x2e8b57),  # diff
    (65, 44, 0x6b8e23),  # tap
    (66, 20, 0xd03030),  # poly
    (67, 20, 0x8a5a9a),  # li
    (68, 20, 0x3060d0),  # metal1
    (69, 20, 0xd0a020),  # metal2
    (70, 20, 0x20a0a0),  # metal3
    (71, 20, 0xa040c0),  # metal4
    (89, 44, 0x606060),  # MIM
]


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
