# ==================================================================================================
# layout/png.py
# Small PNG of a drawn cell from its GDS
# ==================================================================================================
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")

# Draw TopMetal1, TopVia1 and Vmim darker, because the kit's pale colours vanish on white.
DARKER = {126: 0xB07000, 125: 0x804000, 129: 0x804000}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)

    # kit colours, a few darker
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if props.source_layer in DARKER:
            props.fill_color = props.frame_color = DARKER[props.source_layer]
            view.set_layer_properties(it, props)
        it.next()

    # whole cell, 1 um margin
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(int(width * box.height() / box.width()), 100)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
