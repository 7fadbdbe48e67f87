"""ngspice runs on the netlists that signoff extracts: timing, energy, pin
capacitance and leakage of every arc at every corner."""

import json
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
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
CAPACITANCE_POINT = (1, 0)

# Screen every sensitising state at the middle of the grid and at both ends
# of the load axis at the slowest edge. A slow edge turns on a transistor deep
# in a stack late, so the slowest state there is often another than in the
# middle. Between these points the tables take the slowest of the candidates.
SCREEN_POINTS = ((2, 2), (4, 0), (4, 4))

# A screen point's slowest state becomes a candidate of its own only where it
# beats every earlier candidate there by more than this. Dozens of states tie
# within a picosecond, and each candidate costs a table.
TIE = 0.5e-12

DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Let the truncation error set the time steps. ngspice's default chgtol is
# above the charge swing of a 1 fF node, so with it every step sat at the
# bound and the error control never acted. Go straight to gmin stepping for
# the operating point: the direct Newton runs of our deep stacks spent their
# 100 iterations and failed, and the operating points came out the same.
OPTIONS = "chgtol=1e-17 trtol=1 noopiter"
STEP_NS = 0.03                                   # largest time step
LEAD_NS = 0.05

# A window ends at the first time step where every output is within SETTLED
# of its rail and the input ramp is over. Its length is only a bound, twice as
# long again where an output has not settled, SETTLE_TRIES times at most.
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 100.0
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
    gates: float = 0.0              # pF of fanout gates besides the capacitor, for the window only
    windows: str = "rf"             # r: the pin rises, f: it falls

    @property
    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    def times(self):
        """(ramp, edge start, end of the window) in ns."""
        return self.ramp, LEAD_NS, LEAD_NS + self.ramp + self.settle

    def step(self):
        return STEP_NS


