"""LEF abstract of a cell, read back from its drawn GDS."""

import klayout.db as db

from . import template
from .network import DescriptionError

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


def _rectangles(region, dbu):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = part.bbox()
            if part.area() != box.area():
                raise DescriptionError(f"Metal1 shape {polygon} is not Manhattan")
            boxes.append(box.to_dtype(dbu))
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def read_pins(gds_path, cell_name):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise DescriptionError(f"{gds_path} has no cell {cell_name}")
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*template.LAYERS["Metal1"])))
    pin_shapes = db.Region(cell.begin_shapes_rec(layout.layer(*template.LAYERS["Metal1.pin"])))
    pins = {}
    for shape in cell.shapes(layout.layer(*template.LAYERS["Metal1.text"])).each():
        if not shape.is_text():
            continue
        text = shape.text
        point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        touched = pin_shapes.interacting(point)
        if touched.is_empty():
            raise DescriptionError(f"{cell_name}: label {text.string} lies on no pin shape")
        pins.setdefault(text.string, db.Region()).insert(touched)
    box = db.Region(cell.begin_shapes_rec(layout.layer(*template.LAYERS["prBoundary"]))).bbox().to_dtype(dbu)
    # the regions read from the layout live only as long as it does
    return layout, metal, pin_shapes, pins, box, dbu


def width(gds_path, cell_name):
    """um, the width of the cell's boundary in its GDS."""
    return read_pins(gds_path, cell_name)[4].width()


def lef(cell, gds_path):
    layout, metal, pin_shapes, pins, boundary, dbu = read_pins(gds_path, cell.name)
    missing = [name for name in cell.pins if name not in pins]
    if missing:
        raise DescriptionError(f"{cell.name}: the layout has no pin {', '.join(missing)}")
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_number(boundary.width())} BY {_number(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE} ;",
    ]
    for name in cell.pins:
        lines.append(f"  PIN {name}")
        if name in SUPPLY_USE:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = "OUTPUT" if name in cell.outputs else "INPUT"
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for rectangle in _rectangles(pins[name], dbu):
            lines.append(f"        RECT {_number(rectangle.left)} {_number(rectangle.bottom)}"
                         f" {_number(rectangle.right)} {_number(rectangle.top)} ;")
        lines += ["    END", f"  END {name}"]
    obstruction = metal - pin_shapes
    if not obstruction.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for rectangle in _rectangles(obstruction, dbu):
            lines.append(f"      RECT {_number(rectangle.left)} {_number(rectangle.bottom)}"
                         f" {_number(rectangle.right)} {_number(rectangle.top)} ;")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def lef_file(cells_and_paths):
    header = [
        "# Written by ling.generate from the drawn GDS. Do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    body = [lef(cell, path) for cell, path in cells_and_paths]
    return "\n".join(header) + "\n".join(body) + "END LIBRARY\n"
