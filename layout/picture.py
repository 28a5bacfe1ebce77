import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# diffusion, tap, poly, li, met1, met2, met3, with their contacts
SHOWN = [((65, 20), 0x40a040), ((65, 44), 0x80c080), ((66, 20), 0xd04040), ((67, 20), 0x8080ff),
         ((68, 20), 0x2060ff), ((69, 20), 0xe0a000), ((70, 20), 0xa000a0), ((64, 20), 0x606060),
         ((66, 44), 0x000000), ((67, 44), 0x000000), ((68, 44), 0x000000), ((69, 44), 0x000000)]


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), color in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f'{layer}/{datatype}@1'
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5 if layer in (64, 70) else 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config('background-color', '#ffffff')
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == '__main__':
    main(*sys.argv[1:3])
