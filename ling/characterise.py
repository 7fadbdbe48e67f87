"""ngspice runs on the netlists that signoff extracts: timing, energy, pin
capacitance and leakage of every arc at every corner."""

import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arc_rules
from . import logic

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ling.limits.toml"


class MeasurementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def specification(path=LIMITS):
    """The kit and the corners of the specification's limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the limits file {path}: {error}") from error
    if "kit" not in limits or not limits.get("corner"):
        raise MeasurementError(f"{path} names no kit or no corner")
    corners = {}
    for entry in limits["corner"]:
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: corner {entry!r} lacks a name, process, vdd or temp") from error
    return limits["kit"], corners


KIT, CORNERS = specification()

# Table index, chosen for the adder: X1 cells drive one to eight inputs of
# 3 to 13 fF with short wires, and their own edges are 20 to 400 ps.
SLEWS = (0.0186, 0.06, 0.15, 0.4, 1.0)          # ns, 20% to 80%
LOADS = (0.001, 0.005, 0.015, 0.04, 0.1)        # pF

# grid points (slew, load) by index
SCREEN_POINT = (2, 2)
CAPACITANCE_POINT = (1, 0)

DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Largest time step: a tenth of the input ramp, and less at light loads,
# whose edges are short, within these bounds. Against a 1 ps step over the 25
# points of ling_pg_1 (A, typical) and ling_sumsel_1 (E, slow), delays were
# within 1.1 ps and slews within 1.6 ps.
STEP_NS = (0.004, 0.05)
STEP_NS_PER_PF = 0.4
LEAD_NS = 0.05

# Each window is given this long to settle after its ramp, and twice as long
# again where an output has not settled, SETTLE_TRIES times at most.
SETTLE_NS = 0.6
SETTLE_NS_PER_PF = 50.0
SETTLE_TRIES = 4
SETTLED = 0.02                                   # share of the swing

_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, kit).is_dir():
        raise MeasurementError(f"PDK_ROOT does not hold the kit {kit}")
    return Path(root, kit)


def model_lines(corner, kit=KIT):
    # the kit's corner libraries, as signoff loads them
    folder = kit_root(kit) / "libs.tech/ngspice/models"
    sections = {
        "MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
        "CAP": f"cap_{corner.cap}", "HBT": "hbt_typ",
        "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def spiceinit(kit=KIT):
    osdi = sorted((kit_root(kit) / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError(f"the kit {kit} has no compiled device models for ngspice")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def subcircuit_ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist} is missing; run signoff extract first") from error
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise MeasurementError(f"{netlist} has no subcircuit {name}")
    return match.group(1).split()


def cell_ports(netlist, cell):
    """The subcircuit's ports, which must be the cell's pins."""
    ports = subcircuit_ports(netlist, cell.name)
    if sorted(ports) != sorted(cell.pins):
        raise MeasurementError(f"{netlist}: ports {ports} differ from the cell's {cell.pins}")
    return ports


def run_ngspice(deck, folder, kit=KIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasurementError("ngspice is not installed") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed in {folder}: see run.log")
    return result.stdout


def parse_measures(text, names):
    found = {}
    for name, value in _MEASURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise MeasurementError(f"ngspice printed no {shown}")
    return {name: found[name.lower()] for name in names}


def slowest(delays):
    """The side state with the longest delay; ties go to the first."""
    if not delays:
        raise MeasurementError("no side state was simulated")
    return max(delays, key=lambda state: delays[state])


# One deck: one related pin, and jobs of a side state, a slew and a load

@dataclass
class Job:
    state: tuple
    slew: float                     # ns
    load: float                     # pF
    settle: float = 0.0
    gates: float = 0.0              # pF of fanout gates besides the capacitor, for step and settle only

    @property
    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    def times(self):
        """(ramp, edge start, end of the window) in ns."""
        return self.ramp, LEAD_NS, LEAD_NS + self.ramp + self.settle

    def step(self):
        load = self.load + self.gates
        return min(STEP_NS[1], max(STEP_NS[0], min(self.ramp / 10, STEP_NS[0] + STEP_NS_PER_PF * load)))


@dataclass
class Result:
    """One job's figures: per window r (pin rising) and f (pin falling)."""
    levels: dict                    # window -> output -> level after it
    delays: dict = field(default_factory=dict)      # (output, window) -> s
    slews: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)      # window -> J from VDD
    charges: dict = field(default_factory=dict)     # (input, window) -> C delivered by its source


