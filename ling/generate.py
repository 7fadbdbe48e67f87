"""Layouts, schematics and views of the library, from the cell descriptions."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from .characterise import CORNERS, MeasurementError, characterise
from .layout import CellLayout
from .lef import lef_file, width
from .liberty import area, liberty
from .library import CELLS, cell as load_cell
from .network import DescriptionError
from .router import on_grid_points
from .rules import RuleError
from .schematic import schematic
from .template import SITE_WIDTH
from .verilog import SPECIFY_CORNER, verilog


def write_all(files):
    """Write every file or none: each goes to a temporary name first."""
    staged = []
    try:
        for path, content in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(handle, "wb" if isinstance(content, bytes) else "w") as stream:
                stream.write(content)
            staged.append((temporary, path))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)


def draw(cell):
    return CellLayout(cell.name, cell.rows, cell.nmos_width, cell.pmos_width,
                      pins=cell.inputs + list(cell.outputs)).draw()


def cells_step(names, gds_folder, schematic_folder):
    cells = [load_cell(name) for name in names]
    layouts = [draw(cell) for cell in cells]
    files = {}
    with tempfile.TemporaryDirectory() as scratch:
        for cell, layout in zip(cells, layouts):
            path = Path(scratch, f"{cell.name}.gds")
            layout.to_gds(path)
            files[Path(gds_folder, f"{cell.name}.gds")] = path.read_bytes()
            files[Path(schematic_folder, f"{cell.name}.spice")] = schematic(cell)
    write_all(files)
    for cell, layout in zip(cells, layouts):
        sites = round(layout.width / SITE_WIDTH)
        added = f", free columns after diffusion columns {layout.added}" if layout.added else ""
        print(f"{cell.name}: {len(cell.devices)} devices, {layout.width:g} um wide ({sites} sites){added}")
        if layout.routed:
            for net, box in layout.routed.pins.items():
                points = ", ".join(f"({column}, {track})" for column, track in on_grid_points(box, layout.rules))
                print(f"  pin {net}: Via1 on (Metal2 track, Metal1 track) {points}")


def views_step(gds_folder, extracted, work, workers, folder):
    # Liberty holds every cell, so the views are always written whole
    cells = [load_cell(name) for name in sorted(CELLS)]
    files = {}
    widths = {}
    for cell in cells:
        gds = Path(gds_folder, f"{cell.name}.gds")
        if not gds.is_file():
            raise DescriptionError(f"{gds} is missing; run make cells first")
        files[Path(folder, "lef", f"{cell.name}.lef")] = lef_file([(cell, gds)])
        widths[cell.name] = width(gds, cell.name)
    measured = characterise(cells, list(CORNERS), extracted, work, workers)
    for corner in CORNERS:
        entries = [(cell, area(widths[cell.name]), measured[(cell.name, corner)]) for cell in cells]
        files[Path(folder, "lib", f"ling_{corner}.lib")] = liberty(corner, entries)
    for cell in cells:
        files[Path(folder, "verilog", f"{cell.name}.v")] = verilog(cell, measured[(cell.name, SPECIFY_CORNER)])
    write_all(files)
    for path in sorted(files):
        print(f"wrote {path}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ling.generate")
    parser.add_argument("step", choices=["cells", "views"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematics", default="build/cells")
    parser.add_argument("--views", default="build", help="the folder that receives lef/, lib/ and verilog/")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(arguments)
    names = options.cells or sorted(CELLS)
    try:
        if options.step == "cells":
            cells_step(names, options.gds, options.schematics)
        else:
            if options.cells:
                raise DescriptionError("views are written for the whole library; name no cells")
            views_step(options.gds, options.extracted, options.work, options.workers, options.views)
    except (DescriptionError, RuleError, MeasurementError) as error:
        print(f"ling.generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
