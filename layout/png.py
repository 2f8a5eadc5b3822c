"""Generates layout/<cell>.png: a small picture of build/layout/<cell>.gds, for the docs."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers left out of the picture (IHP SG13G2 numbers): implants (pSD 14, nSD 7), markers
# that cover whole devices (TRANS 26, HeatTrans 51), texts (63; purpose 25), pins (purpose 2)
# and fill (purpose 22)
HIDDEN_LAYERS = {14, 7, 26, 63, 51}
HIDDEN_PURPOSES = {25, 2, 22}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default layout/CELL.png")
    parser.add_argument("--size", type=int, default=480, help="width of the longer side, pixels")
    args = parser.parse_args()
    gds = args.gds or f"build/layout/{args.cell}.gds"
    out = args.out or f"layout/{args.cell}.png"
    if not os.path.exists(gds):
        sys.exit(f"png.py: {gds} is missing; run the cell's layout script first")

    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"png.py: {gds} has no cell {args.cell}")
    view.cellview(index).cell = layout.cell(args.cell)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
        view.add_missing_layers()
    else:
        view.add_missing_layers()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        if info is not None and (info.layer in HIDDEN_LAYERS or info.datatype in HIDDEN_PURPOSES):
            layer.visible = False
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    width = args.size if box.width() >= box.height() else max(1, round(args.size * box.width() / box.height()))
    height = args.size if box.height() >= box.width() else max(1, round(args.size * box.height() / box.width()))
    view.save_image_with_options(out, width, height, 1, 1, 0, db.DBox(), False)
    print(f"wrote {out} ({os.path.getsize(out)} bytes)")


if __name__ == "__main__":
    main()
