"""LCCU loop model"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from ..blocks.opamp import LccuSize
from ..blocks.parts import Mos
from ..kit import CAPACITOR_MIN_SIDE
from . import headroom, opamp, passives


class LccuLoopError(ValueError):
    pass


# sheet capacitance of the poly resistor body to substrate, from the kit's model card (F/um2)
POLY_CAP = 0.106e-15
# extra length of the poly that the model card counts in the body capacitance (um)
POLY_CAP_EXTRA = 2.08
# top of the table's VSB grid
VSB_MAX = 0.4

# Share of the channel charge that the kit's models give the drain in saturation
# (xpart = 0, a 40/60 partition). The drain current then lags its gate by a
# transcapacitance of this share of CGS, which matters near a long device's ft.
DRAIN_SHARE = 0.4

# frequency grid of the loop, as the lccu bench sweeps it
FREQS = np.logspace(0, 9, 361)

# grid of the capacitor sides that the sizing tries, and the coarser one of its first pass (um)
SIDE_STEP = 0.5
COARSE_STEP = 2.5


@dataclass(frozen=True)
class Network:
    """Small-signal network of one LCCU at one corner, in S and F, with its loop broken at CP.

    Ground is None, and every rail, GND and the LCCU's input are ground. An
    admittance is (node, node, conductance, capacitance). A transconductance is
    (drain, gate, source, gm, cm, broken) and draws gm - s cm times the
    gate-source voltage from drain to source. A broken one takes the test
    voltage as its gate.
    """

    nodes: tuple[str, ...]
    admittances: tuple[tuple[str, str | None, float, float], ...]
    transconductances: tuple[tuple[str | None, str | None, str | None, float, float, bool], ...]


@dataclass(frozen=True)
class LoopFigures:
    corner: str
    dc_gain_db: float
    crossover: float
    phase_margin: float


@dataclass(frozen=True)
class Compensation:
    """Figures of an LCCU's loop at every corner with the capacitors that the sizing chose, and its target."""

    target: float
    figures: tuple[LoopFigures, ...]

    @property
    def least(self) -> LoopFigures:
        return min(self.figures, key=lambda figure: figure.phase_margin)


class _Builder:
    def __init__(self, wire: float):
        self.nodes: list[str] = []
        self.admittances: list = []
        self.transconductances: list = []
        self.wire = wire

    def node(self, name: str) -> str:
        if name not in self.nodes:
            self.nodes.append(name)
            self.admittances.append((name, None, 0.0, self.wire))
        return name

    def admittance(self, a, b, g: float, c: float) -> None:
        if a != b:
            self.admittances.append((a, b, g, c))

    def mos(self, drain, gate, source, device: Mos, point, broken: bool = False) -> None:
        """Gain, output conductance and capacitances of a device, its body on a rail."""
        w = device.w
        self.transconductances.append((drain, gate, source, point.gm_w * w, DRAIN_SHARE * point.cgs * w, broken))
        self.admittance(drain, source, point.gds_w * w, 0.0)
        self.admittance(gate, source, 0.0, point.cgs * w)
        self.admittance(gate, drain, 0.0, point.cgd * w)
        self.admittance(gate, None, 0.0, max(point.cgg - point.cgs - point.cgd, 0.0) * w)
        self.admittance(drain, None, 0.0, max(point.cdd - point.cgd, 0.0) * w)

    def network(self) -> Network:
        return Network(tuple(self.nodes), tuple(self.admittances), tuple(self.transconductances))


def _point(table, device: Mos, current: float, vds: float, vsb: float = 0.0):
    vsb = min(max(vsb, 0.0), VSB_MAX)
    vds = max(vds, 0.05)
    return table.at_vgs(device.l, headroom._vgs_for(table, device.l, current / device.w, vds, vsb), vds, vsb)


def _chain_cap(lccu: LccuSize) -> float:
    """Body capacitance of the LCCU's resistor chain, all units together."""
    unit = lccu.r_unit
    return POLY_CAP * unit.width * (unit.length + POLY_CAP_EXTRA) * lccu.r_count


@dataclass(frozen=True)
class Loads:
    """Gates that the surroundings hang on the LCCU's nets: (device, current, VSD) on CP, devices on CN and VCN."""

    cp: tuple[tuple[Mos, float, float], ...] = ()
    cn: tuple[Mos, ...] = ()
    vcn: tuple[Mos, ...] = ()


