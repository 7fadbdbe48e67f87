"""Pin access on the routed test block, counted from OpenROAD's own pin-access analysis.

A point counts when its via goes up to Metal2, its x lies on a Metal2 track and
its y on a Metal1 track of the block's track grid, as the architecture's Pin
access section defines it.
"""

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ling import template
from ling.checks import LEF_MACRO, LEF_PIN, LEF_RECT, LEF_SIZE, covered

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).resolve().parent / "pin_access.tcl"
ODB = ROOT / "build/block/results/ihp-sg13g2/ling_test_block/base/6_final.odb"

# the specification's least number of points per signal pin
LEAST_POINTS = 2

# Raised past the largest set any pin of the block has, so that pin_access
# goes through every kind of point and the count is the full set.
ALL_POINTS = 100

ORIENTATIONS = ("R0", "MX", "MY", "R180")

# the track grids that decide whether a point is on-grid
X_TRACKS = ("Metal2", "X")
Y_TRACKS = ("Metal1", "Y")


class PinAccessError(RuntimeError):
    pass


@dataclass
class Records:
    units: int = 0
    orientation: str = ""
    instances: list = field(default_factory=list)      # (name, master, orientation, x, y, class index)
    sizes: dict = field(default_factory=dict)          # master -> (width, height)
    shapes: dict = field(default_factory=dict)         # (master, pin) -> [(layer, box)]
    points: list = field(default_factory=list)         # (master, pin, x, y, layer, up)
    tracks: dict = field(default_factory=dict)         # (layer, axis) -> [(origin, count, step)]


_NUMBER = r"(-?\d+)"
_FORMS = {
    "units": re.compile(r"^units (\d+)$"),
    "orientation": re.compile(r"^orientation (\S+)$"),
    "instance": re.compile(rf"^instance (\S+) (\S+) (\S+) {_NUMBER} {_NUMBER} {_NUMBER}$"),
    "master": re.compile(rf"^master (\S+) {_NUMBER} {_NUMBER}$"),
    "shape": re.compile(rf"^shape (\S+) (\S+) (\S+) {_NUMBER} {_NUMBER} {_NUMBER} {_NUMBER}$"),
    "point": re.compile(rf"^point (\S+) (\S+) {_NUMBER} {_NUMBER} (\S+) ([01])$"),
    "track": re.compile(rf"^track (\S+) ([XY]) {_NUMBER} (\d+) (\d+)$"),
    "end": re.compile(r"^end (\d+)$"),
}


def read_records(text):
    """The records that pin_access.tcl writes. Any other line, or a list cut short, fails."""
    records = Records()
    ended = None
    for number, line in enumerate(text.splitlines(), 1):
        if ended is not None:
            raise PinAccessError(f"line {number} follows the end record")
        kind = line.split(" ", 1)[0]
        match = _FORMS[kind].match(line) if kind in _FORMS else None
        if not match:
            raise PinAccessError(f"cannot read line {number}: {line!r}")
        values = match.groups()
        if kind == "units":
            records.units = int(values[0])
        elif kind == "orientation":
            if values[0] not in ORIENTATIONS:
                raise PinAccessError(f"unknown orientation {values[0]}")
            records.orientation = values[0]
        elif kind == "instance":
            name, master, orientation, x, y, index = values
            if orientation != records.orientation:
                raise PinAccessError(f"{name} is {orientation} in the list of {records.orientation or 'no'} instances")
            records.instances.append((name, master, orientation, int(x), int(y), int(index)))
        elif kind == "master":
            records.sizes[values[0]] = (int(values[1]), int(values[2]))
        elif kind == "shape":
            master, pin, layer, *box = values
            records.shapes.setdefault((master, pin), []).append((layer, tuple(int(v) for v in box)))
        elif kind == "point":
            master, pin, x, y, layer, up = values
            records.points.append((master, pin, int(x), int(y), layer, up == "1"))
        elif kind == "track":
            layer, axis, origin, lines, step = values
            if int(step) <= 0:
                raise PinAccessError(f"line {number}: a track pattern with step {step}")
            records.tracks.setdefault((layer, axis), []).append((int(origin), int(lines), int(step)))
        else:
            ended = int(values[0])
    if ended is None:
        raise PinAccessError("the list has no end record; OpenROAD stopped early")
    if ended != len(records.points):
        raise PinAccessError(f"the end record counts {ended} points, the list holds {len(records.points)}")
    if not records.units or not records.instances or not records.points:
        raise PinAccessError("the list holds no units, no instances or no access points")
    for name, master, *_ in records.instances:
        if master not in records.sizes:
            raise PinAccessError(f"{name}: master {master} has no size record")
    return records


