"""Our cells beside the kit cells that stand for them, on extracted netlists
and in one bench form for both sides."""

import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import arcs as arc_rules
from . import characterise, logic
from .checks import LEF_MACRO, LEF_SIZE
from .characterise import (CORNERS, Bench, Fanout, Job, MeasurementError, Result, corner_lines, leakage,
                           run_jobs, subcircuit_ports)
from .kit import KitError, stdcell_folder
from .library import CELLS, cell as load_cell
from .network import DescriptionError

# One input edge and two loads for both sides: four inputs of the kit's
# smallest inverter, and a capacitor.
SLEW = 0.06                         # ns, 20% to 80%
FANOUT_CELL = "sg13g2_inv_1"
FANOUT_COUNT = 4
FANOUT_GATES = 0.0115               # pF, four times the kit Liberty's 2.87 fF, for the time step only
CAPACITOR = 0.02                    # pF
LOADS = ("fanout", "capacitor")

# ABC maps onto drive 1 only, as our cells are X1, and onto logic cells only.
MAPPING_CORNER = "typ_1p20V_25C"
NOT_MAPPED = ("*_2", "*_4", "*_8", "*_16", "sg13g2_dlygate*", "sg13g2_sighold", "sg13g2_antennanp")

ROOT = Path(__file__).resolve().parent.parent
KIT_FOLDER = Path("build/kit")
RESULTS = Path("build/compare")
CONFIG = "signoff/ling.toml"

# the figures of each side, in the order printed
KINDS = ("delay", "arc_delay", "transition", "energy", "capacitance", "leakage", "area")

_INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\)\s*;", re.M | re.S)
_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([\w\\\[\]]*)\s*\)")


class CompareError(RuntimeError):
    pass


# The kit's side

def function_module(cell):
    """The cell's functions as a Verilog module of the same pins."""
    ports = ", ".join([f"input {name}" for name in cell.inputs] + [f"output {name}" for name in cell.outputs])
    lines = [f"module {cell.name} ({ports});"]
    lines += [f"  assign {name} = {logic.to_verilog(tree)};" for name, tree in cell.trees.items()]
    return "\n".join(lines + ["endmodule", ""])


def mapping_script(cell, source, liberty, target):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in NOT_MAPPED)
    return (f"read_verilog {source}; synth -flatten -top {cell.name}; "
            f"abc -liberty {liberty} {dont_use}; opt_clean; write_verilog -noattr {target}")


def kit_liberty(corner=MAPPING_CORNER):
    path = stdcell_folder() / f"lib/sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise CompareError(f"the kit has no Liberty {path}")
    return path