@dataclass(frozen=True)
class VddpPath:
    """The bias cell's part of LCCU3's second loop, onto VDDP through CN and MX and through MCS and MXD.

    CP drives the sink master through MPC, and MX copies it from VDDP against RX
    and CX. CP also drives MCS into RCS and the diode MCQ, and MXD copies MCQ
    from VDDP through the diode MPD, so that path adds to the first.
    """

    rx: float
    cx: float
    rcs: float
    rcs_cap: float
    vcn: float
    feed_ratio: int


def network(n, p, lccu: LccuSize, iq: float, tail: float, vx: float, vdd: float, r: float, cap: str,
            wire: float, loads: Loads, path: VddpPath | None = None) -> Network:
    """The LCCU with its R to a grounded input, CP broken at every gate on it.

    Without a path VDDP and the cascode gates are held, as the LOTA's LCCUs see
    them. With one, VDDP is a node that RX, CX and MX's cascode set, and the
    amplifier's gate MD2 closes the second loop through it. Every node carries
    wire farads of wiring.

    The devices sit at operating points estimated from the rails, VDDP and
    the held sink drains, not solved. The body effect, which the tables do not
    hold, and the source junctions are left out.
    """
    build = _Builder(wire)
    for name in ("CP", "DA", "DT", "VA", "PC", "CN", "NM"):
        build.node(name)
    vddp, vcp, vcn, cq = (build.node(name) if path else None for name in ("VDDP", "VCP", "VCN", "CQ"))

    # pair at VDDP, its tail node one VGS lower
    vgs_pair = headroom._vgs_for(n, lccu.pair.l, tail / 2 / lccu.pair.w, 0.3, 0.3)
    vsb_pair = vdd - vx - vgs_pair
    vgs_pair = headroom._vgs_for(n, lccu.pair.l, tail / 2 / lccu.pair.w, 0.3, min(vsb_pair, VSB_MAX))
    vsg_load = headroom._vgs_for(p, lccu.load.l, tail / 2 / lccu.load.w, 0.4, 0.0)
    vsg_load = headroom._vgs_for(p, lccu.load.l, tail / 2 / lccu.load.w, vsg_load, 0.0)
    vsg_source = headroom._vgs_for(p, lccu.bat_p.l, iq / lccu.bat_p.w, vx, 0.0)

    # differential amplifier with its mirror load
    build.mos("DA", "VA", "DT", lccu.pair, _point(n, lccu.pair, tail / 2, vx + vgs_pair - vsg_load, vsb_pair))
    build.mos("CP", vddp, "DT", lccu.pair, _point(n, lccu.pair, tail / 2, vx + vgs_pair - vsg_source, vsb_pair))
    build.mos("DA", "DA", None, lccu.load, _point(p, lccu.load, tail / 2, vsg_load))
    build.mos("CP", "DA", None, lccu.load, _point(p, lccu.load, tail / 2, vsg_source))
    tail_device = lccu.tail.times(lccu.tail_units)
    build.mos("DT", None, None, tail_device, _point(n, tail_device, tail, vdd - vx - vgs_pair))

    # compensation from CP to VSS
    if lccu.comp_cap:
        build.admittance("CP", None, 0.0, passives.mim_value(lccu.comp_cap, lccu.comp_cap, cap))

    # MPB into VA, and R to the input with a third of its body, as a line shorted at the far end
    build.mos("VA", "CP", None, lccu.bat_p, _point(p, lccu.bat_p, iq, vx), broken=True)
    build.admittance("VA", None, 1 / r, _chain_cap(lccu) / 3)

    # MPC under its cascode into the sink master, which its own cascode holds
    vgs_master = headroom._vgs_for(n, lccu.sink.l, iq / lccu.sink.w, opamp.HELD_SINK, 0.0)
    build.mos("PC", "CP", None, lccu.bat_p, _point(p, lccu.bat_p, iq, vx), broken=True)
    build.mos("CN", vcp, "PC", lccu.source_cascode, _point(p, lccu.source_cascode, iq, vdd - vx - vgs_master, vx))
    build.mos("CN", vcn, "NM", lccu.sink_cascode,
              _point(n, lccu.sink_cascode, iq, vgs_master - opamp.HELD_SINK, opamp.HELD_SINK))
    build.mos("NM", "CN", None, lccu.sink, _point(n, lccu.sink, iq, opamp.HELD_SINK))

    # gates of the surroundings
    for device, current, vsd in loads.cp:
        build.mos(None, "CP", None, device, _point(p, device, current, vsd), broken=True)
    for device in loads.cn:
        build.mos(None, "CN", None, device, _point(n, device, iq * device.nf / lccu.sink.nf, opamp.HELD_SINK))
    if not path:
        return build.network()

    # second loop: a copy of the master sinks from VDDP through its cascode against RX and CX
    build.node("XS")
    build.mos("XS", "CN", None, lccu.sink, _point(n, lccu.sink, iq, opamp.HELD_SINK))
    build.mos(vddp, vcn, "XS", lccu.sink_cascode,
              _point(n, lccu.sink_cascode, iq, vdd - vx - opamp.HELD_SINK, opamp.HELD_SINK))
    build.admittance(vddp, None, 1 / path.rx, path.cx)

    # MCS into RCS and the diode MCQ, which sets VCN
    vgs_diode = headroom._vgs_for(n, lccu.sink_cascode.l, iq / lccu.sink_cascode.w, 0.4, 0.0)
    build.mos(vcn, "CP", None, lccu.bat_p, _point(p, lccu.bat_p, iq, vdd - path.vcn), broken=True)
    build.admittance(vcn, cq, 1 / path.rcs, 0.0)
    build.admittance(vcn, None, 0.0, path.rcs_cap / 2)
    build.admittance(cq, None, 0.0, path.rcs_cap / 2)
    build.mos(cq, cq, None, lccu.sink_cascode, _point(n, lccu.sink_cascode, iq, vgs_diode))
    for device in loads.vcn:
        build.mos(None, vcn, None, device, _point(n, device, iq, vdd / 2 - opamp.HELD_SINK, opamp.HELD_SINK))

    # MXD copies MCQ through the diode MPD, whose gate VCP follows VDDP
    feed = iq / path.feed_ratio
    diode = lccu.source_cascode.divided(path.feed_ratio)
    copy = lccu.sink_cascode.divided(path.feed_ratio)
    vsg_diode = headroom._vgs_for(p, diode.l, feed / diode.w, 0.3, vx)
    build.mos(vcp, vcp, vddp, diode, _point(p, diode, feed, vsg_diode, vx))
    build.mos(vcp, cq, None, copy, _point(n, copy, feed, vdd - vx - vsg_diode))
    return build.network()


