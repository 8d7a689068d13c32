"""VDDP headroom window"""

from __future__ import annotations

import math
from dataclasses import dataclass

MARGIN = 0.05
MIN_WINDOW = 0.06


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Branch:
    """A transistor by its channel length (um) and current density (A/um)."""

    l: float
    density: float


@dataclass(frozen=True)
class Bound:
    """What one pair or stack allows of Vx = VDD - VDDP at one corner.

    low and high are in volts at that corner, and scale is Vx there over Vx at
    the typical corner for the same VDDP resistor, so that every bound can be
    carried over to the typical Vx that the sizing chooses.
    """

    name: str
    corner: str
    low: float
    high: float
    scale: float = 1.0


@dataclass(frozen=True)
class Stack:
    """A stack whose margin does not depend on Vx."""

    name: str
    corner: str
    margin: float


@dataclass(frozen=True)
class Window:
    low: float
    high: float
    worst_low: str
    worst_high: str
    short: tuple[Stack, ...] = ()

    @property
    def width(self) -> float:
        return self.high - self.low

    @property
    def middle(self) -> float:
        return (self.low + self.high) / 2


def _vgs_for(table, l: float, density: float, vds: float, vsb: float) -> float:
    """Gate voltage that carries the density, by bisection on the table."""
    low, high = float(table.vgs[0]) + 0.05, float(table.vgs[-1])
    if table.id_at(l, high, vds, vsb) < density:
        raise HeadroomError(f"{table.label}: {density:.3g} A/um needs more than {high} V")
    for _ in range(40):
        middle = (low + high) / 2
        if table.id_at(l, middle, vds, vsb) < density:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _vdsat(table, l: float, vgs: float, vds: float, vsb: float) -> float:
    """Saturation voltage as 2 ID/gm, the weak-to-strong inversion estimate."""
    op = table.at_vgs(l, vgs, vds, vsb)
    return 2.0 / op.gm_id


def gate_drive(table, branch: Branch, vds: float, vsb: float = 0.0) -> tuple[float, float]:
    """VGS (VSG for a PMOS) and saturation voltage of a branch.

    A body bias beyond the table is taken at the table's edge, which reads the
    threshold a few mV low.
    """
    vsb = min(vsb, float(table.vsb[-1]))
    vgs = _vgs_for(table, branch.l, branch.density, vds, vsb)
    return vgs, _vdsat(table, branch.l, vgs, vds, vsb)


def pair_bound(name: str, corner: str, n, p, pair: Branch, tail: Branch, load: Branch, vdd: float,
               vx: float, scale: float) -> Bound:
    """Bounds that an NMOS pair with its gates at VDDP puts on Vx.

    The tail needs VDDP - VGS(pair) - VSS of its saturation voltage plus the margin,
    which bounds Vx from above. The pair's drains sit one load VSG below VDD, so
    the pair needs Vx + VGS(pair) - VSG(load) of its own saturation voltage plus
    the margin, which bounds Vx from below. vx is the expected Vx at this corner,
    which sets the pair's body bias.
    """
    vsb = max(vdd - vx - 0.5, 0.0)
    vgs, pair_sat = gate_drive(n, pair, 0.3, vsb)
    vsb = max(vdd - vx - vgs, 0.0)
    vgs, pair_sat = gate_drive(n, pair, 0.3, vsb)
    _, tail_sat = gate_drive(n, tail, max(vsb, 0.05))
    vsg, _ = gate_drive(p, load, 0.4)
    return Bound(name, corner, vsg - vgs + pair_sat + MARGIN, vdd - vgs - tail_sat - MARGIN, scale)


def fixed_pair(name: str, corner: str, n, p, pair: Branch, tail: Branch, load: Branch, vdd: float,
               gate: float) -> list[Stack]:
    """Margins of an NMOS pair whose gates sit at gate volts above VSS."""
    vgs, pair_sat = gate_drive(n, pair, 0.3, max(gate - 0.5, 0.0))
    vgs, pair_sat = gate_drive(n, pair, 0.3, max(gate - vgs, 0.0))
    _, tail_sat = gate_drive(n, tail, max(gate - vgs, 0.05))
    vsg, _ = gate_drive(p, load, 0.4)
    return [Stack(f"{name} tail", corner, gate - vgs - tail_sat),
            Stack(f"{name} pair", corner, vdd - vsg - (gate - vgs) - pair_sat)]


def window(bounds, stacks=()) -> Window:
    """Range of the typical Vx that every bound allows, with the stacks short of the margin."""
    bounds = list(bounds)
    if not bounds:
        raise HeadroomError("no pair or stack bounds VDDP")
    low, high = -math.inf, math.inf
    worst_low = worst_high = ""
    for bound in bounds:
        if not (bound.scale > 0 and math.isfinite(bound.scale)):
            raise HeadroomError(f"{bound.name} at {bound.corner}: scale {bound.scale!r} is not a positive number")
        if bound.low / bound.scale > low:
            low, worst_low = bound.low / bound.scale, f"{bound.name} at {bound.corner}"
        if bound.high / bound.scale < high:
            high, worst_high = bound.high / bound.scale, f"{bound.name} at {bound.corner}"
    short = tuple(stack for stack in stacks if not stack.margin >= MARGIN)
    return Window(low, high, worst_low, worst_high, short)


def problem(result: Window) -> str | None:
    """The design error of a window narrower than MIN_WINDOW or of a short stack, or None."""
    problems = []
    if not result.width >= MIN_WINDOW:
        problems.append(f"Vx window {result.low * 1e3:.0f} to {result.high * 1e3:.0f} mV is narrower than "
                        f"{MIN_WINDOW * 1e3:.0f} mV (low side set by {result.worst_low}, high side by "
                        f"{result.worst_high})")
    for stack in result.short:
        problems.append(f"{stack.name} at {stack.corner} has {stack.margin * 1e3:.0f} mV beyond saturation, "
                        f"less than {MARGIN * 1e3:.0f} mV")
    return "; ".join(problems) or None
