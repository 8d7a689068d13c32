"""Loop break in a netlist"""

from __future__ import annotations

from dataclasses import dataclass


class LoopBreakError(ValueError):
    pass


@dataclass
class _Subckt:
    name: str
    start: int
    end: int
    ports: list[str]


def _subckts(lines: list[str]) -> dict[str, _Subckt]:
    found: dict[str, _Subckt] = {}
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = _Subckt(words[1], index, -1, words[2:])
        elif words and words[0].lower() == ".ends" and current is not None:
            current.end = index
            found[current.name.lower()] = current
            current = None
    return found


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


# Capacitors count only as kit devices, so extracted wiring capacitance never matches.
_KINDS = {"res": ("Rr", "res_"), "cap": ("", "cap_")}


def _is_kind(words: list[str], kind: str) -> bool:
    if not words:
        return False
    letters, model = _KINDS[kind]
    if letters and words[0][0] in letters:
        return True
    return words[0][0] in "Xx" and any(model in w.lower() for w in words if "=" not in w)


def _resistor_links(lines: list[str], cell: _Subckt) -> dict[str, list[tuple[str, int]]]:
    links: dict[str, list[tuple[str, int]]] = {}
    for index in range(cell.start + 1, cell.end):
        words = lines[index].split()
        if _is_kind(words, "res") and len(words) >= 3:
            a, b = (n.lower() for n in words[1:3])
            links.setdefault(a, []).append((b, index))
            links.setdefault(b, []).append((a, index))
    return links


def _reaches(start: str, neighbour: str, links: dict[str, list[tuple[str, int]]], avoid: set[str],
             skip: int) -> bool:
    """Whether start ends in neighbour or leads there through resistors other than line skip.

    The walk never passes through a net in avoid, such as a port of the cell.

    Extraction renames the inner nodes of a resistor chain, so the walk lets a
    split find the chain's first unit by the named net at its far end.
    """
    seen: set[str] = set()
    todo = [start]
    while todo:
        node = todo.pop()
        if node in seen:
            continue
        seen.add(node)
        if node.endswith(neighbour):
            return True
        if node in avoid:
            continue
        todo += [other for other, index in links.get(node, []) if index != skip and other not in seen]
    return False


def split_net(text: str, top: str, net: str, neighbour: str, new_port: str, kind: str = "res") -> str:
    """Move the one resistor (or capacitor) terminal that joins `net` towards a net ending in `neighbour` onto `new_port`.

    The device's far node must end in `neighbour` or lead to such a net through other resistors.

    The new net is brought out as a last extra port of every subcircuit between the device and
    `top`, so a testbench can put a probe between `net` and `new_port`. A second split onto the
    same new port reuses the port that the first one brought out.
    """
    if kind not in _KINDS:
        raise LoopBreakError(f"device kind '{kind}' is not one of {sorted(_KINDS)}")
    lines = _join_continuations(text)
    cells = _subckts(lines)
    if top.lower() not in cells:
        raise LoopBreakError(f"subcircuit {top} not found")

    # find the device, directly or through a series chain of resistors
    hits = []
    for cell in cells.values():
        chain = _resistor_links(lines, cell)
        for index in range(cell.start + 1, cell.end):
            words = lines[index].split()
            if not _is_kind(words, kind) or len(words) < 3:
                continue
            nodes = [n.lower() for n in words[1:3]]
            if net.lower() not in nodes or nodes[0] == nodes[1]:
                continue
            other = nodes[1 - nodes.index(net.lower())]
            if _reaches(other, neighbour.lower(), chain, {net.lower()} | {p.lower() for p in cell.ports}, index):
                hits.append((cell, index, nodes.index(net.lower())))
    if len(hits) != 1:
        noun = "resistor" if kind == "res" else "capacitor"
        raise LoopBreakError(f"expected one {noun} from {net} towards a net ending in {neighbour}, found {len(hits)}")
    cell, index, position = hits[0]

    # rewire the terminal
    words = lines[index].split()
    words[1 + position] = new_port
    lines[index] = " ".join(words)

    # bring the new net up to the top
    name = cell.name
    while name.lower() != top.lower():
        if new_port.lower() in (w.lower() for w in lines[cells[name.lower()].start].split()[2:]):
            return "\n".join(lines) + "\n"
        lines[cells[name.lower()].start] += f" {new_port}"
        rows = [(parent, row) for parent in cells.values() for row in range(parent.start + 1, parent.end)
                if lines[row].split() and lines[row].split()[0][0] in "Xx"
                and lines[row].split()[-1].lower() == name.lower()]
        if len(rows) != 1:
            raise LoopBreakError(f"{name} is placed {len(rows)} times; one net cannot be split")
        parent, row = rows[0]
        words = lines[row].split()
        words.insert(len(words) - 1, new_port)
        lines[row] = " ".join(words)
        name = parent.name
    if new_port.lower() not in (w.lower() for w in lines[cells[top.lower()].start].split()[2:]):
        lines[cells[top.lower()].start] += f" {new_port}"
    return "\n".join(lines) + "\n"