@dataclass
class Result:
    """One job's figures: per window r (pin rising) and f (pin falling)."""
    levels: dict                    # window -> output -> level after it
    delays: dict = field(default_factory=dict)      # (output, window) -> s
    slews: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)      # window -> J from VDD up to the settled end, less leakage
    charges: dict = field(default_factory=dict)     # (input, window) -> C delivered by its source
    settled: dict = field(default_factory=dict)     # window -> s from the edge's start to the settled end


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

    def circuit(self):
        """The deck up to its control section: models, supplies, sources, the cell and its loads."""
        vdd = self.corner.vdd
        lines = [f"* {self.cell.name} {self.pin} at {self.corner.name}"]
        lines += self.models or corner_lines(self.corner, self.kit)
        lines += [f".options {OPTIONS}", f'.include "{self.netlist.resolve()}"', ""]

        # supplies and sources, one for each input, so that the jobs of every related pin share the circuit
        lines += [f"vdd VDD 0 {vdd}", "vss VSS 0 0"]
        lines += [f"{self.source(name)} {name} 0 pwl(0 0 1n 0)" for name in self.cell.inputs]

        # device and loads
        lines.append(f"xcell {' '.join(self.ports)} {self.cell.name}")
        lines += [f"cload{index} {name} 0 1f" for index, name in enumerate(self.outputs)]
        lines += self._fanout_lines()
        return lines

    def source(self, name):
        return f"vin{self.cell.inputs.index(name)}"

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

    def stop_line(self, state, level):
        """A breakpoint for the first time step where the moved inputs and every output sit at their new rails."""
        vdd = self.corner.vdd
        values = arc_rules.complete(self.cell, {**dict(state), self.pin: level})
        targets = [(name, values[name]) for name in self.moved]
        targets += list(self.levels(state, level).items())
        conditions = [f"when v({name}) > {(1 - SETTLED) * vdd:.6g}" if high else f"when v({name}) < {SETTLED * vdd:.6g}"
                      for name, high in targets]
        return "stop " + " ".join(conditions)

    def _job_lines(self, number, job, names):
        vdd = self.corner.vdd
        ramp, start, stop = job.times()
        lines = []

        def measure(name, text):
            names.append(name)
            lines.append(f"meas tran {name} {text}")

        def show(name, expression):
            names.append(name)
            lines.extend([f"let {name} = {expression}", f"print {name}"])

        # Each edge is a transient of its own from the operating point of the
        # state before it. After a window cut at settling, the inner nodes of a
        # deep stack are still moving, and the next edge would be fast.
        for window in job.windows:
            level = 1 if window == "r" else 0
            state = arc_rules.complete(self.cell, {**dict(job.state), self.pin: 1 - level})
            for name in self.side:
                held = vdd if state[name] else 0
                lines.append(f"alter @{self.source(name)}[pwl] = [ 0 {held} {stop + LEAD_NS:.6g}n {held} ]")
            for name in self.moved:
                low = vdd if state[name] else 0
                high = vdd - low
                lines.append(f"alter @{self.source(name)}[pwl] = [ 0 {low} {start:.6g}n {low} {start + ramp:.6g}n "
                             f"{high} {stop + LEAD_NS:.6g}n {high} ]")
            for index in range(len(self.outputs)):
                lines.append(f"alter cload{index} = {job.load:.6g}p")
            lines.append(self.stop_line(job.state, level))
            lines.append(f"tran {job.step():.6g}n {stop + LEAD_NS:.6g}n 0 {job.step():.6g}n")

            before, after = self.levels(job.state, 1 - level), self.levels(job.state, level)
            moving = "rise" if window == "r" else "fall"
            settles = [f"{start + ramp:.6g}n"]
            lines.append("let last = length(time) - 1")
            for index, output in enumerate(self.outputs):
                node = f"v({output})"
                measure(f"b{number}_{index}{window}", f"find {node} at={start:.6g}n")
                show(f"a{number}_{index}{window}", f"{node}[last]")
                if before[output] == after[output]:
                    continue
                edge = "rise" if after[output] else "fall"
                low, high = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
                measure(f"d{number}_{index}{window}",
                        f"trig v({self.moved[0]}) val={DELAY_THRESHOLD * vdd:.6g} {moving}=1 "
                        f"targ {node} val={DELAY_THRESHOLD * vdd:.6g} {edge}=1")
                measure(f"s{number}_{index}{window}",
                        f"trig {node} val={low * vdd:.6g} {edge}=1 targ {node} val={high * vdd:.6g} {edge}=1")
                settled_level = 1 - SETTLED if edge == "rise" else SETTLED
                measure(f"t{number}_{index}{window}", f"when {node}={settled_level * vdd:.6g} {edge}=1")
                settles.append(f"t{number}_{index}{window}")

            # energy and charge up to the settled end, so that they do not
            # depend on how long the window runs after it
            lines += [f"compose settles values {' '.join(settles)}", "let settled = vecmax(settles)"]
            show(f"z{number}{window}", f"settled - {start:.6g}n")
            measure(f"l{number}{window}", "find i(vdd) at=0")
            measure(f"e{number}{window}", f"integ i(vdd) from={start:.6g}n to=$&settled")
            for index, name in enumerate(self.moved):
                measure(f"q{number}_{index}{window}", f"integ i({self.source(name)}) from={start:.6g}n to=$&settled")
            lines += ["delete all", "destroy all"]
        return lines

    def result(self, number, job, text, names):
        """The job's figures, or None where an output has not settled yet.

        The levels are read first: an output that moves against the
        function or too late has no crossing to measure.
        """
        vdd = self.corner.vdd
        values = parse_measures(text, [name for name in names if name[0] in "ab"])
        for window in job.windows:
            level = 1 if window == "r" else 0
            start = self.levels(job.state, 1 - level)
            for index, output in enumerate(self.outputs):
                measured = values[f"b{number}_{index}{window}"]
                if abs(measured - start[output] * vdd) > SETTLED * vdd:
                    raise MeasurementError(
                        f"{self.cell.name} {output} starts at {measured:.3g} V with {self._text(job.state, 1 - level)}, "
                        f"where its function gives {start[output]}")
        for window in job.windows:
            end = self.levels(job.state, 1 if window == "r" else 0)
            for index, output in enumerate(self.outputs):
                if abs(values[f"a{number}_{index}{window}"] - end[output] * vdd) > SETTLED * vdd:
                    return None
        values = parse_measures(text, names)
        before, after = self.levels(job.state, 0), self.levels(job.state, 1)
        result = Result(levels={"r": after, "f": before})
        for index, output in enumerate(self.outputs):
            if before[output] == after[output]:
                continue
            for window in job.windows:
                delay, slew = values[f"d{number}_{index}{window}"], values[f"s{number}_{index}{window}"]
                if not 0 < delay < 1e-7 or not 0 < slew < 1e-7:
                    raise MeasurementError(f"{self.cell.name} {self.pin} to {output}: delay {delay:g} s or "
                                           f"slew {slew:g} s is not plausible")
                result.delays[output, window] = delay
                result.slews[output, window] = slew
        for window in job.windows:
            settled = values[f"z{number}{window}"]
            if not 0 < settled < 1e-6:
                raise MeasurementError(f"{self.cell.name} {self.pin}: settling time {settled:g} s is not plausible")
            result.settled[window] = settled

            # the sources deliver current out of their positive nodes, so their currents are negative
            leaking = values[f"l{number}{window}"] * settled
            result.energy[window] = -(values[f"e{number}{window}"] - leaking) * vdd
            for index, name in enumerate(self.moved):
                result.charges[name, window] = -values[f"q{number}_{index}{window}"]
        return result

    def _text(self, state, level):
        return " ".join(f"{name}={value}" for name, value in list(state) + [(self.pin, level)])

    def run(self, jobs, folder):
        return run_jobs([(self, job) for job in jobs], folder)


