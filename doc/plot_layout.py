# ------------------------------------------------------------------------------
# plot_layout.py  ---  generates the layout PNG of a GDS cell
# ------------------------------------------------------------------------------
# Generates doc/CELL.png (doc/kitrel_array.png from `make layout-png`). Run with
# the Python that has the klayout module:
#   $PYTHON_EXE doc/plot_layout.py build/layout/kitrel_array.gds doc/kitrel_array.png

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layer styles
# ------------------------------------------------------------------------------
# Listed from the substrate up. Fill is RGB and dither is KLayout's pattern
# index (0 solid, 1 hollow). Metals are hatched so the devices show through.

LAYERS = [
    # name      gds       fill      dither  transparent
    ("nwell",   (64, 20), 0xc8c8c8, 5,      False),
    ("diff",    (65, 20), 0x2e9e2e, 0,      False),
    ("tap",     (65, 44), 0x8a5a20, 0,      False),
    ("poly",    (66, 20), 0xd02020, 4,      False),
    ("licon",   (66, 44), 0x202020, 1,      False),
    ("li",      (67, 20), 0x9050c0, 9,      False),
    ("mcon",    (67, 44), 0x404040, 0,      False),
    ("met1",    (68, 20), 0x2060e0, 5,      True),
    ("via1",    (68, 44), 0x103070, 0,      False),
    ("met2",    (69, 20), 0xe08000, 0,      True),
    ("via2",    (69, 44), 0x805000, 0,      False),
    ("met3",    (70, 20), 0x00a0a0, 9,      True),
    ("via3",    (70, 44), 0x005050, 0,      False),
    ("met4",    (71, 20), 0xa030a0, 13,     True),
    ("via4",    (71, 44), 0x501050, 0,      False),
    ("met5",    (72, 20), 0x606060, 13,     True),
]

CAPTION = (255, 0)

# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"plot_layout: no cell {name} in the GDS")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit("plot_layout: several top cells, give --cell")
    return tops[0]


def add_caption(layout, cell, box):
    text = f"{cell.name}   {box.width():.2f} x {box.height():.2f} um"
    height = max(box.height() * 0.04, 1.0)
    glyphs = db.TextGenerator.default_generator().text(text, layout.dbu, height)
    shift = db.Trans(db.Point(round(box.left / layout.dbu),
                              round((box.bottom - 1.6 * height) / layout.dbu)))
    layer = layout.layer(*CAPTION)
    cell.shapes(layer).insert(glyphs.transformed(shift))


def render(gds, png, cell_name, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("array-border-instances", "false")

    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    cell = top_cell(layout, cell_name)
    box = cell.dbbox()
    add_caption(layout, cell, box)
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()

    for name, (layer, datatype), fill, dither, transparent in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = fill
        props.dither_pattern = dither
        props.transparent = transparent
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    caption = lay.LayerPropertiesNode()
    caption.source = f"{CAPTION[0]}/{CAPTION[1]}@{index + 1}"
    caption.fill_color = 0x000000
    caption.frame_color = 0x000000
    caption.dither_pattern = 0
    view.insert_layer(view.end_layers(), caption)

    view.max_hier()
    full = cell.dbbox()
    margin = 0.02 * max(full.width(), full.height())
    view.zoom_box(full.enlarged(margin, margin))
    height = round(width * (full.height() + 2 * margin) / (full.width() + 2 * margin))
    view.save_image(png, width, height)
    return box


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="", help="top cell (default: the only one)")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()

    box = render(args.gds, args.png, args.cell, args.width)
    print(f"{args.png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
