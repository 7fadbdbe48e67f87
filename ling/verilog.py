"""Verilog model of a cell, written from its function, with delays from Liberty."""

from . import logic
from .characterise import LOADS, SLEWS

# The table entry that each specify delay takes: typical corner, the second
# slew and the third load of the tables.
SPECIFY_CORNER = "typ_1p20V_25C"
SPECIFY_POINT = (1, 2)


def path_delays(figures, point=SPECIFY_POINT):
    """(input, output) -> (rise, fall) in ns: the slowest table entry at the
    point over the path's arcs, since a model without conditions takes every
    arc's worst."""
    delays = {}
    for entry in figures.arcs:
        key = (entry.arc.pin, entry.arc.output)
        rise, fall = (entry.delay[edge][point[0]][point[1]] * 1e9 for edge in ("rise", "fall"))
        old = delays.get(key, (0.0, 0.0))
        delays[key] = (max(old[0], rise), max(old[1], fall))
    return delays


def verilog(cell, figures):
    ports = list(cell.outputs) + list(cell.inputs)
    lines = [
        f"// {cell.name}: {cell.about}",
        "// Written by ling.generate from the cell description in ling/library.py. Do not edit.",
        "`timescale 1ns/1ps",
        f"module {cell.name} ({', '.join(ports)});",
    ]
    for name in cell.outputs:
        lines.append(f"  output {name};")
    for name in cell.inputs:
        lines.append(f"  input {name};")
    lines.append("")
    for name, tree in cell.trees.items():
        expression = logic.to_verilog(tree)
        if cell.legal:
            # An input pair outside its legal states reads as X, so a
            # miswired complement shows up in simulation.
            expression = f"{logic.to_verilog(cell.legal_tree)} ? {expression} : 1'bx"
        lines.append(f"  assign {name} = {expression};")
    slew, load = SLEWS[SPECIFY_POINT[0]], LOADS[SPECIFY_POINT[1]]
    lines += ["", f"  // Liberty at {SPECIFY_CORNER}, input slew {slew:g} ns, load {load:g} pF", "  specify"]
    for (pin, output), (rise, fall) in path_delays(figures).items():
        lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
