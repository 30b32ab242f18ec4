# ==============================================================================
# layout_png.py  Layout picture with the kit's layer colours
# ==============================================================================

import argparse
import os
import sys

try:
    import klayout.lay as lay
except ImportError as error:
    lay = None
    IMPORT_ERROR = error


class PictureError(Exception):
    pass


WIDTH_PX      = 800
MAX_HEIGHT_PX = 1600
MARGIN        = 0.03
OVERSAMPLING  = 2

# Device annotations pile up over arrays, so the layers that carry them are
# left out: TEXT (63/0) and the HeatTrans mark (51/0), which names the npn.
HIDDEN = [(63, 0), (51, 0)]

# The kit's colours are meant for a dark canvas, on which its pale grey
# Metal2 and Via1 still show.
BACKGROUND = "#000000"


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise PictureError(f"no layer properties at {path}")
    return path


def top_cell(layout, path, cell_name):
    if cell_name:
        if not layout.has_cell(cell_name):
            raise PictureError(f"{path} has no cell {cell_name}")
        return layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:5])
        raise PictureError(f"{path} has {len(tops)} top cells ({names} ...); choose one with --cell")
    return tops[0]


def hide_layers(view):
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            hidden = node.dup()
            hidden.visible = False
            view.set_layer_properties(layers, hidden)
        layers.next()


def draw(gds, png, width, cell_name=None, background=BACKGROUND):
    if lay is None:
        raise PictureError(f"the klayout module cannot be imported: {IMPORT_ERROR}")
    if not os.path.isfile(gds):
        raise PictureError(f"no such GDS: {gds}")
    if width < 1:
        raise PictureError(f"width {width} px is not positive")
    properties = layer_properties()

    view = lay.LayoutView()
    view.set_config("background-color", background)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {error}") from error
    cellview = view.cellview(index)
    layout = cellview.layout()
    top = top_cell(layout, gds, cell_name)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"cell {top.name} in {gds} holds no shapes")
    cellview.cell = top

    view.load_layer_props(properties, True)
    hide_layers(view)
    view.max_hier()

    # Fit the cell with a small margin and keep its aspect ratio
    frame = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    height = max(1, min(MAX_HEIGHT_PX, round(width * frame.height() / frame.width())))
    view.save_image_with_options(png, width, height, 0, OVERSAMPLING, 0, frame, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise PictureError(f"no picture written to {png}")
    return width, height


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="frowake.layout_png")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=WIDTH_PX)
    parser.add_argument("--background", default=BACKGROUND)
    args = parser.parse_args(argv)

    try:
        width, height = draw(args.gds, args.png, args.width, args.cell, args.background)
    except PictureError as error:
        print(f"frowake.layout_png: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"frowake.layout_png: drawing failed: {error}", file=sys.stderr)
        return 2
    print(f"note: {args.png} is {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