def map_to_kit(cell, folder):
    """Yosys and ABC map the cell's function onto the kit; the mapped Verilog is written to folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source, target = folder / f"{cell.name}.function.v", folder / f"{cell.name}.v"
    source.write_text(function_module(cell))
    script = mapping_script(cell, source, kit_liberty(), target)
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CompareError("yosys is not installed") from error
    if result.returncode != 0 or not target.is_file():
        raise CompareError(f"yosys could not map {cell.name}: {(result.stderr or result.stdout).strip()[-400:]}")
    return target


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    nets: tuple                     # (pin, net) pairs


def read_mapping(text, cell):
    """The kit instances of a mapped module, each pin on a net of the module."""
    module = re.search(rf"^module\s+{re.escape(cell.name)}\b(.*?)^endmodule", text, re.M | re.S)
    if not module:
        raise CompareError(f"the mapping has no module {cell.name}")
    body = module.group(1)
    if re.search(r"^\s*assign\b", body, re.M):
        raise CompareError(f"the mapping of {cell.name} joins nets by assign, which the bench cannot wire")
    instances = []
    for kind, name, connections in _INSTANCE.findall(body):
        nets = tuple(_CONNECTION.findall(connections))
        if not nets or len(nets) != connections.count("."):
            raise CompareError(f"cannot read the connections of {name} ({kind}) in the mapping of {cell.name}")
        instances.append(Instance(kind, name, nets))
    statements = [line for line in body.split(";") if re.search(r"\bsg13g2_", line)]
    if not instances or len(instances) != len(statements):
        raise CompareError(f"cannot read every kit instance in the mapping of {cell.name}")
    driven = {net for instance in instances for _, net in instance.nets}
    missing = [name for name in cell.outputs if name not in driven]
    if missing:
        raise CompareError(f"the mapping of {cell.name} leaves {missing} undriven")
    return instances


def _net(name):
    return "n_" + re.sub(r"\W", "_", name)


@dataclass
class Equivalent:
    """The kit cells that stand for one of ours, as one subcircuit with our pins."""
    cell: object
    instances: list

    @property
    def name(self):
        return f"kit_{self.cell.name}"

    def __getattr__(self, attribute):
        # pins, function, legal line and states are our cell's
        if attribute in ("cell", "instances"):
            raise AttributeError(attribute)
        return getattr(self.cell, attribute)

    @property
    def kit_cells(self):
        return sorted({instance.cell for instance in self.instances})

    def subcircuit(self, ports):
        pins = set(self.cell.pins)
        lines = [f".subckt {self.name} {' '.join(self.cell.pins)}"]
        for instance in self.instances:
            nets = dict(instance.nets)
            nets.update(VDD="VDD", VSS="VSS")
            missing = [port for port in ports[instance.cell] if port not in nets]
            if missing:
                raise CompareError(f"{instance.name} ({instance.cell}) has no net for {missing}")
            wired = [nets[port] if nets[port] in pins else _net(nets[port]) for port in ports[instance.cell]]
            lines.append(f"x{instance.name.strip('_')} {' '.join(wired)} {instance.cell}")
        return "\n".join(lines + [".ends", ""])


def kit_netlist(name, folder=KIT_FOLDER):
    path = Path(folder, f"{name}.spice")
    if not path.is_file():
        raise CompareError(f"{path} is missing; run make extract first")
    return path


def equivalent(cell, folder=KIT_FOLDER):
    path = Path(folder, f"{cell.name}.v")
    if not path.is_file():
        raise CompareError(f"{path} is missing; run make extract first")
    return Equivalent(cell, read_mapping(path.read_text(), cell))


def prepare_kit(names, folder=KIT_FOLDER, config=CONFIG):
    """Map each cell onto the kit, and extract every kit cell that the mappings and the loads use."""
    kit_cells = {FANOUT_CELL}
    for name in names:
        cell = load_cell(name)
        mapped = map_to_kit(cell, folder)
        found = Equivalent(cell, read_mapping(mapped.read_text(), cell))
        kit_cells |= set(found.kit_cells)
        print(f"{name}: {' '.join(found.kit_cells)}")
    command = ["signoff", "extract", config, *sorted(kit_cells), "--to", str(Path(folder).resolve())]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CompareError(f"signoff extract failed: {(result.stderr or result.stdout).strip()[-400:]}")
    for name in sorted(kit_cells):
        kit_netlist(name, folder)


# Areas from the LEF of each side

def lef_areas(text):
    areas = {}
    for name, body in LEF_MACRO.findall(text):
        size = LEF_SIZE.search(body)
        if not size:
            raise CompareError(f"MACRO {name} has no SIZE")
        areas[name] = float(size.group(1)) * float(size.group(2))
    return areas


def kit_lef():
    path = stdcell_folder() / "lef/sg13g2_stdcell.lef"
    if not path.is_file():
        raise CompareError(f"the kit has no LEF {path}")
    return path


def area(names, lef_texts):
    areas = {}
    for text in lef_texts:
        areas.update(lef_areas(text))
    missing = [name for name in names if name not in areas]
    if missing:
        raise CompareError(f"no LEF gives the size of {missing}")
    return sum(areas[name] for name in names)


# Figures of one side

def worst(values, what):
    """The largest of the values; none at all is an error."""
    if not values:
        raise CompareError(f"no {what} was measured")
    return max(values)


def mean(values, what):
    if not values:
        raise CompareError(f"no {what} was measured")
    return sum(values) / len(values)


def jobs(cell, pin, load, gates=0.0):
    """One job for each state of the other driven inputs in which some output follows pin."""
    states = []
    for output in cell.outputs:
        for state, _ in arc_rules.sensitising(cell, pin, output):
            if state not in states:
                states.append(state)
    return [Job(state, SLEW, load, gates=gates) for state in states]


@dataclass
class Side:
    """The cell or its kit equivalent, as simulated."""
    cell: object                    # our Cell or an Equivalent
    netlist: Path                   # the cell's subcircuit and the fanout cell's
    fanout: Fanout
    models: list
    connected: set                  # input pins that reach a gate


@dataclass
class Runs:
    """What the runs of one side at one load gave, per output or pin."""
    delays: dict
    transitions: dict
    energies: dict
    charges: dict
    arcs: dict                      # (pin, output, window) -> (delay, state), the slowest state


def load_jobs(cell, load_name, chosen=None):
    """pin -> jobs at one load: every sensitising state, or only the chosen states in their windows."""
    load, gates = (0.0, FANOUT_GATES) if load_name == "fanout" else (CAPACITOR, 0.0)
    work = {}
    for pin in arc_rules.drivers(cell):
        every = jobs(cell, pin, load, gates)
        if chosen is None:
            work[pin] = every
            continue
        windows = chosen.get(pin, {})
        work[pin] = [replace(job, windows="".join(sorted(windows[job.state], reverse=True)))
                     for job in every if job.state in windows]
    return work


def simulate(side, corner, folder, load_name, work):
    """(pin, state, result) for each job of each pin, all in one deck."""
    fanout = side.fanout if load_name == "fanout" else None
    pairs = []
    for pin, pin_jobs in work.items():
        bench = Bench(side.cell, corner, side.netlist, pin, models=side.models, fanout=fanout)
        pairs += [(bench, job) for job in pin_jobs]
    if not pairs:
        return []
    results = run_jobs(pairs, Path(folder, load_name))
    return [(bench.pin, job.state, result) for (bench, job), result in zip(pairs, results)]


def gather(done, vdd):
    runs = Runs({}, {}, {}, {}, {})
    for pin, state, result in done:
        for (output, window), delay in result.delays.items():
            runs.delays.setdefault(output, []).append(delay)
            runs.transitions.setdefault(output, []).append(result.slews[output, window])
            runs.energies.setdefault(output, []).append(result.energy[window])
            if delay > runs.arcs.get((pin, output, window), (0.0, None))[0]:
                runs.arcs[pin, output, window] = (delay, state)
        for (moved, _), charge in result.charges.items():
            runs.charges.setdefault(moved, []).append(abs(charge) / vdd)
    return runs


def slowest_states(runs):
    """pin -> state -> the windows in which it was the slowest state of some arc."""
    chosen = {}
    for (pin, _, window), (_, state) in runs.arcs.items():
        chosen.setdefault(pin, {}).setdefault(state, set()).add(window)
    return chosen


def measure(side, corner, folder, screened):
    """Per output the worst delay and transition at each load and the mean
    energy, per arc the worst delay, per pin the largest capacitance, and the
    mean leakage over every legal state.

    screened holds every sensitising state at the typical corner and the
    fanout load. The other runs take only the states that were slowest
    there, for each arc and window: the capacitor load at every corner, and
    the fanout load at the other corners, where the energy is then the mean
    and the capacitance the largest over those states.
    """
    chosen = slowest_states(gather(screened, CORNERS[SCREEN_CORNER].vdd))
    figures = {"delay": {}, "arc_delay": {}, "transition": {}, "energy": {}, "capacitance": {}}
    for load_name in LOADS:
        if load_name == "fanout" and corner.name == SCREEN_CORNER:
            done = screened
        else:
            done = simulate(side, corner, folder, load_name, load_jobs(side.cell, load_name, chosen))
        runs = gather(done, corner.vdd)
        for output in side.cell.outputs:
            key = f"{output}/{load_name}"
            figures["delay"][key] = worst(runs.delays.get(output), f"delay to {output}")
            figures["transition"][key] = worst(runs.transitions.get(output), f"transition of {output}")
        for (pin, output, _), (delay, _) in sorted(runs.arcs.items()):
            key = f"{pin}>{output}/{load_name}"
            figures["arc_delay"][key] = max(delay, figures["arc_delay"].get(key, 0.0))
        if load_name == "fanout":
            for output in side.cell.outputs:
                figures["energy"][output] = mean(runs.energies.get(output), f"energy of {output}")
            for pin in side.cell.inputs:
                if pin in side.connected:
                    figures["capacitance"][pin] = worst(runs.charges.get(pin), f"capacitance of {pin}")
    found = leakage(side.cell, corner, side.netlist, Path(folder, "leakage"), models=side.models)
    figures["leakage"] = mean([watts for _, watts in found], "leakage")
    return figures


# The screen: every sensitising state of both sides at the typical corner
# and the fanout load, made once for the benches of both corners. signoff may
# run those side by side, so the screen comes in parts, one for each side and
# pin, each read or made under its own file lock.

SCREEN_CORNER = "typ_1p20V_25C"
SCREENS = RESULTS / "screen"
SCREEN_FORMAT = 1
SCREEN_POLL = 0.5                   # s between two tries of a held lock
SCREEN_POLLS = 7200                 # tries before a held part fails the bench


def screen_digest(cell, pair):
    """SHA-256 of the screen's inputs: both sides' netlists, the typical corner's model lines and the bench settings."""
    # The characteriser's source stands for the Bench's own settings, so that
    # any change to its decks makes the screen again.
    code = hashlib.sha256()
    for module in (characterise, arc_rules):
        code.update(Path(module.__file__).read_bytes())
    inputs = {"format": SCREEN_FORMAT, "cell": cell.name, "corner": SCREEN_CORNER,
              "netlists": {name: Path(side.netlist).read_text() for name, side in sorted(pair.items())},
              "models": corner_lines(CORNERS[SCREEN_CORNER]),
              "settings": {"slew": SLEW, "fanout": [FANOUT_CELL, FANOUT_COUNT, FANOUT_GATES],
                           "bench": code.hexdigest()}}
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