def return_ratio(net: Network, freqs: np.ndarray) -> np.ndarray:
    """Return ratio at CP: minus the voltage that a unit test voltage on the broken gates leaves on CP."""
    index = {name: i for i, name in enumerate(net.nodes)}
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    size = len(net.nodes)
    matrix = np.zeros((len(s), size, size), dtype=complex)
    drive = np.zeros((len(s), size), dtype=complex)
    for a, b, g, c in net.admittances:
        y = g + s * c
        for x, other in ((a, b), (b, a)):
            if x is None:
                continue
            matrix[:, index[x], index[x]] += y
            if other is not None:
                matrix[:, index[x], index[other]] -= y

    # a transconductance draws gm (vg - vs) out of its drain and into its source
    for drain, gate, source, gm, cm, broken in net.transconductances:
        y = gm - s * cm
        for node, sign in ((drain, 1.0), (source, -1.0)):
            if node is None:
                continue
            row = index[node]
            if broken:
                drive[:, row] -= sign * y
            elif gate is not None:
                matrix[:, row, index[gate]] += sign * y
            if source is not None:
                matrix[:, row, index[source]] -= sign * y
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return -voltages[:, index["CP"]]


def margins(freqs: np.ndarray, loop: np.ndarray, corner: str = "") -> LoopFigures:
    """DC gain, last crossover and least phase margin over every crossing of 0 dB, as the bench reads them."""
    if not loop[0].real > 1:
        raise LccuLoopError(f"the LCCU's return ratio at {freqs[0]:.3g} Hz is {loop[0]:.4g}, so the loop does not "
                            f"feed back negatively with gain ({corner})")
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)
    crossings = []
    for i in np.flatnonzero((gain_db[:-1] >= 0) != (gain_db[1:] >= 0)):
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        hz = math.exp(math.log(freqs[i]) + share * math.log(freqs[i + 1] / freqs[i]))
        crossings.append((hz, float(180 + phase[i] + share * (phase[i + 1] - phase[i]))))
    if not crossings or gain_db[-1] >= 0:
        raise LccuLoopError(f"the LCCU's loop gain does not fall through 0 dB for good below {freqs[-1]:.3g} Hz "
                            f"({corner})")
    return LoopFigures(corner, float(gain_db[0]), crossings[-1][0], min(margin for _, margin in crossings))


