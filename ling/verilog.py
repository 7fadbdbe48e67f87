"""Verilog model of a cell, written from its function."""

from . import logic


def verilog(cell):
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
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def verilog_file(cells):
    return "".join(verilog(cell) + "\n" for cell in cells)
