"""Layout of one cell from its rows of diffusion columns and its routing."""

import math
from dataclasses import dataclass, field

from . import router, template
from .network import DescriptionError
from .rules import rules as kit_rules


# routing elements

@dataclass(frozen=True)
class Wire:
    net: str
    points: tuple                   # (x, y) references; x of a column, y of a track
    width: float | None = None


@dataclass(frozen=True)
class Poly:
    net: str
    points: tuple


@dataclass(frozen=True)
class Pin:
    net: str
    track: int                      # x = track * site width
    bottom: object
    top: object


@dataclass(frozen=True)
class Contact:
    column: object
    track: object
    across: bool = False            # end cap across the wire, not along it


@dataclass(frozen=True)
class GateContact:
    column: object
    track: object
    shift: float = 0.0              # pad offset in x, to clear a neighbour
    across: bool = False            # end cap across the wire, not along it


def wire(net, *points, width=None):
    return Wire(net, tuple(points), width)


def poly(net, *points):
    return Poly(net, tuple(points))


def pin(net, track, bottom, top):
    return Pin(net, track, bottom, top)


def contact(column, track, across=False):
    return Contact(column, track, across)


def gate_contact(column, track, shift=0.0, across=False):
    return GateContact(column, track, shift, across)


def track(k):
    return ("track", k)


@dataclass
class Rows:
    n: str
    p: str
    channel_n: bool = False         # poly bar below the NMOS row
    channel_p: bool = False         # poly bar above the PMOS row
    at: dict = field(default_factory=dict)      # column -> Metal2 track
    space: dict = field(default_factory=dict)   # column -> least distance from the previous
    routing: list | None = None     # None: the generator places the pins and routes


# um either side of a diffusion column in which the router's collisions count for it
FREE_REACH = 0.6


def free_column(rows, index):
    """The rows with an empty gate column after diffusion column index, and
    that diffusion's right half again after it."""
    tokens = {}
    for row in ("n", "p"):
        found = getattr(rows, row).split()
        right = found[index].split("|")[-1]
        tokens[row] = " ".join(found[:index + 1] + ["-", right] + found[index + 1:])
    return Rows(tokens["n"], tokens["p"], rows.channel_n, rows.channel_p, routing=None)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


class Column:
    def __init__(self, index, kind, n, p):
        self.index = index
        self.kind = kind            # "gate" or "diffusion"
        self.n = n
        self.p = p
        self.x = None
        self.x_right = None         # right half of a column that a row breaks

    def token(self, row):
        return self.n if row == "n" else self.p

    def broken(self):
        return any("|" in token for token in (self.n, self.p)) if self.kind == "diffusion" else False