def joint_deck(pairs):
    """One deck for (bench, job) pairs of one cell and corner, whatever their related pins."""
    def shared(bench):
        return bench.cell.name, bench.corner, bench.netlist, bench.fanout, bench.models, bench.kit

    first = pairs[0][0]
    if any(shared(bench) != shared(first) for bench, _ in pairs):
        raise MeasurementError("one deck holds the jobs of one cell, corner, netlist, load and model set")
    lines = first.circuit() + ["", ".control"]
    names = []
    for number, (bench, job) in enumerate(pairs):
        names.append([])
        lines += bench._job_lines(number, job, names[-1])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run_jobs(pairs, folder):
    """The Result of each (bench, job) pair, from one ngspice process and its reruns."""
    pairs = [(bench, replace(job, settle=job.settle or initial_settle(job.load + job.gates))) for bench, job in pairs]
    results = [None] * len(pairs)
    waiting = list(range(len(pairs)))
    for attempt in range(SETTLE_TRIES):
        deck, names = joint_deck([pairs[index] for index in waiting])
        text = run_ngspice(deck, Path(folder) / f"try{attempt}", pairs[0][0].kit)
        still = []
        for number, index in enumerate(waiting):
            bench, job = pairs[index]
            results[index] = bench.result(number, job, text, names[number])
            if results[index] is None:
                job.settle *= 2
                still.append(index)
        waiting = still
        if not waiting:
            return results
    bench, job = pairs[waiting[0]]
    raise MeasurementError(f"{bench.cell.name} {bench.pin}: an output has not settled after {SETTLE_TRIES} tries, "
                           f"at slew {job.slew:g} ns, load {job.load:g} pF, with {bench._text(job.state, 0)}")


def leakage_deck(cell, corner, netlist, states, kit=KIT, models=None):
    ports = cell_ports(netlist, cell)
    vdd = corner.vdd
    lines = [f"* {cell.name} leakage at {corner.name}"]
    lines += models or corner_lines(corner, kit)
    lines += [f".options {OPTIONS}", f'.include "{Path(netlist).resolve()}"', "", f"vdd VDD 0 {vdd}", "vss VSS 0 0"]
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
    states: dict = field(default_factory=dict)      # edge -> 5 x 5 side states that gave the entries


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


def edge_window(arc, edge):
    """The window (r or f of the related pin) in which the output makes this edge."""
    rising_output = edge == "rise"
    positive = arc.sense == "positive_unate"
    return "r" if rising_output == positive else "f"


# The screen: every sensitising state of each unate arc of several states,
# at each screen point. The characteriser chooses its candidates from it, and
# the side-state tests read the same file.
SCREEN_FILE = "screen.json"


def screen_points():
    """The screen points as [slew in ns, load in pF], as the screen file gives them."""
    return [[SLEWS[row], LOADS[column]] for row, column in SCREEN_POINTS]


