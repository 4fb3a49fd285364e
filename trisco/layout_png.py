"""Picture of the drawn DCO cells."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Gap between the cells in the picture, in um
GAP = 10.0


def place(files):
    """One layout holding every given top cell, left to right, and their sizes in um."""
    layout = db.Layout()
    top = layout.create_cell("dco_drawn")
    sizes = []
    x = 0.0
    for path in files:
        if not pathlib.Path(path).is_file():
            raise FileNotFoundError(f"no layout at {path}")
        part = db.Layout()
        part.read(str(path))
        tops = part.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, not one")
        box = tops[0].dbbox()
        if box.empty():
            raise ValueError(f"{path} is empty")
        sizes.append((tops[0].name, box.width(), box.height()))

        # Copy the cell in, left edge at x, bottom at 0
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP
    return layout, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    layout, sizes = place(args.gds)
    for name, width, height in sizes:
        print(f"{name}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")

    # Render every level with the kit's colours
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "dco_drawn"
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