@dataclass
class Screen:
    runs: dict                      # side name -> [(pin, state, result)]
    digest: str
    made: list                      # the parts that this bench made, as "side pin"


def screen(cell, pair, folder, maker, store=SCREENS, polls=SCREEN_POLLS):
    """Both sides' runs of every sensitising state at the typical corner and the fanout load."""
    digest = screen_digest(cell, pair)
    work = load_jobs(cell, "fanout")
    store = Path(store, cell.name)
    store.mkdir(parents=True, exist_ok=True)

    def take(part, tries):
        name, pin = part
        return _screen_part(cell, pair[name], name, pin, work[pin], digest, folder, store, maker, tries)

    # the largest parts first, each made by whichever bench comes to it first
    parts = sorted(((name, pin) for name in pair for pin in work), key=lambda part: -len(work[part[1]]))
    found, made, held = {}, [], []
    for part in parts:
        done, new = take(part, 1)
        if done is None:
            held.append(part)
            continue
        found[part] = done
        if new:
            made.append(f"{part[0]} {part[1]}")

    # then the parts that the other bench was making
    for part in held:
        done, new = take(part, polls)
        if done is None:
            raise CompareError(f"{cell.name}: the screen of {part[0]} {part[1]} stayed locked by another bench "
                               f"for {polls} tries, {SCREEN_POLL} s apart ({_part_path(store, *part)})")
        found[part] = done
        if new:
            made.append(f"{part[0]} {part[1]}")
    return Screen({name: [row for pin in work for row in found[name, pin]] for name in pair}, digest, made)