def write_screen(path, plans, screened):
    rows = []
    for (name, corner_name), results in sorted(screened.items()):
        _, _, found = plans[name, corner_name]
        for arc in found:
            if len(arc.states) == 1:
                continue
            for state in arc.states:
                for point in SCREEN_POINTS:
                    for (output, window), delay in sorted(results[arc.pin, state][point].delays.items()):
                        if output == arc.output:
                            rows.append({"cell": name, "corner": corner_name, "arc": arc.name, "window": window,
                                         "slew": SLEWS[point[0]], "load": LOADS[point[1]],
                                         "state": arc_rules.when_text(state), "delay": delay})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"points": screen_points(), "rows": rows}, indent=1) + "\n")


def read_screen(path):
    """(cell, corner, arc name, window, point) -> {when text: delay in s}, from the characteriser's screen file."""
    try:
        document = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasurementError(f"{path} is missing; run make views first") from error
    except ValueError as error:
        raise MeasurementError(f"{path} is not readable JSON: {error}") from error
    if not isinstance(document, dict) or document.get("points") != screen_points() \
            or not isinstance(document.get("rows"), list):
        raise MeasurementError(f"{path} is not a screen at the points {screen_points()} (ns, pF)")
    points = {(SLEWS[row], LOADS[column]): (row, column) for row, column in SCREEN_POINTS}
    found = {}
    for row in document["rows"]:
        try:
            point = points[row["slew"], row["load"]]
            key = (row["cell"], row["corner"], row["arc"], row["window"], point)
            delay = float(row["delay"])
            state = row["state"]
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: cannot read the row {row!r}") from error
        if row["window"] not in ("r", "f") or not 0 < delay < 1e-7:
            raise MeasurementError(f"{path}: the row {row!r} has no window or no plausible delay")
        found.setdefault(key, {})[state] = delay
    if not found:
        raise MeasurementError(f"{path} holds no screened state")
    return found


def candidates(states, delays):
    """The candidates of one arc and edge: the slowest state at each screen
    point, in the order of the points, unless an earlier candidate lies within
    TIE of it there.

    delays maps each state to {screen point: delay in s}.
    """
    chosen = []
    for point in SCREEN_POINTS:
        at_point = {state: delays[state][point] for state in states}
        state = slowest(at_point)
        if not chosen or at_point[state] - max(at_point[other] for other in chosen) > TIE:
            chosen.append(state)
    return tuple(chosen)


