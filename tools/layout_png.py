import argparse
import gzip
import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE_LIMIT = 300_000  # bytes
MARGIN = 0.03
GDS_HEADER = b"\x00\x06\x00\x02"

# LAYERS
# Bottom to top, in KLayout's painting order
# (name, layer, datatype, colour, stipple, frame width)
LAYERS = [
    ("dnwell", 64, 18, "#b59ad6", 5, 1),
    ("nwell", 64, 20, "#8fb8e8", 9, 1),
    ("pwell", 64, 44, "#d9b38c", 13, 1),
    ("diff", 65, 20, "#2e9e3e", 2, 1),
    ("tap", 65, 44, "#9acd32", 3, 1),
    ("poly", 66, 20, "#d62728", 4, 1),
    ("li1", 67, 20, "#17a5b8", 8, 1),
    ("licon", 66, 44, "#202020", 0, 1),
    ("met1", 68, 20, "#1f4fd1", 7, 1),
    ("met2", 69, 20, "#d63fbf", 11, 1),
    ("met3", 70, 20, "#f08c00", 6, 1),
    ("met4", 71, 20, "#6b8e23", 10, 1),
    ("met5", 72, 20, "#8b4513", 12, 1),
    ("npn", 82, 20, "#000000", 1, 2),
    ("pnp", 82, 44, "#000000", 1, 2),
]


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def parse_arguments():
    parser = argparse.ArgumentParser(description="Render the main SKY130 layers of a GDS file to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()
    if not 100 <= arguments.width <= 8000:
        parser.error(f"--width {arguments.width} is outside 100 to 8000 pixels")
    if not arguments.png.lower().endswith(".png"):
        parser.error(f"{arguments.png} does not end in .png")
    return arguments


def read_layout(path):
    if not os.path.isfile(path):
        fail(f"no GDS file {path}")
    if not os.access(path, os.R_OK):
        fail(f"cannot read {path}")
    # KLayout also reads OASIS, CIF and DXF, so the stream must open with a GDSII header record.
    try:
        opener = gzip.open if path.endswith(".gz") else open
        with opener(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if header != GDS_HEADER:
        fail(f"{path} is not a GDSII stream (no header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path} as GDS: {error}")
    return layout


def top_cell_of(layout, path):
    tops = list(layout.top_cells())
    if not tops:
        fail(f"{path} has no top cell")
    if len(tops) > 1:
        fail(f"{path} has {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    return tops[0]


def shown_layers(layout, top, path):
    shown = []
    for name, layer, datatype, colour, stipple, width in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None or top.bbox_per_layer(index).empty():
            continue
        shown.append((name, layer, datatype, colour, stipple, width))
    if not shown:
        fail(f"{path} has no shapes on the main SKY130 layers under {top.name}")
    return shown


def layer_properties(name, layer, datatype, colour, stipple, width):
    properties = lay.LayerPropertiesNode()
    properties.name = name
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = stipple
    properties.width = width
    properties.visible = True
    return properties


def render(layout, top, png, width, shown):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")

    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.clear_layers()
    for entry in shown:
        view.insert_layer(view.end_layers(), layer_properties(*entry))
    view.max_hier()

    box = top.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 1, 1, 1, box, False)


def main():
    arguments = parse_arguments()
    layout = read_layout(arguments.gds)
    top = top_cell_of(layout, arguments.gds)
    if top.bbox().empty():
        fail(f"{arguments.gds} is empty: top cell {top.name} has no shapes")
    shown = shown_layers(layout, top, arguments.gds)

    # Render into a scratch file beside the target, so an oversized picture never replaces a good one.
    folder = os.path.dirname(os.path.abspath(arguments.png))
    os.makedirs(folder, exist_ok=True)
    scratch = os.path.join(folder, f".{os.path.basename(arguments.png)}.{os.getpid()}.tmp.png")
    try:
        render(layout, top, scratch, arguments.width, shown)
        if not os.path.isfile(scratch):
            fail(f"KLayout wrote no picture for {arguments.gds}")
        size = os.path.getsize(scratch)
        if size >= SIZE_LIMIT:
            fail(f"{arguments.png} would be {size} bytes, over the {SIZE_LIMIT} byte limit; use a smaller --width")
        os.replace(scratch, arguments.png)
    except RuntimeError as error:
        fail(f"cannot render {arguments.gds}: {error}")
    finally:
        if os.path.exists(scratch):
            os.remove(scratch)

    script = os.path.join(os.path.basename(os.path.dirname(os.path.abspath(__file__))), os.path.basename(__file__))
    print(f"{arguments.png}: generated by {script} from {arguments.gds} ({-(-size // 1000)} kB)")


if __name__ == "__main__":
    main()
