"""Block assembly"""

from __future__ import annotations

import time
from dataclasses import dataclass, field

import gdstk

from ..netlist.circuit import Library
from . import layers
from .geometry import Rect, snap, snap_up
from .connectivity import Connectivity, check_connectivity
from .place import Floorplan, place
from .primitives import guard_ring
from .stubs import Obstacle, Option, Target, plan_stubs, via_spots
from .tracks import channel_heights, draw_wires, plan_tracks, track_y
from .wiring import DOWN, UP, RouteError, Wire, Wiring


@dataclass
class BlockReport:
    """What draw_block built, for logs and tests."""

    top: str
    width: float = 0.0
    height: float = 0.0
    devices: int = 0
    items: int = 0
    nets: int = 0
    stubs: int = 0
    trunks: int = 0
    tracks: dict[int, int] = field(default_factory=dict)
    seconds: float = 0.0
    labels: list[Wire] = field(default_factory=list)
    ports: dict[str, Rect] = field(default_factory=dict)


# pin shapes of a primitive


def _landing(rect: Rect, wiring: Wiring) -> Rect | None:
    """A met1 pin grown to take one via1, or None when it already does."""
    need_long = wiring.via1 + 2 * wiring.via1_end_enclosure
    need_short = wiring.via1 + 2 * wiring.via1_enclosure
    long_side, short_side = max(rect.width, rect.height), min(rect.width, rect.height)
    if long_side >= need_long - 1e-9 and short_side >= need_short - 1e-9:
        return None
    cx, cy = (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2
    if rect.height >= need_short - 1e-9:
        half_x, half_y = max(rect.width, need_long) / 2, rect.height / 2
    else:
        half_x, half_y = max(rect.width, need_short) / 2, max(rect.height, need_long) / 2
    return Rect(snap(cx - half_x), snap(cy - half_y), snap_up(cx + half_x), snap_up(cy + half_y), rect.layer)


def _clear(patch: Rect, graph: Connectivity, space: float) -> bool:
    for shape in graph.shapes:
        if shape.layer != patch.layer:
            continue
        overlaps = shape.x0 < patch.x1 and patch.x0 < shape.x1 and shape.y0 < patch.y1 and patch.y0 < shape.y1
        if overlaps:
            continue
        dx = max(shape.x0 - patch.x1, patch.x0 - shape.x1, 0.0)
        dy = max(shape.y0 - patch.y1, patch.y0 - shape.y1, 0.0)
        if (dx * dx + dy * dy) ** 0.5 < space - 1e-9:
            return False
    return True


def pin_groups(primitive, wiring: Wiring, known: dict) -> dict[str, list[list[tuple[Rect, bool]]]]:
    """Shapes of every pin split where the primitive does not join them itself.

    A met1 shape too small for a via1 is replaced by a grown landing where that
    keeps the metal spacing; the flag marks such landings, which the router draws.
    """
    key = id(primitive.cell)
    if key in known:
        return known[key]
    flat = primitive.cell.copy(primitive.cell.name + "_pins")
    flat.flatten()
    graph = Connectivity(flat)
    groups: dict[str, list[list[tuple[Rect, bool]]]] = {}
    for pin, shapes in primitive.pins.items():
        by_piece: dict[int, list[tuple[Rect, bool]]] = {}
        for rect in shapes:
            found = graph.touching(rect)
            piece = graph.piece(found[0]) if found else -1 - len(by_piece)
            landed = (rect, False)
            if rect.layer == "met1":
                patch = _landing(rect, wiring)
                if patch is not None and _clear(patch, graph, wiring.met1_space):
                    landed = (patch, True)
            by_piece.setdefault(piece, []).append(landed)
        groups[pin] = list(by_piece.values())
    known[key] = groups
    return groups


def _obstacles(item, line: int, dx: float, dy: float, pin_nets: list[tuple[str, Rect]]) -> list[Obstacle]:
    """Primitive metal on the stub layers, owned by the net of the pin it belongs to."""
    found = []
    wanted = {layers.DRAWING["met2"]: "met2", layers.DRAWING["met4"]: "met4"}
    for polygon in item.primitive.cell.get_polygons():
        layer = wanted.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = Rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy, layer)
        net = ""
        for pin_net, rect in pin_nets:
            if rect.layer == layer and rect.meets(box, strict=True):
                net = pin_net
        found.append(Obstacle(net, line, box))
    return found