def _part_path(store, name, pin):
    return Path(store, f"{name}.{pin}.json")


def _screen_part(cell, side, name, pin, pin_jobs, digest, folder, store, maker, polls):
    """The part's runs and whether this bench made them; no runs where another bench held its lock throughout."""
    path = _part_path(store, name, pin)
    with open(path.with_suffix(".lock"), "a") as lock:
        if not _lock(lock, polls):
            return None, False
        done = read_part(path, digest, cell, pin, pin_jobs)
        if done is not None:
            return done, False
        typical = CORNERS[SCREEN_CORNER]
        side = replace(side, models=corner_lines(typical))
        done = simulate(side, typical, Path(folder, name, pin), "fanout", {pin: pin_jobs})
        write_part(path, digest, cell, name, pin, maker, done)
        return done, True


def _lock(handle, polls):
    for attempt in range(polls):
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return True
        except BlockingIOError:
            if attempt + 1 < polls:
                time.sleep(SCREEN_POLL)
    return False


def write_part(path, digest, cell, name, pin, maker, done):
    rows = []
    for _, state, result in done:
        windows = {}
        for window in sorted(result.energy):
            windows[window] = {
                "delays": {output: delay for (output, moved), delay in result.delays.items() if moved == window},
                "slews": {output: slew for (output, moved), slew in result.slews.items() if moved == window},
                "energy": result.energy[window],
                "charges": {source: charge for (source, moved), charge in result.charges.items() if moved == window}}
        rows.append({"state": [list(pair) for pair in state], "windows": windows})
    document = {"format": SCREEN_FORMAT, "digest": digest, "cell": cell.name, "side": name, "pin": pin,
                "corner": SCREEN_CORNER, "made_by": maker, "rows": rows}

    # a whole file or none, for a bench that reads it after a crash
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(document, indent=1) + "\n")
    os.replace(temporary, path)


