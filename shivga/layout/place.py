"""Block placement"""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any

from ..kit import MOS_MODELS
from ..netlist.circuit import Device
from . import primitives, rules
from .geometry import Rect, snap, snap_up


class PlaceError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """Devices that share one guard ring.

    A member is a flattened device name or, when no device has exactly that
    name, a prefix of flattened names. A pattern lays the members out in
    common centroid: one string per line, bottom line first, with the letters
    A, B, C ... standing for the members in order and every letter a unit of
    its device. Resistor members of equal size form strings.
    """

    name: str
    members: tuple[str, ...]
    pattern: tuple[str, ...] = ()
    dummies: bool = True


@dataclass(frozen=True)
class Floorplan:
    """Rows of groups, bottom row first, each listed left to right.

    MIM capacitors are placed in the capacitor area above the top row,
    capacitor_columns to a line, in the order of `capacitors` (names or
    prefixes) followed by any capacitor not named there.
    """

    groups: tuple[Group, ...]
    rows: tuple[tuple[str, ...], ...]
    capacitors: tuple[str, ...] = ()
    capacitor_columns: int = 4
    device_gap: float = 0.6
    group_gap: float = 2.0
    capacitor_gap: float = 2.0
    ring_clearance: float = 0.4
    capacitor_halo: float = 1.4

    def group(self, name: str) -> Group:
        for g in self.groups:
            if g.name == name:
                return g
        raise PlaceError(f"floorplan: row names group '{name}', which is not defined")


@dataclass
class Item:
    """One primitive in the block, with the net on each of its pins."""

    name: str
    primitive: Any
    nets: dict[str, str]
    group: str
    line: int = 0
    x: float = 0.0
    y: float = 0.0

    @property
    def width(self) -> float:
        return self.primitive.bbox.width

    @property
    def height(self) -> float:
        return self.primitive.bbox.height

    @property
    def offset(self) -> tuple[float, float]:
        """Translation that puts the primitive's bbox corner at (x, y)."""
        return snap(self.x - self.primitive.bbox.x0), snap(self.y - self.primitive.bbox.y0)


@dataclass
class Ring:
    group: str
    kind: str
    net: str
    first_line: int
    last_line: int
    x0: float
    x1: float
    gap: float
    height: float = 0.0


@dataclass
class Placement:
    items: list[Item]
    rings: list[Ring]
    line_count: int
    line_height: list[float]
    line_bottom: list[float]
    line_top: list[float]
    width: float
    line_origin: list[float] = field(default_factory=list)


# device selection


def select(devices: list[Device], member: str) -> list[Device]:
    exact = [d for d in devices if d.name == member]
    if exact:
        return exact
    return [d for d in devices if d.name.startswith(member)]


def group_devices(devices: list[Device], floorplan: Floorplan) -> tuple[dict[str, list[Device]], list[Device]]:
    """Devices of every group and the capacitors, each device exactly once."""
    owner: dict[str, str] = {}
    chosen: dict[str, list[Device]] = {}
    for g in floorplan.groups:
        chosen[g.name] = []
        for member in g.members:
            found = [d for d in select(devices, member) if d.kind != "cap"]
            if not found:
                raise PlaceError(f"group {g.name}: member '{member}' matches no transistor or resistor")
            for d in found:
                if d.name in owner:
                    raise PlaceError(f"device {d.name} is in groups {owner[d.name]} and {g.name}")
                owner[d.name] = g.name
                chosen[g.name].append(d)

    caps: list[Device] = []
    for member in floorplan.capacitors:
        found = [d for d in select(devices, member) if d.kind == "cap"]
        if not found:
            raise PlaceError(f"capacitor area: '{member}' matches no MIM capacitor")
        caps += [d for d in found if d not in caps]
    caps += [d for d in devices if d.kind == "cap" and d not in caps]

    loose = [d.name for d in devices if d.kind != "cap" and d.name not in owner]
    if loose:
        raise PlaceError(f"devices in no group of the floorplan: {', '.join(loose)}")

    placed = {n for row in floorplan.rows for n in row}
    for g in floorplan.groups:
        if g.name not in placed:
            raise PlaceError(f"group {g.name} is in no row of the floorplan")
    return chosen, caps


