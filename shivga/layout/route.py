"""Channel routing and connectivity check"""

from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from . import layers
from . import rules as r
from .geometry import Rect, snap, snap_up
from .place import Placement

UP, DOWN = "up", "down"


class RouteError(RuntimeError):
    pass


class ConnectivityError(RuntimeError):
    def __init__(self, opens: list[str], shorts: list[str]):
        self.opens = opens
        self.shorts = shorts
        lines = [f"open: {m}" for m in opens] + [f"short: {m}" for m in shorts]
        super().__init__("connectivity check failed\n  " + "\n  ".join(lines))


@dataclass(frozen=True)
class Wire:
    net: str
    rect: Rect


@dataclass(frozen=True)
class Wiring:
    """Routing dimensions in um: cuts and enclosures from the kit's rules, widths and pitches chosen."""

    via1: float = r.VIA
    via2: float = r.VIA2
    via3: float = r.VIA3
    via1_enclosure: float = max(r.MET1_ENC_VIA, r.MET2_ENC_VIA)
    via1_end_enclosure: float = max(r.MET1_ENC_VIA_ONE, r.MET2_ENC_VIA_ONE)
    via2_met2_enclosure: float = r.MET2_ENC_VIA2
    via2_met2_end_enclosure: float = r.MET2_ENC_VIA2_ONE
    via2_met3_enclosure: float = r.MET3_ENC_VIA2
    via3_met3_enclosure: float = r.MET3_ENC_VIA3
    via3_met3_end_enclosure: float = r.MET3_ENC_VIA3_ONE
    via3_met4_enclosure: float = r.MET4_ENC_VIA3
    met1_space: float = r.MET1_SPACE
    met2_space: float = r.MET2_SPACE
    met3_space: float = r.MET3_SPACE
    met4_space: float = r.MET4_SPACE
    stub_width: float = 0.28
    stub_pitch: float = 0.43
    met4_stub_width: float = 0.4
    met4_stub_pitch: float = 0.8
    track_width: float = 0.4
    track_pitch: float = 0.8
    track_gap: float = 0.6
    trunk_width: float = 0.3
    trunk_pitch: float = 0.6
    channel_margin: float = 0.6
    # nwell.2a between the wells of rings in neighbouring lines
    channel_min: float = 1.6
    trunk_clearance: float = 1.0
    candidate_step: float = 0.05
    # net pairs never given neighbouring trunk columns or tracks, such as the two halves of a differential signal
    apart: tuple[tuple[str, str], ...] = ()

    def twins(self, net: str) -> set[str]:
        return {b for a, b in self.apart if a == net} | {a for a, b in self.apart if b == net}

    def __post_init__(self):
        checks = {
            "stub_width": (self.stub_width, max(self.via1 + 2 * self.via1_enclosure,
                                                self.via2 + 2 * self.via2_met2_enclosure)),
            "met4_stub_width": (self.met4_stub_width, self.via3 + 2 * self.via3_met4_enclosure),
            "track_width": (self.track_width, max(self.via2 + 2 * self.via2_met3_enclosure,
                                                  self.via3 + 2 * self.via3_met3_end_enclosure, r.MET3_WIDTH)),
            "stub_pitch": (self.stub_pitch - self.stub_width, self.met2_space),
            "met4_stub_pitch": (self.met4_stub_pitch - self.met4_stub_width, self.met4_space),
            "track_pitch": (self.track_pitch - self.track_width, self.met3_space),
            "track_gap": (self.track_gap, self.met3_space),
            "trunk_pitch": (self.trunk_pitch - self.trunk_width, self.met2_space),
            "channel_min": (self.channel_min, r.NWELL_SPACE),
        }
        for name, (value, least) in checks.items():
            if value < least - 1e-9:
                raise ValueError(f"wiring: {name} gives {value:.3f} um, below the kit's {least:.3f} um")


# conductors and the cuts between them

CONDUCTORS = layers.STACK + ("capm",)
CUTS = layers.CUTS


def layer_names() -> dict[tuple[int, int], str]:
    names = {}
    for name in CONDUCTORS + tuple(CUTS):
        names[layers.DRAWING[name]] = name
    for name, spec in layers.PIN.items():
        names[spec] = name
    return names


