"""LEF abstract of a block"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import layers
from .geometry import Rect

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "ANALOG")


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str = "INOUT"
    use: str = "SIGNAL"

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise LefError(f"port {self.name}: direction '{self.direction}' is not one of {DIRECTIONS}")
        if self.use not in USES:
            raise LefError(f"port {self.name}: use '{self.use}' is not one of {USES}")


def supply_port(name: str) -> Port:
    """Port of a supply rail: INOUT, POWER or GROUND by its name."""
    return Port(name, "INOUT", "GROUND" if name.upper() in ("VSS", "GND", "VSSA", "AVSS") else "POWER")


def _cell(source) -> gdstk.Cell:
    if isinstance(source, gdstk.Cell):
        return source
    if isinstance(source, gdstk.Library):
        tops = source.top_level()
        if len(tops) != 1:
            raise LefError(f"library has {len(tops)} top cells; pass the cell to abstract")
        return tops[0]
    raise LefError(f"cannot abstract a {type(source).__name__}")


def _number(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _pin_shapes(cell: gdstk.Cell, name: str) -> list[tuple[str, gdstk.Polygon]]:
    """Pin-purpose polygons under the port's labels."""
    label_layer = {spec: metal for metal, spec in layers.LABEL.items()}
    pin_layer = {spec: metal for metal, spec in layers.PIN.items()}
    found = []
    for label in cell.get_labels():
        metal = label_layer.get((label.layer, label.texttype)) or pin_layer.get((label.layer, label.texttype))
        if label.text != name or metal is None:
            continue
        for polygon in cell.get_polygons(layer=layers.PIN[metal][0], datatype=layers.PIN[metal][1]):
            if polygon.contain(label.origin) and all(p is not polygon for _, p in found):
                found.append((metal, polygon))
    return found


def rectangles(polygon: gdstk.Polygon) -> list[Rect]:
    """Split a Manhattan polygon, holes cut in by keyholes included, into rectangles."""
    points = [(round(x, 4), round(y, 4)) for x, y in polygon.points]
    edges = []
    for (xa, ya), (xb, yb) in zip(points, points[1:] + points[:1]):
        if xa == xb and ya != yb:
            edges.append((xa, min(ya, yb), max(ya, yb)))
        elif xa != xb and ya != yb:
            raise LefError(f"polygon edge ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
    ys = sorted({y for _, y in points})
    open_rects: dict[tuple[float, float], float] = {}
    done = []
    for low, high in zip(ys, ys[1:]):
        xs = sorted(x for x, y0, y1 in edges if y0 <= low and y1 >= high)
        spans = []
        for x0, x1 in zip(xs[0::2], xs[1::2]):
            if x1 <= x0:
                continue
            if spans and abs(spans[-1][1] - x0) < 1e-9:
                spans[-1] = (spans[-1][0], x1)
            else:
                spans.append((x0, x1))
        current = set(spans)
        for span in list(open_rects):
            if span not in current:
                done.append(Rect(span[0], open_rects.pop(span), span[1], low))
        for span in spans:
            open_rects.setdefault(span, low)
    top = ys[-1] if ys else 0.0
    done += [Rect(span[0], start, span[1], top) for span, start in open_rects.items()]
    return done


def _rect(box: Rect, dx: float, dy: float) -> str:
    return f"RECT {_number(box.x0 + dx)} {_number(box.y0 + dy)} {_number(box.x1 + dx)} {_number(box.y1 + dy)} ;"


def write_lef(source, ports, path) -> Path:
    """Write a LEF macro of the cell: its size, the ports and the metal they do not cover.

    Every port must carry a label on a metal's label purpose over a shape on
    that metal's pin purpose; those shapes become the PORT rectangles. Every
    other piece of metal becomes an obstruction on its layer.
    """
    cell = _cell(source)
    ports = [p if isinstance(p, Port) else Port(*p) for p in ports]
    (x0, y0), (x1, y1) = cell.bounding_box()
    dx, dy = -x0, -y0

    pins = {}
    for port in ports:
        shapes = _pin_shapes(cell, port.name)
        if not shapes:
            raise LefError(f"port {port.name} has no labelled pin shape in {cell.name}")
        pins[port.name] = shapes

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} {_number(dx)} {_number(dy)} ;",
             "  ORIGIN 0 0 ;", f"  SIZE {_number(x1 - x0)} BY {_number(y1 - y0)} ;", "  SYMMETRY X Y ;"]

    # pins
    for port in ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;", "    PORT"]
        for metal in layers.STACK:
            chosen = [p for m, p in pins[port.name] if m == metal]
            if chosen:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {_rect(box, dx, dy)}" for p in chosen for box in rectangles(p)]
        lines += ["    END", f"  END {port.name}"]

    # obstructions: all metal less the port shapes
    lines.append("  OBS")
    for metal in layers.STACK:
        spec = [layers.DRAWING[metal], layers.PIN[metal]]
        metal_polygons = [p for number, datatype in spec for p in cell.get_polygons(layer=number, datatype=datatype)]
        if not metal_polygons:
            continue
        merged = gdstk.boolean(metal_polygons, [], "or")
        cut = [p for shapes in pins.values() for m, p in shapes if m == metal]
        if cut:
            merged = gdstk.boolean(merged, cut, "not")
        if not merged:
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {_rect(box, dx, dy)}" for p in merged for box in rectangles(p)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
