"""Pins and wires of a cell, placed and routed on the Metal1 track grid from the cell's rows."""

import heapq
import math
from collections import Counter
from dataclasses import dataclass, field

from . import template
from .network import DescriptionError

SUPPLIES = ("VSS", "VDD")

# router bounds and costs
ITERATIONS = 60
HISTORY_STEP = 300
PRESENT_GROWTH = 1.6
CONTACT_COST = 300
POLY_FACTOR = 3
PIN_TRIES = 4
FREE_COLUMNS = 4

# Metal1 tracks for wires, without the two beside the rails, which are too close to them
TRACKS = tuple(range(2, 8))


class RouteError(DescriptionError):
    pass


class Collision(RouteError):
    def __init__(self, message, places, x=None, net=None):
        super().__init__(message)
        self.places = places
        self.net = net              # a net that cannot reach a terminal at all
        self.x = x                  # um, the middle of each colliding resource


def nm(value):
    return int(round(value * 1000))


def distance(first, second):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


def touching(first, second):
    return distance(first, second) == 0


@dataclass
class Resource:
    index: int
    kind: str
    place: tuple
    shapes: tuple                   # (layer, box) in nm
    cost: float
    neighbours: list = field(default_factory=list)
    leaf: bool = False              # a contact onto diffusion: an end of a path, never a way through


@dataclass
class Terminal:
    net: str
    name: str
    resources: tuple
    fixed: bool                     # already drawn, so all of it belongs to the net


@dataclass
class Region:
    row: str
    net: str
    columns: list                   # (column index, "left" or "right")


def regions(columns):
    """Diffusion of one net that is joined without a contact: adjacent halves, or
    halves across a gate column that the row leaves empty."""
    found = []
    for row in ("n", "p"):
        current = None
        for column in columns:
            token = column.token(row)
            if column.kind == "gate":
                if token != "." and current is not None:
                    found.append(current)
                    current = None
                continue
            if token == ".":
                if current is not None:
                    found.append(current)
                current = None
                continue
            halves = token.split("|")
            if current is not None and current.net == halves[0]:
                current.columns.append((column.index, "left"))
            else:
                if current is not None:
                    found.append(current)
                current = Region(row, halves[0], [(column.index, "left")])
            if len(halves) == 2:
                found.append(current)
                current = Region(row, halves[1], [(column.index, "right")])
        if current is not None:
            found.append(current)
    return found


def gates(columns):
    """(net, gate column index, rows) of every gate; a gate of one net in both rows is one poly."""
    found = []
    for column in columns:
        if column.kind != "gate":
            continue
        if column.n != "." and column.n == column.p:
            found.append((column.n, column.index, ("n", "p")))
            continue
        for row in ("n", "p"):
            if column.token(row) != ".":
                found.append((column.token(row), column.index, (row,)))
    return found


def needs_contact(found_regions, columns, pins):
    """Numbers of the regions that need a contact: all but a node between two devices in series."""
    counts = Counter(region.net for region in found_regions)
    gate_nets = {net for net, _, _ in gates(columns)}
    return {number for number, region in enumerate(found_regions)
            if region.net in SUPPLIES or region.net in pins or region.net in gate_nets or counts[region.net] > 1}