def _shapes_of(cell: gdstk.Cell) -> tuple[list[Rect], dict[int, gdstk.Polygon]]:
    """Bounding rectangles of the conductor and cut polygons, and the polygons that are no rectangle."""
    names = layer_names()
    shapes, outlines = [], {}
    for polygon in cell.get_polygons():
        name = names.get((polygon.layer, polygon.datatype))
        if name is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        points = polygon.points
        rect = len(points) == 4 and all(
            abs(points[i][0] - points[(i + 1) % 4][0]) < 1e-9 or abs(points[i][1] - points[(i + 1) % 4][1]) < 1e-9
            for i in range(4))
        if not rect:
            outlines[len(shapes)] = polygon
        shapes.append(Rect(x0, y0, x1, y1, name))
    return shapes, outlines


def _outline(rect: Rect) -> gdstk.Polygon:
    return gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1))


class _UnionFind:
    def __init__(self, size: int):
        self.parent = list(range(size))

    def find(self, i: int) -> int:
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, a: int, b: int):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


class _Grid:
    def __init__(self, size: float = 4.0):
        self.size = size
        self.cells: dict[tuple[str, int, int], list[int]] = defaultdict(list)

    def keys(self, layer: str, box: Rect):
        s = self.size
        for i in range(math.floor(box.x0 / s), math.floor(box.x1 / s) + 1):
            for j in range(math.floor(box.y0 / s), math.floor(box.y1 / s) + 1):
                yield (layer, i, j)

    def add(self, index: int, box: Rect):
        for key in self.keys(box.layer, box):
            self.cells[key].append(index)

    def near(self, layer: str, box: Rect) -> set[int]:
        found: set[int] = set()
        for key in self.keys(layer, box):
            found.update(self.cells.get(key, ()))
        return found


class Connectivity:
    """Pieces of connected metal in a flat cell."""

    def __init__(self, cell: gdstk.Cell):
        self.shapes, self.outlines = _shapes_of(cell)
        self.grid = _Grid()
        for index, shape in enumerate(self.shapes):
            self.grid.add(index, shape)
        self.union = _UnionFind(len(self.shapes))
        self.edges: dict[int, set[int]] = defaultdict(set)

        for index, shape in enumerate(self.shapes):
            if shape.layer in CONDUCTORS:
                for other in self.grid.near(shape.layer, shape):
                    if other > index and self._meet(shape, other, strict=False, outline=self.outlines.get(index)):
                        self._link(index, other)
            else:
                for metal in self._cut_targets(index):
                    for other in self.grid.near(metal, shape):
                        if self._meet(shape, other, strict=True, outline=self.outlines.get(index)):
                            self._link(index, other)

    def _meet(self, shape: Rect, index: int, strict: bool, outline: gdstk.Polygon | None = None) -> bool:
        """Whether shape, drawn as outline where that is given, meets the shape of that index."""
        other = self.shapes[index]
        if not shape.meets(other, strict):
            return False
        if outline is None and index not in self.outlines:
            return True
        mine = _outline(shape) if outline is None else outline
        theirs = self.outlines[index] if index in self.outlines else _outline(other)
        if strict:
            return bool(gdstk.boolean(mine, theirs, "and"))
        return bool(gdstk.boolean(gdstk.offset(mine, 1e-4), theirs, "and"))

    def _cut_targets(self, index: int) -> tuple[str, ...]:
        shape = self.shapes[index]
        below, above = CUTS[shape.layer]
        if shape.layer == "via3":
            # a via3 on the MIM top plate joins capm to met4, never the met3 bottom plate under it
            outline = self.outlines.get(index)
            if any(self._meet(shape, i, strict=True, outline=outline) for i in self.grid.near("capm", shape)):
                return ("capm", above)
        return (below, above)

    def _link(self, a: int, b: int):
        self.union.join(a, b)
        self.edges[a].add(b)
        self.edges[b].add(a)

    def touching(self, rect: Rect) -> list[int]:
        return [i for i in self.grid.near(rect.layer, rect) if self._meet(rect, i, strict=True)]

    def piece(self, index: int) -> int:
        return self.union.find(index)

    def path(self, start: set[int], goal: set[int]) -> list[int]:
        parent = {i: None for i in start}
        queue = list(start)
        while queue:
            current = queue.pop(0)
            if current in goal:
                route = []
                while current is not None:
                    route.append(current)
                    current = parent[current]
                return route[::-1]
            for other in self.edges[current]:
                if other not in parent:
                    parent[other] = current
                    queue.append(other)
        return []