def read_part(path, digest, cell, pin, pin_jobs):
    """The part's runs; none where there is no file or its digest is another's.

    A file that cannot be read whole is an error, not a screen to make again,
    since nothing here writes one.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None
    try:
        document = json.loads(text)
    except ValueError as error:
        raise CompareError(f"the screen {path} is garbled ({error}); delete it to make it again") from error
    if not isinstance(document, dict) or not isinstance(document.get("digest"), str):
        raise CompareError(f"the screen {path} has no digest; delete it to make it again")
    if document["digest"] != digest:
        return None
    try:
        return _part_runs(document, cell, pin, pin_jobs)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise CompareError(f"the screen {path} is incomplete or garbled ({error}); "
                           "delete it to make it again") from error


def _part_runs(document, cell, pin, pin_jobs):
    if document["format"] != SCREEN_FORMAT or document["cell"] != cell.name or document["pin"] != pin:
        raise ValueError(f"it is not the format {SCREEN_FORMAT} screen of {cell.name} {pin}")
    moved = [pin] + [follower for follower, leader in arc_rules.pairs(cell).items() if leader == pin]
    following = {output: {state for state, _ in arc_rules.sensitising(cell, pin, output)} for output in cell.outputs}
    rows = {}
    for row in document["rows"]:
        state = tuple((str(name), int(level)) for name, level in row["state"])
        if state in rows:
            raise ValueError(f"the state {arc_rules.when_text(state)} is there twice")
        rows[state] = row
    expected = [job.state for job in pin_jobs]
    if set(rows) != set(expected):
        missing = [arc_rules.when_text(state) for state in expected if state not in rows]
        raise ValueError(f"its states differ from the {len(expected)} sensitising states, missing {missing[:3]}")

    done = []
    for state in expected:
        outputs = sorted(output for output in cell.outputs if state in following[output])
        result = Result(levels={})
        for window in "rf":
            figures = rows[state]["windows"][window]
            for kind, into in (("delays", result.delays), ("slews", result.slews)):
                if sorted(figures[kind]) != outputs:
                    raise ValueError(f"{kind} of {arc_rules.when_text(state)}, {window}: "
                                     f"{sorted(figures[kind])} and not {outputs}")
                for output in outputs:
                    into[output, window] = _number(figures[kind][output], kind, plausible=True)
            result.energy[window] = _number(figures["energy"], "energy")
            if sorted(figures["charges"]) != sorted(moved):
                raise ValueError(f"charges of {arc_rules.when_text(state)}, {window}: {sorted(figures['charges'])}")
            for name in moved:
                result.charges[name, window] = _number(figures["charges"][name], "charge")
        done.append((pin, state, result))
    return done


def _number(value, what, plausible=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is no number")
    if plausible and not 0 < value < 1e-7:
        raise ValueError(f"{what} {value!r} s is not plausible")
    return float(value)


def ratios(ours, kit):
    """ours / kit for every figure that both sides have."""
    result = {}
    for kind in KINDS:
        if kind not in ours or kind not in kit:
            raise CompareError(f"the figures lack {kind}")
        if isinstance(ours[kind], dict):
            missing = sorted(set(kit[kind]) - set(ours[kind]))
            if missing:
                raise CompareError(f"our {kind} lacks {missing}")
            result[kind] = {key: _ratio(ours[kind][key], kit[kind][key], f"{kind} {key}")
                            for key in sorted(kit[kind])}
        else:
            result[kind] = _ratio(ours[kind], kit[kind], kind)
    return result


def _ratio(ours, kit, what):
    for value in (ours, kit):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise CompareError(f"{what}: {value!r} is no positive figure")
    return ours / kit


# The bench that signoff runs

def signoff_corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if name not in CORNERS:
        raise CompareError(f"SIGNOFF_CORNER {name!r} is none of {sorted(CORNERS)}")
    corner = CORNERS[name]
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None or abs(float(vdd) - corner.vdd) > 1e-9:
        raise CompareError(f"SIGNOFF_VDD {vdd!r} is not the corner's {corner.vdd} V")
    return corner


def _environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise CompareError(f"{name} names no file ({value!r})")
    return Path(value)


def _subcircuit_text(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise CompareError(f"{path} has no subcircuit {name}")
    return match.group(0)


def _connected(subcircuit, inputs):
    """Input pins that appear on some line of the subcircuit's body."""
    body = subcircuit.split("\n", 1)[1] if "\n" in subcircuit else ""
    words = set(re.findall(r"[\w]+", body))
    return {pin for pin in inputs if pin in words}


