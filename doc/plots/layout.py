# Picture of the drawn core

import sys

import klayout.db as db
import klayout.lay as lay

# Draw these layers, bottom first, with their colours and fill patterns
LAYERS = [
    ((64, 20), 0xd0c060, 0, "nwell"),
    ((65, 20), 0x40a040, 0, "diffusion"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x9060c0, 1, "local interconnect"),
    ((68, 20), 0x3070e0, 0, "metal1"),
    ((69, 20), 0xe070c0, 0, "metal2"),
    ((70, 20), 0x30c0c0, 0, "metal3"),
    ((200, 0), 0x000000, 0, "caption"),
]


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: layout.py GDS PNG")
    gds, png = arguments

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit(f"layout.py: cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout.py: {gds} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    print(f"layout.py: {top.name} is {box.width():.1f} um by {box.height():.1f} um")

    # Name the generator under the core
    caption = layout.layer(200, 0)
    text = db.DText(f"drawn by doc/plots/layout.py from {gds}", box.left, box.bottom - 0.03 * box.height())
    top.shapes(caption).insert(text)

    # Load it into a view without a window
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(box.width() / 60))
    view.set_config("text-font", "1")
    index = view.show_layout(layout, False)
    view.max_hier()
    for (layer, datatype), colour, pattern, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.text_color = 0x000000
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    frame = box.enlarged(0.1 * box.width(), 0.06 * box.height())
    view.zoom_box(frame)

    # Save the picture, labelled with its generator
    height = 900
    width = int(height * frame.width() / frame.height()) + 1
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"layout.py wrote {png} ({width} x {height} pixels) from {gds}")


if __name__ == "__main__":
    main(sys.argv[1:])