def initial_settle(load):
    return SETTLE_NS + SETTLE_NS_PER_PF * load


@dataclass(frozen=True)
class Fanout:
    """Gate inputs of a kit cell as the load of every output, fed from their own supply."""
    cell: str
    ports: tuple                    # the subcircuit's ports in order
    input: str
    count: int


def corner_lines(corner, kit=KIT):
    return model_lines(corner, kit) + [f".temp {corner.temp}"]


class Bench:
    """Decks for one cell, corner and related pin.

    models replaces the kit's corner lines, as where signoff hands a header;
    with a fanout the outputs drive those gates besides their capacitors.
    """

    def __init__(self, cell, corner, netlist, pin, kit=KIT, models=None, fanout=None):
        self.cell, self.corner, self.netlist, self.pin, self.kit = cell, corner, Path(netlist), pin, kit
        self.models, self.fanout = models, fanout
        self.ports = cell_ports(netlist, cell)
        followers = arc_rules.pairs(cell)
        self.moved = [pin] + [name for name, leader in followers.items() if leader == pin]
        self.side = [name for name in cell.inputs if name not in self.moved]
        self.outputs = list(cell.outputs)

    def levels(self, state, level):
        """Each output's level by the cell's function, which the netlist must follow."""
        values = arc_rules.complete(self.cell, {**dict(state), self.pin: level})
        return {output: logic.evaluate(self.cell.trees[output], values) for output in self.outputs}

    def deck(self, jobs):
        vdd = self.corner.vdd
        lines = [f"* {self.cell.name} {self.pin} at {self.corner.name}"]
        lines += self.models or corner_lines(self.corner, self.kit)
        lines += [f'.include "{self.netlist.resolve()}"', ""]

        # supplies and sources
        lines += [f"vdd VDD 0 {vdd}", "vss VSS 0 0"]
        lines += [f"vin{index} {name} 0 pwl(0 0 1n 0)" for index, name in enumerate(self.moved)]
        lines += [f"vside{index} {name} 0 0" for index, name in enumerate(self.side)]

        # device and loads
        lines.append(f"xcell {' '.join(self.ports)} {self.cell.name}")
        lines += [f"cload{index} {name} 0 1f" for index, name in enumerate(self.outputs)]
        lines += self._fanout_lines()
        lines += ["", ".control"]

        names = []
        for number, job in enumerate(jobs):
            names.append([])
            lines += self._job_lines(number, job, names[-1])
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n", names

    def _fanout_lines(self):
        if not self.fanout:
            return []
        lines = [f"vload VLOAD 0 {self.corner.vdd}"]
        for index, output in enumerate(self.outputs):
            for copy in range(self.fanout.count):
                nets = {"VDD": "VLOAD", "VSS": "VSS", self.fanout.input: output}
                ports = [nets.get(port, f"load{index}_{copy}_{port}") for port in self.fanout.ports]
                lines.append(f"xload{index}_{copy} {' '.join(ports)} {self.fanout.cell}")
        return lines

    def _job_lines(self, number, job, names):
        vdd = self.corner.vdd
        ramp, start, stop = job.times()
        lines = []

        def measure(name, text):
            names.append(name)
            lines.append(f"meas tran {name} {text}")

        # Each edge starts from the operating point of the state before it,
        # as a settled input would leave the cell. Back to back, the second
        # edge found floating inner nodes still moving.
        for window, level in (("r", 0), ("f", 1)):
            state = arc_rules.complete(self.cell, {**dict(job.state), self.pin: level})
            for index, name in enumerate(self.side):
                lines.append(f"alter vside{index} dc = {vdd if state[name] else 0}")
            for index, name in enumerate(self.moved):
                low = vdd if state[name] else 0
                high = vdd - low
                lines.append(f"alter @vin{index}[pwl] = [ 0 {low} {start:.6g}n {low} {start + ramp:.6g}n {high} "
                             f"{stop + LEAD_NS:.6g}n {high} ]")
            for index in range(len(self.outputs)):
                lines.append(f"alter cload{index} = {job.load:.6g}p")
            lines.append(f"tran {job.step():.6g}n {stop + LEAD_NS:.6g}n")

            before, after = self.levels(job.state, level), self.levels(job.state, 1 - level)
            moving = "rise" if window == "r" else "fall"
            for index, output in enumerate(self.outputs):
                node = f"v({output})"
                measure(f"b{number}_{index}{window}", f"find {node} at={start:.6g}n")
                measure(f"a{number}_{index}{window}", f"find {node} at={stop:.6g}n")
                if before[output] == after[output]:
                    continue
                edge = "rise" if after[output] else "fall"
                low, high = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
                measure(f"d{number}_{index}{window}",
                        f"trig v({self.moved[0]}) val={DELAY_THRESHOLD * vdd:.6g} {moving}=1 "
                        f"targ {node} val={DELAY_THRESHOLD * vdd:.6g} {edge}=1")
                measure(f"s{number}_{index}{window}",
                        f"trig {node} val={low * vdd:.6g} {edge}=1 targ {node} val={high * vdd:.6g} {edge}=1")
            measure(f"e{number}{window}", f"integ i(vdd) from={start:.6g}n to={stop:.6g}n")
            for index in range(len(self.moved)):
                measure(f"q{number}_{index}{window}", f"integ i(vin{index}) from={start:.6g}n to={stop:.6g}n")
            lines.append("destroy all")
        return lines

    def result(self, number, job, text, names):
        """The job's figures, or None where an output has not settled yet.

        The levels are read first: an output that moves against the
        function or too late has no crossing to measure.
        """
        vdd = self.corner.vdd
        values = parse_measures(text, [name for name in names if name[0] in "ab"])
        before, after = self.levels(job.state, 0), self.levels(job.state, 1)
        for window, start, level in (("r", before, 0), ("f", after, 1)):
            for index, output in enumerate(self.outputs):
                measured = values[f"b{number}_{index}{window}"]
                if abs(measured - start[output] * vdd) > SETTLED * vdd:
                    raise MeasurementError(
                        f"{self.cell.name} {output} starts at {measured:.3g} V with {self._text(job.state, level)}, "
                        f"where its function gives {start[output]}")
        for window, end in (("r", after), ("f", before)):
            for index, output in enumerate(self.outputs):
                if abs(values[f"a{number}_{index}{window}"] - end[output] * vdd) > SETTLED * vdd:
                    return None
        values = parse_measures(text, names)
        result = Result(levels={"r": after, "f": before})
        for index, output in enumerate(self.outputs):
            if before[output] == after[output]:
                continue
            for window in "rf":
                delay, slew = values[f"d{number}_{index}{window}"], values[f"s{number}_{index}{window}"]
                if not 0 < delay < 1e-7 or not 0 < slew < 1e-7:
                    raise MeasurementError(f"{self.cell.name} {self.pin} to {output}: delay {delay:g} s or "
                                           f"slew {slew:g} s is not plausible")
                result.delays[output, window] = delay
                result.slews[output, window] = slew
        for window in "rf":
            # the source delivers current out of its positive node, so its current is negative
            result.energy[window] = -values[f"e{number}{window}"] * vdd
            for index, name in enumerate(self.moved):
                result.charges[name, window] = -values[f"q{number}_{index}{window}"]
        return result

    def _text(self, state, level):
        return " ".join(f"{name}={value}" for name, value in list(state) + [(self.pin, level)])

    def run(self, jobs, folder):
        jobs = [Job(job.state, job.slew, job.load, job.settle or initial_settle(job.load + job.gates), job.gates)
                for job in jobs]
        results = [None] * len(jobs)
        waiting = list(range(len(jobs)))
        for attempt in range(SETTLE_TRIES):
            batch = [jobs[index] for index in waiting]
            deck, names = self.deck(batch)
            text = run_ngspice(deck, Path(folder) / f"try{attempt}", self.kit)
            still = []
            for number, index in enumerate(waiting):
                results[index] = self.result(number, jobs[index], text, names[number])
                if results[index] is None:
                    jobs[index].settle *= 2
                    still.append(index)
            waiting = still
            if not waiting:
                return results
        job = jobs[waiting[0]]
        raise MeasurementError(f"{self.cell.name} {self.pin}: an output has not settled after {SETTLE_TRIES} tries, "
                               f"at slew {job.slew:g} ns, load {job.load:g} pF, "
                               f"with {self._text(job.state, 0)}")