def sides(cell, our_netlist, models, folder, kit_folder=KIT_FOLDER):
    """Our cell and its kit equivalent, each with its netlist written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fanout_path = kit_netlist(FANOUT_CELL, kit_folder)
    fanout_text = _subcircuit_text(fanout_path, FANOUT_CELL)
    fanout = Fanout(FANOUT_CELL, tuple(subcircuit_ports(fanout_path, FANOUT_CELL)), "A", FANOUT_COUNT)

    ours_text = _subcircuit_text(our_netlist, cell.name)
    ours_path = folder / "ours.spice"
    ours_path.write_text(f"* {cell.name} as extracted, and the fanout cell\n{ours_text}\n{fanout_text}\n")

    kit = equivalent(cell, kit_folder)
    texts, ports = {FANOUT_CELL: fanout_text}, {}
    for name in kit.kit_cells:
        path = kit_netlist(name, kit_folder)
        texts[name] = _subcircuit_text(path, name)
        ports[name] = subcircuit_ports(path, name)
    wrapper = kit.subcircuit(ports)
    kit_path = folder / "kit.spice"
    kit_path.write_text(f"* {cell.name}'s kit equivalent, from the kit cells as extracted\n"
                        + "\n".join(texts[name] for name in sorted(texts)) + "\n" + wrapper)

    return (Side(cell, ours_path, fanout, models, _connected(ours_text, cell.inputs)),
            Side(kit, kit_path, fanout, models, _connected(wrapper, cell.inputs)))


def compare(cell, corner, our_netlist, models, folder, kit_folder=KIT_FOLDER, lef_texts=None, screens=SCREENS):
    ours, kit = sides(cell, our_netlist, models, folder, kit_folder)
    screened = screen(cell, {"ours": ours, "kit": kit}, Path(folder, "screen"), corner.name, screens)
    figures = {"ours": measure(ours, corner, Path(folder, "ours"), screened.runs["ours"]),
               "kit": measure(kit, corner, Path(folder, "kit"), screened.runs["kit"]),
               "screen": {"digest": screened.digest, "made": screened.made}}
    lef_texts = lef_texts if lef_texts is not None else _lef_texts(cell)
    figures["ours"]["area"] = area([cell.name], lef_texts)
    figures["kit"]["area"] = area([instance.cell for instance in kit.cell.instances], lef_texts)
    figures["kit_cells"] = [instance.cell for instance in kit.cell.instances]
    figures["ratio"] = ratios(figures["ours"], figures["kit"])
    return figures


def _lef_texts(cell):
    ours = Path("build/lef", f"{cell.name}.lef")
    if not ours.is_file():
        raise CompareError(f"{ours} is missing; run make views first")
    return [ours.read_text(), kit_lef().read_text()]


# A wider stage, as a netlist

_SIZE_PARAMETER = re.compile(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)([a-zA-Z]?)")


def scaled_stage(text, stage, factor):
    """The extracted netlist with every device of one stage factor times as wide.

    A device belongs to the stage when its drain or source is the stage's
    output or one of its inner nodes. Diffusion areas and perimeters scale
    with the width; the wiring stays as drawn, so this models a stage with
    more fingers, not its layout.
    """
    if not factor > 0:
        raise CompareError(f"a stage cannot be scaled by {factor}")
    own = re.compile(rf"{re.escape(stage)}(_[np]\d+)?", re.I)
    lines, scaled = [], 0
    for line in text.splitlines():
        parts = line.split()
        if line[:1] in "Xx" and len(parts) > 5 and (own.fullmatch(parts[1]) or own.fullmatch(parts[3])):
            line = _SIZE_PARAMETER.sub(
                lambda match: f"{match.group(1)}={float(match.group(2)) * factor:.6g}{match.group(3)}", line)
            scaled += 1
        lines.append(line)
    if not scaled:
        raise CompareError(f"the netlist has no device of stage {stage}")
    return "\n".join(lines) + "\n"


def scaled(name, stage, factor, corner_name, folder=RESULTS / "scaled"):
    """Our cell with one stage scaled, against the kit, outside signoff."""
    cell = load_cell(name)
    if stage not in {each.output for each in cell.stages}:
        raise CompareError(f"{name} has no stage {stage}")
    if corner_name not in CORNERS:
        raise CompareError(f"no corner {corner_name}")
    corner = CORNERS[corner_name]
    work = Path(folder, f"{name}.{stage}.{factor:g}.{corner_name}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{name}.spice"
    netlist.write_text(scaled_stage(Path("build/extracted", f"{name}.spice").read_text(), stage, factor))
    figures = compare(cell, corner, netlist, corner_lines(corner), work, screens=work / "screen")
    Path(work, "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    print("\n".join(printed(figures)))


# Units as printed: ps, fJ, fF, nW, um2
SCALES = {"delay": 1e12, "arc_delay": 1e12, "transition": 1e12, "energy": 1e15, "capacitance": 1e15, "leakage": 1e9, "area": 1.0}


def printed(figures):
    """Lines of name = number: each side's figures, and one ratio line per output or pin under the kind's name."""
    lines = []
    for side in ("ours", "kit"):
        for kind in KINDS:
            value = figures[side][kind]
            if isinstance(value, dict):
                lines += [f"{side}_{kind}_{_label(key)} = {value[key] * SCALES[kind]:.6g}" for key in sorted(value)]
            else:
                lines.append(f"{side}_{kind} = {value * SCALES[kind]:.6g}")
    for kind in KINDS:
        value = figures["ratio"][kind]
        values = [value[key] for key in sorted(value)] if isinstance(value, dict) else [value]
        lines += [f"{kind}_ratio = {number:.4f}" for number in values]
    return lines


def _label(key):
    return re.sub(r"\W", "_", key)


def bench(name):
    cell = load_cell(name)
    corner = signoff_corner()
    header = _environment_path("SIGNOFF_HEADER")
    netlist = _environment_path("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="compare."))
    figures = compare(cell, corner, netlist, [f'.include "{header.resolve()}"'], folder)
    RESULTS.mkdir(parents=True, exist_ok=True)
    Path(RESULTS, f"{name}.{corner.name}.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    print("\n".join(printed(figures)))


# The tables of the comparison notes

def read_results(names, corners, folder=RESULTS):
    results = {}
    for name in names:
        for corner in corners:
            path = Path(folder, f"{name}.{corner}.json")
            try:
                figures = json.loads(path.read_text())
            except OSError as error:
                raise CompareError(f"{path} is missing; signoff's bench for {name} has not run") from error
            except ValueError as error:
                raise CompareError(f"{path} is not readable JSON: {error}") from error
            for side in ("ours", "kit"):
                if not isinstance(figures.get(side), dict) or set(KINDS) - set(figures[side]):
                    raise CompareError(f"{path} lacks figures of {side}")
            figures["ratio"] = ratios(figures["ours"], figures["kit"])
            results[name, corner] = figures
    return results


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _three(figures, kind, key, scale, digits=0):
    ours, kit = figures["ours"][kind], figures["kit"][kind]
    if key is not None:
        ours, kit = ours.get(key), kit.get(key)
    if ours is None or kit is None:
        return [f"{ours * scale:.{digits}f}" if ours else "", f"{kit * scale:.{digits}f}" if kit else "", ""]
    return [f"{ours * scale:.{digits}f}", f"{kit * scale:.{digits}f}", f"{ours / kit:.2f}"]


def tables(results, names, corners):
    """Markdown tables: outputs, arcs, pins and cells, ours beside the kit's."""
    lines = ["### Outputs", "",
             _row(["Cell", "Output", "Corner", "Delay, fanout (ps)", "Kit", "Ratio", "Delay, 20 fF (ps)", "Kit",
                   "Ratio", "Transition, 20 fF (ps)", "Kit", "Ratio", "Energy, fanout (fJ)", "Kit", "Ratio"]),
             _row(["---"] * 3 + ["---:"] * 12)]
    for name in names:
        for output in load_cell(name).outputs:
            for corner in corners:
                figures = results[name, corner]
                lines.append(_row([f"`{name}`", f"`{output}`", corner]
                                  + _three(figures, "delay", f"{output}/fanout", 1e12)
                                  + _three(figures, "delay", f"{output}/capacitor", 1e12)
                                  + _three(figures, "transition", f"{output}/capacitor", 1e12)
                                  + _three(figures, "energy", output, 1e15, 1)))
    lines += ["", "### Arcs, at the fanout load", "",
              _row(["Cell", "Arc", "Corner", "Delay (ps)", "Kit", "Ratio"]), _row(["---"] * 3 + ["---:"] * 3)]
    for name in names:
        keys = sorted(key for key in results[name, corners[0]]["ours"]["arc_delay"] if key.endswith("/fanout"))
        for key in keys:
            arc = key.split("/")[0].replace(">", " to ")
            for corner in corners:
                lines.append(_row([f"`{name}`", arc, corner] + _three(results[name, corner], "arc_delay", key, 1e12)))
    lines += ["", "### Input pins, at the fanout load", "",
              _row(["Cell", "Pin", "Corner", "Capacitance (fF)", "Kit", "Ratio"]), _row(["---"] * 3 + ["---:"] * 3)]
    for name in names:
        for pin in load_cell(name).inputs:
            for corner in corners:
                figures = results[name, corner]
                if pin not in figures["ours"]["capacitance"]:
                    raise CompareError(f"{name} {pin} has no capacitance at {corner}")
                lines.append(_row([f"`{name}`", f"`{pin}`", corner]
                                  + _three(figures, "capacitance", pin, 1e15, 1)))
    lines += ["", "### Cells", "",
              _row(["Cell", "Corner", "Kit cells", "Area (um2)", "Kit", "Ratio", "Leakage (nW)", "Kit", "Ratio"]),
              _row(["---"] * 3 + ["---:"] * 6)]
    for name in names:
        for corner in corners:
            figures = results[name, corner]
            kit_cells = ", ".join(f"`{kit_cell}`" for kit_cell in figures.get("kit_cells", []))
            lines.append(_row([f"`{name}`", corner, kit_cells] + _three(figures, "area", None, 1.0, 1)
                              + _three(figures, "leakage", None, 1e9, 3)))
    return "\n".join(lines) + "\n"