class Grid:
    """Routing resources of one cell over GatPoly, contacts and Metal1."""

    def __init__(self, layout, pins):
        self.layout = layout
        self.rules = layout.rules
        self.pins = list(pins)
        self.width = nm(layout.width)
        self.resources = []
        self.fixed = []             # (net, layer, box)
        self.spaces = {"Metal1": nm(self.rules.metal1_space), "GatPoly": nm(self.rules.poly_space),
                       "Cont": nm(self.rules.contact_space)}
        self.edge_margin = max(self.spaces["Metal1"], self.spaces["GatPoly"]) // 2
        self._levels()
        self._metal()
        self._poly()
        self.regions = regions(layout.columns)
        self.contacted = needs_contact(self.regions, layout.columns, self.pins)
        self._contacts()
        self._fixed()
        self.terminal_x = self._terminal_x()

    # geometry of the grid

    def _levels(self):
        r = self.rules
        layout = self.layout
        self.metal_y = [0] + [nm(track * template.METAL1_PITCH) for track in TRACKS] + [nm(template.HEIGHT)]
        n_band = tuple(nm(value) for value in layout.n_band)
        p_band = tuple(nm(value) for value in layout.p_band)
        self.n_band, self.p_band = n_band, p_band
        # A contact sits on a track, or as near to it as its row allows while
        # its pad still covers the track's wire.
        inset = nm(r.activ_contact_enclosure + r.contact_size / 2)
        reach = nm(r.metal1_endcap + r.contact_size / 2 - r.metal1_width / 2)
        self.contact_at = {}
        for row, band in (("n", n_band), ("p", p_band)):
            for y in self.metal_y[1:-1]:
                nearest = min(max(y, band[0] + inset), band[1] - inset)
                if abs(nearest - y) <= reach:
                    self.contact_at[row, y] = nearest
        self.contact_y = {row: [y for other, y in sorted(self.contact_at) if other == row] for row in ("n", "p")}
        if not self.contact_y["n"] or not self.contact_y["p"]:
            raise RouteError(f"{layout.name}: a diffusion row holds no contact on a Metal1 track")
        half_contact = nm(r.contact_size / 2)
        low = n_band[1] + nm(r.poly_contact_activ_space) + half_contact
        high = p_band[0] - nm(r.poly_contact_activ_space) - half_contact
        self.gate_contact_y = [y for y in self.metal_y if low <= y <= high]
        if not self.gate_contact_y:
            raise RouteError(f"{layout.name}: no Metal1 track between the rows can hold a gate contact")
        half_poly = nm(r.poly_width / 2)
        bar_n = n_band[1] + nm(r.poly_activ_space) + half_poly
        bar_p = p_band[0] - nm(r.poly_activ_space) - half_poly
        self.poly_y = sorted({bar_n, *self.gate_contact_y, bar_p})
        # poly channels under the N row and over the P row, where the rows leave room
        if layout.rows.channel_n:
            self.poly_y.insert(0, nm(layout.tracks["channel_n"]))
        if layout.rows.channel_p:
            self.poly_y.append(nm(layout.tracks["channel_p"]))

        xs = set()
        for column in layout.columns:
            xs.add(nm(column.x))
            if column.x_right is not None:
                xs.add(nm(column.x_right))
        sites = round(layout.width / template.SITE_WIDTH)
        xs |= {nm(k * template.SITE_WIDTH) for k in range(1, sites)}
        half_metal = nm(r.metal1_width / 2)
        self.metal_x = sorted(x for x in xs if self.edge_margin + half_metal <= x <= self.width - self.edge_margin
                              - half_metal)
        self.gate_x = [(column.index, nm(column.x)) for column in layout.columns if column.kind == "gate"]

    def add(self, kind, place, shapes, cost, leaf=False):
        resource = Resource(len(self.resources), kind, place, tuple(shapes), cost, leaf=leaf)
        self.resources.append(resource)
        return resource

    @staticmethod
    def join(first, second):
        first.neighbours.append(second.index)
        second.neighbours.append(first.index)

    def _metal(self):
        half = nm(self.rules.metal1_width / 2)
        self.metal_node = {}
        for x in self.metal_x:
            for y in self.metal_y:
                self.metal_node[x, y] = self.add("metal", (x, y), [("Metal1", (x - half, y - half, x + half, y + half))],
                                                 1)
        for y in self.metal_y:
            if y in (self.metal_y[0], self.metal_y[-1]):
                continue
            for left, right in zip(self.metal_x, self.metal_x[1:]):
                edge = self.add("metal_edge", (left, y, right, y),
                                [("Metal1", (left - half, y - half, right + half, y + half))], right - left)
                self.join(self.metal_node[left, y], edge)
                self.join(edge, self.metal_node[right, y])
        for x in self.metal_x:
            for low, high in zip(self.metal_y, self.metal_y[1:]):
                edge = self.add("metal_edge", (x, low, x, high),
                                [("Metal1", (x - half, low - half, x + half, high + half))], high - low)
                self.join(self.metal_node[x, low], edge)
                self.join(edge, self.metal_node[x, high])

    def _poly(self):
        half = nm(self.rules.poly_width / 2)
        self.poly_node = {}
        for index, x in self.gate_x:
            for y in self.poly_y:
                self.poly_node[index, y] = self.add("poly", (x, y),
                                                    [("GatPoly", (x - half, y - half, x + half, y + half))], 0)
        for y in self.poly_y:
            for (left_index, left), (right_index, right) in zip(self.gate_x, self.gate_x[1:]):
                edge = self.add("poly_edge", (left, y, right, y),
                                [("GatPoly", (left - half, y - half, right + half, y + half))],
                                POLY_FACTOR * (right - left))
                self.join(self.poly_node[left_index, y], edge)
                self.join(edge, self.poly_node[right_index, y])
        columns = {column.index: column for column in self.layout.columns}
        for index, x in self.gate_x:
            for low, high in zip(self.poly_y, self.poly_y[1:]):
                # across a row only on that row's own gate, which the poly already covers
                crossed = [row for row, band in (("n", self.n_band), ("p", self.p_band)) if low < band[0] < high]
                if any(columns[index].token(row) == "." for row in crossed):
                    continue
                edge = self.add("poly_edge", (x, low, x, high),
                                [("GatPoly", (x - half, low - half, x + half, high + half))],
                                POLY_FACTOR * (high - low))
                self.join(self.poly_node[index, low], edge)
                self.join(edge, self.poly_node[index, high])

    # nets on the diffusion rows

    def gates(self):
        return gates(self.layout.columns)

    def _x(self, index, half):
        column = self.layout.columns[index]
        return nm(column.x_right if half == "right" else column.x)

    def _contacts(self):
        r = self.rules
        half = nm(r.contact_size / 2)
        pad = half + nm(r.metal1_endcap)
        self.region_contacts = {}
        for number, region in enumerate(self.regions):
            if number not in self.contacted:
                continue
            found = []
            for index, side in region.columns:
                x = self._x(index, side)
                if x not in self.metal_x:
                    continue
                for y in self.contact_y[region.row]:
                    middle = self.contact_at[region.row, y]
                    resource = self.add("contact", (index, side, x, y),
                                        [("Cont", (x - half, middle - half, x + half, middle + half)),
                                         ("Metal1", (x - pad, middle - pad, x + pad, middle + pad))], CONTACT_COST,
                                        leaf=True)
                    self.join(resource, self.metal_node[x, y])
                    found.append(resource.index)
            if not found:
                raise RouteError(f"{self.layout.name}: {region.net} on the {region.row.upper()} row at column "
                                 f"{region.columns[0][0]} has no place for a contact")
            self.region_contacts[number] = found

        poly_pad = half + nm(r.poly_contact_enclosure)
        self.gate_contacts = {}
        for index, x in self.gate_x:
            if x not in self.metal_x:
                continue
            for y in self.gate_contact_y:
                resource = self.add("gate_contact", (index, x, y),
                                    [("Cont", (x - half, y - half, x + half, y + half)),
                                     ("GatPoly", (x - poly_pad, y - poly_pad, x + poly_pad, y + poly_pad)),
                                     ("Metal1", (x - pad, y - pad, x + pad, y + pad))], CONTACT_COST)
                self.join(resource, self.poly_node[index, y])
                self.join(resource, self.metal_node[x, y])
                self.gate_contacts[index, y] = resource

    # shapes that are there before routing

    def _fixed(self):
        r = self.rules
        width = self.width
        for net, rail in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
            self.fixed.append((net, "Metal1", (-10 ** 6, nm(rail[0]), width + 10 ** 6, nm(rail[1]))))
        half = nm(r.poly_width / 2)
        endcap = nm(r.poly_endcap)
        self.gate_terminals = []
        for net, index, rows in self.gates():
            x = dict(self.gate_x)[index]
            bottom = (self.n_band[0] if "n" in rows else self.p_band[0]) - endcap
            top = (self.p_band[1] if "p" in rows else self.n_band[1]) + endcap
            box = (x - half, bottom, x + half, top)
            self.fixed.append((net, "GatPoly", box))
            inside = [self.poly_node[index, y].index for y in self.poly_y if bottom <= y <= top]
            self.gate_terminals.append(Terminal(net, f"gate of column {index}", tuple(inside), True))

    def _terminal_x(self):
        found = set()
        for number in self.contacted:
            region = self.regions[number]
            found |= {(region.net, self._x(index, half)) for index, half in region.columns}
        found |= {(net, dict(self.gate_x)[index]) for net, index, _ in self.gates()}
        return sorted(found)

    def contact_places(self):
        """(net, Metal1 pad) of every place where a net may take a contact."""
        found = []
        for number, indices in sorted(self.region_contacts.items()):
            for index in indices:
                found.append((self.regions[number].net, self._metal_of(index)))
        nets = {index: net for net, index, _ in self.gates()}
        for (index, _), resource in sorted(self.gate_contacts.items()):
            if index in nets:
                found.append((nets[index], self._metal_of(resource.index)))
        return found

    def _metal_of(self, index):
        return next(box for layer, box in self.resources[index].shapes if layer == "Metal1")

    def fix_pin(self, net, box):
        self.fixed.append((net, "Metal1", box))
        inside = []
        for resource in self.resources:
            if resource.kind not in ("metal", "metal_edge"):
                continue
            (_, shape), = resource.shapes
            if box[0] <= shape[0] and shape[2] <= box[2] and box[1] <= shape[1] and shape[3] <= box[3]:
                inside.append(resource.index)
        if not inside:
            raise RouteError(f"{self.layout.name}: pin {net} covers no grid node")
        return Terminal(net, f"pin {net}", tuple(inside), True)

    # conflicts

    def conflicts(self):
        """Resource index -> indices of the resources that no other net may use beside it."""
        cell = 600
        buckets = {}
        for resource in self.resources:
            for layer, box in resource.shapes:
                for key in self._keys(layer, box, cell):
                    buckets.setdefault(key, set()).add(resource.index)
        found = {resource.index: set() for resource in self.resources}
        for resource in self.resources:
            for layer, box in resource.shapes:
                for key in self._keys(layer, box, cell):
                    for other in buckets.get(key, ()):
                        if other == resource.index or other in found[resource.index]:
                            continue
                        if self._close(resource.shapes, self.resources[other].shapes):
                            found[resource.index].add(other)
                            found[other].add(resource.index)
        return found

    def _keys(self, layer, box, cell):
        space = self.spaces[layer]
        for i in range((box[0] - space) // cell, (box[2] + space) // cell + 1):
            for j in range((box[1] - space) // cell, (box[3] + space) // cell + 1):
                yield layer, i, j

    def _close(self, first, second):
        for layer, box in first:
            for other_layer, other in second:
                if layer == other_layer and distance(box, other) < self.spaces[layer]:
                    return True
        return False

    def blocked(self, net):
        """Resources that a fixed shape of another net forbids to this net."""
        found = set()
        for resource in self.resources:
            for other_net, layer, box in self.fixed:
                if other_net != net and self._close(resource.shapes, [(layer, box)]):
                    found.add(resource.index)
                    break
        return found

    def outside(self):
        """Resources too close to the cell's sides for a neighbour's shapes."""
        found = set()
        for resource in self.resources:
            for layer, box in resource.shapes:
                if layer == "Cont":
                    continue
                if box[0] < self.spaces[layer] // 2 or box[2] > self.width - self.spaces[layer] // 2:
                    found.add(resource.index)
        return found


# pins first

PIN_HALF = nm(template.PIN_WIDTH / 2)
SITE = nm(template.SITE_WIDTH)


def pin_candidates(grid, rules):
    """Metal1 shapes that hold Via1 pads at two on-grid crossings."""
    pad_reach = nm(rules.via1_size / 2 + rules.via1_endcap)
    sites = [nm(k * template.SITE_WIDTH) for k in range(1, round(grid.layout.width / template.SITE_WIDTH))]
    levels = [y for y in grid.metal_y[1:-1]]
    found = []
    for left, right in zip(sites, sites[1:]):
        for y in levels:
            found.append(("across", (left - pad_reach, y - PIN_HALF, right + pad_reach, y + PIN_HALF), (left + right) / 2))
    for x in sites:
        for low, high in zip(levels, levels[1:]):
            found.append(("upright", (x - PIN_HALF, low - pad_reach, x + PIN_HALF, high + pad_reach), x))
    return found


def on_grid_points(box, rules):
    """(Metal2 track, Metal1 track) of each crossing where a Via1 pad fits inside a pin box."""
    side = nm(rules.via1_size / 2 + rules.via1_enclosure)
    end = nm(rules.via1_size / 2 + rules.via1_endcap)
    pitch = nm(template.METAL1_PITCH)
    found = []
    for column in range(math.ceil(box[0] / SITE), box[2] // SITE + 1):
        for track in range(math.ceil(box[1] / pitch), box[3] // pitch + 1):
            x, y = column * SITE, track * pitch
            for half_x, half_y in ((side, end), (end, side)):
                if box[0] <= x - half_x and x + half_x <= box[2] and box[1] <= y - half_y and y + half_y <= box[3]:
                    found.append((column, track))
                    break
    return found


def place_pins(grid, nets, rules, banned=()):
    """One fixed pin shape for each signal net, each clear of the others."""
    chosen = {}
    middle = {net: terminal_xs(grid, net) for net in nets}
    contacts = grid.contact_places()
    candidates = pin_candidates(grid, rules)
    space = grid.spaces["Metal1"]
    margin = grid.edge_margin
    reach = space + nm(rules.metal1_width / 2) + nm(rules.contact_size / 2 + rules.metal1_endcap)
    for net in nets:
        best = None
        for kind, box, x in candidates:
            if (net, box) in banned or box[0] < margin or box[2] > grid.width - margin:
                continue
            if any(distance(box, other) < space for other in chosen.values()):
                continue
            if any(other_net != net and layer == "Metal1" and distance(box, shape) < space
                   for other_net, layer, shape in grid.fixed):
                continue
            low, high = box[1], box[3]
            # Keep pins between the contact tracks, where they stop no wire to a rail.
            if low < min(grid.contact_y["n"]) or high > max(grid.contact_y["p"]):
                continue
            # Rank a pin by the contact places it takes, then by the contact tracks it
            # covers, then by the columns of other nets that it crosses.
            pad = nm(rules.contact_size / 2 + rules.metal1_endcap)
            over_rows = sum(1 for y in grid.contact_y["n"] + grid.contact_y["p"]
                            if low - space - pad < y < high + space + pad)
            crossed = {(other, column_x) for other, column_x in grid.terminal_x
                       if other != net and other not in SUPPLIES and box[0] - reach < column_x < box[2] + reach}
            away = min(abs(x - terminal) for terminal in middle[net])
            taken = sum(1 for other, metal in contacts if other != net and distance(box, metal) < space)
            score = (taken, over_rows, 2 * len(crossed) + round(away / SITE), 0 if kind == "across" else 1, away, box)
            if best is None or score < best[0]:
                best = (score, box)
        if best is None:
            raise RouteError(f"{grid.layout.name}: no place for pin {net}")
        chosen[net] = best[1]
    return chosen


def terminal_xs(grid, net):
    found = [x for other, x in grid.terminal_x if other == net]
    if not found:
        raise RouteError(f"{grid.layout.name}: pin {net} is on no gate and no diffusion")
    return found


# negotiated-congestion routing

@dataclass
class Net:
    name: str
    terminals: list
    blocked: set
    used: set = field(default_factory=set)


class Router:
    def __init__(self, grid, nets, iterations=ITERATIONS):
        self.grid = grid
        self.nets = nets
        self.iterations = iterations
        self.conflict = grid.conflicts()
        self.history = Counter()
        self.near = {}              # resource -> Counter of nets on it or beside it
        for net in nets:
            for terminal in net.terminals:
                if terminal.fixed:
                    for index in terminal.resources:
                        self._occupy(index, net.name, 1)

    def _occupy(self, index, net, step):
        for other in (index, *self.conflict[index]):
            counter = self.near.get(other)
            if counter is None:
                counter = self.near[other] = Counter()
            counter[net] += step
            if counter[net] == 0:
                del counter[net]

    def crowding(self, index, net):
        return sum(1 for other in self.near.get(index, ()) if other != net)

    def route(self):
        present = 1.0
        for iteration in range(self.iterations):
            for net in self.nets:
                self._rip_up(net)
                self._route_net(net, present)
            collisions = self.collisions()
            if not collisions:
                return iteration + 1
            for index in collisions:
                self.history[index] += HISTORY_STEP
            present *= PRESENT_GROWTH
        collisions = self.collisions()
        raise Collision(self._failure(collisions), sorted(collisions))

    def collisions(self):
        found = set()
        for net in self.nets:
            for index in net.used:
                if self.crowding(index, net.name):
                    found.add(index)
        return found

    def _failure(self, collisions):
        grid = self.grid
        nets = sorted({net.name for net in self.nets if net.used & collisions})
        places = sorted({(grid.resources[index].kind, grid.resources[index].place) for index in collisions})[:6]
        where = "; ".join(f"{kind} at {place}" for kind, place in places)
        return (f"{grid.layout.name}: after {self.iterations} iterations the nets {', '.join(nets)} still collide "
                f"({where})")

    def _rip_up(self, net):
        for index in net.used:
            self._occupy(index, net.name, -1)
        net.used = set()

    def _cost(self, index, net, present):
        resource = self.grid.resources[index]
        return (resource.cost + self.history[index]) * (1 + present * self.crowding(index, net))

    def _route_net(self, net, present):
        terminals = list(net.terminals)
        if len(terminals) < 2:
            return
        tree = set()
        first = terminals.pop(0)
        if first.fixed:
            tree |= set(first.resources)
            sources = {index: 0 for index in first.resources}
        else:
            sources = {index: self._cost(index, net.name, present) for index in first.resources
                       if index not in net.blocked}
        while terminals:
            targets = {}
            for number, terminal in enumerate(terminals):
                for index in terminal.resources:
                    if terminal.fixed or index not in net.blocked:
                        targets.setdefault(index, number)
            path = self._shortest(net, sources, targets, present)
            if path is None:
                names = ", ".join(terminal.name for terminal in terminals)
                places = sorted({index for terminal in terminals for index in terminal.resources})
                raise Collision(f"{self.grid.layout.name}: net {net.name} cannot reach {names}", places,
                                net=net.name)
            reached = terminals.pop(targets[path[-1]])
            tree |= set(path)
            if reached.fixed:
                tree |= set(reached.resources)
            sources = {index: 0 for index in tree}
        new = tree - self._fixed_of(net)
        net.used = new
        for index in new:
            self._occupy(index, net.name, 1)

    def _fixed_of(self, net):
        return {index for terminal in net.terminals if terminal.fixed for index in terminal.resources}

    def _shortest(self, net, sources, targets, present):
        resources = self.grid.resources
        best = dict(sources)
        before = {}
        heap = [(cost, index) for index, cost in sorted(sources.items())]
        heapq.heapify(heap)
        done = set()
        while heap:
            cost, index = heapq.heappop(heap)
            if index in done:
                continue
            done.add(index)
            if index in targets and index not in sources:
                path = [index]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            if resources[index].leaf and index not in sources:
                continue
            for other in resources[index].neighbours:
                if other in done or other in net.blocked:
                    continue
                if resources[other].leaf and other not in targets:
                    continue
                step = cost + self._cost(other, net.name, present)
                if step < best.get(other, math.inf):
                    best[other] = step
                    before[other] = index
                    heapq.heappush(heap, (step, other))
        return None


# the cell

@dataclass
class Routed:
    shapes: dict                    # layer -> [(net, box in nm)]
    pins: dict                      # net -> box in nm
    iterations: int
    placements: int


def route_cell(layout, pins, tries=None):
    """Shapes of every pin, wire, poly run and contact of the cell.

    Where the router fails, the pin nearest the collisions moves and the
    router runs again, at most tries times."""
    tries = tries or PIN_TRIES
    banned = set()
    for attempt in range(tries):
        grid = Grid(layout, pins)
        signal = [net for net in pins if net not in SUPPLIES]
        pin_boxes = place_pins(grid, signal, layout.rules, banned)
        try:
            return _route(grid, signal, pin_boxes, attempt)
        except Collision as collision:
            failure = collision
            boxes = [box for index in collision.places for _, box in grid.resources[index].shapes]
            others = [item for item in sorted(pin_boxes.items()) if item[0] != collision.net]
            if not others or not boxes:
                break
            nearest = min(others, key=lambda item: min(distance(item[1], box) for box in boxes))
            banned.add(nearest)
    xs = [(box[0] + box[2]) / 2000 for index in failure.places for _, box in grid.resources[index].shapes[:1]]
    raise Collision(f"{failure} after {attempt + 1} pin placements", failure.places, xs)


def _route(grid, signal, pin_boxes, attempt):
    layout = grid.layout
    pin_terminals = {net: grid.fix_pin(net, box) for net, box in pin_boxes.items()}
    outside = grid.outside()

    names = sorted({region.net for region in grid.regions} | {net for net, _, _ in grid.gates()} | set(signal))
    nets = []
    for name in names:
        terminals = []
        if name in pin_terminals:
            terminals.append(pin_terminals[name])
        terminals += [terminal for terminal in grid.gate_terminals if terminal.net == name]
        for number, region in enumerate(grid.regions):
            if region.net == name and number in grid.region_contacts:
                terminals.append(Terminal(name, f"{region.row.upper()} diffusion at column {region.columns[0][0]}",
                                          tuple(grid.region_contacts[number]), False))
        if name in SUPPLIES:
            rail_y = grid.metal_y[0] if name == "VSS" else grid.metal_y[-1]
            terminals.append(Terminal(name, f"rail {name}",
                                      tuple(grid.metal_node[x, rail_y].index for x in grid.metal_x), True))
        if name in signal and len(terminals) < 2:
            raise RouteError(f"{layout.name}: pin {name} connects to nothing in the rows")
        if len(terminals) < 2:
            continue
        nets.append(Net(name, terminals, grid.blocked(name) | outside))

    router = Router(grid, nets)
    iterations = router.route()

    shapes = {}
    for net in nets:
        for index in sorted(net.used):
            for layer, box in grid.resources[index].shapes:
                shapes.setdefault(layer, []).append((net.name, box))
    for net, box in pin_boxes.items():
        shapes.setdefault("Metal1", []).append((net, box))
    for layer in ("Metal1", "GatPoly"):
        fixed = [(net, box) for net, fixed_layer, box in grid.fixed if fixed_layer == layer]
        shapes[layer] = shapes.get(layer, []) + fill_notches(shapes.get(layer, []), fixed, grid.spaces[layer])
        check_spacing(layout.name, layer, shapes[layer] + fixed, grid.spaces[layer])
    return Routed(shapes, pin_boxes, iterations, attempt + 1)


def bridge(first, second):
    """The box across the gap between two boxes."""
    spans = []
    for low, high in ((0, 2), (1, 3)):
        start, end = max(first[low], second[low]), min(first[high], second[high])
        spans.append((start, end) if start < end else (end, start))
    return spans[0][0], spans[1][0], spans[0][1], spans[1][1]


def fill_notches(shapes, fixed, space):
    """Bridges between shapes of one net closer than the layer's space, which
    the kit's deck checks whatever the net."""
    added = []
    every = shapes + fixed
    for _ in range(4):
        found = []
        for number, (net, box) in enumerate(every):
            for other_net, other in every[number + 1:]:
                if net == other_net and 0 < distance(box, other) < space:
                    bridged = bridge(box, other)
                    if not any(touching(bridged, known) and contains(known, bridged)
                               for known_net, known in every + found if known_net == net):
                        found.append((net, bridged))
        if not found:
            return added
        added += found
        every = every + found
    return added


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def check_spacing(name, layer, shapes, space):
    for number, (net, box) in enumerate(shapes):
        for other_net, other in shapes[number + 1:]:
            if net != other_net and distance(box, other) < space:
                raise RouteError(f"{name}: {layer} of {net} at {box} is closer than {space} nm to {other_net} at "
                                 f"{other}")