def placed(box, orientation, width, height):
    """A box of the master's frame in the frame of an instance placed in that orientation."""
    left, bottom, right, top = box
    if orientation in ("MY", "R180"):
        left, right = width - right, width - left
    if orientation in ("MX", "R180"):
        bottom, top = height - top, height - bottom
    return left, bottom, right, top


def inside(x, y, box):
    left, bottom, right, top = box
    return left <= x <= right and bottom <= y <= top


def attribute(records):
    """(master, orientation, pin) -> set of (x, y, layer, up), for every signal pin of every master placed.

    Each master must have one pin-access class in the run, and each point must
    lie on a shape of its pin as placed.
    """
    indices = defaultdict(set)
    for _, master, _, _, _, index in records.instances:
        indices[master].add(index)
    for master, found in indices.items():
        if len(found) != 1:
            raise PinAccessError(f"{master} has {len(found)} pin-access classes in {records.orientation}")
    result = {}
    for (master, pin) in records.shapes:
        if master in indices:
            result[(master, records.orientation, pin)] = set()
    for master, pin, x, y, layer, up in records.points:
        if master not in indices:
            continue
        width, height = records.sizes[master]
        if not any(shape_layer == layer and inside(x, y, placed(box, records.orientation, width, height))
                   for shape_layer, box in records.shapes.get((master, pin), [])):
            raise PinAccessError(f"a point of {master} {pin} at ({x}, {y}) lies on no shape of the pin "
                                 f"placed {records.orientation}")
        result[(master, records.orientation, pin)].add((x, y, layer, up))
    return result


def on_lines(value, patterns):
    """Whether a coordinate lies on a line of any (origin, count, step) pattern."""
    for origin, lines, step in patterns:
        index, rest = divmod(value - origin, step)
        if rest == 0 and 0 <= index < lines:
            return True
    return False


def track_patterns(records, grid):
    patterns = records.tracks.get(grid)
    if not patterns:
        raise PinAccessError(f"the block has no {grid[0]} tracks in {grid[1]}")
    return patterns


def classify(records, master, points):
    """(on-grid points, points with x on a Metal2 track) of one master's points whose via goes up.

    Points lie relative to their instance, so each instance of the master is
    tried, and all must agree.
    """
    x_patterns, y_patterns = track_patterns(records, X_TRACKS), track_patterns(records, Y_TRACKS)
    origins = sorted({(x, y) for _, name, _, x, y, _ in records.instances if name == master})
    if not origins:
        raise PinAccessError(f"{master} has no instance in {records.orientation}")
    found = set()
    for left, bottom in origins:
        x_only = frozenset((x, y) for x, y, _, up in points if up and on_lines(left + x, x_patterns))
        both = frozenset((x, y) for x, y in x_only if on_lines(bottom + y, y_patterns))
        found.add((both, x_only))
    if len(found) != 1:
        raise PinAccessError(f"the instances of {master} meet the tracks at different phases in {records.orientation}")
    both, x_only = found.pop()
    return set(both), set(x_only)


def points_by_pin(records, master):
    """pin -> on-grid points of one master, in the run's orientation."""
    return {key[2]: classify(records, master, points)[0]
            for key, points in attribute(records).items() if key[0] == master}


@dataclass(frozen=True)
class PinCount:
    points: int                     # on-grid in both directions
    x_points: int                   # x on a Metal2 track
    tracks: int                     # Metal2 tracks that the on-grid points reach