def choose(plan, screened):
    """The candidate states of each unate arc and edge, and the windows that each state's tables use.

    screened maps (pin, state) to {screen point: Result}. Returns
    (arc name, edge) -> candidate states, and (pin, state) -> set of windows.
    """
    _, _, found = plan
    chosen, runs = {}, {}
    for arc in found:
        for edge in ("rise", "fall"):
            window = edge_window(arc, edge)
            states = arc.states[:1]
            if len(arc.states) > 1:
                delays = {state: {point: result.delays[arc.output, window]
                                  for point, result in screened[arc.pin, state].items()}
                          for state in arc.states}
                states = candidates(arc.states, delays)
            chosen[arc.name, edge] = states
            for state in states:
                runs.setdefault((arc.pin, state), set()).add(window)
    return chosen, runs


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

    def _bench(self, cell, corner, pin):
        return Bench(cell, corner, self.netlist(cell), pin, self.kit)

    def _folder(self, cell, corner, *parts):
        return self.work.joinpath(corner.name, cell.name, *parts)

    def _map(self, function, tasks):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, tasks))

    def run(self):
        for cell in self.cells:
            self.netlist(cell)
        plans = {(cell.name, corner.name): (cell, corner, arc_rules.arcs(cell))
                 for cell in self.cells for corner in self.corners}

        # One ngspice process for each pin's screen at one point and for each
        # table state. Larger decks saved the process starts but ran slower,
        # so the characterisation took longer on 2 cores.
        screened = {}
        for key, pin, point, results in self._map(self._screen, self._screens(plans)):
            for state, result in results.items():
                screened.setdefault(key, {}).setdefault((pin, state), {})[point] = result
        write_screen(self.work / SCREEN_FILE, plans, screened)

        chosen, work = {}, []
        for key, plan in plans.items():
            chosen[key], runs = choose(plan, screened.get(key, {}))
            work += [(plan, pin, state, "".join(sorted(windows, reverse=True)))
                     for (pin, state), windows in runs.items()]
        tables = {}
        for key, pin, state, results in self._map(self._table, work):
            tables.setdefault(key, {})[pin, state] = results
        leaks = dict(self._map(self._leakage, list(plans.items())))

        figures = {}
        for key, (cell, corner, found) in plans.items():
            entries = [self._arc_tables(cell, corner, arc, chosen[key], tables[key]) for arc in found]
            capacitance = self._capacitance(cell, corner, tables[key], used_windows(entries))
            figures[key] = CellFigures(cell, corner, entries, capacitance, leaks[key])
        return figures

    def _screens(self, plans):
        """(plan, pin, every sensitising state, screen point) for each pin with a unate arc of several states."""
        tasks = []
        for plan in plans.values():
            cell, _, found = plan
            for pin in arc_rules.drivers(cell):
                states = []
                for arc in found:
                    if arc.pin == pin and len(arc.states) > 1:
                        states += [state for state in arc.states if state not in states]
                if states:
                    tasks += [(plan, pin, states, point) for point in SCREEN_POINTS]
        return tasks

    def _screen(self, task):
        (cell, corner, _), pin, states, point = task
        jobs = [grid_job(state, point) for state in states]
        folder = self._folder(cell, corner, "screen", pin, f"{point[0]}{point[1]}")
        results = self._bench(cell, corner, pin).run(jobs, folder)
        return (cell.name, corner.name), pin, point, dict(zip(states, results))

    def _table(self, task):
        (cell, corner, _), pin, state, windows = task
        jobs = [Job(state, SLEWS[row], LOADS[column], windows=windows) for row, column in _grid()]
        label = "".join(str(level) for _, level in state) or "alone"
        results = self._bench(cell, corner, pin).run(jobs, self._folder(cell, corner, pin, label))
        return (cell.name, corner.name), pin, state, dict(zip(_grid(), results))

    def _leakage(self, item):
        key, (cell, corner, _) = item
        return key, leakage(cell, corner, self.netlist(cell), self._folder(cell, corner, "leakage"), self.kit)

    def _arc_tables(self, cell, corner, arc, chosen, tables):
        """Each entry from the candidate with the largest delay at that point; a tie goes to the earlier candidate."""
        entry = ArcTables(arc, {}, {}, {})
        for edge in ("rise", "fall"):
            window = edge_window(arc, edge)
            states = chosen[arc.name, edge]
            picks = [[max(states, key=lambda state: tables[arc.pin, state][row, column].delays[arc.output, window])
                      for column in range(len(LOADS))] for row in range(len(SLEWS))]

            def taken(row, column):
                return tables[arc.pin, picks[row][column]][row, column]

            entry.states[edge] = picks
            entry.delay[edge] = [[taken(row, column).delays[arc.output, window] for column in range(len(LOADS))]
                                 for row in range(len(SLEWS))]
            entry.transition[edge] = [[taken(row, column).slews[arc.output, window] for column in range(len(LOADS))]
                                      for row in range(len(SLEWS))]
            entry.energy[edge] = [[internal_energy(taken(row, column), window, LOADS[column] * 1e-12, corner.vdd)
                                   for column in range(len(LOADS))] for row in range(len(SLEWS))]
        return entry

    def _capacitance(self, cell, corner, tables, used):
        """Each input's least and largest capacitance over the windows that
        the arc tables use, given as (related pin, side state, window)."""
        followers = arc_rules.pairs(cell)
        charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
        for (pin, state), results in sorted(tables.items(), key=lambda item: repr(item[0])):
            result = results[CAPACITANCE_POINT]
            for moved in [pin] + [follower for follower, leader in followers.items() if leader == pin]:
                rises_in = "r" if moved == pin else "f"
                falls_in = "f" if moved == pin else "r"
                if (moved, rises_in) in result.charges and (pin, state, rises_in) in used:
                    charges[moved]["rise"].append(result.charges[moved, rises_in])
                if (moved, falls_in) in result.charges and (pin, state, falls_in) in used:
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


def used_windows(entries):
    """(related pin, side state, window) of every run that gave an entry of these arc tables."""
    return {(entry.arc.pin, state, edge_window(entry.arc, edge))
            for entry in entries for edge, rows in entry.states.items() for row in rows for state in row}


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
