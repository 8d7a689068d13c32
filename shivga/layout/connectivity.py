"""Connectivity check"""

from __future__ import annotations

import math
from collections import defaultdict

import gdstk

from . import layers
from .geometry import Rect
from .wiring import Wire


class ConnectivityError(RuntimeError):
    def __init__(self, opens: list[str], shorts: list[str]):
        self.opens = opens
        self.shorts = shorts
        lines = [f"open: {m}" for m in opens] + [f"short: {m}" for m in shorts]
        super().__init__("connectivity check failed\n  " + "\n  ".join(lines))


# the MIM top plate conducts between its via3 cuts and the met4 above
CONDUCTORS = layers.STACK + ("capm",)


def layer_names() -> dict[tuple[int, int], str]:
    names = {}
    for name in CONDUCTORS + tuple(layers.CUTS):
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
        below, above = layers.CUTS[shape.layer]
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