def _bias(tables, opamp_size, rmodel, process: str, temp: float, vdd: float, lccu: LccuSize):
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    ib, _ = opamp._bias_current(tables, opamp_size, rmodel, process, temp, vdd)
    tail = lccu.tail_units * opamp._nb_copy(n, opamp_size.bias, lccu.tail, ib)
    vx = opamp._vx(tables, opamp_size, rmodel, process, temp, vdd)
    r = rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * lccu.r_count
    return n, p, tail, vx, r, (vdd / 2 - vx) / r


def lccu3_network(tables, size, rmodel, process: str, temp: float, vdd: float, cap: str,
                  wire: float = 0.0) -> Network:
    """LCCU3 in the op-amp block, with both loops closed.

    CP also drives the two battery sources, and CN and VCN the two battery sinks
    and their cascodes. The gates that the LOTA adds to CN, VCN and VDDP are
    left out.
    """
    bias, lccu = size.bias, size.lccu
    n, p, tail, vx, r, iq = _bias(tables, size, rmodel, process, temp, vdd, lccu)
    unit = lccu.r_unit
    path = VddpPath(rx=rmodel.value(bias.vx_r.width, bias.vx_r.length) * bias.vx_r_count,
                    cx=passives.mim_value(bias.vddp_cap, bias.vddp_cap, cap),
                    rcs=rmodel.value(unit.width, unit.length) * bias.cascode_r_count,
                    rcs_cap=POLY_CAP * unit.width * (unit.length + POLY_CAP_EXTRA) * bias.cascode_r_count,
                    vcn=opamp._vcn(n, p, size, iq, rmodel), feed_ratio=bias.cascode_ratio)
    loads = Loads(cp=((lccu.bat_p, iq, vx), (lccu.bat_p, iq, vx)), cn=(lccu.sink, lccu.sink),
                  vcn=(lccu.sink_cascode, lccu.sink_cascode))
    return network(n, p, lccu, iq, tail, vx, vdd, r, cap, wire, loads, path)


def lota_network(tables, opamp_size, lota, rmodel, process: str, temp: float, vdd: float, cap: str,
                 wire: float = 0.0) -> Network:
    """LCCU1 (or LCCU2, which is the same) of the LOTA, its input at GND and VDDP held by LCCU3."""
    lccu = lota.lccu
    n, p, tail, vx, r, iq = _bias(tables, opamp_size, rmodel, process, temp, vdd, lccu)
    copy = Mos(lccu.bat_p.finger_w, lccu.bat_p.l, lota.source_fingers)
    loads = Loads(cp=((copy, iq * lota.source_fingers / lccu.bat_p.nf, vx),))
    return network(n, p, lccu, iq, tail, vx, vdd, r, cap, wire, loads)


def lccu3_figures(tables, size, rmodels, corner, wire: float = 0.0) -> LoopFigures:
    net = lccu3_network(tables, size, rmodels[corner.res], corner.process, corner.temp, corner.vdd, corner.cap, wire)
    return margins(FREQS, return_ratio(net, FREQS), corner.name)


def lota_figures(tables, opamp_size, lota, rmodels, corner, wire: float = 0.0) -> LoopFigures:
    net = lota_network(tables, opamp_size, lota, rmodels[corner.res], corner.process, corner.temp, corner.vdd,
                       corner.cap, wire)
    return margins(FREQS, return_ratio(net, FREQS), corner.name)


def _with_capacitors(net: Network, cp: float, vddp: float = 0.0) -> Network:
    extra = (("CP", None, 0.0, cp),) + ((("VDDP", None, 0.0, vddp),) if vddp else ())
    return replace(net, admittances=net.admittances + extra)


def _mim(side: float, cap: str) -> float:
    return passives.mim_value(side, side, cap) if side else 0.0


def _sides(high: float, step: float = SIDE_STEP) -> list[float]:
    """No capacitor, then every side from the kit's least up to high."""
    count = math.floor((high - CAPACITOR_MIN_SIDE) / step + 1e-9)
    return [0.0] + [round(CAPACITOR_MIN_SIDE + step * i, 2) for i in range(count + 1)]


def _smallest(sides: list[float], holds) -> float | None:
    """Least side of an ascending list that holds, by bisection, because the margin grows with the capacitor."""
    if not sides or not holds(sides[-1]):
        return None
    if holds(sides[0]):
        return sides[0]
    low, high = 0, len(sides) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if holds(sides[middle]):
            high = middle
        else:
            low = middle
    return sides[high]


