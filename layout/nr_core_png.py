"""Picture of the drawn core for the documents.

    $PYTHON_EXE layout/nr_core_png.py GDS PNG CAPTION
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400
CAPTION_LAYER = (1000, 0)

# Drawing layers shown, bottom to top: colour and KLayout stipple
SHOWN = [
    ((64, 20), "#dcedc8", 0, "nwell"),
    ((65, 20), "#43a047", 0, "diff"),
    ((66, 20), "#e53935", 0, "poly"),
    ((67, 20), "#8e24aa", 1, "li1"),
    ((68, 20), "#1e88e5", 2, "met1"),
    ((69, 20), "#fb8c00", 0, "met2"),
    ((70, 20), "#00838f", 0, "met3"),
    ((89, 44), "#795548", 1, "capm"),
    ((71, 20), "#f9a825", 5, "met4"),
]


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png, caption = argv[1:]
    if not os.path.isfile(gds):
        print(f"error: no layout at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # CAPTION
    height = box.height() * 0.045
    font = db.TextGenerator.default_generator()
    text = font.text(caption, layout.dbu, height / (font.height() * font.dbu()))
    text_box = text.bbox()
    shift = db.Trans(int(box.left / layout.dbu) - text_box.left,
                     int((box.bottom - 1.8 * height) / layout.dbu) - text_box.bottom)
    caption_layer = layout.layer(*CAPTION_LAYER)
    top.shapes(caption_layer).insert(text.transformed(shift))

    # LAYERS
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in SHOWN + [(CAPTION_LAYER, "#000000", 0, "caption")]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    frame = top.dbbox().enlarged(box.width() * 0.01, box.height() * 0.02)
    view.zoom_box(frame)
    height_px = int(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(png, WIDTH, height_px, 0, 1, 0, frame, False)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
