import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# diffusion, tap, poly, li, met1, met2, met3, met4, with their contacts
SHOWN = [((65, 20), 0x40a040), ((65, 44), 0x80c080), ((66, 20), 0xd04040), ((67, 20), 0x8080ff),
         ((68, 20), 0x2060ff), ((69, 20), 0xe0a000), ((70, 20), 0xa000a0), ((71, 20), 0x00a0a0), ((64, 20), 0x606060),
         ((66, 44), 0x000000), ((67, 44), 0x000000), ((68, 44), 0x000000), ((69, 44), 0x000000)]


# SCALE BAR
BARS = (10.0, 5.0, 2.0, 1.0)  # um, the longest that fits in 40% of the drawing's width
STRIP = 4.0     # um of white below the drawing that holds the bar
BORDER = 1.0    # um


def bar_length(box):
    return next((bar for bar in BARS if bar <= 0.4 * box.width()), BARS[-1])


def scale_bar(box):
    """A ruler under the lower left corner of the drawing, labelled at its right end."""
    bar = bar_length(box)
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - STRIP / 2)
    ruler.p2 = db.DPoint(box.left + bar, box.bottom - STRIP / 2)
    ruler.style = lay.Annotation.StyleRuler
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = f'  {bar:g} µm'  # leading spaces keep the label off the end tick
    ruler.main_position = lay.Annotation.PositionP2
    ruler.main_xalign = lay.Annotation.AlignLeft
    ruler.main_yalign = lay.Annotation.AlignCenter
    return ruler


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), color in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f'{layer}/{datatype}@1'
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5 if layer in (64, 70, 71) else 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('ruler-color', '#000000')
    view.max_hier()

    # drawing and scale bar
    box = view.active_cellview().cell.dbbox()
    view.insert_annotation(scale_bar(box))
    frame = db.DBox(box.left - BORDER, box.bottom - STRIP, box.right + BORDER, box.top + BORDER)
    view.zoom_box(frame)
    height = int(width * frame.height() / frame.width())
    view.save_image(png, width, height)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2], *[int(value) for value in sys.argv[3:4]])