def _where(shape: Rect) -> str:
    return f"{shape.layer} ({shape.x0:.3f}, {shape.y0:.3f})-({shape.x1:.3f}, {shape.y1:.3f})"


def check_connectivity(cell: gdstk.Cell, labels: list[Wire]) -> Connectivity:
    """Raise ConnectivityError unless every net is one piece and no two nets meet.

    The labels name the net of pin and routing shapes. Metal without a label
    (device internals) joins whatever it touches.
    """
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    graph = Connectivity(flat)

    owners: dict[int, str] = {}
    net_shapes: dict[str, set[int]] = defaultdict(set)
    unmatched = []
    for wire in labels:
        found = graph.touching(wire.rect)
        if not found:
            unmatched.append(f"{wire.net} has no metal under {wire.rect}")
        for index in found:
            net_shapes[wire.net].add(index)

    pieces_of: dict[str, dict[int, list[int]]] = {}
    for net, indices in net_shapes.items():
        pieces: dict[int, list[int]] = defaultdict(list)
        for index in indices:
            pieces[graph.piece(index)].append(index)
        pieces_of[net] = pieces
        for piece in pieces:
            owners.setdefault(piece, net)

    opens = list(unmatched)
    for net, pieces in sorted(pieces_of.items()):
        if len(pieces) > 1:
            parts = [", ".join(_where(graph.shapes[i]) for i in sorted(members)[:2]) for members in pieces.values()]
            opens.append(f"net {net} is in {len(pieces)} pieces: " + " | ".join(parts))

    shorts = []
    piece_nets: dict[int, list[str]] = defaultdict(list)
    for net, pieces in pieces_of.items():
        for piece in pieces:
            piece_nets[piece].append(net)
    for piece, nets in piece_nets.items():
        if len(nets) < 2:
            continue
        nets = sorted(nets)
        first = {i for i in net_shapes[nets[0]] if graph.piece(i) == piece}
        second = {i for i in net_shapes[nets[1]] if graph.piece(i) == piece}
        route = graph.path(first, second)
        junction = [i for i in route if i not in first][:2] or route[-1:]
        near = "; ".join(_where(graph.shapes[i]) for i in junction)
        shorts.append(f"nets {' and '.join(nets)} touch near {near}")

    if opens or shorts:
        raise ConnectivityError(opens, shorts)
    return graph


# stub planning


@dataclass
class Option:
    line: int
    direction: str
    shapes: list[Rect]

    @property
    def channel(self) -> int:
        return self.line + 1 if self.direction == UP else self.line


@dataclass
class Target:
    net: str
    name: str
    options: list[Option]
    preferred: int = 0


@dataclass
class Stub:
    net: str
    name: str
    layer: str
    x: float
    line: int
    direction: str
    pin: Rect
    via_y: float
    reach: float

    @property
    def channel(self) -> int:
        return self.line + 1 if self.direction == UP else self.line


@dataclass
class Obstacle:
    net: str
    line: int
    rect: Rect


@dataclass
class Plan:
    stubs: list[Stub] = field(default_factory=list)
    channels: dict[str, set[int]] = field(default_factory=dict)
    tracks: dict[tuple[str, int], tuple[int, float, float]] = field(default_factory=dict)
    track_count: dict[int, int] = field(default_factory=dict)
    trunks: dict[str, float] = field(default_factory=dict)
    trunk_width: float = 0.0
    orders: dict[int, set[tuple[str, str]]] = field(default_factory=dict)


def stub_layer(pin_layer: str) -> str:
    return "met4" if pin_layer == "met4" else "met2"