def _blocked_across(shapes: list[Rect], direction: str, net: str, pin_nets: list[tuple[str, Rect]],
                    wiring: Wiring) -> bool:
    """Whether a stub crossing its own device would cover another net's pin with no room beside it."""
    spots = [x for shape in shapes for x, _, _ in via_spots(shape, direction, wiring)]
    if not spots or max(spots) - min(spots) >= wiring.stub_pitch:
        return False
    low, high = min(spots) - wiring.stub_width / 2, max(spots) + wiring.stub_width / 2
    for other_net, rect in pin_nets:
        if other_net == net or rect.x1 <= low or rect.x0 >= high:
            continue
        if direction == UP and rect.y0 > max(s.y1 for s in shapes):
            return True
        if direction == DOWN and rect.y1 < min(s.y0 for s in shapes):
            return True
    return False


# ring bands


def _bands(ring_primitive, content: Rect) -> tuple[list[Rect], list[Rect]]:
    bottom, top = [], []
    for rect in ring_primitive.pins["ring"]:
        if rect.width <= rect.height:
            continue
        if rect.center[1] < content.y0:
            bottom.append(rect)
        elif rect.center[1] > content.y1:
            top.append(rect)
    return bottom, top


def _content(ring, origins: list[float]) -> Rect:
    return Rect(ring.x0, origins[ring.first_line], ring.x1, origins[ring.last_line] + ring.height)


# main entry


