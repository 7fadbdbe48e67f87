"""The row template as the kit draws it, read from its GDS and LEF."""

import os
import re
from pathlib import Path

import klayout.db as db

from . import template


class KitError(RuntimeError):
    pass


def stdcell_folder():
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "", "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    if not root or not folder.is_dir():
        raise KitError("PDK_ROOT does not hold ihp-sg13g2's standard cells")
    return folder


def site(lef_text):
    match = re.search(r"^SITE\s+(\S+)\s*$(.*?)^END\s+\1", lef_text, re.M | re.S)
    if not match:
        raise KitError("the LEF defines no SITE")
    body = match.group(2)
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", body)
    symmetry = re.search(r"SYMMETRY\s+([^;]+);", body)
    if not size or not symmetry:
        raise KitError(f"SITE {match.group(1)} lacks SIZE or SYMMETRY")
    return match.group(1), float(size.group(1)), float(size.group(2)), symmetry.group(1).split()


def _boxes(cell, layout, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.merged().each())]


def _has_box(boxes, left, bottom, right, top):
    target = db.DBox(left, bottom, right, top)
    return any(box == target for box in boxes)


def template_differences(gds_path, cell_name):
    """Every way in which one cell's layout departs from the row template."""
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitError(f"{gds_path} has no cell {cell_name}")
    layers = template.LAYERS
    boundary = _boxes(cell, layout, layers["prBoundary"])
    if len(boundary) != 1:
        raise KitError(f"{cell_name} has {len(boundary)} boundaries")
    width = boundary[0].width()
    differences = []
    if boundary[0].bottom != 0 or boundary[0].left != 0 or abs(boundary[0].height() - template.HEIGHT) > 1e-6:
        differences.append(f"boundary is {boundary[0]}")
    sites = width / template.SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        differences.append(f"width {width:g} is no multiple of the site")

    # rails
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers["Metal1"]))).merged()
    for name, (bottom, top) in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
        rail = db.Region(db.DBox(0, bottom, width, top).to_itype(layout.dbu))
        if not (rail - metal).is_empty():
            differences.append(f"{name} rail does not cover y {bottom:g} to {top:g}")
    metal_box = metal.bbox().to_dtype(layout.dbu)
    if abs(metal_box.bottom - template.VSS_RAIL[0]) > 1e-6 or abs(metal_box.top - template.VDD_RAIL[1]) > 1e-6:
        differences.append(f"Metal1 spans y {metal_box.bottom:g} to {metal_box.top:g}")

    # taps
    activ = _boxes(cell, layout, layers["Activ"])
    for name, (bottom, top) in (("VSS", template.VSS_TAP), ("VDD", template.VDD_TAP)):
        if not _has_box(activ, 0, bottom, width, top):
            differences.append(f"no {name} tap from y {bottom:g} to {top:g}")

    # implants and well
    pplus = _boxes(cell, layout, layers["pSD"])
    overhang = template.TAP_PPLUS_OVERHANG
    if not _has_box(pplus, -overhang, template.VSS_TAP_PPLUS[0], width + overhang, template.VSS_TAP_PPLUS[1]):
        differences.append("no pSD over the VSS tap")
    overhang = template.PMOS_PPLUS_OVERHANG
    if not _has_box(pplus, -overhang, template.PMOS_PPLUS[0], width + overhang, template.PMOS_PPLUS[1]):
        differences.append("no pSD over the PMOS row")
    nwell = _boxes(cell, layout, layers["NWell"])
    overhang = template.NWELL_OVERHANG
    if nwell != [db.DBox(-overhang, template.NWELL[0], width + overhang, template.NWELL[1])]:
        differences.append(f"NWell is {nwell}")
    if not db.Region(cell.begin_shapes_rec(layout.layer(7, 0))).is_empty():
        differences.append("nSD is drawn")
    return differences