def via_spots(rect: Rect, direction: str, wiring: Wiring) -> list[tuple[float, float, float]]:
    """Stub positions (x, via y, reach) that keep the via inside the pin.

    The reach is the far edge of the stub's landing pad on the side away
    from the channel.
    """
    layer = rect.layer
    if layer == "met1":
        half = wiring.via1 / 2
        side, end = wiring.via1_enclosure, wiring.via1_end_enclosure
        if rect.width >= rect.height:
            margin_x, margin_y = half + end, half + side
        else:
            margin_x, margin_y = half + side, half + end
        pad = half + wiring.via1_end_enclosure
    elif layer == "met3":
        half = wiring.via2 / 2
        margin_x = margin_y = half + wiring.via2_met3_enclosure
        pad = half + wiring.via2_met2_end_enclosure
    elif layer == "met2":
        margin_x = margin_y = wiring.stub_width / 2
        pad = 0.0
    elif layer == "met4":
        margin_x = margin_y = wiring.met4_stub_width / 2
        pad = 0.0
    else:
        raise RouteError(f"pins on {layer} cannot be routed; pins must be on met1 to met4")

    lo, hi = rect.x0 + margin_x, rect.x1 - margin_x
    if hi < lo - 1e-9 or rect.y1 - rect.y0 < 2 * margin_y - 1e-9:
        return []
    if direction == UP:
        via_y = rect.y1 - margin_y
        reach = via_y - pad if pad else rect.y0 + (rect.y1 - rect.y0) / 2
    else:
        via_y = rect.y0 + margin_y
        reach = via_y + pad if pad else rect.y0 + (rect.y1 - rect.y0) / 2
    step = wiring.candidate_step
    count = int(math.floor((hi - lo) / step + 1e-6)) + 1
    start = snap_up(lo)
    spots = []
    for k in range(count):
        x = round(start + k * step, 4)
        if x <= hi + 1e-9:
            spots.append((x, round(via_y, 4), round(reach, 4)))
    if not spots:
        spots.append((snap((lo + hi) / 2), round(via_y, 4), round(reach, 4)))
    return spots


