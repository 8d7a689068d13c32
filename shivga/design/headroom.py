"""VDDP headroom window"""

from __future__ import annotations

from dataclasses import dataclass

from ..gmid import Tables

MARGIN = 0.05
MIN_WINDOW = 0.06


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class PairDevices:
    """Current densities (A/um) and lengths of a pair near the upper rail, its tail and its load."""

    pair_density: float
    pair_l: float
    tail_density: float
    tail_l: float
    load_density: float
    load_l: float


@dataclass(frozen=True)
class Window:
    low: float
    high: float
    worst_low: str
    worst_high: str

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


def window(tables: Tables, devices: PairDevices, vdd_min: float, processes, temps) -> Window:
    """Range of Vx = VDD - VDDP that keeps the pair and its tail saturated at vdd_min.

    The tail needs VDDP - VGS(n) - VSS >= VDSsat(tail) + margin.
    The pair needs Vx + VGS(n) - VSG(p) >= VDSsat(pair) + margin, where its drain sits one
    load VSG below VDD.
    """
    low, high = -1.0, 10.0
    worst_low = worst_high = ""
    for process in processes:
        for temp in temps:
            n = tables.get("nfet_01v8_lvt", process, temp)
            p = tables.get("pfet_01v8_lvt", process, temp)
            vgs_n = _vgs_for(n, devices.pair_l, devices.pair_density, 0.3, 0.3)
            vsg_p = _vgs_for(p, devices.load_l, devices.load_density, 0.3, 0.0)
            vgs_tail = _vgs_for(n, devices.tail_l, devices.tail_density, 0.3, 0.0)
            tail_sat = _vdsat(n, devices.tail_l, vgs_tail, 0.3, 0.0)
            pair_sat = _vdsat(n, devices.pair_l, vgs_n, 0.3, 0.3)

            # the tail bounds Vx from above, the pair from below
            upper = vdd_min - vgs_n - tail_sat - MARGIN
            lower = vsg_p - vgs_n + pair_sat + MARGIN
            if upper < high:
                high, worst_high = upper, f"{process} {temp:g} C"
            if lower > low:
                low, worst_low = lower, f"{process} {temp:g} C"
    return Window(low, high, worst_low, worst_high)


def problem(result: Window) -> str | None:
    """The design error of a window narrower than MIN_WINDOW, or None."""
    if result.width >= MIN_WINDOW:
        return None
    return (f"Vx window {result.low * 1e3:.0f} to {result.high * 1e3:.0f} mV is narrower than "
            f"{MIN_WINDOW * 1e3:.0f} mV (pair limit at {result.worst_low}, tail limit at {result.worst_high})")