def leakage_deck(cell, corner, netlist, states, kit=KIT, models=None):
    ports = cell_ports(netlist, cell)
    vdd = corner.vdd
    lines = [f"* {cell.name} leakage at {corner.name}"]
    lines += models or corner_lines(corner, kit)
    lines += [f'.include "{Path(netlist).resolve()}"', "", f"vdd VDD 0 {vdd}", "vss VSS 0 0"]
    lines += [f"vpin{index} {name} 0 0" for index, name in enumerate(cell.inputs)]
    lines += [f"xcell {' '.join(ports)} {cell.name}", "", ".control"]
    names = []
    for number, values in enumerate(states):
        for index, name in enumerate(cell.inputs):
            lines.append(f"alter vpin{index} dc = {vdd if values[name] else 0}")
        lines += ["op", f"let leak{number} = -i(vdd) * {vdd}", f"print leak{number}"]
        names.append(f"leak{number}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def leakage(cell, corner, netlist, folder, kit=KIT, models=None):
    """(when, W) for every legal state of the driven inputs."""
    states = list(cell.vectors())
    drivers = arc_rules.drivers(cell)
    deck, names = leakage_deck(cell, corner, netlist, states, kit, models)
    values = parse_measures(run_ngspice(deck, folder, kit), names)
    found = []
    for name, state in zip(names, states):
        watts = values[name]
        if not 0 < watts < 1e-6:
            raise MeasurementError(f"{cell.name}: leakage {watts:g} W is not plausible")
        found.append((arc_rules.when_text([(pin, state[pin]) for pin in drivers]), watts))
    return found


# Whole cells

@dataclass
class ArcTables:
    arc: arc_rules.Arc
    delay: dict                     # edge -> 5 x 5 in s
    transition: dict
    energy: dict                    # edge -> 5 x 5 in J, internal


@dataclass
class CellFigures:
    cell: object
    corner: Corner
    arcs: list
    capacitance: dict               # pin -> ((least, largest) rise, (least, largest) fall) in F
    leakage: list                   # (when, W)

    @property
    def cell_leakage(self):
        return sum(watts for _, watts in self.leakage) / len(self.leakage)


def grid_job(state, point):
    return Job(state, SLEWS[point[0]], LOADS[point[1]])


def _grid():
    return [(row, column) for row in range(len(SLEWS)) for column in range(len(LOADS))]


def _window(arc, edge):
    """The window (r or f of the related pin) in which the output makes this edge."""
    rising_output = edge == "rise"
    positive = arc.sense == "positive_unate"
    return "r" if rising_output == positive else "f"


class Characteriser:
    def __init__(self, cells, corner_names, extracted, work, workers=2, kit=KIT):
        self.cells = cells
        self.corners = [CORNERS[name] for name in corner_names]
        self.extracted, self.work, self.workers, self.kit = Path(extracted), Path(work), workers, kit

    def netlist(self, cell):
        path = self.extracted / f"{cell.name}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run signoff extract first")
        return path

    def _map(self, function, tasks):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, tasks))

    def _bench(self, cell, corner, pin):
        return Bench(cell, corner, self.netlist(cell), pin, self.kit)

    def _folder(self, cell, corner, *parts):
        return self.work.joinpath(corner.name, cell.name, *parts)

    def run(self):
        for cell in self.cells:
            self.netlist(cell)
        plans = {(cell.name, corner.name): (cell, corner, arc_rules.arcs(cell))
                 for cell in self.cells for corner in self.corners}
        screened = dict(self._map(self._screen, self._screens(plans)))

        # the slowest candidate of each unate arc and edge, and a full table run for each state chosen
        chosen, runs = {}, {}
        for key, (cell, corner, found) in plans.items():
            for arc in found:
                for edge in ("rise", "fall"):
                    window = _window(arc, edge)
                    state = arc.states[0]
                    if len(arc.states) > 1:
                        tried = screened[key + (arc.pin,)]
                        level = 1 if window == "r" else 0
                        delays = {candidate: tried[candidate].delays[arc.output, window]
                                  for candidate in arc_rules.candidates(cell, arc, level)}
                        state = slowest(delays)
                    chosen[key + (arc.name, edge)] = state
                    states = runs.setdefault((key, arc.pin), [])
                    if state not in states:
                        states.append(state)

        work = [("table", plans[key], pin, state) for (key, pin), states in runs.items() for state in states]
        work += [("leakage", plan, None, None) for plan in plans.values()]
        done = self._map(self._table_or_leakage, work)
        tables = {key: value for kind, key, value in done if kind == "table"}
        leaks = {key: value for kind, key, value in done if kind == "leakage"}

        figures = {}
        for key, (cell, corner, found) in plans.items():
            entries = [self._arc_tables(cell, corner, arc, chosen, tables) for arc in found]
            figures[key] = CellFigures(cell, corner, entries, self._capacitance(cell, corner, tables),
                                       leaks[key])
        return figures

    def _screens(self, plans):
        """(cell, corner, pin, candidate states) for each pin with a unate arc of several states."""
        tasks = []
        for cell, corner, found in plans.values():
            for pin in arc_rules.drivers(cell):
                states = []
                for arc in found:
                    if arc.pin != pin or len(arc.states) == 1:
                        continue
                    for level in (1, 0):
                        states += [state for state in arc_rules.candidates(cell, arc, level) if state not in states]
                if states:
                    tasks.append((cell, corner, pin, states))
        return tasks

    def _screen(self, task):
        cell, corner, pin, states = task
        jobs = [grid_job(state, SCREEN_POINT) for state in states]
        results = self._bench(cell, corner, pin).run(jobs, self._folder(cell, corner, "screen", pin))
        return (cell.name, corner.name, pin), dict(zip(states, results))

    def _table_or_leakage(self, task):
        kind, (cell, corner, _), pin, state = task
        if kind == "leakage":
            found = leakage(cell, corner, self.netlist(cell), self._folder(cell, corner, "leakage"), self.kit)
            return kind, (cell.name, corner.name), found
        jobs = [grid_job(state, point) for point in _grid()]
        label = "".join(str(level) for _, level in state) or "alone"
        results = self._bench(cell, corner, pin).run(jobs, self._folder(cell, corner, pin, label))
        return kind, (cell.name, corner.name, pin, state), dict(zip(_grid(), results))

    def _arc_tables(self, cell, corner, arc, chosen, tables):
        entry = ArcTables(arc, {}, {}, {})
        for edge in ("rise", "fall"):
            state = chosen[cell.name, corner.name, arc.name, edge]
            window = _window(arc, edge)
            results = tables[cell.name, corner.name, arc.pin, state]
            entry.delay[edge] = [[results[row, column].delays[arc.output, window] for column in range(len(LOADS))]
                                 for row in range(len(SLEWS))]
            entry.transition[edge] = [[results[row, column].slews[arc.output, window] for column in range(len(LOADS))]
                                      for row in range(len(SLEWS))]
            entry.energy[edge] = [[internal_energy(results[row, column], window, LOADS[column] * 1e-12, corner.vdd)
                                   for column in range(len(LOADS))] for row in range(len(SLEWS))]
        return entry

    def _capacitance(self, cell, corner, tables):
        followers = arc_rules.pairs(cell)
        charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
        for (name, corner_name, pin, _), results in sorted(tables.items(), key=lambda item: repr(item[0])):
            if (name, corner_name) != (cell.name, corner.name):
                continue
            result = results[CAPACITANCE_POINT]
            for moved in [pin] + [follower for follower, leader in followers.items() if leader == pin]:
                rises_in = "r" if moved == pin else "f"
                falls_in = "f" if moved == pin else "r"
                charges[moved]["rise"].append(result.charges[moved, rises_in])
                charges[moved]["fall"].append(-result.charges[moved, falls_in])
        capacitance = {}
        for pin, found in charges.items():
            if not found["rise"] or not found["fall"]:
                raise MeasurementError(f"{cell.name}: no run moved {pin}, so it has no capacitance")
            ranges = []
            for edge in ("rise", "fall"):
                values = [charge / corner.vdd for charge in found[edge]]
                for value in values:
                    if not 0 < value < 1e-12:
                        raise MeasurementError(f"{cell.name} {pin}: {edge} capacitance {value * 1e12:g} pF "
                                               "is not plausible")
                ranges.append((min(values), max(values)))
            capacitance[pin] = tuple(ranges)
        return capacitance


def internal_energy(result, window, load, vdd):
    """Energy from VDD in the window, less the CV2 that charges rising loads,
    shared among the outputs that switch in it."""
    levels, other = result.levels[window], result.levels["f" if window == "r" else "r"]
    switching = [output for output in levels if levels[output] != other[output]]
    rising = [output for output in switching if levels[output]]
    if not switching:
        raise MeasurementError("no output switches in the window")
    return (result.energy[window] - len(rising) * load * vdd * vdd) / len(switching)


def characterise(cells, corner_names, extracted, work, workers=2, kit=KIT):
    """(cell name, corner name) -> CellFigures."""
    return Characteriser(cells, corner_names, extracted, work, workers, kit).run()