class _Corners:
    """Networks of one LCCU at every corner without its capacitors, which a trial adds."""

    def __init__(self, nets):
        self.nets = nets
        self.order = list(range(len(nets)))

    def _figures(self, index: int, cp_side: float, vddp_side: float) -> LoopFigures:
        corner, net = self.nets[index]
        trial = _with_capacitors(net, _mim(cp_side, corner.cap), _mim(vddp_side, corner.cap))
        return margins(FREQS, return_ratio(trial, FREQS), corner.name)

    def figures(self, cp_side: float, vddp_side: float = 0.0) -> list[LoopFigures]:
        return [self._figures(index, cp_side, vddp_side) for index in range(len(self.nets))]

    def holds(self, target: float, cp_side: float, vddp_side: float = 0.0) -> bool:
        """Whether every corner holds the target, the corner that missed last time tried first."""
        for index in self.order:
            if self._figures(index, cp_side, vddp_side).phase_margin < target:
                self.order.remove(index)
                self.order.insert(0, index)
                return False
        return True


def size_lccu3(tables, size, spec, rmodels, corners):
    """LCCU3's compensation and VDDP capacitor sides of least area that hold its margin target at every corner.

    The target is the row's margin plus the model's error and the mismatch
    allowance, with the wiring budget on every node. Every VDDP side is tried
    on a coarse grid, then on the fine grid around the best, each with the least
    compensation side that holds. Returns the size and the figures at every
    corner with the target; no pair up to the largest side raises LccuLoopError.
    """
    target = spec.lccu_pm_min + spec.lccu_pm_error + spec.lccu_pm_mismatch
    bare = replace(size, bias=replace(size.bias, vddp_cap=0.0), lccu=replace(size.lccu, comp_cap=0.0))
    loops = _Corners([(corner, lccu3_network(tables, bare, rmodels[corner.res], corner.process, corner.temp,
                                             corner.vdd, corner.cap, spec.wire_cap)) for corner in corners])
    sides = _sides(spec.lccu_cap_max)

    def least_area(vddp_sides):
        best = None
        for vddp in vddp_sides:
            comp = _smallest(sides, lambda side: loops.holds(target, side, vddp))
            if comp is not None and (best is None or comp ** 2 + vddp ** 2 < best[0] ** 2 + best[1] ** 2):
                best = (comp, vddp)
        return best

    coarse = least_area(_sides(spec.lccu_cap_max, COARSE_STEP))
    if coarse is None:
        found = min(loops.figures(spec.lccu_cap_max, spec.lccu_cap_max), key=lambda figure: figure.phase_margin)
        raise LccuLoopError(f"LCCU3 cannot hold {target:.1f} degrees of phase margin with capacitors of up to "
                            f"{spec.lccu_cap_max:g} um: both at that side give {found.phase_margin:.1f} degrees at "
                            f"{found.corner}")
    near = [side for side in sides if abs(side - coarse[1]) <= COARSE_STEP]
    comp, vddp = least_area(near) or coarse
    sized = replace(size, bias=replace(size.bias, vddp_cap=vddp), lccu=replace(size.lccu, comp_cap=comp))
    return sized, Compensation(target, tuple(loops.figures(comp, vddp)))


def size_lota_lccu(tables, opamp_size, lota, spec, rmodels, corners):
    """Least compensation side of LCCU1 and LCCU2 that holds their margin target at every corner.

    Returns the LOTA's size and the figures at every corner with the target; no
    side up to the largest raises LccuLoopError.
    """
    target = spec.lccu_pm_min + spec.lccu_pm_error
    bare = replace(lota, lccu=replace(lota.lccu, comp_cap=0.0))
    loops = _Corners([(corner, lota_network(tables, opamp_size, bare, rmodels[corner.res], corner.process,
                                            corner.temp, corner.vdd, corner.cap, spec.lccu_wire_cap))
                      for corner in corners])
    comp = _smallest(_sides(spec.lccu_cap_max), lambda side: loops.holds(target, side))
    if comp is None:
        found = min(loops.figures(spec.lccu_cap_max), key=lambda figure: figure.phase_margin)
        raise LccuLoopError(f"LCCU1 and LCCU2 cannot hold {target:.1f} degrees of phase margin with a capacitor of "
                            f"up to {spec.lccu_cap_max:g} um: that side gives {found.phase_margin:.1f} degrees at "
                            f"{found.corner}")
    return replace(lota, lccu=replace(lota.lccu, comp_cap=comp)), Compensation(target, tuple(loops.figures(comp)))