def count(runs):
    """(master, orientation, pin) -> PinCount, over runs of one orientation each."""
    result = {}
    for records in runs:
        for key, points in attribute(records).items():
            if key in result:
                raise PinAccessError(f"{key[0]} {key[2]} is counted twice in {key[1]}")
            both, x_only = classify(records, key[0], points)
            result[key] = PinCount(len(both), len(x_only), len({x for x, _ in both}))
    return result


def neighbours(runs, library):
    """Kit masters that abut an instance of a library master in its row."""
    found = set()
    by_row = defaultdict(list)
    for records in runs:
        for name, master, _, x, y, _ in records.instances:
            by_row[y].append((x, x + records.sizes[master][0], master))
    for row in by_row.values():
        for left, right, master in row:
            if master not in library:
                continue
            for other_left, other_right, other in row:
                if other not in library and (other_right == left or other_left == right):
                    found.add(other)
    return found


def least(counts, figure="points"):
    """The least value of one figure of a PinCount and the pins that have it."""
    if not counts:
        raise PinAccessError("no pin was counted")
    value = min(getattr(found, figure) for found in counts.values())
    return value, sorted(key for key, found in counts.items() if getattr(found, figure) == value)


def below(counts, limit=LEAST_POINTS):
    return sorted((key, found.points) for key, found in counts.items() if found.points < limit)


# the second count, by geometry

def lef_pins(text, macro, units):
    """(width, height, {signal pin: [Metal1 boxes]}) of one macro, in database units."""
    bodies = dict(LEF_MACRO.findall(text))
    if macro not in bodies:
        raise PinAccessError(f"the LEF has no macro {macro}")
    size = LEF_SIZE.search(bodies[macro])
    if not size:
        raise PinAccessError(f"{macro} has no SIZE")
    pins = {}
    for name, body in LEF_PIN.findall(bodies[macro]):
        if "USE POWER" in body or "USE GROUND" in body:
            continue
        layers = re.findall(r"LAYER (\S+) ;", body)
        if set(layers) != {"Metal1"}:
            raise PinAccessError(f"{macro} {name} has shapes on {', '.join(layers) or 'no layer'}, not Metal1 only")
        boxes = [tuple(round(float(value) * units) for value in rect) for rect in LEF_RECT.findall(body)]
        if not boxes:
            raise PinAccessError(f"{macro} {name} has no rectangle")
        pins[name] = boxes
    if not pins:
        raise PinAccessError(f"{macro} has no signal pin")
    return round(float(size.group(1)) * units), round(float(size.group(2)) * units), pins


