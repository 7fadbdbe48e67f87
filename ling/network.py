"""Series-parallel transistor networks of one CMOS stage."""

from dataclasses import dataclass, field


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Fet:
    gate: str
    fingers: int = 1
    width: float | None = None      # per finger; None takes the stage's


@dataclass(frozen=True)
class Series:
    parts: tuple                    # from the stage output towards the rail


@dataclass(frozen=True)
class Parallel:
    parts: tuple


def fet(gate, fingers=1, width=None):
    return Fet(gate, fingers, width)


def _wrap(part):
    if isinstance(part, str):
        return Fet(part)
    if isinstance(part, (Fet, Series, Parallel)):
        return part
    raise DescriptionError(f"not a transistor or network: {part!r}")


def series(*parts):
    if len(parts) < 2:
        raise DescriptionError("a series network needs two parts or more")
    return Series(tuple(_wrap(part) for part in parts))


def parallel(*parts):
    if len(parts) < 2:
        raise DescriptionError("a parallel network needs two parts or more")
    return Parallel(tuple(_wrap(part) for part in parts))


@dataclass(frozen=True)
class Device:
    name: str
    kind: str                       # "nmos" or "pmos"
    drain: str
    gate: str
    source: str
    width: float                    # per finger
    fingers: int


@dataclass
class Stage:
    output: str
    pulldown: object
    pullup: object
    devices: list = field(default_factory=list)

    def __post_init__(self):
        self.pulldown = _wrap(self.pulldown)
        self.pullup = _wrap(self.pullup)


def gates(network):
    if isinstance(network, Fet):
        return {network.gate}
    names = set()
    for part in network.parts:
        names |= gates(part)
    return names


def conducts(network, values, kind):
    """Whether the network conducts for the input values (switch level)."""
    if isinstance(network, Fet):
        if network.gate not in values:
            raise DescriptionError(f"no value for gate {network.gate}")
        level = values[network.gate]
        return bool(level) if kind == "nmos" else not level
    results = [conducts(part, values, kind) for part in network.parts]
    return all(results) if isinstance(network, Series) else any(results)


def resistance(network, width):
    """Worst series resistance, in units of 1/um, with one path on."""
    if isinstance(network, Fet):
        finger_width = network.width if network.width is not None else width
        if finger_width is None or finger_width <= 0 or network.fingers < 1:
            raise DescriptionError(f"device {network.gate} has no width")
        return 1.0 / (finger_width * network.fingers)
    values = [resistance(part, width) for part in network.parts]
    return sum(values) if isinstance(network, Series) else max(values)


def flatten(network, top, bottom, kind, width, prefix, counter):
    """Devices of a network between nodes top (output side) and bottom."""
    if isinstance(network, Fet):
        counter["device"] += 1
        letter = "N" if kind == "nmos" else "P"
        finger_width = network.width if network.width is not None else width
        return [Device(f"{letter}{counter['device']}", kind, top, network.gate, bottom,
                       finger_width, network.fingers)]
    devices = []
    if isinstance(network, Parallel):
        for part in network.parts:
            devices += flatten(part, top, bottom, kind, width, prefix, counter)
        return devices
    nodes = [top]
    for _ in network.parts[:-1]:
        counter["node"] += 1
        nodes.append(f"{prefix}{counter['node']}")
    nodes.append(bottom)
    for index, part in enumerate(network.parts):
        devices += flatten(part, nodes[index], nodes[index + 1], kind, width, prefix, counter)
    return devices
