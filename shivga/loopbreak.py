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


def _terminals(words: list[str]) -> tuple[list[str], str]:
    """Nodes and model (or subcircuit) of an M or X line."""
    names = [w for w in words[1:] if "=" not in w]
    return names[:-1], names[-1] if names else ""


def _is_mos(words: list[str], nodes: list[str], model: str) -> bool:
    if words[0][0] in "Mm":
        return len(nodes) == 4
    return words[0][0] in "Xx" and "fet" in model.lower() and len(nodes) == 4


def _ports(lines: list[str], cell: _Subckt) -> list[str]:
    return lines[cell.start].split()[2:]


def _instances(lines: list[str], cells: dict[str, _Subckt], name: str) -> list[int]:
    rows = []
    for parent in cells.values():
        for row in range(parent.start + 1, parent.end):
            words = lines[row].split()
            if words and words[0][0] in "Xx" and _terminals(words)[1].lower() == name.lower():
                rows.append(row)
    return rows


def _insert_node(line: str, node: str) -> str:
    """Add a node after the last node of an X line, ahead of its subcircuit name."""
    words = line.split()
    model = max(index for index, word in enumerate(words) if "=" not in word)
    words.insert(model, node)
    return " ".join(words)


def _move_gates(lines: list[str], cells: dict[str, _Subckt], cell: _Subckt, net: str, new_port: str,
                done: dict[tuple[str, str], int]) -> int:
    moved = 0
    for index in range(cell.start + 1, cell.end):
        words = lines[index].split()
        if not words or words[0][0] not in "MmXx":
            continue
        nodes, model = _terminals(words)

        # a subcircuit: split inside it on the port that the net reaches
        if words[0][0] in "Xx" and model.lower() in cells:
            child = cells[model.lower()]
            ports = _ports(lines, child)
            reached = {ports[position] for position, node in enumerate(nodes[:len(ports)])
                       if node.lower() == net.lower() and ports[position].lower() != new_port.lower()}
            for port in sorted(reached):
                key = (child.name.lower(), port.lower())
                if key not in done:
                    done[key] = _split_child(lines, cells, child, port, new_port, done)
                if done[key]:
                    words = lines[index].split()
                    position = [w.lower() for w in _ports(lines, child)].index(new_port.lower())
                    node_index = [i for i, w in enumerate(words) if "=" not in w][1 + position]
                    words[node_index] = new_port
                    lines[index] = " ".join(words)
                    moved += done[key]
            continue

        # a transistor with its gate on the net
        if _is_mos(words, nodes, model) and nodes[1].lower() == net.lower():
            node_index = [i for i, w in enumerate(words) if "=" not in w][2]
            words[node_index] = new_port
            lines[index] = " ".join(words)
            moved += 1
    return moved


def _split_child(lines: list[str], cells: dict[str, _Subckt], child: _Subckt, port: str, new_port: str,
                 done: dict[tuple[str, str], int]) -> int:
    """Move the gates on a port of a subcircuit onto a new last port, left on the old net elsewhere."""
    moved = _move_gates(lines, cells, child, port, new_port, done)
    if not moved:
        return 0
    if new_port.lower() in (p.lower() for p in _ports(lines, child)):
        raise LoopBreakError(f"{child.name} would need {new_port} for the gates of two of its ports")
    position = [p.lower() for p in _ports(lines, child)].index(port.lower())
    lines[child.start] += f" {new_port}"

    # Every placement gets the node of the old port, so that one placed off the
    # split net keeps its gates where they were. The caller rewires its own.
    for row in _instances(lines, cells, child.name):
        nodes, _ = _terminals(lines[row].split())
        lines[row] = _insert_node(lines[row], nodes[position])
    return moved


def split_gates(text: str, top: str, net: str, new_port: str, scope: str | None = None) -> str:
    """Move the gate of every MOS on `net` of subcircuit `scope` (default `top`) onto `new_port`.

    Gates inside subcircuits that `net` reaches through their ports move too, each such
    subcircuit getting `new_port` as an extra last port. A placement of that subcircuit
    elsewhere, off `net`, ties the extra port to the old one, so it is left as it was.
    Drains, sources, bulks and every other device stay on `net`. The new net is brought
    up from `scope` to `top` as split_net does, so that a testbench can put a probe
    between `net` and `new_port`.
    """
    lines = _join_continuations(text)
    cells = _subckts(lines)
    scope = scope or top
    for name in (top, scope):
        if name.lower() not in cells:
            raise LoopBreakError(f"subcircuit {name} not found")
    if any(new_port.lower() == word.lower() for line in lines if not line.startswith("*") for word in line.split()):
        raise LoopBreakError(f"{new_port} is already a name in the netlist")

    # move the gates
    moved = _move_gates(lines, cells, cells[scope.lower()], net, new_port, {})
    if not moved:
        raise LoopBreakError(f"no MOS gate on {net} in {scope}")
    lines[cells[scope.lower()].start] += f" {new_port}"

    # bring the new net up to the top
    name = scope
    while name.lower() != top.lower():
        rows = _instances(lines, cells, name)
        if len(rows) != 1:
            raise LoopBreakError(f"{name} is placed {len(rows)} times; one net cannot be split")
        lines[rows[0]] = _insert_node(lines[rows[0]], new_port)
        name = next(cell.name for cell in cells.values() if cell.start < rows[0] < cell.end)
        lines[cells[name.lower()].start] += f" {new_port}"
    return "\n".join(lines) + "\n"
