"""Renders out/trig/trig.gds into doc/notes/trig_floorplan.png, with the rows and groups named.

Run from the project's root after `make layout`: python3 doc/notes/floorplan.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("out/trig/trig.gds")
PNG = Path("doc/notes/trig_floorplan.png")
WIDTH = 800
SHOWN = ("nwell", "diff", "tap", "poly", "li1", "met1", "met2")  # the kit's names in its layer properties

# cell of each part and its name in the picture
PARTS = {
    "trig_pmos0": "decision core, PMOS row",
    "trig_nmos0": "decision core, NMOS row",
    "trig_nmos1": "loads and mirrors M3, M4, M8, M9",
    "trig_nmos2": "bleeds M19, M20 and M18",
    "trig_pair": "input pair M1, M2",
    "trig_bias": "bias mirror MB, M5, M7",
}
MARGIN = 2.0  # um round the block, room for the names


def boxes(layout, top):
    """Bounding box of each named cell in the frame of the top cell."""
    found = {}
    walk = db.RecursiveInstanceIterator(layout, top)
    while not walk.at_end():
        cell = layout.cell(walk.inst_cell().cell_index())
        if cell.name in PARTS:
            found[cell.name] = cell.dbbox().transformed(walk.dtrans() * walk.inst_dtrans())
        walk.next()
    return found


def main():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make layout first")
    if not properties.exists():
        sys.exit(f"{properties} is missing")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    node = view.begin_layers()
    while not node.at_end():
        current = node.current()
        current.visible = any(current.name.startswith(name) and "drawing" in current.name for name in SHOWN)
        node.next()
    view.max_hier()

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    for name, box in boxes(layout, top).items():
        note = lay.Annotation()
        note.p1, note.p2 = box.p1, box.p2
        note.outline = lay.Annotation.OutlineBox
        note.style = lay.Annotation.StyleLine
        note.fmt = note.fmt_x = note.fmt_y = ""
        note.fmt = PARTS[name]
        view.insert_annotation(note)

    extent = top.dbbox().enlarged(MARGIN, MARGIN)
    height = int(WIDTH * extent.height() / extent.width())
    view.zoom_box(extent)
    view.save_image(str(PNG), WIDTH, height)
    print(f"picture {PNG}")


if __name__ == "__main__":
    main()
