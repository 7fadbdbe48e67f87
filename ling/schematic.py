"""SPICE schematic of a cell, written from its networks and never from its layout."""

from .cell import LENGTH

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def schematic(cell):
    lines = [
        f"* {cell.name}: {cell.about}",
        "* Written by ling.generate from the cell description in ling/library.py. Do not edit.",
        f".subckt {cell.name} {' '.join(cell.pins)}",
    ]
    for device in cell.devices:
        bulk = "VSS" if device.kind == "nmos" else "VDD"
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {bulk} {MODELS[device.kind]}"
            f" w={microns(device.width * device.fingers)} l={microns(LENGTH)} ng={device.fingers} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