class CellLayout:
    def __init__(self, name, rows, n_width, p_width, pins=()):
        self.name = name
        self.rows = rows
        self.pins = list(pins)
        self.routed = None
        self.rules = kit_rules()
        self.n_width = n_width
        self.p_width = p_width
        self.added = []             # free columns that the router asked for
        self._bands()
        self.shapes = {layer: [] for layer in template.LAYERS}
        self.labels = []
        self._arrange()
        if rows.routing is None:
            self._route()

    def _arrange(self):
        self.columns = self._columns()
        self.gapped = self._gaps()
        self.contacted = {}
        self._contacts()
        self._place()

    def _route(self):
        # Where the router fails, a free column goes in after the diffusion
        # with the most collisions near it, and the columns are placed again.
        for attempt in range(router.FREE_COLUMNS + 1):
            try:
                self.routed = router.route_cell(self, self.pins)
                return
            except router.Collision as collision:
                if attempt == router.FREE_COLUMNS:
                    raise router.RouteError(f"{collision}, with free columns after {self.added}") from None
                diffusion = max((column for column in self.columns if column.kind == "diffusion"),
                                key=lambda column: (sum(1 for x in collision.x if abs(x - column.x) < FREE_REACH),
                                                    -column.index))
                self.added.append(diffusion.index)
                self.rows = free_column(self.rows, diffusion.index)
                self._arrange()

    # rows and columns

    def _columns(self):
        n_tokens = self.rows.n.split()
        p_tokens = self.rows.p.split()
        if len(n_tokens) != len(p_tokens):
            raise DescriptionError(f"{self.name}: the N row has {len(n_tokens)} columns, the P row {len(p_tokens)}")
        if len(n_tokens) % 2 == 0 or len(n_tokens) < 3:
            raise DescriptionError(f"{self.name}: rows must run diffusion, gate, diffusion")
        columns = []
        for index, (n, p) in enumerate(zip(n_tokens, p_tokens)):
            kind = "gate" if index % 2 else "diffusion"
            if "-" in (n, p) and (kind != "gate" or (n, p) != ("-", "-")):
                raise DescriptionError(f"{self.name}: column {index} is free for routing, which only a gate column "
                                       f"in both rows can be")
            if n == "-":
                # a column left free for routing; both rows break here
                n = p = "."
            elif kind == "gate" and n == "." and p == ".":
                raise DescriptionError(f"{self.name}: gate column {index} has no gate")
            if kind == "gate" and ("|" in n or "|" in p):
                raise DescriptionError(f"{self.name}: column {index} is a gate and cannot break")
            columns.append(Column(index, kind, n, p))
        return columns

    def _gaps(self):
        """Diffusion columns beside a gate column that one row leaves empty between two nets."""
        gapped = set()
        for gate in self.columns:
            if gate.kind != "gate" or gate.index + 1 >= len(self.columns):
                continue
            left, right = self.columns[gate.index - 1], self.columns[gate.index + 1]
            for row in ("n", "p"):
                if gate.token(row) != "." or "." in (left.token(row), right.token(row)):
                    continue
                if left.token(row).split("|")[-1] != right.token(row).split("|")[0]:
                    gapped |= {left.index, right.index}
        return gapped

    def _bands(self):
        r = self.rules
        # NMOS row
        if self.rows.channel_n:
            bottom = template.VSS_TAP[1] + r.poly_activ_space + r.poly_width + r.poly_space + r.poly_endcap
        else:
            bottom = template.VSS_TAP_PPLUS[1] + r.pplus_nfet_space
        top = bottom + self.n_width
        if self.rows.routing is None:
            # Raise the row until its top contact sits on a Metal1 track, so
            # that the row holds as many contact tracks as it can.
            inset = r.activ_contact_enclosure + r.contact_size / 2
            highest = template.NWELL[0] - r.nwell_nactiv_space
            track = math.floor((highest - inset) / template.METAL1_PITCH + 1e-9)
            top = max(top, track * template.METAL1_PITCH + inset)
            bottom = top - self.n_width
        if top > template.NWELL[0] - r.nwell_nactiv_space + 1e-9:
            raise DescriptionError(f"{self.name}: NMOS width {self.n_width} does not fit the row")
        self.n_band = (snap(bottom, r.grid), snap(top, r.grid))

        # PMOS row
        if self.rows.channel_p:
            top = template.VDD_TAP[0] - r.poly_activ_space - r.poly_width - r.poly_space - r.poly_endcap
        else:
            top = template.PMOS_PPLUS[1] - r.pplus_gate_enclosure
        bottom = top - self.p_width
        lowest = max(template.NWELL[0] + r.nwell_pactiv_enclosure, template.PMOS_PPLUS[0] + r.pplus_gate_enclosure)
        if bottom < lowest - 1e-9:
            raise DescriptionError(f"{self.name}: PMOS width {self.p_width} does not fit the row")
        self.p_band = (snap(bottom, r.grid), snap(top, r.grid))

        inset = r.activ_contact_enclosure + r.contact_size / 2
        pad_reach = r.via1_size / 2 + r.via1_endcap
        half = r.contact_size / 2
        gate_high = self.p_band[0] - r.poly_contact_activ_space - half
        p1 = self.p_band[0] + inset
        p_top = self.p_band[1] - inset
        self.tracks = {
            "vss": 0.0,
            "vdd": template.HEIGHT,
            "n_low": self.n_band[0] + inset,
            "n_high": self.n_band[1] - inset,
            "p1": p1,
            "p2": (p1 + p_top) / 2,
            "p3": p_top,
            "m_low": self.n_band[1] + r.poly_contact_activ_space + half,
            "m_pin": self.n_band[1] - inset + r.metal1_width / 2 + r.metal1_space,
            "mid": (self.n_band[1] + self.p_band[0]) / 2,
            # pins clear a contact on n_low and a wire on p1
            "pin_low": self.n_band[0] + inset + half + r.metal1_endcap + r.metal1_space,
            "pin_high": p1 - r.metal1_width / 2 - r.metal1_space,
            # pin ends that hold a whole Via1 pad on the Metal1 track at 1.26 um (from below) or at 2.10 um (from above)
            "pad_low": 3 * template.METAL1_PITCH - pad_reach,
            "pad_high": 5 * template.METAL1_PITCH + pad_reach,
            # keep the gate contact's Metal1 clear of a wire on p1
            "m_high": min(gate_high, p1 - 2 * half - 2 * r.metal1_endcap - r.metal1_space),
            "bar_n": self.n_band[1] + r.poly_activ_space + r.poly_width / 2,
            "bar_p": self.p_band[0] - r.poly_activ_space - r.poly_width / 2,
            "channel_n": template.VSS_TAP[1] + r.poly_activ_space + r.poly_width / 2,
            "channel_p": template.VDD_TAP[0] - r.poly_activ_space - r.poly_width / 2,
        }
        self.tracks = {name: snap(value, r.grid) for name, value in self.tracks.items()}

    def _contacts(self):
        if self.rows.routing is None:
            # every diffusion that may take a contact is spaced for one
            found = router.regions(self.columns)
            for number in router.needs_contact(found, self.columns, self.pins):
                for index, _ in found[number].columns:
                    self.contacted.setdefault(index, set()).add(found[number].row)
            return
        for element in self.rows.routing:
            if isinstance(element, Wire):
                for point in element.points:
                    if isinstance(point, Contact):
                        column = self._column_of(point.column)
                        self.contacted.setdefault(column.index, set()).add(self._row_of(point.track))

    # x positions

    def _wide(self, column):
        return column.index in self.contacted or column.broken() or column.index in self.gapped

    def _place(self):
        r = self.rules
        half_gate = r.poly_width / 2
        contact_reach = half_gate + r.contact_gate_space + r.contact_size / 2
        gate_pitch = r.poly_width + r.poly_space
        end = r.contact_size / 2 + r.activ_contact_enclosure
        break_span = 2 * end + r.activ_space
        margin = max(r.activ_space / 2, r.pplus_pactiv_enclosure - template.PMOS_PPLUS_OVERHANG)
        x = margin + end
        previous = None
        for column in self.columns:
            if previous is None:
                least = x
            elif column.kind == "gate":
                if previous.kind == "gate":
                    raise DescriptionError(f"{self.name}: two gates in a row at column {column.index}")
                reach = contact_reach if self._wide(previous) else gate_pitch / 2
                least = (previous.x_right or previous.x) + reach
                before = self.columns[previous.index - 1] if previous.index > 0 else None
                if before is not None and before.kind == "gate":
                    least = max(least, before.x + gate_pitch)
            else:
                reach = contact_reach if self._wide(column) else gate_pitch / 2
                least = previous.x + reach
            if column.index in self.rows.space:
                least = max(least, (previous.x_right or previous.x) + self.rows.space[column.index])
            if column.index in self.rows.at:
                target = self.rows.at[column.index] * template.SITE_WIDTH
                if target < least - 1e-9:
                    raise DescriptionError(
                        f"{self.name}: column {column.index} cannot reach track {self.rows.at[column.index]}"
                        f" (needs x >= {least:.3f})")
                least = target
            column.x = snap(least, r.grid)
            if column.broken():
                column.x_right = snap(column.x + break_span, r.grid)
                key = (column.index, "right")
                if key in self.rows.at:
                    target = self.rows.at[key] * template.SITE_WIDTH
                    if target < column.x_right - 1e-9:
                        raise DescriptionError(
                            f"{self.name}: column {column.index} right cannot reach track {self.rows.at[key]}")
                    column.x_right = snap(target, r.grid)
            previous = column
        last = self.columns[-1]
        right = (last.x_right or last.x) + end + margin
        self.width = math.ceil(right / template.SITE_WIDTH - 1e-9) * template.SITE_WIDTH
        self.width = snap(self.width, r.grid)

    # references

    def _column_of(self, reference):
        index = reference[0] if isinstance(reference, tuple) else reference
        if not isinstance(index, int) or not 0 <= index < len(self.columns):
            raise DescriptionError(f"{self.name}: no column {reference!r}")
        return self.columns[index]

    def x_of(self, reference):
        if isinstance(reference, tuple) and reference[0] == "track":
            return snap(reference[1] * template.SITE_WIDTH, self.rules.grid)
        if isinstance(reference, tuple) and reference[0] == "x":
            return reference[1]
        column = self._column_of(reference)
        if isinstance(reference, tuple) and reference[1] == "right":
            if column.x_right is None:
                raise DescriptionError(f"{self.name}: column {column.index} has no right half")
            return column.x_right
        return column.x

    def y_of(self, reference):
        if isinstance(reference, (int, float)):
            return float(reference)
        if reference not in self.tracks:
            raise DescriptionError(f"{self.name}: no track {reference!r}")
        return self.tracks[reference]

    def _row_of(self, track_name):
        y = self.y_of(track_name)
        if self.n_band[0] <= y <= self.n_band[1]:
            return "n"
        if self.p_band[0] <= y <= self.p_band[1]:
            return "p"
        raise DescriptionError(f"{self.name}: track {track_name!r} is over no diffusion row")

    def _diffusion_net(self, reference, row):
        column = self._column_of(reference)
        if column.kind != "diffusion":
            raise DescriptionError(f"{self.name}: column {column.index} is a gate, not a diffusion")
        token = column.token(row)
        if "|" in token:
            left, right = token.split("|")
            return right if isinstance(reference, tuple) and reference[1] == "right" else left
        return token

    # drawing

    def box(self, layer, left, bottom, right, top):
        grid = self.rules.grid
        self.shapes[layer].append((snap(left, grid), snap(bottom, grid), snap(right, grid), snap(top, grid)))

    def draw(self):
        self._draw_template()
        self._draw_diffusion()
        self._draw_gates()
        if self.rows.routing is None:
            self._draw_routed()
            return self
        for element in self.rows.routing:
            if isinstance(element, Wire):
                self._draw_wire(element)
            elif isinstance(element, Poly):
                self._draw_poly(element)
            elif isinstance(element, Pin):
                self._draw_pin(element)
            else:
                raise DescriptionError(f"{self.name}: unknown routing element {element!r}")
        return self

    def _draw_template(self):
        width = self.width
        self.box("prBoundary", 0, 0, width, template.HEIGHT)
        for name, rail in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
            self.box("Metal1", 0, rail[0], width, rail[1])
            self.box("Metal1.pin", 0, rail[0], width, rail[1])
            self.labels.append((name, width / 2, (rail[0] + rail[1]) / 2))
        for tap in (template.VSS_TAP, template.VDD_TAP):
            self.box("Activ", 0, tap[0], width, tap[1])
            x = template.TAP_CONTACT_OFFSET
            half = self.rules.contact_size / 2
            middle = (tap[0] + tap[1]) / 2
            while x + half <= width:
                self.box("Cont", x - half, middle - half, x + half, middle + half)
                x += template.TAP_CONTACT_PITCH
        overhang = template.TAP_PPLUS_OVERHANG
        self.box("pSD", -overhang, template.VSS_TAP_PPLUS[0], width + overhang, template.VSS_TAP_PPLUS[1])
        overhang = template.PMOS_PPLUS_OVERHANG
        self.box("pSD", -overhang, template.PMOS_PPLUS[0], width + overhang, template.PMOS_PPLUS[1])
        overhang = template.NWELL_OVERHANG
        self.box("NWell", -overhang, template.NWELL[0], width + overhang, template.NWELL[1])

    def _draw_diffusion(self):
        r = self.rules
        end = r.contact_size / 2 + r.activ_contact_enclosure
        diffusions = [column for column in self.columns if column.kind == "diffusion"]
        for row, band in (("n", self.n_band), ("p", self.p_band)):
            start = None
            for position, column in enumerate(diffusions):
                token = column.token(row)
                if token == ".":
                    continue
                parts = token.split("|")
                if start is None:
                    if column.index > 0 and self.columns[column.index - 1].token(row) != ".":
                        raise DescriptionError(f"{self.name}: {row} row starts inside a gate at column {column.index}")
                    start = column.x - end
                if len(parts) == 2:
                    self.box("Activ", start, band[0], column.x + end, band[1])
                    start = column.x_right - end
                net = parts[-1]
                following = diffusions[position + 1] if position + 1 < len(diffusions) else None
                gate = self.columns[column.index + 1] if following is not None else None
                if following is None or following.token(row) == ".":
                    if gate is not None and gate.token(row) != ".":
                        raise DescriptionError(f"{self.name}: {row} row ends inside a gate at column {gate.index}")
                    self.box("Activ", start, band[0], (column.x_right or column.x) + end, band[1])
                    start = None
                elif gate.token(row) == "." and following.token(row).split("|")[0] != net:
                    # two nets across an empty gate column: two strips
                    right = (column.x_right or column.x) + end
                    if following.x - end - right < r.activ_space - 1e-9:
                        raise DescriptionError(f"{self.name}: {row} row gap at column {gate.index} is too narrow")
                    self.box("Activ", start, band[0], right, band[1])
                    start = None

    def _gate_extent(self, column):
        """Lowest and highest y that the column's poly must reach."""
        r = self.rules
        spans = []
        if column.n != ".":
            spans.append((self.n_band[0] - r.poly_endcap, self.n_band[1] + r.poly_endcap, column.n))
        if column.p != ".":
            spans.append((self.p_band[0] - r.poly_endcap, self.p_band[1] + r.poly_endcap, column.p))
        return spans

    def _draw_gates(self):
        r = self.rules
        half = r.poly_width / 2
        reach = self._poly_reach()
        for column in self.columns:
            if column.kind != "gate":
                continue
            spans = self._gate_extent(column)
            if len(spans) == 2 and spans[0][2] == spans[1][2]:
                spans = [(spans[0][0], spans[1][1], spans[0][2])]
            for bottom, top, net in spans:
                for y in reach.get((column.index, net), []):
                    bottom, top = min(bottom, y), max(top, y)
                self.box("GatPoly", column.x - half, bottom, column.x + half, top)

    def _poly_reach(self):
        """The y values that each gate column's poly must reach, by net."""
        reach = {}
        for element in self.rows.routing or []:
            points = []
            if isinstance(element, Poly):
                points = [(point, element.net) for point in element.points if not isinstance(point[0], tuple)]
            elif isinstance(element, Wire):
                points = [((point.column, point.track), element.net)
                          for point in element.points if isinstance(point, GateContact)]
            for (column_reference, track_name), net in points:
                column = self._column_of(column_reference)
                if column.kind != "gate":
                    continue
                if net not in (column.n, column.p):
                    raise DescriptionError(f"{self.name}: column {column.index} has no gate {net}")
                y = self.y_of(track_name)
                half = self.rules.poly_contact_enclosure + self.rules.contact_size / 2
                reach.setdefault((column.index, net), []).extend([y - half, y + half] if isinstance(
                    element, Wire) else [y - self.rules.poly_width / 2, y + self.rules.poly_width / 2])
        return reach

    def _point(self, point, net):
        r = self.rules
        half = r.contact_size / 2
        if isinstance(point, Contact):
            row = self._row_of(point.track)
            found = self._diffusion_net(point.column, row)
            if found != net:
                raise DescriptionError(
                    f"{self.name}: contact at column {self._column_of(point.column).index} is on {found}, not {net}")
            x, y = self.x_of(point.column), self.y_of(point.track)
            self.box("Cont", x - half, y - half, x + half, y + half)
            if point.across:
                self._cap_across(x, y)
                return x, y, False
            return x, y, True
        if isinstance(point, GateContact):
            column = self._column_of(point.column)
            if column.kind != "gate" or net not in (column.n, column.p):
                raise DescriptionError(f"{self.name}: column {column.index} has no gate {net}")
            x, y = self.x_of(point.column), self.y_of(point.track)
            pad = half + r.poly_contact_enclosure
            self.box("Cont", x - half, y - half, x + half, y + half)
            self.box("GatPoly", x + point.shift - pad, y - pad, x + point.shift + pad, y + pad)
            if point.across:
                self._cap_across(x, y)
                return x, y, False
            return x, y, True
        x_reference, y_reference = point
        return self.x_of(x_reference), self.y_of(y_reference), False

    def _cap_across(self, x, y):
        half = self.rules.contact_size / 2
        cap = half + self.rules.metal1_endcap
        self.box("Metal1", x - cap, y - half, x + cap, y + half)

    def _draw_wire(self, element):
        r = self.rules
        width = element.width or r.metal1_width
        half = width / 2
        cap = r.contact_size / 2 + r.metal1_endcap
        points = [self._point(point, element.net) for point in element.points]
        if len(points) == 1:
            x, y, _ = points[0]
            self.box("Metal1", x - half, y - cap, x + half, y + cap)
            return

        # segments
        for (x1, y1, _), (x2, y2, _) in zip(points, points[1:]):
            if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
                raise DescriptionError(f"{self.name}: wire {element.net} bends between two points")
            self.box("Metal1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

        # end caps over contacts, along the wire
        for index, (x, y, is_contact) in enumerate(points):
            if not is_contact:
                continue
            neighbours = [points[other] for other in (index - 1, index + 1) if 0 <= other < len(points)]
            vertical = all(abs(nx - x) < 1e-9 and abs(ny - y) > 1e-9 for nx, ny, _ in neighbours)
            if vertical:
                self.box("Metal1", x - half, y - cap, x + half, y + cap)
            else:
                self.box("Metal1", x - cap, y - half, x + cap, y + half)

    def _draw_poly(self, element):
        half = self.rules.poly_width / 2
        points = []
        for point in element.points:
            x_reference, y_reference = point
            points.append((self.x_of(x_reference), self.y_of(y_reference)))
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
                raise DescriptionError(f"{self.name}: poly {element.net} bends between two points")
            self.box("GatPoly", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def _draw_pin(self, element):
        half = template.PIN_WIDTH / 2
        x = snap(element.track * template.SITE_WIDTH, self.rules.grid)
        if not 0 < element.track < round(self.width / template.SITE_WIDTH):
            raise DescriptionError(f"{self.name}: pin {element.net} is off the cell's tracks")
        bottom, top = self.y_of(element.bottom), self.y_of(element.top)
        self.box("Metal1", x - half, bottom, x + half, top)
        self.box("Metal1.pin", x - half, bottom, x + half, top)
        self.labels.append((element.net, x, (bottom + top) / 2))

    def _draw_routed(self):
        for layer, shapes in self.routed.shapes.items():
            for net, box in shapes:
                self.box(layer, *(value / 1000 for value in box))
                if layer == "Metal1" and net in self.routed.pins:
                    self.box("Metal1.pin", *(value / 1000 for value in box))
        for net, box in sorted(self.routed.pins.items()):
            self.labels.append((net, (box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000))

    # output

    def to_gds(self, path):
        import klayout.db as db

        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for name, boxes in self.shapes.items():
            index = layout.layer(*template.LAYERS[name])
            region = db.Region()
            for left, bottom, right, top in boxes:
                region.insert(db.DBox(left, bottom, right, top).to_itype(layout.dbu))
            cell.shapes(index).insert(region.merged())
        text_layer = layout.layer(*template.LAYERS["Metal1.text"])
        for net, x, y in self.labels:
            cell.shapes(text_layer).insert(db.DText(net, x, y))
        layout.write(str(path))
        return path
