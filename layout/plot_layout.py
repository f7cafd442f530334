# Layout plot of the drawn cells

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py OUT.png CELL.gds ...")
    output, sources = sys.argv[1], sys.argv[2:]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot_layout: the kit's layer colours {layers} are missing")

    # Place the cells side by side in one layout, 10 um apart
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("layouts")
    x = 0.0
    for path in sources:
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} is missing")
        print(f"plot_layout: reading {path}")
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        copy = merged.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

    # Draw every layer with the kit's colours, in a picture of the layouts' own proportions
    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(merged, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, WIDTH, height)
    print(f"plot_layout: wrote {output}")


if __name__ == "__main__":
    main()
