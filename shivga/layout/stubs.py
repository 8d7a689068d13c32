"""Stub planning"""

from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

from .geometry import Rect, snap, snap_up
from .wiring import DOWN, UP, RouteError, Wiring


def entered(line: int, direction: str) -> int:
    """Channel that a stub from a line enters: channel k lies below line k."""
    return line + 1 if direction == UP else line


@dataclass
class Option:
    line: int
    direction: str
    shapes: list[Rect]

    @property
    def channel(self) -> int:
        return entered(self.line, self.direction)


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
        return entered(self.line, self.direction)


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
