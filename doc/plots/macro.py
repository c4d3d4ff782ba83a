# Picture of the assembled macro with its pin map

import re
import sys

import klayout.db as db

import picture as render

# Draw these layers, bottom first, with their colours and fill patterns
LAYERS = [
    ((64, 20), 0xd0c060, 0, "nwell"),
    ((65, 20), 0x40a040, 0, "diffusion"),
    ((65, 44), 0x206020, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((68, 20), 0x3070e0, 0, "metal1"),
    ((69, 20), 0xe070c0, 0, "metal2"),
    ((70, 20), 0x30c0c0, 0, "metal3"),
    ((71, 20), 0x909020, 0, "metal4"),
    ((200, 0), 0x000000, 0, "caption"),
]

LEAVES = {"xcore": "dac_core", "xline": "delay_line", "xclock": "clock_gen", "xload": "load"}


def read_pins(lef):
    """Give each pin's layer and first rectangle from the LEF."""
    try:
        text = open(lef).read()
    except OSError as error:
        sys.exit(f"macro.py: cannot read {lef}: {error}")
    pins = []
    for name, body in re.findall(r"PIN (\S+)(.*?)END \1", text, re.S):
        match = re.search(r"LAYER (\S+) ;\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", body)
        if not match:
            sys.exit(f"macro.py: pin {name} in {lef} has no rectangle")
        layer, *corners = match.groups()
        pins.append((name, layer, [float(value) for value in corners]))
    if not pins:
        sys.exit(f"macro.py: {lef} holds no pins")
    return pins


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: macro.py GDS LEF PNG")
    gds, lef, png = arguments
    pins = read_pins(lef)

    # Read the macro and find its leaves
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit(f"macro.py: cannot read {gds}: {error}")
    top = layout.cell("firdac")
    if top is None:
        sys.exit(f"macro.py: {gds} holds no cell firdac")
    for layer in layout.layer_indexes():
        for cell in layout.each_cell():
            cell.shapes(layer).clear(db.Shapes.STexts)
    box = top.dbbox()
    caption = layout.layer(200, 0)
    text_size = box.height() / 55
    seen = set()
    for instance in top.each_inst():
        name = instance.cell.name
        if name in LEAVES.values() and name not in seen:
            seen.add(name)
            leaf = instance.dbbox()
            words = f"{name}, {leaf.width():.0f} x {leaf.height():.0f} um"
            if name == "dac_core":
                x, y = leaf.center().x - 0.25 * leaf.width(), leaf.center().y
            elif name == "load":
                x, y = leaf.left, leaf.top + 0.3 * text_size
            elif name == "delay_line":
                x, y = leaf.center().x - 0.1 * leaf.width(), box.bottom - 1.3 * text_size
            else:
                x, y = leaf.left, box.bottom - 1.3 * text_size
            top.shapes(caption).insert(db.DText(words, x, y))
    missing = set(LEAVES.values()) - seen
    if missing:
        sys.exit(f"macro.py: {gds} places no {', '.join(sorted(missing))}")

    # Write the pin names beside the left edge, spread so that none overlaps
    # Each name is joined to its pin by a thin leader.
    spacing = 1.2 * text_size
    order = sorted(pins, key=lambda pin: (pin[2][1] + pin[2][3]) / 2)
    placed = []
    for name, layer, (x1, y1, x2, y2) in order:
        y = (y1 + y2) / 2
        if placed and y < placed[-1][1] + spacing:
            y = placed[-1][1] + spacing
        placed.append((name, y))
    shift = (placed[-1][1] - box.top) if placed[-1][1] > box.top - text_size else 0.0
    label_x = box.left - 0.22 * box.width()
    for (name, layer, (x1, y1, x2, y2)), (_, y) in zip(order, placed):
        y -= shift
        top.shapes(caption).insert(db.DText(f"{name} ({layer})", label_x, y - 0.4 * text_size))
        leader = db.DPath([db.DPoint(label_x + 0.15 * box.width(), y), db.DPoint(box.left - 0.01 * box.width(), y),
                           db.DPoint(x1, (y1 + y2) / 2)], box.width() / 600)
        top.shapes(caption).insert(leader)
    area = box.width() * box.height() * 1e-6
    words = f"firdac, {box.width():.1f} um by {box.height():.1f} um, {area:.4f} mm2"
    top.shapes(caption).insert(db.DText(words, label_x, box.bottom - 2.8 * text_size))
    source = f"drawn by doc/plots/macro.py from {gds} and {lef}"
    top.shapes(caption).insert(db.DText(source, label_x, box.bottom - 4.1 * text_size))

    # Save the picture
    # Texts take no room in a cell's box, so the frame is widened to the longest caption
    # at an estimated character width.
    right = max(box.right, label_x + 0.6 * text_size * len(source))
    frame = db.DBox(label_x, box.bottom - 4.7 * text_size, right, box.top).enlarged(0.03 * box.width(), 0.02 * box.height())
    height = 1100
    width = render.save(layout, top, frame, text_size, png, height, LAYERS)
    print(f"macro.py wrote {png} ({width} x {height} pixels) from {gds} and {lef}")


if __name__ == "__main__":
    main(sys.argv[1:])