def ring_kind(group: Group, devices: list[Device]) -> tuple[str, str]:
    """Ring kind and the body net it ties to."""
    models = {d.model for d in devices}
    kinds = {d.kind for d in devices}
    if len(kinds) > 1:
        raise PlaceError(f"group {group.name} mixes transistors and resistors")
    if kinds == {"mos"} and len(models) > 1:
        raise PlaceError(f"group {group.name} mixes models {', '.join(sorted(models))}")
    bodies = {d.terminals[-1] for d in devices}
    if len(bodies) > 1:
        raise PlaceError(f"group {group.name} has bodies on several nets: {', '.join(sorted(bodies))}")
    body = bodies.pop()
    channels = {MOS_MODELS[model].channel for model in models if model in MOS_MODELS}
    kind = "ntap" if channels == {"p"} else "ptap"
    return kind, body


# items of a group, one list per line


def mos_items(group: Group, devices: list[Device], body: str) -> list[list[Item]]:
    if not group.pattern:
        line = []
        for d in devices:
            primitive = primitives.mosfet(d.model, d.w, d.l, d.nf)
            nets = dict(zip(("d", "g", "s", "b"), d.terminals))
            line.append(Item(d.name, primitive, nets, group.name))
        return [line]

    letters = sorted({c for row in group.pattern for c in row})
    if len(letters) != len(devices):
        raise PlaceError(f"group {group.name}: pattern has {len(letters)} letters for {len(devices)} devices")
    by_letter = dict(zip(letters, devices))
    counts = {c: sum(row.count(c) for row in group.pattern) for c in letters}
    sizes = set()
    for c, d in by_letter.items():
        if d.nf % counts[c]:
            raise PlaceError(f"group {group.name}: {d.name} has nf={d.nf}, not a multiple of its {counts[c]} units")
        sizes.add((round(d.w / counts[c], 4), d.l, d.nf // counts[c]))
    if len(sizes) > 1:
        raise PlaceError(f"group {group.name}: units differ in size {sorted(sizes)}")
    unit_w, unit_l, unit_nf = sizes.pop()
    model = devices[0].model

    lines = []
    for row_index, row in enumerate(group.pattern):
        line = []
        cells = list(row)
        if group.dummies:
            cells = ["*"] + cells + ["*"]
        seen: dict[str, int] = {}
        for position, c in enumerate(cells):
            primitive = primitives.mosfet(model, unit_w, unit_l, unit_nf)
            if c == "*":
                nets = {"d": body, "g": body, "s": body, "b": body}
                name = f"{group.name}_dummy{row_index}_{position}"
            else:
                d = by_letter[c]
                nets = dict(zip(("d", "g", "s", "b"), d.terminals))
                seen[c] = seen.get(c, 0) + 1
                name = f"{d.name}_u{row_index}_{seen[c]}"
            line.append(Item(name, primitive, nets, group.name))
        lines.append(line)
    return lines


def resistor_items(group: Group, devices: list[Device], body: str) -> list[list[Item]]:
    """One string per run of equal-sized units, all in one line.

    A unit's ends are swapped where that puts a node shared with the previous
    unit on the same side of the string, so a series chain folds into short
    links above and below the string. The kit's LVS setup permutes resistor
    ends, so the swap changes nothing in the netlist.
    """
    runs: list[list[Device]] = []
    for d in devices:
        if runs and (runs[-1][0].w, runs[-1][0].l) == (d.w, d.l):
            runs[-1].append(d)
        else:
            runs.append([d])

    line = []
    for index, run in enumerate(runs):
        primitive = primitives.resistor_string(run[0].w, run[0].l, len(run), dummies=group.dummies)
        nets = {}
        previous = None
        for k, d in enumerate(run):
            top, bottom = d.terminals[0], d.terminals[1]
            if previous is not None:
                if bottom == previous[0] or top == previous[1]:
                    top, bottom = bottom, top
            nets[f"u{k}_p"] = top
            nets[f"u{k}_n"] = bottom
            previous = (top, bottom)
        if group.dummies:
            nets["dummy"] = body
        line.append(Item(f"{group.name}_string{index}", primitive, nets, group.name))
    return [line]


def cap_items(caps: list[Device]) -> list[Item]:
    return [Item(c.name, primitives.mim_cap(c.w, c.l), {"top": c.terminals[0], "bottom": c.terminals[1]}, "capacitors")
            for c in caps]


# placement


def ring_margins(kind: str, gap: float) -> tuple[float, float, float, float]:
    """Extent of a ring past the devices it encloses (left, bottom, right, top)."""
    size = 10.0
    ring = primitives.guard_ring(kind, Rect(0.0, 0.0, size, size), gap=gap).bbox
    return snap_up(-ring.x0), snap_up(-ring.y0), snap_up(ring.x1 - size), snap_up(ring.y1 - size)


def place(devices: list[Device], floorplan: Floorplan) -> Placement:
    chosen, caps = group_devices(devices, floorplan)

    # build the items of every group
    group_lines: dict[str, list[list[Item]]] = {}
    group_ring: dict[str, tuple[str, str, float]] = {}
    margins: dict[str, tuple[float, float, float, float]] = {}
    for g in floorplan.groups:
        members = chosen[g.name]
        kind, body = ring_kind(g, members)
        if members[0].kind == "mos":
            group_lines[g.name] = mos_items(g, members, body)
        else:
            if g.pattern:
                raise PlaceError(f"group {g.name}: a resistor group takes no pattern")
            group_lines[g.name] = resistor_items(g, members, body)
        gap = max([floorplan.ring_clearance] + [getattr(i.primitive, "ring_gap", 0.0)
                                                 for line in group_lines[g.name] for i in line])
        group_ring[g.name] = (kind, body, gap)
        margins[g.name] = ring_margins(kind, gap)

    ptap_nets = {net for kind, net, _ in group_ring.values() if kind == "ptap"}
    if len(ptap_nets) > 1:
        raise PlaceError(f"P-tap rings tie the substrate to several nets: {', '.join(sorted(ptap_nets))}")
    bottom = max((m[1] for m in margins.values()), default=0.0)
    top = max((m[3] for m in margins.values()), default=0.0)

    # lay rows out left to right, lines bottom up
    items: list[Item] = []
    rings: list[Ring] = []
    line_heights: list[float] = []
    line_kind: list[str] = []
    width = 0.0
    for row in floorplan.rows:
        base = len(line_heights)
        depth = max(len(group_lines[name]) for name in row)
        line_heights += [0.0] * depth
        line_kind += ["ring"] * depth
        x = 0.0
        for name in row:
            left, _, right, _ = margins[name]
            lines = group_lines[name]
            gap = floorplan.device_gap
            if chosen[name][0].kind == "res":
                gap = max(gap, rules.URPM_SPACE)
            inner_width = max(sum(i.width for i in line) + gap * (len(line) - 1) for line in lines)
            inner_x0 = snap_up(x + left)
            for index, line in enumerate(lines):
                line_width = sum(i.width for i in line) + gap * (len(line) - 1)
                cursor = snap(inner_x0 + (inner_width - line_width) / 2)
                for item in line:
                    item.line = base + index
                    item.x = cursor
                    item.y = 0.0
                    cursor = snap_up(cursor + item.width + gap)
                    line_heights[item.line] = max(line_heights[item.line], item.height)
                    items.append(item)
            kind, body, gap = group_ring[name]
            inner_x1 = snap_up(inner_x0 + inner_width)
            height = max(i.height for i in lines[-1])
            rings.append(Ring(name, kind, body, base, base + len(lines) - 1, inner_x0, inner_x1, gap, height))
            x = snap_up(inner_x1 + right + floorplan.group_gap)
        width = max(width, x - floorplan.group_gap)

    # capacitor area on top
    if caps:
        columns = max(1, floorplan.capacitor_columns)
        for start in range(0, len(caps), columns):
            line_index = len(line_heights)
            line_heights.append(0.0)
            line_kind.append("cap")
            x = floorplan.capacitor_halo
            for item in cap_items(caps[start:start + columns]):
                item.line = line_index
                item.x = snap(x)
                item.y = 0.0
                x = snap_up(x + item.width + floorplan.capacitor_gap)
                line_heights[line_index] = max(line_heights[line_index], item.height)
                items.append(item)
            width = max(width, x - floorplan.capacitor_gap + floorplan.capacitor_halo)

    # line extents past the devices, for rings and for the MIM keep-out of unrelated met3
    halo = {"ring": (bottom, top), "cap": (floorplan.capacitor_halo, floorplan.capacitor_halo)}
    line_bottom = [-halo[k][0] for k in line_kind]
    line_top = [snap_up(h + halo[k][1]) for h, k in zip(line_heights, line_kind)]
    return Placement(items, rings, len(line_heights), line_heights, line_bottom, line_top, snap_up(width))