class StubTable:
    """Stubs and obstacles by layer, in line-local y."""

    def __init__(self, wiring: Wiring):
        self.wiring = wiring
        self.stubs: list[Stub] = []
        self.obstacles: list[Obstacle] = []
        self.orders: dict[int, set[tuple[str, str]]] = {}

    def pitch(self, layer: str) -> float:
        return self.wiring.met4_stub_pitch if layer == "met4" else self.wiring.stub_pitch

    def half_width(self, layer: str) -> float:
        return (self.wiring.met4_stub_width if layer == "met4" else self.wiring.stub_width) / 2

    def space(self, layer: str) -> float:
        return self.wiring.met4_space if layer == "met4" else self.wiring.met2_space

    def free(self, candidate: Stub) -> list[tuple[int, str, str]] | None:
        """None when the candidate collides, else the track orders it needs.

        Stubs that enter a channel from opposite sides may share a column when
        the net coming down has its track above the net coming up. Each order
        is (channel, lower net, upper net).
        """
        pitch = self.pitch(candidate.layer)
        space = self.space(candidate.layer)
        orders = []
        merge = self.half_width(candidate.layer)
        for other in self.stubs:
            if other.layer != candidate.layer or abs(other.x - candidate.x) >= pitch - 1e-9:
                continue
            # stubs of one net that overlap by half their width or more merge into one shape
            if other.net == candidate.net and abs(other.x - candidate.x) <= merge + 1e-9:
                continue
            if other.line == candidate.line:
                if candidate.direction == other.direction:
                    return None
                up, down = (candidate, other) if candidate.direction == UP else (other, candidate)
                if down.reach + space > up.reach:
                    return None
            elif other.channel == candidate.channel:
                if candidate.net == other.net:
                    return None
                up, down = (candidate, other) if candidate.direction == UP else (other, candidate)
                orders.append((candidate.channel, up.net, down.net))
        for channel, lower, upper in orders:
            if self.reaches(channel, upper, lower, orders):
                return None
        half = self.half_width(candidate.layer)
        for obstacle in self.obstacles:
            rect = obstacle.rect
            if rect.layer != candidate.layer or obstacle.line != candidate.line or obstacle.net == candidate.net:
                continue
            if candidate.x + half + space <= rect.x0 or candidate.x - half - space >= rect.x1:
                continue
            if candidate.direction == UP and rect.y1 + space <= candidate.reach:
                continue
            if candidate.direction == DOWN and rect.y0 - space >= candidate.reach:
                continue
            return None
        return orders

    def blockers(self, candidate: Stub) -> list[str]:
        """What stands in the way of a candidate, for error messages."""
        pitch = self.pitch(candidate.layer)
        found = []
        for other in self.stubs:
            if other.layer == candidate.layer and abs(other.x - candidate.x) < pitch - 1e-9:
                if other.line == candidate.line or other.channel == candidate.channel:
                    found.append(f"stub {other.name} ({other.net}) at x={other.x:.3f}")
        for obstacle in self.obstacles:
            rect = obstacle.rect
            if rect.layer == candidate.layer and obstacle.line == candidate.line and obstacle.net != candidate.net:
                if rect.x0 - pitch < candidate.x < rect.x1 + pitch:
                    found.append(f"{rect.layer} of the device at x={rect.x0:.3f}..{rect.x1:.3f}")
        return found

    def reaches(self, channel: int, start: str, goal: str, extra) -> bool:
        """Whether start must already lie below goal in the channel."""
        above = defaultdict(set)
        for lower, upper in self.orders.get(channel, ()):
            above[lower].add(upper)
        for c, lower, upper in extra:
            if c == channel:
                above[lower].add(upper)
        seen, stack = set(), [start]
        while stack:
            net = stack.pop()
            if net == goal:
                return True
            if net in seen:
                continue
            seen.add(net)
            stack.extend(above[net])
        return False

    def take(self, stub: Stub, orders) -> None:
        self.stubs.append(stub)
        for channel, lower, upper in orders:
            self.orders.setdefault(channel, set()).add((lower, upper))


def plan_stubs(targets: list[Target], obstacles: list[Obstacle], wiring: Wiring) -> Plan:
    table = StubTable(wiring)
    table.obstacles = obstacles
    plan = Plan()

    # pick the fewest channels that reach every pin of a net
    by_net: dict[str, list[Target]] = defaultdict(list)
    for target in targets:
        by_net[target.net].append(target)
    for net, net_targets in by_net.items():
        plan.channels[net] = _cover(net_targets)

    # land stubs, the pins with fewest spots first
    spots_of = {}
    for target in targets:
        spots_of[id(target)] = [
            [(x, y, reach) for shape in option.shapes for (x, y, reach) in via_spots(shape, option.direction, wiring)]
            for option in target.options]
    order = sorted(targets, key=lambda t: (len(t.options) > 1, sum(len(s) for s in spots_of[id(t)]), t.name))
    for target in order:
        chosen = plan.channels[target.net]
        ranked = sorted(range(len(target.options)),
                        key=lambda k: (target.options[k].channel not in chosen, k != target.preferred))
        stub = None
        for k in ranked:
            option = target.options[k]
            for shape in option.shapes:
                for x, via_y, reach in via_spots(shape, option.direction, wiring):
                    candidate = Stub(target.net, target.name, stub_layer(shape.layer), x, option.line,
                                     option.direction, shape, via_y, reach)
                    orders = table.free(candidate)
                    if orders is not None:
                        stub = candidate
                        break
                if stub:
                    break
            if stub:
                break
        if stub is None:
            tried = ", ".join(f"line {o.line} {o.direction}" for o in target.options)
            if not any(spots_of[id(target)]):
                raise RouteError(f"pin {target.name} of net {target.net} is too narrow for a via ({tried})")
            notes = []
            for option in target.options:
                for shape in option.shapes[:1]:
                    for x, via_y, reach in via_spots(shape, option.direction, wiring)[:1]:
                        probe = Stub(target.net, target.name, stub_layer(shape.layer), x, option.line,
                                     option.direction, shape, via_y, reach)
                        notes.append(f"line {option.line} {option.direction} at x={x:.3f}: "
                                     + ("; ".join(table.blockers(probe)[:4]) or "track order cycle"))
            raise RouteError(f"no free column for a stub from pin {target.name} of net {target.net}; "
                             "widen the device gap or the group gap in the floorplan\n  " + "\n  ".join(notes))
        table.take(stub, orders)
        chosen.add(stub.channel)

    # drop channels that no stub landed in
    for net in plan.channels:
        plan.channels[net] = {s.channel for s in table.stubs if s.net == net}
    plan.stubs = table.stubs
    plan.orders = table.orders
    return plan


