#!/usr/bin/env python3
"""Render the drawn array's GDS to a small PNG for the datasheet, in the kit's layer colours.

    $PYTHON_EXE layout/plot_layout.py build/layout/dactyl_array.gds docs/plots/dactyl_array_layout.png

Needs the klayout Python module ($PYTHON_EXE has it) and the kit's layer properties under PDK_ROOT.
Two panels: the whole 16 x 16 array above; below, its bottom-left corner (a tie column, then two
bit cells of rows 0 and 1, row 1 mirrored so that the two share the VDD rail).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000             # pixels; the array is about 95 x 36 um, the corner 12.6 x 4.6 um


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: plot_layout.py LAYOUT.gds OUT.png\n")
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.stderr.write(f"plot_layout: no layout at {gds} (run make layout first)\n")
        return 1
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.stderr.write(f"plot_layout: no layer properties at {lyp}\n")
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    if box.empty():
        sys.stderr.write(f"plot_layout: {gds} is empty\n")
        return 1
    whole_h = round(WIDTH * (box.height() + 1.0) / (box.width() + 1.0))
    view.zoom_box(box.enlarged(0.5, 0.5))
    whole = view.get_pixels_with_options(WIDTH, whole_h)
    corner_box = db.DBox(-0.2, -0.2, 12.4, 4.68)
    corner_h = round(WIDTH * corner_box.height() / corner_box.width())
    view.zoom_box(corner_box)
    corner = view.get_pixels_with_options(WIDTH, corner_h)
    gap = 12
    out = lay.PixelBuffer(WIDTH, whole_h + gap + corner_h)
    out.fill(0xffffffff)
    for y in range(whole_h):
        for x in range(WIDTH):
            out.set_pixel(x, y, whole.pixel(x, y))
    for y in range(corner_h):
        for x in range(WIDTH):
            out.set_pixel(x, whole_h + gap + y, corner.pixel(x, y))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    out.write_png(png)
    print(f"plot_layout: wrote {png} ({os.path.getsize(png)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
