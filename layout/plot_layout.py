# ==============================================================================
# plot_layout.py     front_end layout picture for the documents
# ==============================================================================
"""Renders the GDS with KLayout's own layer colours into a small PNG."""
import sys

import klayout.lay as lay

LAYERS = {
    "Activ": (1, 0, "#00c000"), "GatPoly": (5, 0, "#d00000"), "Metal1": (8, 0, "#3060ff"),
    "Metal2": (10, 0, "#c0c0c0"), "Metal3": (30, 0, "#e0a000"), "NWell": (31, 0, "#a0a0ff"),
    "Metal4": (50, 0, "#00a0a0"), "Metal5": (67, 0, "#a000a0"), "MIM": (36, 0, "#ff60ff"),
    "TopMetal1": (126, 0, "#606060"), "PolyRes": (128, 0, "#ff8000"),
}


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, (layer, datatype, colour) in LAYERS.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 400)
