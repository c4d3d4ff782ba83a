# Rendering of a layout picture

import klayout.db as db
import klayout.lay as lay


def save(layout, cell, frame, text_size, png, height, layers):
    """Render a cell in a frame into a PNG of the given height, and return its width."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(text_size))
    view.set_config("apply-text-trans", "false")
    view.set_config("text-font", "0")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.max_hier()
    for (layer, datatype), colour, pattern, name in layers:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.text_color = 0x000000
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(frame)
    width = int(height * frame.width() / frame.height()) + 1
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    return width
