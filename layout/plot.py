"""Draws the core blocks side by side, in the order given, into one PNG with the kit's layer colours.

The first block is drawn at its own scale and the others, which are far smaller, magnified
by SMALL_SCALE in a column beside it.

Usage: plot.py OUTPUT.png FIRST.gds OTHER.gds ...
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP_UM = 6.0
SMALL_SCALE = 4.0


def main(output, paths):
    if not paths:
        raise SystemExit("plot.py: no GDS given")
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    y = 0.0
    for number, path in enumerate(paths):
        if not os.path.isfile(path):
            raise SystemExit(f"plot.py: {path}: no such file")
        block = db.Layout()
        block.read(path)
        source = block.top_cell()
        target = core.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        if number == 0:
            top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(-box.left, -box.bottom))))
            x = box.width() + GAP_UM
            y = box.height()
            continue
        scale = SMALL_SCALE
        y -= box.height() * scale
        offset = db.DVector(x - box.left * scale, y - box.bottom * scale)
        top.insert(db.DCellInstArray(target.cell_index(), db.DCplxTrans(scale, 0, False, offset)))
        y -= GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(core, False)
    view.active_cellview_index = index
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 900, 700)
    print(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
