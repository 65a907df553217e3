"""Draws doc/layout.png, both drawn cells of the core, from build/gds (run after make layout)."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

CELLS = ["ref_current", "ref_output"]
SPACING = 10.0
WIDTH = 1200


def combined(folder):
    """Places the cells one above the other in a new layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    y = 0.0
    for name in reversed(CELLS):
        source = db.Layout()
        source.read(os.path.join(folder, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        y += box.height() + SPACING
    return layout


def main(argv):
    folder = argv[0] if argv else "build/gds"
    out = argv[1] if len(argv) > 1 else "doc/layout.png"
    with tempfile.TemporaryDirectory() as scratch:
        path = os.path.join(scratch, "core.gds")
        layout = combined(folder)
        layout.write(path)
        box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
        height = max(100, int(WIDTH * box.height() / box.width()))
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.resize(WIDTH, height)
        view.zoom_box(box)
        view.save_image(out, WIDTH, height)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
