"""One library cell: pins, function, stages, sizes and rows."""

import itertools
from dataclasses import dataclass, field

from . import logic
from .network import DescriptionError, Stage, conducts, flatten, gates

# sg13g2_inv_1, the reference of the sizing rule
INVERTER_NMOS_WIDTH = 0.74
INVERTER_PMOS_WIDTH = 1.12
SIZING_FACTOR = 2.0

MAX_NMOS_FINGER = 0.74
MAX_PMOS_FINGER = 1.12
LENGTH = 0.13

SUPPLIES = ("VDD", "VSS")


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict                   # output pin -> function
    stages: list
    nmos_width: float
    pmos_width: float
    rows: object
    legal: str | None = None
    about: str = ""
    devices: list = field(default_factory=list)

    def __post_init__(self):
        if not self.name.startswith("ling_"):
            raise DescriptionError(f"{self.name}: a ling cell's name starts with ling_")
        self.trees = {}
        for pin_name, function in self.outputs.items():
            tree = logic.parse(function)
            unknown = logic.names(tree) - set(self.inputs)
            if unknown:
                raise DescriptionError(f"{self.name}: {pin_name} reads unknown pins {sorted(unknown)}")
            self.trees[pin_name] = tree
        if self.legal:
            self.legal_tree = logic.parse(self.legal)
        if not 0 < self.nmos_width <= MAX_NMOS_FINGER:
            raise DescriptionError(f"{self.name}: NMOS finger of {self.nmos_width} um is out of range")
        if not 0 < self.pmos_width <= MAX_PMOS_FINGER:
            raise DescriptionError(f"{self.name}: PMOS finger of {self.pmos_width} um is out of range")
        self.devices = self._devices()

    @property
    def pins(self):
        return list(self.outputs) + list(self.inputs) + list(SUPPLIES)

    def _devices(self):
        known = set(self.inputs) | {stage.output for stage in self.stages}
        outputs = [stage.output for stage in self.stages]
        if len(set(outputs)) != len(outputs):
            raise DescriptionError(f"{self.name}: two stages drive one node")
        missing = set(self.outputs) - set(outputs)
        if missing:
            raise DescriptionError(f"{self.name}: no stage drives {sorted(missing)}")
        devices = []
        counter = {"device": 0, "node": 0}
        for stage in self.stages:
            if not isinstance(stage, Stage):
                raise DescriptionError(f"{self.name}: not a stage: {stage!r}")
            stage.devices = []
            for network, kind, rail, width, suffix in (
                    (stage.pulldown, "nmos", "VSS", self.nmos_width, "n"),
                    (stage.pullup, "pmos", "VDD", self.pmos_width, "p")):
                unknown = gates(network) - known
                if unknown:
                    raise DescriptionError(f"{self.name}: stage {stage.output} has unknown gates {sorted(unknown)}")
                counter["node"] = 0
                stage.devices += flatten(network, stage.output, rail, kind, width, f"{stage.output}_{suffix}", counter)
            devices += stage.devices
        for device in devices:
            limit = MAX_NMOS_FINGER if device.kind == "nmos" else MAX_PMOS_FINGER
            if not 0 < device.width <= limit + 1e-9:
                raise DescriptionError(f"{self.name}: {device.name} finger of {device.width} um is out of range")
        return devices

    def resolve(self, values):
        """Every stage's output for the input values, by switch level."""
        nodes = dict(values)
        for stage in self.stages:
            down = conducts(stage.pulldown, nodes, "nmos")
            up = conducts(stage.pullup, nodes, "pmos")
            if down == up:
                raise DescriptionError(f"{self.name}: stage {stage.output} fights or floats at {values}")
            nodes[stage.output] = 0 if down else 1
        return nodes

    def vectors(self):
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, levels))
            if self.legal and not logic.evaluate(self.legal_tree, values):
                continue
            yield values
