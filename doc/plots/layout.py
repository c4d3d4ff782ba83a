# Picture of the drawn blocks

import sys

import klayout.db as db

import picture as render

# Draw these layers, bottom first, with their colours and fill patterns
LAYERS = [
    ((64, 20), 0xd0c060, 0, "nwell"),
    ((65, 20), 0x40a040, 0, "diffusion"),
    ((65, 44), 0x206020, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x9060c0, 1, "local interconnect"),
    ((68, 20), 0x3070e0, 0, "metal1"),
    ((69, 20), 0xe070c0, 0, "metal2"),
    ((70, 20), 0x30c0c0, 0, "metal3"),
    ((200, 0), 0x000000, 0, "caption"),
]


# Enlarge a smaller block until it stands at least this part of the first one's height, or
# until it would grow wider than the first one
SMALLEST_PART = 0.4


def read_top(gds):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit(f"layout.py: cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout.py: {gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: layout.py GDS [GDS ...] PNG")
    sources, png = arguments[:-1], arguments[-1]

    # Place the blocks side by side, each with its caption below it
    # The blocks' own labels are left out, because a magnified block would magnify them.
    layout = db.Layout()
    picture = layout.create_cell("picture")
    caption = layout.layer(200, 0)
    captions = []
    x = 0.0
    first_height = None
    first_width = None
    for gds in sources:
        source, top = read_top(gds)
        box = top.dbbox()
        print(f"layout.py: {top.name} is {box.width():.1f} um by {box.height():.1f} um")
        if first_height is None:
            first_height = box.height()
            first_width = box.width()
        scale = 1
        while scale * box.height() < SMALLEST_PART * first_height and (scale + 1) * box.width() <= first_width:
            scale += 1
        for layer in source.layer_indexes():
            source.clear_layer(layer, db.Shapes.STexts)
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
        shift = db.DVector(x - scale * box.left, -scale * box.bottom)
        picture.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(scale, 0, False, shift)))
        words = f"{top.name}, {box.width():.1f} um by {box.height():.1f} um"
        if scale > 1:
            words += f", drawn {scale} times larger"
        captions.append((words, x, -0.03 * first_height))
        x += max(scale * box.width(), 0.8 * first_height / 60 * len(words)) + 0.1 * first_height
    captions.append((f"drawn by doc/plots/layout.py from {' and '.join(sources)}", 0.0, -0.08 * first_height))

    # Write the captions
    # Texts take no room in a cell's box, so the frame is widened to the longest caption
    # at an estimated character width.
    box = picture.dbbox()
    text_size = first_height / 60
    for words, left, bottom in captions:
        picture.shapes(caption).insert(db.DText(words, left, bottom))
        box.right = max(box.right, left + 0.8 * text_size * len(words))
    box.bottom = min(box.bottom, -0.08 * first_height - text_size)

    # Save the picture, labelled with its generator
    frame = box.enlarged(0.05 * box.width(), 0.06 * box.height())
    height = 900
    width = render.save(layout, picture, frame, text_size, png, height, LAYERS)
    print(f"layout.py wrote {png} ({width} x {height} pixels) from {' and '.join(sources)}")


if __name__ == "__main__":
    main(sys.argv[1:])
