"""Device helpers for the block netlists"""

from __future__ import annotations

from dataclasses import dataclass

from ..kit import CAPACITOR, NFET, PFET, resistor_model
from ..netlist.circuit import Device, Subckt


@dataclass(frozen=True)
class Mos:
    """A transistor size: finger width, length and finger count."""

    finger_w: float
    l: float
    nf: int = 1

    @property
    def w(self) -> float:
        return round(self.finger_w * self.nf, 4)

    def times(self, factor: int) -> "Mos":
        return Mos(self.finger_w, self.l, self.nf * factor)

    def divided(self, factor: int) -> "Mos":
        """The same finger in 1/factor of the count, for a scaled copy."""
        if self.nf % factor:
            raise ValueError(f"{self.nf} fingers do not divide by {factor}")
        return Mos(self.finger_w, self.l, self.nf // factor)


@dataclass(frozen=True)
class ResistorUnit:
    """One res_xhigh_po unit of the kit's fixed widths."""

    width: float
    length: float

    @property
    def model(self) -> str:
        return resistor_model(self.width)


def nmos(cell: Subckt, name: str, d: str, g: str, s: str, size: Mos, b: str = "VSS") -> Device:
    return cell.add(Device(name, NFET.name, (d, g, s, b), size.w, size.l, size.nf))


def pmos(cell: Subckt, name: str, d: str, g: str, s: str, size: Mos, b: str = "VDD") -> Device:
    return cell.add(Device(name, PFET.name, (d, g, s, b), size.w, size.l, size.nf))


def resistor_chain(cell: Subckt, name: str, a: str, b: str, unit: ResistorUnit, count: int,
                   substrate: str = "VSS") -> list[Device]:
    """Units in series from a to b; the inner nodes are name_1, name_2 ..."""
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, count)] + [b]
    return [cell.add(Device(f"{name}_{i}", unit.model, (nodes[i], nodes[i + 1], substrate), unit.width, unit.length))
            for i in range(count)]


def mim(cell: Subckt, name: str, top: str, bottom: str, side: float) -> Device:
    return cell.add(Device(name, CAPACITOR, (top, bottom), side, side))
