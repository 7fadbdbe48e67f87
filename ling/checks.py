"""Checks of our own that signoff does not make: sizing, and the Metal2 tracks of the pins."""

import re

from . import template
from .cell import INVERTER_NMOS_WIDTH, INVERTER_PMOS_WIDTH, SIZING_FACTOR
from .network import resistance


class CheckError(RuntimeError):
    pass


def sizing(cell):
    """Worst series resistance of each network over that of sg13g2_inv_1."""
    ratios = {}
    for stage in cell.stages:
        ratios[(stage.output, "nmos")] = resistance(stage.pulldown, cell.nmos_width) * INVERTER_NMOS_WIDTH
        ratios[(stage.output, "pmos")] = resistance(stage.pullup, cell.pmos_width) * INVERTER_PMOS_WIDTH
    return ratios


def check_sizing(cell, factor=SIZING_FACTOR):
    failures = [f"{cell.name} {output} {kind}: {ratio:.3f} times sg13g2_inv_1"
                for (output, kind), ratio in sorted(sizing(cell).items()) if ratio > factor + 1e-9]
    if failures:
        raise CheckError("; ".join(failures))


# LEF statements, for our checks and the pin-access count
LEF_MACRO = re.compile(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", re.M | re.S)
LEF_PIN = re.compile(r"^  PIN (\S+)\s*$(.*?)^  END \1\s*$", re.M | re.S)
LEF_SIZE = re.compile(r"^\s*SIZE ([-0-9.]+) BY ([-0-9.]+) ;", re.M)
LEF_RECT = re.compile(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;")


def covered(box, boxes, tolerance=1e-6):
    """True where the boxes together cover box, as the slabs of one LEF polygon do."""
    xs = sorted({box[0], box[2]} | {value for other in boxes for value in (other[0], other[2])
                                    if box[0] < value < box[2]})
    ys = sorted({box[1], box[3]} | {value for other in boxes for value in (other[1], other[3])
                                    if box[1] < value < box[3]})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if right - left <= tolerance or top - bottom <= tolerance:
                continue
            if not any(other[0] <= left + tolerance and right <= other[2] + tolerance
                       and other[1] <= bottom + tolerance and top <= other[3] + tolerance for other in boxes):
                return False
    return True


def pin_tracks(lef_text, rules):
    """Metal2 tracks on which a Via1 pad fits inside a signal pin's rectangles: (macro, pin) -> [k]."""
    macros = LEF_MACRO.findall(lef_text)
    if not macros:
        raise CheckError("no MACRO in the LEF")
    side = rules.via1_size / 2 + rules.via1_enclosure
    end = rules.via1_size / 2 + rules.via1_endcap
    tracks = {}
    for macro, body in macros:
        size = LEF_SIZE.search(body)
        if not size:
            raise CheckError(f"{macro} has no SIZE")
        sites = round(float(size.group(1)) / template.SITE_WIDTH)
        pins = LEF_PIN.findall(body)
        if not pins:
            raise CheckError(f"{macro} has no PIN")
        for name, pin_body in pins:
            if "USE POWER" in pin_body or "USE GROUND" in pin_body:
                continue
            rectangles = [tuple(float(value) for value in found) for found in LEF_RECT.findall(pin_body)]
            if not rectangles:
                raise CheckError(f"{macro} pin {name} has no rectangle")
            found = set()
            for k in range(sites + 1):
                x = k * template.SITE_WIDTH
                for half_x, half_y in ((side, end), (end, side)):
                    heights = {y for _, bottom, _, top in rectangles
                               for y in (bottom + half_y, top - half_y, (bottom + top) / 2)}
                    if any(covered((x - half_x, y - half_y, x + half_x, y + half_y), rectangles) for y in heights):
                        found.add(k)
            inside = sorted(k for k in found if 0 < k < sites)
            if not inside:
                where = f"only on track {sorted(found)[0]}, outside the cell" if found else "on no Metal2 track"
                raise CheckError(f"{macro} pin {name} holds a Via1 pad {where}")
            tracks[(macro, name)] = inside
    return tracks
