"""Circuit description"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..kit import CAPACITOR, MOS_MODELS, PREFIX, RESISTOR


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One kit device. Terminals follow the model's order.

    MOS: d g s b. Resistor: p n b (b is the substrate). MIM capacitor: top bottom.
    Widths and lengths are in um; a MOS width is the total over its fingers.
    """

    name: str
    model: str
    terminals: tuple[str, ...]
    w: float
    l: float
    nf: int = 1

    def __post_init__(self):
        if self.kind == "mos" and len(self.terminals) != 4:
            raise CircuitError(f"{self.name}: a MOS takes d g s b, got {self.terminals}")
        if self.kind == "res" and len(self.terminals) != 3:
            raise CircuitError(f"{self.name}: a resistor takes p n b, got {self.terminals}")
        if self.kind == "cap" and len(self.terminals) != 2:
            raise CircuitError(f"{self.name}: a MIM capacitor takes top bottom, got {self.terminals}")
        if self.w <= 0 or self.l <= 0 or self.nf < 1:
            raise CircuitError(f"{self.name}: bad size w={self.w} l={self.l} nf={self.nf}")

    @property
    def kind(self) -> str:
        if self.model in MOS_MODELS:
            return "mos"
        if self.model.startswith(RESISTOR):
            return "res"
        if self.model == CAPACITOR:
            return "cap"
        raise CircuitError(f"{self.name}: unknown model '{self.model}'")

    def spice(self) -> str:
        nets = " ".join(self.terminals)
        if self.kind == "mos":
            return f"X{self.name} {nets} {PREFIX}{self.model} w={self.w:.4g} l={self.l:.4g} nf={self.nf}"
        if self.kind == "res":
            return f"X{self.name} {nets} {PREFIX}{self.model} l={self.l:.4g}"
        return f"X{self.name} {nets} {PREFIX}{self.model} w={self.w:.4g} l={self.l:.4g}"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def add(self, device: Device) -> Device:
        if any(d.name == device.name for d in self.devices):
            raise CircuitError(f"{self.name}: device {device.name} twice")
        self.devices.append(device)
        return device

    def place(self, name: str, cell: "Subckt", nets: tuple[str, ...]) -> Instance:
        if len(nets) != len(cell.ports):
            raise CircuitError(f"{self.name}.{name}: {cell.name} has {len(cell.ports)} ports, got {len(nets)} nets")
        instance = Instance(name, cell.name, tuple(nets))
        self.instances.append(instance)
        return instance

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.spice() for d in self.devices]
        lines += [f"X{i.name} {' '.join(i.nets)} {i.cell}" for i in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


@dataclass
class Library:
    top: str
    cells: dict[str, Subckt] = field(default_factory=dict)

    def add(self, cell: Subckt) -> Subckt:
        if cell.name in self.cells and self.cells[cell.name] is not cell:
            raise CircuitError(f"subcircuit {cell.name} defined twice")
        self.cells[cell.name] = cell
        return cell

    def order(self) -> list[Subckt]:
        """Leaf cells first."""
        seen: list[str] = []

        def visit(name: str, stack: tuple[str, ...]):
            if name in stack:
                raise CircuitError(f"subcircuit {name} contains itself")
            if name not in self.cells:
                raise CircuitError(f"subcircuit {name} is not defined")
            for instance in self.cells[name].instances:
                visit(instance.cell, stack + (name,))
            if name not in seen:
                seen.append(name)

        visit(self.top, ())
        return [self.cells[n] for n in seen]

    def spice(self, title: str) -> str:
        body = "\n\n".join(c.spice() for c in self.order())
        return f"* {title}\n\n{body}\n"

    def flatten(self) -> list[Device]:
        """Devices of the top cell with hierarchical names and nets joined by '_'."""
        flat: list[Device] = []

        def walk(cell: Subckt, prefix: str, netmap: dict[str, str]):
            def net(name: str) -> str:
                return netmap.get(name, f"{prefix}{name}")

            for d in cell.devices:
                flat.append(Device(f"{prefix}{d.name}", d.model, tuple(net(t) for t in d.terminals), d.w, d.l, d.nf))
            for instance in cell.instances:
                child = self.cells[instance.cell]
                inner = {port: net(outer) for port, outer in zip(child.ports, instance.nets)}
                walk(child, f"{prefix}x{instance.name.lower()}_", inner)

        top = self.cells[self.top]
        walk(top, "", {p: p for p in top.ports})
        return flat
