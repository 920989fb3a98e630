#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------------------
# plot_gro.py   the drawn yl_gro as a small PNG
# ---------------------------------------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/plot_gro.py [build/layout/yl_gro.gds] [docs/plots/yl_gro_layout.png]

Needs the klayout Python module. Contacts and implants are left out so that the rows read at this size.
"""
import sys

import klayout.db as kdb
import klayout.lay as klay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/yl_gro.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/plots/yl_gro_layout.png"

# layer, datatype, name, fill colour, frame colour, stipple (klayout's built-in patterns)
SHOWN = [
    (64, 20, "nwell", 0xd8d0a0, 0xa09060, 5),
    (65, 20, "diff", 0x30b040, 0x208030, 0),
    (65, 44, "tap", 0x80c080, 0x408040, 0),
    (125, 44, "lvtn", 0xff80ff, 0xc040c0, 5),
    (66, 20, "poly", 0xe03030, 0xa02020, 0),
    (67, 20, "li1", 0x8080ff, 0x4040c0, 9),
    (68, 20, "met1", 0x3070ff, 0x2050c0, 5),
    (69, 20, "met2", 0xff9020, 0xc06010, 9),
    (70, 20, "met3", 0x20c0c0, 0x108080, 5),
    (68, 5, "met1 label", 0x000000, 0x000000, 1),
    (69, 5, "met2 label", 0x000000, 0x000000, 1),
]


def main():
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    view.set_config("ruler-visible", "true")
    view.load_layout(GDS, True)
    view.clear_layers()
    for layer, datatype, name, fill, frame, stipple in SHOWN:
        props = klay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    # a 10 um scale bar under the block, as a ruler
    box = view.active_cellview().layout().top_cell().dbbox()
    ruler = klay.Annotation()
    ruler.p1 = kdb.DPoint(box.left, box.bottom - 1.5)
    ruler.p2 = kdb.DPoint(box.left + 10.0, box.bottom - 1.5)
    ruler.fmt = "10 um"
    view.insert_annotation(ruler)
    view.zoom_box(kdb.DBox(box.left - 1.0, box.bottom - 3.0, box.right + 1.0, box.top + 1.0))
    view.save_image_with_options(PNG, 1100, int(1100 * (box.height() + 4.0) / (box.width() + 2.0)), 0, 0, 0,
                                 kdb.DBox(), False)
    print(f"{PNG}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