def _gap(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def geometric_points(width, height, pins, orientation, rules, units):
    """pin -> {(x, y)}: where a Via1 fits on the pin, placed in an orientation.

    The via sits on a Metal2 track with its Metal1 pad inside the pin's boxes,
    long side either way, and the smallest Metal2 pad around its cut keeps the
    Metal2 spacing from every other pin. Its y is taken where the router
    looks: on the Metal1 tracks and half tracks, with the pad flush with
    either end of a box, and at a box's centre, down on the manufacturing
    grid, where fewer than three Metal1 tracks cross the box.
    """
    pitch = round(template.SITE_WIDTH * units)
    half_track = round(template.METAL1_PITCH * units) // 2
    cut = rules.via1_size / 2
    across = round((cut + rules.via1_enclosure) * units)
    along = round((cut + rules.via1_endcap) * units)
    landing = round((cut + rules.via1_top_enclosure) * units)
    space = rules.metal2_space * units
    grid = round(rules.grid * units)
    boxes = {pin: [placed(box, orientation, width, height) for box in found] for pin, found in pins.items()}

    result = {}
    for pin, own in boxes.items():
        others = [box for other, found in boxes.items() if other != pin for box in found]
        points = set()
        for left, bottom, right, top in own:
            for x in range(-(-left // pitch) * pitch, right + 1, pitch):
                for half_x, half_y in ((across, along), (along, across)):
                    candidates = set(range(-(-bottom // half_track) * half_track, top + 1, half_track))
                    candidates |= {bottom + half_y, top - half_y}
                    if len([y for y in candidates if y % (2 * half_track) == 0]) < 3:
                        candidates.add((bottom + top) // 2 // grid * grid)
                    for y in candidates:
                        if not covered((x - half_x, y - half_y, x + half_x, y + half_y), own):
                            continue
                        pad = (x - landing, y - landing, x + landing, y + landing)
                        if all(_gap(pad, other) >= space - 1e-6 for other in others):
                            points.add((x, y))
        result[pin] = points
    return result


def cross_check(geometric, measured):
    """Problems where OpenROAD's points of a pin miss one found by geometry, or reach twice as many."""
    problems = []
    for pin in sorted(set(geometric) | set(measured)):
        expected, found = geometric.get(pin, set()), measured.get(pin, set())
        if not expected:
            problems.append(f"{pin}: geometry finds no point")
            continue
        missing = sorted(expected - found)
        if missing:
            problems.append(f"{pin}: OpenROAD misses {missing}")
        if len(found) >= 2 * len(expected):
            problems.append(f"{pin}: OpenROAD finds {len(found)} points, geometry {len(expected)}")
    return problems


# OpenROAD

def run_openroad(odb, orientation, minimum, folder, threads, masters=(), focus="", tracks=None,
                 shifts=(("points", 0, 0),)):
    """Records of one OpenROAD session, one for each shift (name, dx, dy) of the instances kept."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outputs = [folder / f"{name}.txt" for name, _, _ in shifts]
    for output in outputs:
        output.unlink(missing_ok=True)
    environment = dict(os.environ, PIN_ACCESS_ODB=str(Path(odb).resolve()), PIN_ACCESS_ORIENTATION=orientation,
                       PIN_ACCESS_FOLDER=str(folder.resolve()), PIN_ACCESS_MIN_POINTS=str(minimum),
                       PIN_ACCESS_MASTERS=" ".join(masters), PIN_ACCESS_FOCUS=focus,
                       PIN_ACCESS_TRACKS=str(Path(tracks).resolve()) if tracks else "",
                       PIN_ACCESS_SHIFTS=" ".join(f"{name} {dx} {dy}" for name, dx, dy in shifts))
    log = folder / "openroad.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(threads),
                                     str(SCRIPT)], cwd=folder, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise PinAccessError("openroad is not installed") from error
    if result.returncode != 0:
        raise PinAccessError(f"openroad failed with exit {result.returncode}; see {log}")
    runs = []
    for output in outputs:
        if not output.is_file():
            raise PinAccessError(f"openroad wrote no {output}; see {log}")
        runs.append(read_records(output.read_text()))
    return runs


# the circuit that signoff names

def netlist_ports(text):
    """subcircuit -> its ports, from a SPICE netlist."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise PinAccessError(f"cannot read {line!r}")
            ports[words[1]] = words[2:]
    if not ports:
        raise PinAccessError("the netlist has no subcircuit")
    return ports


def check_ports(ports, counts):
    """Problems where a measured cell's signal pins differ from its subcircuit's ports."""
    problems = []
    measured = {master for master, _, _ in counts}
    named = [name for name in ports if name in measured]
    if not named:
        return [f"no subcircuit of the netlist ({', '.join(sorted(ports))}) is a cell of the block"]
    for name in named:
        signals = sorted(port for port in ports[name] if port not in ("VDD", "VSS"))
        for orientation in sorted({key[1] for key in counts if key[0] == name}):
            pins = sorted(pin for master, side, pin in counts if master == name and side == orientation)
            if pins != signals:
                problems.append(f"{name} {orientation}: pins {pins} differ from the netlist's ports {signals}")
    return problems


# report

def library_masters(runs):
    return {master for records in runs for _, master, *_ in records.instances if master.startswith("ling_")}


def ordered(keys, library, kit):
    """The keys of library masters in order, then those of kit masters; others are left out."""
    return [key for group in (sorted(library), sorted(kit)) for key in sorted(key for key in keys if key[0] in group)]


def table(full, default, library, kit):
    lines = ["| Cell | Pin | Orientation | On-grid points | On-grid, default run | x on a Metal2 track | Metal2 tracks |",
             "|---|---|---|---|---|---|---|"]
    for master, orientation, pin in ordered(full, library, kit):
        found = full[(master, orientation, pin)]
        lines.append(f"| {master} | {pin} | {orientation} | {found.points} "
                     f"| {default[(master, orientation, pin)].points} | {found.x_points} | {found.tracks} |")
    return "\n".join(lines) + "\n"


def check_full_set(runs):
    most = max(len(points) for records in runs for points in attribute(records).values())
    if most >= ALL_POINTS:
        raise PinAccessError(f"a pin has {most} points, so -min_access_points {ALL_POINTS} may have cut its set short")


def measure(odb, folder, threads=2, orientations=("R0", "MX")):
    """Counts with every point and with pin_access's default, and the library and kit masters counted."""
    if not Path(odb).is_file():
        raise PinAccessError(f"{odb} is missing; run make block")
    folder = Path(folder)
    full_runs = [run_openroad(odb, orientation, ALL_POINTS, folder / f"{orientation}_full", threads)[0]
                 for orientation in orientations]
    default_runs = [run_openroad(odb, orientation, 0, folder / f"{orientation}_default", threads)[0]
                    for orientation in orientations]
    library = library_masters(full_runs)
    if not library:
        raise PinAccessError("the block has no ling instance")
    kit = neighbours(full_runs, library)
    check_full_set(full_runs)
    full, default = count(full_runs), count(default_runs)
    if set(full) != set(default):
        raise PinAccessError("the two pin_access runs counted different pins")
    return full, default, library, kit


# the platform's own tracks

_MAKE_TRACKS = re.compile(r"^make_tracks (\S+) -x_offset ([0-9.]+) -x_pitch ([0-9.]+) "
                          r"-y_offset ([0-9.]+) -y_pitch ([0-9.]+)\s*$")


def read_track_file(text):
    """(layer, axis) -> (offset, pitch) in um, from a file of make_tracks lines."""
    tracks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = _MAKE_TRACKS.match(line)
        if not match:
            raise PinAccessError(f"cannot read track file line {number}: {line!r}")
        layer = match.group(1)
        tracks[(layer, "X")] = (float(match.group(2)), float(match.group(3)))
        tracks[(layer, "Y")] = (float(match.group(4)), float(match.group(5)))
    for grid in (X_TRACKS, Y_TRACKS):
        if grid not in tracks:
            raise PinAccessError(f"the track file has no {grid[0]} tracks")
    return tracks


def phase_count(move, pitch):
    """How many phases a pitch takes against moves of a whole step, both in nanometres."""
    if move <= 0 or pitch <= 0:
        raise PinAccessError(f"no phases for a move of {move} against a pitch of {pitch}")
    return pitch // math.gcd(move, pitch)


def nanometres(value):
    return round(value * 1000)


def shifts(tracks):
    """Per x phase, the shifts (name, dx, dy in um) of every y phase: whole sites against the Metal2
    pitch in x, whole rows against the Metal1 pitch in y."""
    columns = phase_count(nanometres(template.SITE_WIDTH), nanometres(tracks[X_TRACKS][1]))
    rows = phase_count(nanometres(template.HEIGHT), nanometres(tracks[Y_TRACKS][1]))
    return [[(f"site{i}_row{j}", round(i * template.SITE_WIDTH, 6), round(j * template.HEIGHT, 6))
             for j in range(rows)] for i in range(columns)]


def single_pattern(records, grid):
    patterns = track_patterns(records, grid)
    if len(patterns) != 1:
        raise PinAccessError(f"{grid[0]} has {len(patterns)} track patterns in {grid[1]}, so its phase is not one")
    return patterns[0]


def phases_met(runs, master):
    """The (x, y) phases, in database units, at which the instances of a master met the tracks."""
    found = set()
    for records in runs:
        x_origin, _, x_step = single_pattern(records, X_TRACKS)
        y_origin, _, y_step = single_pattern(records, Y_TRACKS)
        for _, name, _, x, y, _ in records.instances:
            if name == master:
                found.add(((x - x_origin) % x_step, (y - y_origin) % y_step))
    return found


@dataclass(frozen=True)
class Spread:
    worst: int
    best: int
    passing: int                    # runs with at least LEAST_POINTS on-grid points
    runs: int


def spread(runs):
    """(master, orientation, pin) -> Spread of its on-grid count over the runs that hold it."""
    values = defaultdict(list)
    for records in runs:
        for key, found in count([records]).items():
            values[key].append(found.points)
    if not values:
        raise PinAccessError("no pin was counted")
    return {key: Spread(min(found), max(found), sum(value >= LEAST_POINTS for value in found), len(found))
            for key, found in values.items()}


def measure_platform(odb, track_file, folder, cells, jobs=2, orientations=("R0", "MX")):
    """Worst and best on-grid counts of each cell and its kit neighbours under another track file,
    over every phase of its pitches against the site and the row."""
    if not Path(odb).is_file():
        raise PinAccessError(f"{odb} is missing; run make block")
    tracks = read_track_file(Path(track_file).read_text())
    plan = shifts(tracks)
    work = [(cell, orientation, index, column) for cell in cells for orientation in orientations
            for index, column in enumerate(plan)]

    def job(entry):
        cell, orientation, index, column = entry
        return run_openroad(odb, orientation, ALL_POINTS, Path(folder) / f"{cell}_{orientation}_site{index}", 1,
                            focus=cell, tracks=track_file, shifts=column)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(job, work))

    runs = [records for found in results for records in found]
    check_full_set(runs)
    wanted = len(plan) * len(plan[0])
    for cell in cells:
        for orientation in orientations:
            own = [records for (name, side, _, _), found in zip(work, results) if (name, side) == (cell, orientation)
                   for records in found]
            met = phases_met(own, cell)
            if len(met) != wanted:
                raise PinAccessError(f"{cell} {orientation} met the tracks at {len(met)} phases, not {wanted}")
    for records in runs:
        for grid in (X_TRACKS, Y_TRACKS):
            step = single_pattern(records, grid)[2]
            if step != round(tracks[grid][1] * records.units):
                raise PinAccessError(f"the run kept {grid[0]} tracks of step {step}, not those of {track_file}")
    library = set(cells)
    kit = {master for records in runs for _, master, *_ in records.instances if master not in library}
    return spread(runs), library, kit, wanted


def platform_table(spreads, library, kit, ours):
    lines = ["| Cell | Pin | Orientation | Worst | Best | Placements with two or more | Block's tracks |",
             "|---|---|---|---|---|---|---|"]
    for key in ordered(spreads, library, kit):
        master, orientation, pin = key
        found = spreads[key]
        here = ours[key].points if key in ours else "not counted"
        lines.append(f"| {master} | {pin} | {orientation} | {found.worst} | {found.best} "
                     f"| {found.passing} of {found.runs} | {here} |")
    return "\n".join(lines) + "\n"


# the result that the block step writes and the bench reads

RESULT = ROOT / "build/pin_access/result.txt"

_RESULT_FORMS = {
    "digest": re.compile(r"^digest ([0-9a-f]{64})$"),
    "pin": re.compile(r"^pin (library|kit) (\S+) (\S+) (\S+) (\d+) (\d+) (\d+) (\d+)$"),
    "end": re.compile(r"^end (\d+)$"),
}


@dataclass
class Result:
    digest: str
    full: dict                      # (master, orientation, pin) -> PinCount
    default: dict                   # (master, orientation, pin) -> on-grid points of the default run
    library: set
    kit: set


def digest(path):
    """SHA-256 of a file, in hex."""
    found = hashlib.sha256()
    with open(path, "rb") as stream:
        for chunk in iter(lambda: stream.read(1 << 20), b""):
            found.update(chunk)
    return found.hexdigest()


def result_lines(key, full, default, library, kit):
    lines = [f"digest {key}"]
    for group, masters in (("library", library), ("kit", kit)):
        for master, orientation, pin in sorted(entry for entry in full if entry[0] in masters):
            found = full[(master, orientation, pin)]
            lines.append(f"pin {group} {master} {orientation} {pin} {found.points} {found.x_points} "
                         f"{found.tracks} {default[(master, orientation, pin)].points}")
    lines.append(f"end {len(lines) - 1}")
    return lines


def read_result(text):
    """The result of result_lines. Any other line, a missing record or a list cut short fails."""
    keys, full, default, library, kit = [], {}, {}, set(), set()
    ended = None
    for number, line in enumerate(text.splitlines(), 1):
        if ended is not None:
            raise PinAccessError(f"line {number} follows the end record")
        kind = line.split(" ", 1)[0]
        match = _RESULT_FORMS[kind].match(line) if kind in _RESULT_FORMS else None
        if not match:
            raise PinAccessError(f"cannot read line {number}: {line!r}")
        values = match.groups()
        if kind == "digest":
            keys.append(values[0])
        elif kind == "pin":
            group, master, orientation, pin, points, x_points, tracks, points_default = values
            if orientation not in ORIENTATIONS:
                raise PinAccessError(f"line {number}: unknown orientation {orientation}")
            entry = (master, orientation, pin)
            if entry in full:
                raise PinAccessError(f"line {number}: {master} {pin} {orientation} is listed twice")
            full[entry] = PinCount(int(points), int(x_points), int(tracks))
            default[entry] = int(points_default)
            (library if group == "library" else kit).add(master)
        else:
            ended = int(values[0])
    if len(keys) != 1:
        raise PinAccessError(f"the result has {len(keys)} digest records, not one")
    if ended is None:
        raise PinAccessError("the result has no end record; it was cut short")
    if ended != len(full):
        raise PinAccessError(f"the end record counts {ended} pins, the result holds {len(full)}")
    if library & kit:
        raise PinAccessError(f"{', '.join(sorted(library & kit))} stands as library and as kit")
    if not library or not kit:
        raise PinAccessError("the result holds no library pin or no kit pin")
    return Result(keys[0], full, default, library, kit)


def load_result(path, odb):
    """The result at path, if it counts the database now at odb."""
    if not Path(path).is_file():
        raise PinAccessError(f"{path} is missing; run make pins")
    if not Path(odb).is_file():
        raise PinAccessError(f"{odb} is missing; run make block")
    try:
        found = read_result(Path(path).read_text())
    except PinAccessError as error:
        raise PinAccessError(f"{path}: {error}; run make pins") from error
    # Keep the message short, since signoff cuts a long one
    now = digest(odb)
    if found.digest != now:
        raise PinAccessError(f"{path} is stale, run make pins: it counts a database of SHA-256 {found.digest[:12]}, "
                             f"and the one on disk has {now[:12]}")
    return found


def write_report(folder, name, lines):
    # Stage and rename, so that a reader finds the old file or the new one whole
    folder.mkdir(parents=True, exist_ok=True)
    staged = folder / f".{name}.{os.getpid()}"
    staged.write_text("\n".join(lines) + "\n")
    os.replace(staged, folder / name)


def measure_command(options):
    """Count on the routed block, and write the result and the report."""
    work = options.work or options.report
    try:
        if not options.odb.is_file():
            raise PinAccessError(f"{options.odb} is missing; run make block")
        before = digest(options.odb)
        full, default, library, kit = measure(options.odb, work / "block_tracks", options.threads)
        platform = None
        if options.platform_tracks:
            platform = measure_platform(options.odb, options.platform_tracks, work / "platform_tracks",
                                        sorted(library), options.threads)
        if digest(options.odb) != before:
            raise PinAccessError(f"{options.odb} changed while it was counted")
        result = result_lines(before, full, default, library, kit)
        read_result("\n".join(result))
    except (PinAccessError, OSError) as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1

    ours = {key: value for key, value in full.items() if key[0] in library}
    lines = [f"{master} {pin} {orientation}: {points} point{'s' if points != 1 else ''}"
             for (master, orientation, pin), points in below(ours)]
    report = ["# Pin access of the routed test block", "",
              f"On-grid points of pin_access with -min_access_points {ALL_POINTS}, and with the default, "
              f"on {options.odb}, under the block's own tracks.", "",
              table(full, default, library, kit), "## Pins below two points", ""]
    report += [f"- {line}" for line in lines] or ["None."]
    write_report(options.report, "report.md", report)
    write_report(options.report, RESULT.name, result)
    print(f"pin access: {len(ours)} pins of {len(library)} cells counted on {options.odb} "
          f"(SHA-256 {before}), in {options.report / RESULT.name}")

    if platform:
        spreads, cells, neighbours_met, phases = platform
        worst_ours = min(found.worst for key, found in spreads.items() if key[0] in cells)
        worst_kit = min(found.worst for key, found in spreads.items() if key[0] in neighbours_met)
        write_report(options.report, "platform.md", [
            "# Pin access under the platform's track file", "",
            f"On-grid points of pin_access with -min_access_points {ALL_POINTS} on {options.odb}, with the tracks "
            f"of {options.platform_tracks} in place of the block's, each cell and its two neighbours alone, "
            f"at {phases} phases of the tracks against the site and the row.", "",
            platform_table(spreads, cells, neighbours_met, full)])
        print(f"platform_least_points = {worst_ours}")
        print(f"platform_kit_least_points = {worst_kit}")
    return 0


def check_command(options):
    """Print the figures of the result, if it counts the routed block on disk."""
    try:
        result = load_result(options.result, options.odb)
        if options.netlist:
            problems = check_ports(netlist_ports(options.netlist.read_text()), result.full)
            if problems:
                raise PinAccessError("; ".join(problems))
        ours = {key: value for key, value in result.full.items() if key[0] in result.library}
        theirs = {key: value for key, value in result.full.items() if key[0] in result.kit}
        least_ours, _ = least(ours)
        least_kit, _ = least(theirs)
        least_tracks, _ = least(ours, "tracks")
        least_x_points, _ = least(ours, "x_points")
        least_default = min(result.default[key] for key in ours)
    except (PinAccessError, OSError) as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1

    missing = below(ours)
    for master, orientation, pin in sorted(ours):
        found = ours[(master, orientation, pin)]
        print(f"pin {master} {pin} {orientation}: {found.points} on-grid, {found.x_points} with x on a Metal2 track, "
              f"{found.tracks} Metal2 tracks, {result.default[(master, orientation, pin)]} on-grid in the default run")
    for (master, orientation, pin), points in missing:
        print(f"below two: {master} {pin} {orientation}: {points} point{'s' if points != 1 else ''}")
    print(f"least_points = {least_ours}")
    print(f"least_points_default = {least_default}")
    print(f"least_x_points = {least_x_points}")
    print(f"least_tracks = {least_tracks}")
    print(f"kit_least_points = {least_kit}")
    print(f"pins_below_two = {len(missing)}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    measure_parser = commands.add_parser("measure", help="count on the routed block and write the result")
    measure_parser.add_argument("odb", type=Path, nargs="?", default=ODB, help="the routed block")
    measure_parser.add_argument("--report", type=Path, default=RESULT.parent)
    measure_parser.add_argument("--work", type=Path, help="the folder for OpenROAD's runs; the report's by default")
    measure_parser.add_argument("--threads", type=int, default=int(os.environ.get("WORKERS", "2")))
    measure_parser.add_argument("--platform-tracks", type=Path,
                                help="count again under this track file, over every phase, beside the block's own")
    measure_parser.set_defaults(run=measure_command)

    check_parser = commands.add_parser("check", help="print the figures of the result of the routed block on disk")
    check_parser.add_argument("odb", type=Path, nargs="?", default=ODB, help="the routed block")
    check_parser.add_argument("--result", type=Path, default=RESULT)
    check_parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                              help="a netlist whose cells' ports the measured pins must equal")
    check_parser.set_defaults(run=check_command)

    options = parser.parse_args(arguments)
    return options.run(options)


if __name__ == "__main__":
    sys.exit(main())