def report(folder=RESULTS):
    names, corners = sorted(CELLS), list(CORNERS)
    text = ("<!-- Written by python -m ling.compare report from the results of signoff's compare benches. -->\n\n"
            + tables(read_results(names, corners, folder), names, corners))
    Path(folder, "report.md").write_text(text)
    print(f"wrote {Path(folder, 'report.md')}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ling.compare")
    commands = parser.add_subparsers(dest="command", required=True)
    kit = commands.add_parser("kit", help="map the cells onto the kit and extract the kit cells")
    kit.add_argument("cells", nargs="*")
    one = commands.add_parser("bench", help="one cell at signoff's corner, as a bench of signoff run")
    one.add_argument("cell")
    commands.add_parser("report", help="the comparison tables, from the benches' results in build/compare")
    wider = commands.add_parser("scaled", help="one cell with one stage made wider, against the kit")
    wider.add_argument("cell")
    wider.add_argument("stage")
    wider.add_argument("factor", type=float)
    wider.add_argument("--corner", default=MAPPING_CORNER)
    options = parser.parse_args(arguments)
    try:
        if options.command == "kit":
            prepare_kit(options.cells or sorted(CELLS))
        elif options.command == "bench":
            bench(options.cell)
        elif options.command == "scaled":
            scaled(options.cell, options.stage, options.factor, options.corner)
        else:
            report()
    except (CompareError, MeasurementError, DescriptionError, KitError, OSError) as error:
        print(f"ling.compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
