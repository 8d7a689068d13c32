"""Trunks and tracks"""

from __future__ import annotations

import math
from collections import defaultdict

from . import rules as r
from .geometry import Rect, snap
from .place import Placement
from .stubs import Plan
from .wiring import UP, RouteError, Wire, Wiring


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
