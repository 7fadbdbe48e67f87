"""Pictures of the cells and of the routed test block, drawn by KLayout in the kit's layer colours."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout
import klayout.db as db
import klayout.lay as lay

from . import template
from .library import CELLS

BLOCK_GDS = Path("build/block/results/ihp-sg13g2/ling_test_block/base/6_final.gds")
LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# folder and pixels per um of each step
STEPS = {
    "cells": ("build/pictures", 100),
    "block": ("build/pictures", 20),
    "doc": ("doc/pictures", 30),
}

# um around the top cell
MARGIN = 0.3
FONT_SIZE = 2
BOUNDARY = template.LAYERS["prBoundary"]

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PictureError(RuntimeError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError(f"PDK_ROOT is not set; the layer properties are read from $PDK_ROOT/{LAYER_PROPERTIES}")
    path = Path(root, LAYER_PROPERTIES)
    if not path.is_file():
        raise PictureError(f"{path} is missing; PDK_ROOT must hold ihp-sg13g2 with its KLayout technology")
    return path


def read(gds, cell_name=None, crop=False):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells, not one")
    if cell_name and tops[0].name != cell_name:
        raise PictureError(f"{gds} holds {tops[0].name}, not {cell_name}")
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or tops[0].dbbox_per_layer(boundary).empty():
        raise PictureError(f"{gds} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if crop:
        return tops[0].dbbox_per_layer(boundary)
    return tops[0].dbbox().enlarged(MARGIN, MARGIN)


def size(box, scale):
    return round(box.width() * scale), round(box.height() * scale)


def text_chunk(keyword, text):
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))


def with_texts(png, texts):
    # The chunks go right after IHDR, which is always the first chunk and 13 bytes long.
    if png[:8] != PNG_SIGNATURE or png[12:16] != b"IHDR":
        raise PictureError("KLayout wrote no PNG")
    end_of_header = 8 + 8 + 13 + 4
    chunks = b"".join(text_chunk(keyword, text) for keyword, text in texts.items())
    return png[:end_of_header] + chunks + png[end_of_header:]


def boundary_on_top(view):
    # The kit draws the boundary one pixel wide and under the rails, which
    # hides its top and bottom edges. Draw it last and two pixels wide.
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) == BOUNDARY:
            boundary = node.dup()
            view.delete_layer(layer)
            boundary.width = 2
            view.insert_layer(view.end_layers(), boundary)
            return
        layer.next()
    raise PictureError(f"the layer properties have no boundary layer {BOUNDARY[0]}/{BOUNDARY[1]}")


def picture(gds, png, width, height, title, cell_name=None, properties=None, crop=False, labels=True):
    """Draw the GDS's top cell, all levels, into a PNG of width by height pixels."""
    box = read(gds, cell_name, crop)
    properties = properties or layer_properties()

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("text-color", "#ffffff")
    view.set_config("default-font-size", str(FONT_SIZE))
    view.set_config("text-visible", "true" if labels else "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties), True)
    boundary_on_top(view)
    view.max_hier()
    view.zoom_box(box)

    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, box)
    texts = {"Title": title, "Software": f"ling.pictures with KLayout {klayout.__version__}"}
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    Path(png).write_bytes(with_texts(pixels.to_png_data(), texts))


def cells_step(names, gds_folder, folder, scale):
    properties = layer_properties()
    for name in names:
        if name not in CELLS:
            raise PictureError(f"unknown cell {name!r}; the library has {', '.join(sorted(CELLS))}")
        gds = Path(gds_folder, f"{name}.gds")
        width, height = size(read(gds, name), scale)
        png = Path(folder, f"{name}.png")
        picture(gds, png, width, height, name, name, properties)
        print(f"wrote {png}, {width} x {height}")


def block_step(gds, folder, scale):
    # Draw the die only and no labels, since the port and cell labels of a
    # block overlap at any legible size.
    properties = layer_properties()
    width, height = size(read(gds, crop=True), scale)
    png = Path(folder, "ling_test_block.png")
    picture(gds, png, width, height, "ling_test_block", None, properties, crop=True, labels=False)
    print(f"wrote {png}, {width} x {height}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ling.pictures")
    parser.add_argument("step", choices=sorted(STEPS), help="doc writes the small cell pictures of doc/cells.md")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", help="the cells' folder, or the block's GDS")
    parser.add_argument("--folder")
    parser.add_argument("--scale", type=float, help="pixels per um")
    options = parser.parse_args(arguments)
    folder, scale = STEPS[options.step]
    folder = options.folder or folder
    scale = options.scale or scale
    try:
        if options.step == "block":
            if options.cells:
                raise PictureError("the block is drawn whole; name no cells")
            block_step(options.gds or BLOCK_GDS, folder, scale)
        else:
            cells_step(options.cells or sorted(CELLS), options.gds or "build/gds", folder, scale)
    except PictureError as error:
        print(f"ling.pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
