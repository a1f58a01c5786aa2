# =============================================================================
# plot_layout.py  PNG of a drawn cell with the kit's layer colours
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def drop_cell_text(layout):
    """Remove every text below the top cell, so that only the port labels show."""
    top = layout.top_cell().cell_index()
    for cell in layout.each_cell():
        if cell.cell_index() == top:
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)


def main(arguments):
    if len(arguments) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png WIDTH_PIXELS", file=sys.stderr)
        return 2
    gds, png, width = arguments[0], arguments[1], int(arguments[2])
    if not os.path.isfile(gds):
        print(f"no layout {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView(True)
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    drop_cell_text(view.cellview(0).layout())
    view.set_config("text-visible", "true")
    view.set_config("text-lazy-rendering", "false")
    view.max_hier()

    # the image takes the cell's proportions; the view's own box is square
    cell = view.cellview(0).layout().top_cell().dbbox()
    margin = 0.02 * max(cell.width(), cell.height())
    box = cell.enlarged(margin, margin)
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
