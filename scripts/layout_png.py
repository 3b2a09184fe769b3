# Layout pictures for the README
#
# Generator of doc/images/*.png. Run it from the project root with KLayout:
#   klayout -zz -r scripts/layout_png.py -rd gds=build/sky130/gds/puf_cell.gds \
#       -rd png=doc/images/puf_cell.png -rd kit=sky130
# or make all of them with "make png KIT=sky130".

import os
import sys

import pya

LONG_SIDE = 800
TALL_SIDE = 1200
TALL_RATIO = 3.0
BACKGROUND = "#ffffff"


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def option(name):
    value = globals().get(name)
    if not value:
        fail(f"missing option, pass -rd {name}=...")
    return value


def layer_properties(kit_name):
    # Reuse the kit table of the daedal package so the kit names and messages match the flow
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    try:
        from daedal.kits import KitError, get_kit
    except ImportError as error:
        fail(f"cannot import daedal.kits ({error}), run from the project root")
    try:
        kit = get_kit(kit_name)
    except KitError as error:
        fail(str(error))
    path = kit.root / "libs.tech" / "klayout" / "tech" / f"{kit.root.name}.lyp"
    if not path.is_file():
        fail(f"layer properties for kit {kit_name!r} not found: {path}")
    return str(path)


def image_size(box):
    width, height = box.width(), box.height()
    if width <= 0 or height <= 0:
        fail("layout is empty")
    if height >= TALL_RATIO * width:
        return max(1, round(TALL_SIDE * width / height)), TALL_SIDE
    if width >= height:
        return LONG_SIDE, max(1, round(LONG_SIDE * height / width))
    return max(1, round(LONG_SIDE * width / height)), LONG_SIDE


def text_layers(layout):
    found = set()
    for index in layout.layer_indexes():
        shapes = [cell.shapes(index) for cell in layout.each_cell()]
        if any(shapes) and all(shape.is_text() for group in shapes for shape in group.each()):
            found.add(index)
    return found


def top_level_labels(view):
    # Keep only the top cell's labels in tall pictures, because the repeated sub-cell labels overlap at that scale
    labels = text_layers(view.active_cellview().layout())
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.layer_index() in labels:
            node.set_upper_hier_level(1, False)
        layer.next()


def main():
    gds_path = option("gds")
    png_path = option("png")
    kit_name = option("kit")

    # check inputs
    if not os.path.isfile(gds_path):
        fail(f"GDS file not found: {gds_path}")
    lyp_path = layer_properties(kit_name)

    # load layout
    print(f"layout_png: loading {gds_path}")
    view = pya.LayoutView()
    for key, value in {
        "background-color": BACKGROUND,
        "grid-visible": "false",
        "text-visible": "true",
        "text-lazy-rendering": "false",
        "default-text-size": "0.1",
        "text-color": "#000000",
        "cell-box-visible": "false",
    }.items():
        view.set_config(key, value)
    try:
        view.load_layout(gds_path, False)
    except RuntimeError as error:
        fail(f"cannot read {gds_path}: {error}")
    cellview = view.active_cellview()
    if not cellview.is_valid() or cellview.layout().top_cell() is None:
        fail(f"no top cell in {gds_path}")

    # apply layer colours
    print(f"layout_png: layer properties {lyp_path}")
    view.load_layer_props(lyp_path)

    # frame the whole cell
    view.max_hier()
    view.zoom_fit()
    box = cellview.cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    width, height = image_size(target)
    if height == TALL_SIDE:
        top_level_labels(view)

    # save picture
    folder = os.path.dirname(png_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(png_path, width, height, 0, 1, 0, target, False)
    print(f"layout_png: wrote {png_path} ({width} x {height} px, top cell {cellview.cell.name})")


main()