def _cover(targets: list[Target]) -> set[int]:
    """Greedy set of channels so that every target has an option in one."""
    uncovered = list(targets)
    chosen: set[int] = set()
    while uncovered:
        score: dict[int, tuple[int, int]] = {}
        for target in uncovered:
            for k, option in enumerate(target.options):
                hits, preferred = score.get(option.channel, (0, 0))
                score[option.channel] = (hits + 1, preferred + (k == target.preferred))
        best = max(score, key=lambda c: (score[c], -c))
        chosen.add(best)
        uncovered = [t for t in uncovered if all(o.channel != best for o in t.options)]
    return chosen


# tracks and trunks


def plan_tracks(plan: Plan, wiring: Wiring, left_edge: float) -> None:
    """Trunk columns left of the block, then tracks packed in every channel."""
    spans = {net: (min(c), max(c)) for net, c in plan.channels.items() if len(c) > 1}
    columns: list[int] = []
    column_of: dict[str, int] = {}
    held: dict[int, list[str]] = defaultdict(list)

    def twin_beside(net: str, k: int) -> bool:
        low, high = spans[net]
        return any(other in wiring.twins(net) and spans[other][0] <= high and low <= spans[other][1]
                   for j in (k - 1, k + 1) for other in held.get(j, ()))

    for net in sorted(spans, key=lambda n: (spans[n], n)):
        low, high = spans[net]
        for k, last in enumerate(columns):
            if last < low and not twin_beside(net, k):
                columns[k] = high
                column_of[net] = k
                break
        else:
            # leave an empty column between a net and its twin
            if twin_beside(net, len(columns)):
                columns.append(-1)
            columns.append(high)
            column_of[net] = len(columns) - 1
        held[column_of[net]].append(net)
    for net, k in column_of.items():
        plan.trunks[net] = snap(left_edge - wiring.trunk_clearance - (len(columns) - 1 - k) * wiring.trunk_pitch)
    plan.trunk_width = (len(columns) - 1) * wiring.trunk_pitch + wiring.trunk_clearance if columns else 0.0

    extent = wiring.via3 / 2 + wiring.via3_met3_end_enclosure + 0.05
    segments: dict[int, list[tuple[float, float, str]]] = defaultdict(list)
    for net, channels in plan.channels.items():
        for channel in channels:
            xs = [s.x for s in plan.stubs if s.net == net and s.channel == channel]
            if net in plan.trunks:
                xs.append(plan.trunks[net])
            x0, x1 = min(xs) - extent, max(xs) + extent
            if x1 - x0 < 1.0:
                middle = (x0 + x1) / 2
                x0, x1 = middle - 0.5, middle + 0.5
            segments[channel].append((snap(x0), snap(x1), net))

    for channel, items in segments.items():
        below: dict[str, set[str]] = defaultdict(set)
        for lower, upper in plan.orders.get(channel, ()):
            below[upper].add(lower)
        waiting = sorted(items)
        track = 0
        while waiting:
            placed = {net for _, _, net in waiting}
            ready = [seg for seg in waiting if not (below[seg[2]] & placed)]
            if not ready:
                raise RouteError(f"channel {channel}: track order has a cycle among "
                                 f"{', '.join(sorted(placed))}")
            end = -math.inf
            for x0, x1, net in ready:
                if end + wiring.track_gap <= x0 and not _twin_below(plan, wiring, channel, track, net, x0, x1):
                    plan.tracks[(net, channel)] = (track, x0, x1)
                    end = x1
            waiting = [seg for seg in waiting if (seg[2], channel) not in plan.tracks]
            track += 1
        plan.track_count[channel] = track