def draw_block(library: Library, floorplan: Floorplan, wiring: Wiring | None = None,
               check: bool = True, report: BlockReport | None = None) -> gdstk.Library:
    """Place every device of the library's top cell, route every net and label the ports."""
    started = time.monotonic()
    wiring = wiring or Wiring()
    top = library.cells[library.top]
    devices = library.flatten()
    placement = place(devices, floorplan)

    # pins as routing targets in line-local y
    groups_of_cell: dict = {}
    targets: list[Target] = []
    obstacles: list[Obstacle] = []
    patched: set[Rect] = set()
    for item in placement.items:
        groups = pin_groups(item.primitive, wiring, groups_of_cell)
        dx, dy = item.offset
        pin_nets = []
        pieces_of_item = []
        for pin, pieces in groups.items():
            net = item.nets.get(pin)
            if net is None:
                raise RouteError(f"{item.name}: pin '{pin}' of the primitive has no net")
            for k, piece in enumerate(pieces):
                shapes = []
                for rect, is_patch in piece:
                    moved = rect.moved(dx, dy)
                    shapes.append(moved)
                    pin_nets.append((net, moved))
                    if is_patch:
                        patched.add(moved)
                suffix = f"[{k}]" if len(pieces) > 1 else ""
                pieces_of_item.append((f"{item.name}.{pin}{suffix}", net, shapes))
        for name, net, shapes in pieces_of_item:
            middle = sum((r.y0 + r.y1) / 2 for r in shapes) / len(shapes)
            preferred = UP if middle > item.y + item.height / 2 else DOWN
            options = [Option(item.line, preferred, shapes)]
            other = DOWN if preferred == UP else UP
            if not _blocked_across(shapes, other, net, pin_nets, wiring):
                options.append(Option(item.line, other, shapes))
            targets.append(Target(net, name, options, 0))
        missing = set(item.nets) - set(groups) - {"b"}
        if missing:
            raise RouteError(f"{item.name}: the primitive has no pin {', '.join(sorted(missing))}")
        obstacles += _obstacles(item, item.line, dx, dy, pin_nets)

    # ring bands, from trial rings in the local y of their first and last lines
    for ring in placement.rings:
        content_low = Rect(ring.x0, 0.0, ring.x1, placement.line_height[ring.first_line])
        content_high = Rect(ring.x0, 0.0, ring.x1, ring.height)
        low, _ = _bands(guard_ring(ring.kind, content_low, gap=ring.gap), content_low)
        _, high = _bands(guard_ring(ring.kind, content_high, gap=ring.gap), content_high)
        if not low or not high:
            raise RouteError(f"ring of group {ring.group} has no horizontal met1 side to land on")
        options = [Option(ring.first_line, DOWN, low), Option(ring.last_line, UP, high)]
        targets.append(Target(ring.net, f"{ring.group}.ring", options, 0))

    # stubs, trunks and tracks
    plan = plan_stubs(targets, obstacles, wiring)
    plan_tracks(plan, wiring, left_edge=0.0)

    # stack channels and lines bottom up
    heights = channel_heights(plan, placement, wiring)
    channel_bottom = []
    origins = []
    y = 0.0
    for line in range(placement.line_count):
        channel_bottom.append(y)
        y = snap(y + heights[line])
        origin = snap_up(y - placement.line_bottom[line])
        origins.append(origin)
        y = snap_up(origin + placement.line_top[line])
    channel_bottom.append(y)
    placement.line_origin = origins

    # draw into one cell
    name = library.top
    cell = gdstk.Cell(name + "_hier")
    for item in placement.items:
        dx, dy = item.offset
        cell.add(gdstk.Reference(item.primitive.cell, (dx, origins[item.line] + dy)))
    labels: list[Wire] = []
    for item in placement.items:
        dx, dy = item.offset
        for pin, pieces in groups_of_cell[id(item.primitive.cell)].items():
            for piece in pieces:
                for rect, _ in piece:
                    labels.append(Wire(item.nets[pin], rect.moved(dx, origins[item.line] + dy)))

    ring_stubs = {s.name: s for s in plan.stubs if s.name.endswith(".ring")}
    for ring in placement.rings:
        content = _content(ring, origins)
        primitive = guard_ring(ring.kind, content, gap=ring.gap)
        cell.add(gdstk.Reference(primitive.cell))
        low, high = _bands(primitive, content)
        for shape in primitive.pins["ring"]:
            labels.append(Wire(ring.net, shape))
        stub = ring_stubs.get(f"{ring.group}.ring")
        if stub is not None:
            expected = low if stub.direction == DOWN else high
            landing = origins[stub.line] + stub.via_y
            if not any(r.x0 <= stub.x <= r.x1 and r.y0 <= landing <= r.y1 for r in expected):
                raise RouteError(f"ring of group {ring.group} moved under its stub at x={stub.x}")

    wires = draw_wires(plan, placement, channel_bottom, wiring)
    for stub in plan.stubs:
        if stub.pin in patched:
            pin = stub.pin
            wires.append(Wire(stub.net, pin.moved(0.0, origins[stub.line])))
    for wire in wires:
        cell.add(_polygon(wire.rect))
    labels += wires

    # port labels on the longest track of each port net
    ports = {}
    for port in top.ports:
        segments = [(x1 - x0, channel, x0, x1) for (net, channel), (_, x0, x1) in plan.tracks.items() if net == port]
        if not segments:
            raise RouteError(f"port {port} has no device pin in the block, so there is no metal to label")
        _, channel, x0, x1 = max(segments)
        yc = track_y(plan, channel_bottom, wiring, port, channel)
        half = min(0.5, (x1 - x0) / 2)
        xc = snap((x0 + x1) / 2)
        rect = Rect(snap(xc - half), snap(yc - wiring.track_width / 2), snap(xc + half),
                    snap(yc + wiring.track_width / 2), "met3")
        ports[port] = rect
        number, datatype = layers.PIN["met3"]
        cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=number, datatype=datatype))
        number, texttype = layers.LABEL["met3"]
        cell.add(gdstk.Label(port, (xc, yc), layer=number, texttype=texttype))
        labels.append(Wire(port, rect))

    # flatten, keep only the port labels, and put the corner at the origin
    flat = gdstk.Cell(name)
    for polygon in cell.get_polygons():
        flat.add(polygon)
    for label in cell.labels:
        flat.add(label)
    (bx0, by0), (bx1, by1) = flat.bounding_box()
    shift = (-snap(bx0), -snap(by0))
    for polygon in flat.polygons:
        polygon.translate(*shift)
    for label in flat.labels:
        label.origin = (label.origin[0] + shift[0], label.origin[1] + shift[1])
    labels = [Wire(w.net, w.rect.moved(*shift)) for w in labels]
    ports = {k: v.moved(*shift) for k, v in ports.items()}

    if check:
        check_connectivity(flat, labels)

    out = gdstk.Library(name, unit=1e-6, precision=1e-9)
    out.add(flat)
    if report is not None:
        report.top = name
        report.width, report.height = round(bx1 - bx0, 3), round(by1 - by0, 3)
        report.devices = len(devices)
        report.items = len(placement.items)
        report.nets = len(plan.channels)
        report.stubs = len(plan.stubs)
        report.trunks = len(plan.trunks)
        report.tracks = dict(plan.track_count)
        report.seconds = round(time.monotonic() - started, 2)
        report.labels = labels
        report.ports = ports
    return out


def _polygon(rect: Rect) -> gdstk.Polygon:
    number, datatype = layers.DRAWING[rect.layer]
    return gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=number, datatype=datatype)
