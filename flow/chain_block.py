"""The routed test block: every library cell in an R0 row and in an MX row, between kit cells, wired in a chain."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ling import logic, template
from ling.library import CELLS, cell as load_cell
from ling.network import DescriptionError

ROOT = Path(__file__).resolve().parent.parent
KIT_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef")
DESIGN = "ling_test_block"

# master, input, output
BUFFER = ("sg13g2_buf_1", "A", "X")
INVERTER = ("sg13g2_inv_1", "A", "Y")
KIT_CELLS = (BUFFER, INVERTER)

ORIENTATIONS = ("R0", "MX")
DEF_ORIENTATIONS = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}

# The platform's power rings need about 17.5 um around the core. The floorplan
# snaps the core's corner to whole sites and rows from the die's origin, and
# both are whole pitches of the tracks, so every pin lands on the same tracks
# wherever its row is.
MARGIN_SITES = 37
MARGIN_ROWS = 5

UTILISATION = 0.5
EDGE_SITES = 8

# The platform's grid wants a VDD and a VSS strap on TopMetal1 and on
# TopMetal2, 13.6 um into the core and half their 75.6 um pitch apart, so it
# fails on a core under 53.6 um wide or high.
MINIMUM_ROW_SITES = 120
MINIMUM_ROWS = 16


class BlockError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    master: str
    pins: dict                      # pin -> net


@dataclass
class Placement:
    instance: str
    row: int
    site: int
    orientation: str


@dataclass
class Block:
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    triples: list = field(default_factory=list)      # (left, ling, right) per row
    placements: list = field(default_factory=list)
    rows: int = 0
    row_sites: int = 0


# cell pins

def complements(cell):
    """{complemented input: true input}, from a legal line that pairs inputs by ^."""
    pairs = {}
    if not cell.legal:
        return pairs
    try:
        tree = logic.parse(cell.legal)
    except DescriptionError as error:
        raise BlockError(f"{cell.name}: {error}") from None

    def walk(node):
        if node[0] == "&":
            walk(node[1])
            walk(node[2])
            return
        if node[0] != "^" or node[1][0] != "pin" or node[2][0] != "pin":
            raise BlockError(f"{cell.name}: cannot wire legal {cell.legal!r}; only inputs paired by ^ are known")
        true, complement = node[1][1], node[2][1]
        for name in (true, complement):
            if name not in cell.inputs:
                raise BlockError(f"{cell.name}: legal {cell.legal!r} names {name}, which is no input")
        paired = set(pairs) | set(pairs.values())
        if true == complement or true in paired or complement in paired:
            raise BlockError(f"{cell.name}: legal {cell.legal!r} pairs an input twice")
        pairs[complement] = true

    walk(tree)
    return pairs


def check_pins(cell, lef_pins):
    if not cell.inputs:
        raise BlockError(f"{cell.name} has no input to take the chain")
    if not cell.outputs:
        raise BlockError(f"{cell.name} has no output to carry the chain on")
    names = [*cell.inputs, *cell.outputs]
    if len(set(names)) != len(names):
        raise BlockError(f"{cell.name} names a pin twice: {names}")
    signals = {pin for pin in lef_pins if pin not in ("VDD", "VSS")}
    if set(names) != signals:
        raise BlockError(f"{cell.name}: the description has pins {sorted(names)} and the LEF {sorted(signals)}")


# netlist

def build(cells, masters):
    """The chain over the cells, each twice, and its floorplan; masters: name -> (width in sites, pins)."""
    if not cells:
        raise BlockError("the library has no cell")
    block = Block()
    for cell in cells:
        if cell.name not in masters:
            raise BlockError(f"no LEF of {cell.name}")
        check_pins(cell, masters[cell.name][1])
    for kit, pin_in, pin_out in (*KIT_CELLS, INVERTER):
        if kit not in masters or not {pin_in, pin_out} <= set(masters[kit][1]):
            raise BlockError(f"the kit LEF has no {kit} with pins {pin_in} and {pin_out}")

    previous = []
    stages = [(cell, orientation) for cell in cells for orientation in ORIENTATIONS]
    for row, (cell, orientation) in enumerate(stages):
        name = f"{cell.name.removeprefix('ling_')}_{orientation.lower()}"
        pairs = complements(cell)
        free = [pin for pin in cell.inputs if pin not in pairs]
        nets = {pin: f"{name}_{pin}" for pin in [*cell.inputs, *cell.outputs]}

        # The first stage takes ports. Later stages share the outputs of the
        # one before round robin, and outputs left over become ports.
        if row == 0:
            sources = [f"{name}_{pin}_in" for pin in free]
            block.inputs += sources
        else:
            sources = [previous[index % len(previous)] for index in range(len(free))]
            block.outputs += previous[len(free):]

        drivers = []
        for index, (pin, source) in enumerate(zip(free, sources)):
            master, pin_in, pin_out = KIT_CELLS[(row + index) % 2]
            drivers.append(Instance(f"drive_{name}_{pin}", master, {pin_in: source, pin_out: nets[pin]}))
        for complement, true in pairs.items():
            master, pin_in, pin_out = INVERTER
            drivers.append(Instance(f"drive_{name}_{complement}", master, {pin_in: nets[true], pin_out: nets[complement]}))

        ling = Instance(name, cell.name, dict(nets))

        loads = []
        previous = []
        for index, pin in enumerate(cell.outputs):
            master, pin_in, pin_out = KIT_CELLS[(row + index + 1) % 2]
            loads.append(Instance(f"load_{name}_{pin}", master, {pin_in: nets[pin], pin_out: f"{name}_{pin}_out"}))
            previous.append(f"{name}_{pin}_out")

        block.instances += [*drivers, ling, *loads]
        block.triples.append((drivers[0], ling, loads[0]))
    block.outputs += previous

    floorplan(block, masters)
    return block


def floorplan(block, masters):
    """Rows and sites: one ling instance in each of the lower rows, its two neighbours abutting it, centred in the row."""
    def width(instance):
        return masters[instance.master][0]

    block.rows = max(MINIMUM_ROWS, len(block.triples))
    total = sum(width(instance) for instance in block.instances)
    widest = max(sum(width(instance) for instance in triple) for triple in block.triples)
    block.row_sites = max(MINIMUM_ROW_SITES, widest + 2 * EDGE_SITES, math.ceil(total / UTILISATION / block.rows))
    for row, triple in enumerate(block.triples):
        site = (block.row_sites - sum(width(instance) for instance in triple)) // 2
        for instance in triple:
            block.placements.append(Placement(instance.name, row, site, ORIENTATIONS[row % 2]))
            site += width(instance)


def verilog(block):
    lines = [
        f"// {DESIGN}: every ling cell in an R0 row and in an MX row, between kit cells",
        "// Written by flow/chain_block.py from the cell descriptions in ling/library.py. Do not edit.",
        f"module {DESIGN} ({', '.join(block.inputs + block.outputs)});",
    ]
    lines += [f"  input {port};" for port in block.inputs]
    lines += [f"  output {port};" for port in block.outputs]
    ports = set(block.inputs) | set(block.outputs)
    wires = sorted({net for instance in block.instances for net in instance.pins.values()} - ports)
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    for instance in block.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.master} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def placement_tcl(block):
    lines = [
        "# Written by flow/chain_block.py. Do not edit.",
        "# instance, row from the bottom, site from the row's left end, orientation",
        "set block_placement {",
    ]
    lines += [f"  {{{entry.instance} {entry.row} {entry.site} {entry.orientation}}}" for entry in block.placements]
    lines.append("}")
    return "\n".join(lines) + "\n"


def floorplan_make(block, cells):
    core_left = MARGIN_SITES * template.SITE_WIDTH
    core_bottom = MARGIN_ROWS * template.HEIGHT
    core_right = core_left + block.row_sites * template.SITE_WIDTH
    core_top = core_bottom + block.rows * template.HEIGHT
    die_right = core_right + core_left
    die_top = core_top + core_bottom

    def numbers(*values):
        return " ".join(f"{value:.2f}" for value in values)

    return "\n".join([
        "# Written by flow/chain_block.py. Do not edit.",
        f"export BLOCK_CELLS = {' '.join(cell.name for cell in cells)}",
        f"export DIE_AREA = {numbers(0, 0, die_right, die_top)}",
        f"export CORE_AREA = {numbers(core_left, core_bottom, core_right, core_top)}",
    ]) + "\n"


# LEF and DEF

_MACRO = re.compile(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", re.M)
_PIN = re.compile(r"^\s*PIN (\S+)\s*$", re.M)


def read_lef(text, source="LEF"):
    """name -> (width in sites, pins)."""
    masters = {}
    for name, body in _MACRO.findall(text):
        size = _SIZE.search(body)
        if not size:
            raise BlockError(f"{source}: {name} has no SIZE")
        sites = float(size.group(1)) / template.SITE_WIDTH
        if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
            raise BlockError(f"{source}: {name} is {size.group(1)} um wide, no whole number of sites")
        masters[name] = (round(sites), _PIN.findall(body))
    if not masters:
        raise BlockError(f"{source} has no MACRO")
    return masters


_ROW = re.compile(r"^\s*ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY (\d+) STEP (\d+) (\d+) ;", re.M)
_COMPONENT = re.compile(r"^- (\S+) (\S+)(.*)$")
_PLACED = re.compile(r"\+ (PLACED|FIXED|LOCKED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\S+)")
_ENTRY = re.compile(r"^\s*\{(\S+) (\d+) (\d+) (\S+)\}\s*$")


def read_placement(text):
    entries = []
    body = re.search(r"^set block_placement \{\n(.*?)^\}", text, re.M | re.S)
    if not body:
        raise BlockError("the placement file has no block_placement list")
    for line in body.group(1).splitlines():
        match = _ENTRY.match(line)
        if not match or match.group(4) not in ORIENTATIONS:
            raise BlockError(f"cannot read placement entry {line.strip()!r}")
        entries.append(Placement(match.group(1), int(match.group(2)), int(match.group(3)), match.group(4)))
    if not entries:
        raise BlockError("the placement file places nothing")
    return entries


def read_def(text):
    """(rows [(y, x, step, orientation)] from the bottom, components {name: (master, status, x, y, orientation)})."""
    if not re.search(r"^DESIGN \S+ ;", text, re.M) or not re.search(r"^END DESIGN", text, re.M):
        raise BlockError("the DEF is cut off or is not DEF")
    by_height = {}
    for _, _, x, y, orientation, _, _, step, _ in _ROW.findall(text):
        if orientation not in DEF_ORIENTATIONS:
            raise BlockError(f"a row has orientation {orientation}")
        row = by_height.setdefault(int(y), [int(x), int(step), DEF_ORIENTATIONS[orientation]])
        if row[1:] != [int(step), DEF_ORIENTATIONS[orientation]]:
            raise BlockError(f"the rows at y = {y} differ in step or orientation")
        row[0] = min(row[0], int(x))
    if not by_height:
        raise BlockError("the DEF has no ROW")
    rows = [(y, *by_height[y]) for y in sorted(by_height)]

    section = re.search(r"^COMPONENTS \d+ ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError("the DEF has no COMPONENTS")
    components = {}
    for entry in section.group(1).split(";"):
        entry = " ".join(entry.split())
        if not entry:
            continue
        match = _COMPONENT.match(entry)
        if not match:
            raise BlockError(f"cannot read component {entry!r}")
        place = _PLACED.search(match.group(3))
        if not place or place.group(4) not in DEF_ORIENTATIONS:
            raise BlockError(f"component {match.group(1)} is not placed")
        components[match.group(1)] = (match.group(2), place.group(1), int(place.group(2)), int(place.group(3)),
                                      DEF_ORIENTATIONS[place.group(4)])
    return rows, components


# the routed block against its plan

def kit_logic(master):
    return master.startswith("sg13g2_") and not re.search(r"_(fill|decap)", master)


def check(placements, def_text, masters, cells):
    """Problems of the routed block, empty when every planned instance sits where planned, every
    cell has an instance in an R0 row and one in an MX row, and each has kit cells abutting both sides."""
    rows, components = read_def(def_text)
    problems = []
    step = rows[0][2]
    for entry in placements:
        if entry.row >= len(rows):
            problems.append(f"{entry.instance}: row {entry.row} does not exist")
            continue
        y, left, _, row_orientation = rows[entry.row]
        found = components.get(entry.instance)
        if not found:
            problems.append(f"{entry.instance} is not in the block")
            continue
        _, status, x, at_y, orientation = found
        if status not in ("LOCKED", "FIXED", "FIRM"):
            problems.append(f"{entry.instance} is {status}, not fixed")
        if (x, at_y) != (left + entry.site * step, y):
            problems.append(f"{entry.instance} is at ({x}, {at_y}), planned ({left + entry.site * step}, {y})")
        if orientation != entry.orientation or row_orientation != entry.orientation:
            problems.append(f"{entry.instance} is {orientation} in a {row_orientation} row, planned {entry.orientation}")

    row_orientations = {y: orientation for y, _, _, orientation in rows}
    by_row = {}
    for name, (master, _, x, y, orientation) in components.items():
        if master not in masters:
            problems.append(f"{name}: no LEF of {master}")
            continue
        by_row.setdefault(y, []).append((x, x + masters[master][0] * step, name, master))
    for cell in cells:
        seen = set()
        for name, (master, _, x, y, orientation) in components.items():
            if master != cell.name or master not in masters:
                continue
            right = x + masters[master][0] * step
            neighbours = [other for other in by_row[y] if other[2] != name]
            left_kit = any(end == x and kit_logic(other) for _, end, _, other in neighbours)
            right_kit = any(start == right and kit_logic(other) for start, _, _, other in neighbours)
            if not (left_kit and right_kit):
                problems.append(f"{name} has no kit cell abutting its {'left' if not left_kit else 'right'} side")
            elif orientation == row_orientations.get(y):
                seen.add(orientation)
        for orientation in ORIENTATIONS:
            if orientation not in seen:
                problems.append(f"{cell.name} has no instance in an {orientation} row between kit cells")
    return problems


# command line

def library_masters(lef_folder, kit_lef, cells):
    masters = {}
    for path in [Path(kit_lef)] + [Path(lef_folder, f"{cell.name}.lef") for cell in cells]:
        if not path.is_file():
            raise BlockError(f"{path} is missing")
        masters |= read_lef(path.read_text(), str(path))
    return masters


def write(folder, cells, masters, gds_folder):
    for cell in cells:
        if not Path(gds_folder, f"{cell.name}.gds").is_file():
            raise BlockError(f"{gds_folder}/{cell.name}.gds is missing; run make cells")
    block = build(cells, masters)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain_block.v").write_text(verilog(block))
    (folder / "placement.tcl").write_text(placement_tcl(block))
    (folder / "chain_block.mk").write_text(floorplan_make(block, cells))
    print(f"{DESIGN}: {len(block.instances)} instances, {block.rows} rows of {block.row_sites} sites")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("write", "check"))
    parser.add_argument("folder", type=Path, help="the run folder")
    parser.add_argument("--def", dest="def_path", type=Path, help="the routed block's DEF, for check")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--kit-lef", type=Path, default=KIT_LEF)
    options = parser.parse_args(arguments)
    try:
        cells = [load_cell(name) for name in sorted(CELLS)]
        masters = library_masters(options.lef, options.kit_lef, cells)
        if options.step == "write":
            write(options.folder, cells, masters, options.gds)
            return 0
        if not options.def_path or not options.def_path.is_file():
            raise BlockError(f"no routed DEF at {options.def_path}")
        placements = read_placement((options.folder / "placement.tcl").read_text())
        problems = check(placements, options.def_path.read_text(), masters, cells)
    except (BlockError, DescriptionError, OSError) as error:
        print(f"{DESIGN}: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"{DESIGN}: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"{DESIGN}: {len(placements)} instances where planned; every cell in an R0 and an MX row between kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