def _twin_below(plan: Plan, wiring: Wiring, channel: int, track: int, net: str, x0: float, x1: float) -> bool:
    """Whether a twin of net runs on the track just below over an overlapping span."""
    for twin in wiring.twins(net):
        placed = plan.tracks.get((twin, channel))
        if placed and placed[0] == track - 1 and placed[1] < x1 and x0 < placed[2]:
            return True
    return False


def channel_heights(plan: Plan, placement: Placement, wiring: Wiring) -> list[float]:
    heights = []
    for channel in range(placement.line_count + 1):
        count = plan.track_count.get(channel, 0)
        height = count * wiring.track_pitch + 2 * wiring.channel_margin if count else 0.0
        if 0 < channel < placement.line_count:
            height = max(height, wiring.channel_min)
        heights.append(snap(height))
    return heights


def track_y(plan: Plan, channel_bottom: list[float], wiring: Wiring, net: str, channel: int) -> float:
    index = plan.tracks[(net, channel)][0]
    return snap(channel_bottom[channel] + wiring.channel_margin + (index + 0.5) * wiring.track_pitch)


def draw_wires(plan: Plan, placement: Placement, channel_bottom: list[float], wiring: Wiring) -> list[Wire]:
    """Stubs, vias, tracks and trunks in block coordinates."""
    wires: list[Wire] = []
    origin = placement.line_origin
    cuts: dict[tuple[str, str], list[tuple[float, float]]] = defaultdict(list)

    def box(net, layer, x0, y0, x1, y1):
        wires.append(Wire(net, Rect(snap(x0), snap(y0), snap(x1), snap(y1), layer)))

    def square(net, layer, x, y, size):
        # merged stubs of one net would stack their cuts into one odd-sized cut, so keep the first
        reach = size + r.CUT_RULES[layer].space
        if any(abs(x - cx) < reach - 1e-9 and abs(y - cy) < reach - 1e-9 for cx, cy in cuts[(net, layer)]):
            return
        cuts[(net, layer)].append((x, y))
        box(net, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    for stub in plan.stubs:
        y_track = track_y(plan, channel_bottom, wiring, stub.net, stub.channel)
        via_y = origin[stub.line] + stub.via_y
        reach = origin[stub.line] + stub.reach
        if stub.layer == "met4":
            half = wiring.met4_stub_width / 2
            end = wiring.via3 / 2 + wiring.via3_met4_enclosure
            y0, y1 = (reach, y_track + end) if stub.direction == UP else (y_track - end, reach)
            box(stub.net, "met4", stub.x - half, y0, stub.x + half, y1)
            square(stub.net, "via3", stub.x, y_track, wiring.via3)
            continue
        half = wiring.stub_width / 2
        end = wiring.via2 / 2 + wiring.via2_met2_end_enclosure
        y0, y1 = (reach, y_track + end) if stub.direction == UP else (y_track - end, reach)
        box(stub.net, "met2", stub.x - half, y0, stub.x + half, y1)
        square(stub.net, "via2", stub.x, y_track, wiring.via2)
        if stub.pin.layer == "met1":
            square(stub.net, "via", stub.x, via_y, wiring.via1)
        elif stub.pin.layer == "met3":
            square(stub.net, "via2", stub.x, via_y, wiring.via2)

    half_track = wiring.track_width / 2
    for (net, channel), (_, x0, x1) in plan.tracks.items():
        y = track_y(plan, channel_bottom, wiring, net, channel)
        box(net, "met3", x0, y - half_track, x1, y + half_track)

    for net, x in plan.trunks.items():
        ys = [track_y(plan, channel_bottom, wiring, net, c) for c in plan.channels[net]]
        end = wiring.via2 / 2 + wiring.via2_met2_end_enclosure
        half = wiring.trunk_width / 2
        box(net, "met2", x - half, min(ys) - end, x + half, max(ys) + end)
        for y in ys:
            square(net, "via2", x, y, wiring.via2)
    return wires
