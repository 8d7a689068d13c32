"""LOTA and XCMFB sizing"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np

from ..blocks.lota import ForwardSize, LotaSize, XcmfbSize
from ..blocks.parts import Mos
from ..gmid import Tables
from . import equations, forward, headroom, lccu, opamp, opamp_loop, passives


class LotaSizingError(ValueError):
    pass


@dataclass(frozen=True)
class LotaSpec:
    """Targets of the LOTA and the XCMFB, and the figures of the blocks that are not built yet."""

    gm1: float = 40e-6
    gm1_tolerance: float = 0.05
    n: int = 4
    pole_min: float = 15e6
    pole_min_slow: float = 8e6
    rout_min: float = 1e6
    x_cm_max: float = 10e-3
    # share of x_cm_max that the error current may take; the XCMFB's own offset takes the rest
    x_cm_share: float = 0.8
    gain_tolerance: float = 0.02
    current_max: float = 400e-6
    xcmfb_gm_id: float = 22.0

    # Common mode of the current that mismatch of the LOTA copies leaves in the
    # two summing nodes, one sigma (run M2 of benches/lota_spread.py).
    copy_error_sigma: float = 0.40e-6
    mismatch_sigmas: float = 3.0

    # figures of the plan for the blocks that later work adds
    integrator_current: float = 16e-6
    gm2_current: float = 10e-6
    gm2_cx: float = 20e-15
    switch_widths: tuple[float, ...] = (79.0, 40.0, 20.0, 10.0, 5.0)
    switch_cap_per_um: float = 0.8e-15
    cf_bottom_plates: float = 55e-15
    wire_cx: float = 70e-15

    # fingers a copy may add to the master's N-fold count to make up the cascode's loss
    copy_extra_max: int = 4

    # the amplifier's gain codes, each with RF = G R / 2N
    codes: tuple[int, ...] = (1, 2, 4, 8, 16, 32)

    # Phase margin of LCCU1 and LCCU2, with the LCCU model's error: it reads the
    # schematic between 2.1 degrees low and 0.3 degrees high (run K7). The LOTA has
    # no layout yet, so its loops carry no wiring.
    lccu_pm_min: float = 60.0
    lccu_pm_error: float = 2.0
    lccu_wire_cap: float = 0.0
    lccu_cap_max: float = 60.0

    def __post_init__(self):
        for name in ("gm1", "pole_min", "pole_min_slow", "rout_min", "x_cm_max", "current_max", "lccu_pm_min",
                     "lccu_cap_max"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not value > 0:
                raise LotaSizingError(f"specification key '{name}' must be a positive number, got {value!r}")
        if isinstance(self.n, bool) or not isinstance(self.n, int) or self.n < 1:
            raise LotaSizingError(f"specification key 'n' must be a whole number of 1 or more, got {self.n!r}")


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    iq: float
    gm1: float
    pole: float
    rout: float
    rout_lota: float
    lccu_current: float
    lota_current: float
    xcmfb_current: float
    xcmfb_gm: float
    battery_residual: float


@dataclass(frozen=True)
class LotaDesign:
    size: ForwardSize
    r: float
    tt: CornerFigures
    corners: tuple[CornerFigures, ...]
    cx: tuple[tuple[str, float], ...]
    gains: tuple[tuple[int, float, float, float, float], ...]
    error_budget: tuple[tuple[str, float], ...]
    stacks: tuple[headroom.Stack, ...]
    forecast: tuple[tuple[str, float, float], ...]
    notes: list[str] = field(default_factory=list)
    lccu_loop: lccu.Compensation | None = None
    feedback: forward.Choice | None = None
    schematic: tuple[forward.PathFigures, ...] = ()

    @property
    def cx_total(self) -> float:
        return sum(value for _, value in self.cx)


# gain codes of the testbench, each with its RF in LOTA resistor units over the LCCU's R
CODES = (1, 32)


def _point(table, device: Mos, current: float, vds: float, vsb: float = 0.0):
    return table.at_vgs(device.l, headroom._vgs_for(table, device.l, current / device.w, vds, vsb), vds, vsb)


def lccu_current(tables: Tables, opamp_size, size: LotaSize, rmodel, process: str, temp: float,
                 vdd: float) -> tuple[float, float, float]:
    """VDDP above GND, R and IQ = VDDP / R of the LOTA's LCCUs at one corner."""
    vx = opamp._vx(tables, opamp_size, rmodel, process, temp, vdd)
    vddp = vdd / 2 - vx
    r = rmodel.value(size.lccu.r_unit.width, size.lccu.r_unit.length) * size.lccu.r_count
    return vddp, r, equations.iq(vddp, r)


def iq_points(tables: Tables, opamp_size, size: LotaSize, rmodels, points) -> list[dict]:
    """Predicted IQ of the LOTA's LCCUs at each (process, res, cap, temp, vdd), for the start-up checks."""
    found = []
    for process, res, cap, temp, vdd in sorted(points):
        _, _, iq = lccu_current(tables, opamp_size, size, rmodels[res], process, temp, vdd)
        found.append({"process": process, "res": res, "cap": cap, "temp": temp, "vdd": vdd,
                      "iq_ua": round(iq * 1e6, 4)})
    return found


def copy_loss(p, size: LotaSize, iq: float, vx: float) -> float:
    """Share of a source copy's signal current that its cascode's source admittance takes."""
    master = size.lccu.bat_p
    copy = Mos(master.finger_w, master.l, size.source_fingers)
    current = iq * size.source_fingers / master.nf
    source = _point(p, copy, current, vx)
    cascode = _point(p, size.source_cascode, current, 0.25, 0.0)
    g_copy = source.gds_w * copy.w
    return g_copy / (cascode.gm_w * size.source_cascode.w + g_copy)


def _lccu_response(tables: Tables, opamp_size, size: LotaSize, rmodel, process: str, temp: float, vdd: float,
                   cap: str, freqs: np.ndarray) -> np.ndarray:
    """Output current of the LOTA over N Vs / R."""
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    lccu = size.lccu
    vx = opamp._vx(tables, opamp_size, rmodel, process, temp, vdd)
    _, r, iq = lccu_current(tables, opamp_size, size, rmodel, process, temp, vdd)
    ib, _ = opamp._bias_current(tables, opamp_size, rmodel, process, temp, vdd)
    tail = lccu.tail_units * opamp._nb_copy(n, opamp_size.bias, lccu.tail, ib)

    # amplifier and source devices
    pair = _point(n, lccu.pair, tail / 2, 0.3, 0.3)
    load = _point(p, lccu.load, tail / 2, 0.4)
    source = _point(p, lccu.bat_p, iq, vx)
    gm_da = pair.gm_w * lccu.pair.w
    g_da = pair.gds_w * lccu.pair.w + load.gds_w * lccu.load.w
    gm_p = source.gm_w * lccu.bat_p.w

    # gate widths of the source on CP: MPB, MPC and one copy
    gate_width = lccu.bat_p.w * 2 + lccu.bat_p.finger_w * size.source_fingers
    c_cp = (source.cgg * gate_width + pair.cdd * lccu.pair.w + load.cdd * lccu.load.w
            + passives.mim_value(lccu.comp_cap, lccu.comp_cap, cap) * (lccu.comp_cap > 0))

    # VA: the pair's gate, the source drain and half the body of R
    r_area = lccu.r_unit.width * lccu.r_unit.length * lccu.r_count
    c_va = (pair.cgg - pair.cgd) * lccu.pair.w + source.cdd * lccu.bat_p.w + 0.5 * r_area * 0.1e-15

    # CN: the sink master and its copy, held by their cascodes
    sink = _point(n, lccu.sink, iq, 0.2)
    sink_gates = lccu.sink.w + lccu.sink.finger_w * size.sink_fingers
    cascode = _point(n, lccu.sink_cascode, iq, vdd / 2 - 0.2, 0.2)
    c_cn = sink.cgg * sink_gates + cascode.cdd * lccu.sink_cascode.w
    gm_cn = sink.gm_w * lccu.sink.w

    # LCCU loop: the amplifier into CP and the source into VA, closed through R
    s = 2j * math.pi * freqs
    amplifier = gm_da / (g_da + s * c_cp)
    va = r / (1 + s * r * c_va)
    loop = amplifier * gm_p * va
    closed = loop / (1 + loop)

    # the source half follows CP directly, the sink half through the CN pole
    loss = copy_loss(p, size, iq, vx)
    ratio_p = size.source_fingers / lccu.bat_p.nf * (1 - loss)
    ratio_n = size.sink_fingers / lccu.sink.nf * (1 - loss)
    response = closed * (ratio_p + ratio_n / (1 + s * c_cn / gm_cn)) / (2 * size.n)
    return response


def _minus_3db(freqs: np.ndarray, magnitude: np.ndarray) -> float:
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if not len(below):
        raise LotaSizingError(f"response stays within 3 dB up to {freqs[-1]:.3g} Hz")
    index = below[0]
    target = math.log(magnitude[0] / math.sqrt(2))
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = (low - target) / (low - high)
    return math.exp(math.log(freqs[index - 1]) + share * (math.log(freqs[index]) - math.log(freqs[index - 1])))


FREQS = np.logspace(3, 9.5, 521)


def rout_at_x(tables: Tables, opamp_size, size: ForwardSize, rmodel, process: str, temp: float,
              vdd: float, lota_only: bool = False) -> float:
    """Resistance at X of the LOTA's two cascoded copies and, unless lota_only, the XCMFB's source and sink."""
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    lota, xcmfb = size.lota, size.xcmfb
    vx = opamp._vx(tables, opamp_size, rmodel, process, temp, vdd)
    _, _, iq = lccu_current(tables, opamp_size, lota, rmodel, process, temp, vdd)
    branch = iq * lota.source_fingers / lota.lccu.bat_p.nf

    def cascoded(table, device: Mos, cascode: Mos, current: float, held: float, rail: float) -> float:
        bottom = _point(table, device, current, held)
        top = _point(table, cascode, current, rail - held, held)
        r_bottom = 1 / (bottom.gds_w * device.w)
        r_top = 1 / (top.gds_w * cascode.w)
        return r_top + r_bottom + top.gm_w * cascode.w * r_top * r_bottom

    copy_p = Mos(lota.lccu.bat_p.finger_w, lota.lccu.bat_p.l, lota.source_fingers)
    copy_n = Mos(lota.lccu.sink.finger_w, lota.lccu.sink.l, lota.sink_fingers)
    ib, _ = opamp._bias_current(tables, opamp_size, rmodel, process, temp, vdd)
    x_current = xcmfb_sink_current(n, opamp_size, xcmfb, ib)
    lota_paths = [cascoded(p, copy_p, lota.source_cascode, branch, vx, vdd / 2),
                  cascoded(n, copy_n, lota.sink_cascode, branch, 0.2, vdd / 2)]
    if lota_only:
        return 1 / sum(1 / value for value in lota_paths)
    paths = lota_paths + [
             cascoded(p, xcmfb.load.times(xcmfb.copies), xcmfb.source_cascode, x_current, vx, vdd / 2),
             cascoded(n, xcmfb.master.times(xcmfb.copies), xcmfb.master_cascode.times(xcmfb.copies), x_current,
                      0.2, vdd / 2)]
    return 1 / sum(1 / value for value in paths)


def xcmfb_tail(n, opamp_size, xcmfb: XcmfbSize, ib: float) -> float:
    return xcmfb.tail_units * opamp._nb_copy(n, opamp_size.bias, xcmfb.tail, ib)


def xcmfb_sink_current(n, opamp_size, xcmfb: XcmfbSize, ib: float) -> float:
    return xcmfb.copies * xcmfb_tail(n, opamp_size, xcmfb, ib) / 2


def xcmfb_gm(tables: Tables, opamp_size, xcmfb: XcmfbSize, rmodel, process: str, temp: float,
             vdd: float) -> float:
    """Current into each X per volt of common mode at the gates, from the sink and the source together."""
    n = tables.get("nfet_01v8_lvt", process, temp)
    ib, _ = opamp._bias_current(tables, opamp_size, rmodel, process, temp, vdd)
    device = _point(n, xcmfb.pair, xcmfb_tail(n, opamp_size, xcmfb, ib) / 4, 0.3, 0.3)
    return 2 * xcmfb.copies * device.gm_w * xcmfb.pair.w


def summing_node_cap(tables: Tables, opamp_size, size: ForwardSize, spec: LotaSpec, rmodel) -> list[tuple[str, float]]:
    """C_X by contributor at tt, each from the widths that the tool chose or the plan's estimate."""
    n = tables.get("nfet_01v8_lvt", "tt", 27)
    p = tables.get("pfet_01v8_lvt", "tt", 27)
    lota, xcmfb = size.lota, size.xcmfb
    vx = opamp._vx(tables, opamp_size, rmodel, "tt", 27.0, 1.2)
    _, _, iq = lccu_current(tables, opamp_size, lota, rmodel, "tt", 27.0, 1.2)
    branch = iq * lota.source_fingers / lota.lccu.bat_p.nf
    ib, _ = opamp._bias_current(tables, opamp_size, rmodel, "tt", 27.0, 1.2)
    x_current = xcmfb_sink_current(n, opamp_size, xcmfb, ib)
    battery = (0.6 - vx) / (rmodel.value(opamp_size.lccu.r_unit.width, opamp_size.lccu.r_unit.length)
                            * opamp_size.lccu.r_count)

    def drain(table, device: Mos, current: float) -> float:
        return _point(table, device, current, 0.35, 0.2).cdd * device.w

    switches = spec.switch_cap_per_um * sum(spec.switch_widths)
    return [("LOTA source cascode drain", drain(p, lota.source_cascode, branch)),
            ("LOTA sink cascode drain", drain(n, lota.sink_cascode, branch)),
            ("XCMFB standing source cascode drain", drain(p, xcmfb.source_cascode, x_current)),
            ("XCMFB sink cascode drain", drain(n, xcmfb.master_cascode.times(xcmfb.copies), x_current)),
            ("battery sink cascode drain", drain(n, opamp_size.lccu.sink_cascode, battery)),
            ("Gm2 outputs (plan estimate)", spec.gm2_cx),
            ("off tap switches of the RF string (plan's sizing rule)", switches),
            ("bottom plates of the off CF banks (plan estimate)", spec.cf_bottom_plates),
            ("wiring (budget)", spec.wire_cx)]


def stacks(tables: Tables, opamp_size, size: ForwardSize, rmodels, vdd: float, temps) -> list[headroom.Stack]:
    """Margin beyond saturation of every device in the stacks from X to a rail at each corner."""
    found = []
    lota, xcmfb = size.lota, size.xcmfb
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for temp in temps:
            for passive, rmodel in rmodels.items():
                n = tables.get("nfet_01v8_lvt", process, temp)
                p = tables.get("pfet_01v8_lvt", process, temp)
                label = f"{process} {temp:g} C, resistors {passive}"
                vx = opamp._vx(tables, opamp_size, rmodel, process, temp, vdd)
                _, _, iq = lccu_current(tables, opamp_size, lota, rmodel, process, temp, vdd)
                branch = iq * lota.source_fingers / lota.lccu.bat_p.nf
                ib, _ = opamp._bias_current(tables, opamp_size, rmodel, process, temp, vdd)
                x_current = xcmfb_sink_current(n, opamp_size, xcmfb, ib)
                copy_p = Mos(lota.lccu.bat_p.finger_w, lota.lccu.bat_p.l, lota.source_fingers)
                copy_n = Mos(lota.lccu.sink.finger_w, lota.lccu.sink.l, lota.sink_fingers)
                for name, table, device, cascode, current, held in (
                        ("LOTA source copy", p, copy_p, lota.source_cascode, branch, vx),
                        ("LOTA sink copy", n, copy_n, lota.sink_cascode, branch, opamp.HELD_SINK),
                        ("XCMFB source", p, xcmfb.load.times(xcmfb.copies), xcmfb.source_cascode, x_current, vx),
                        ("XCMFB sink", n, xcmfb.master.times(xcmfb.copies), xcmfb.master_cascode.times(xcmfb.copies),
                         x_current, opamp.HELD_SINK)):
                    _, device_sat = headroom.gate_drive(table, headroom.Branch(device.l, current / device.w), held)
                    _, cascode_sat = headroom.gate_drive(table, headroom.Branch(cascode.l, current / cascode.w),
                                                         vdd / 2 - held, held)
                    found.append(headroom.Stack(f"{name}", label, held - device_sat))
                    found.append(headroom.Stack(f"{name} cascode", label, vdd / 2 - held - cascode_sat))
    return found


def _corner_figures(tables: Tables, opamp_size, size: ForwardSize, rmodels, corner) -> CornerFigures:
    rmodel = rmodels[corner.res]
    lota, xcmfb = size.lota, size.xcmfb
    n = tables.get("nfet_01v8_lvt", corner.process, corner.temp)
    vddp, r, iq = lccu_current(tables, opamp_size, lota, rmodel, corner.process, corner.temp, corner.vdd)
    response = _lccu_response(tables, opamp_size, lota, rmodel, corner.process, corner.temp, corner.vdd,
                                 corner.cap, FREQS)
    ib, _ = opamp._bias_current(tables, opamp_size, rmodel, corner.process, corner.temp, corner.vdd)
    tail = lota.lccu.tail_units * opamp._nb_copy(n, opamp_size.bias, lota.lccu.tail, ib)
    i3 = vddp / (rmodel.value(opamp_size.lccu.r_unit.width, opamp_size.lccu.r_unit.length)
                 * opamp_size.lccu.r_count)
    lccu_each = 2 * iq + tail
    branches = 2 * iq * lota.source_fingers / lota.lccu.bat_p.nf
    cascode_bias = lota.feed_fingers / opamp_size.lccu.sink.nf * i3
    x_tail = xcmfb_tail(n, opamp_size, xcmfb, ib)
    xcmfb_current = x_tail + x_tail / 2 + 2 * xcmfb_sink_current(n, opamp_size, xcmfb, ib)
    residual = opamp.battery_residual(tables, opamp_size, rmodel, corner.process, corner.temp, corner.vdd)
    return CornerFigures(corner.name, iq, float(abs(response[0])) * lota.n / r,
                         _minus_3db(FREQS, np.abs(response)),
                         rout_at_x(tables, opamp_size, size, rmodel, corner.process, corner.temp, corner.vdd),
                         rout_at_x(tables, opamp_size, size, rmodel, corner.process, corner.temp, corner.vdd, True),
                         2 * lccu_each, 2 * lccu_each + branches + cascode_bias, xcmfb_current,
                         xcmfb_gm(tables, opamp_size, xcmfb, rmodel, corner.process, corner.temp, corner.vdd),
                         residual)


def tra_response(tables: Tables, opamp_size, opamp_spec, size: ForwardSize, rmodels, gain_code: int, cx: float,
                 cf: float, process: str = "tt", temp: float = 27.0, passive: str = "typical", vdd: float = 1.2,
                 cap: str = "typical") -> tuple[np.ndarray, np.ndarray]:
    """Transresistance of the TRA over RF, and the LOTA-TRA gain over 2 N RF / R, against FREQS.

    The TRA is the op-amp block's half circuit closed through RF and the
    code's CF, with C_X on the summing node, so its response is ZF T / (1 + T).
    """
    lota = size.lota
    rmodel = rmodels[passive]
    unit = rmodel.value(lota.lccu.r_unit.width, lota.lccu.r_unit.length)
    r = unit * lota.lccu.r_count
    rf = gain_code * r / (2 * lota.n)
    feedback = opamp_loop.Feedback(f"G = {gain_code}", rf, cf)
    circuit = opamp.loop_circuit(tables, opamp_size, rmodels, process, temp, passive, vdd, cap,
                                 opamp_spec.wire_cap)
    loop = opamp_loop.return_ratio(circuit, feedback, opamp_spec.load_cap, cx, FREQS)
    s = 2j * math.pi * FREQS
    tra = loop / (1 + loop) / (1 + s * rf * feedback.cf)
    response = _lccu_response(tables, opamp_size, lota, rmodel, process, temp, vdd, cap, FREQS)
    return tra, tra * response


def _choose_copies(tables: Tables, opamp_size, size: LotaSize, spec: LotaSpec, rmodels) -> LotaSize:
    """Copy fingers at tt nearest N times the master's, net of the cascode's loss."""
    p = tables.get("pfet_01v8_lvt", "tt", 27)
    rmodel = rmodels["typical"]
    vx = opamp._vx(tables, opamp_size, rmodel, "tt", 27.0, 1.2)
    _, _, iq = lccu_current(tables, opamp_size, size, rmodel, "tt", 27.0, 1.2)
    best = None
    for extra in range(spec.copy_extra_max + 1):
        trial = replace(size, source_fingers=spec.n * size.lccu.bat_p.nf + extra,
                        sink_fingers=spec.n * size.lccu.sink.nf + extra)
        ratio = trial.source_fingers / size.lccu.bat_p.nf * (1 - copy_loss(p, trial, iq, vx)) / spec.n
        if best is None or abs(ratio - 1) < best[0]:
            best = (abs(ratio - 1), trial)
    return best[1]


def _cell(tables: Tables, opamp_size, spec: LotaSpec, rmodels, corners, start: ForwardSize):
    """The LOTA cell on the op-amp block's bias: its replica feed, R, copies and LCCU compensation."""
    typical = rmodels["typical"]
    lota = replace(start.lota, n=spec.n)

    # replica of RX fed as RX is, with LCCU3's copy and the VCP feed
    master = opamp_size.lccu.sink.nf
    feed = master + master // opamp_size.bias.cascode_ratio
    if master % opamp_size.bias.cascode_ratio:
        raise LotaSizingError(f"the sink master's {master} fingers do not divide by the VCP feed ratio "
                              f"{opamp_size.bias.cascode_ratio}")
    lota = replace(lota, feed_fingers=feed,
                   cascode_diode=Mos(lota.cascode_diode.finger_w, lota.cascode_diode.l, feed))

    # R for Gm1 = N / R, a whole number of units
    unit = typical.value(lota.lccu.r_unit.width, lota.lccu.r_unit.length)
    count = max(1, round(spec.n / spec.gm1 / unit))
    lota = replace(lota, lccu=replace(lota.lccu, r_count=count))
    lota = _choose_copies(tables, opamp_size, lota, spec, rmodels)

    # LCCU1 and LCCU2's compensation, the least that holds their margin
    try:
        lota, lccu_loop = lccu.size_lota_lccu(tables, opamp_size, lota, spec, rmodels, corners)
    except lccu.LccuLoopError as error:
        raise LotaSizingError(str(error)) from error
    return lota, lccu_loop


def rf_units(spec: LotaSpec, lota: LotaSize) -> dict[int, int]:
    """RF of each code in LOTA resistor units, G R / 2N, which must be whole."""
    found = {}
    for code in spec.codes:
        units = code * lota.lccu.r_count / (2 * lota.n)
        if units < 1 or units != int(units):
            raise LotaSizingError(f"RF of G = {code} is {units:g} resistor units, not a whole number of 1 or more")
        found[code] = int(units)
    return found


def forward_budget(tables: Tables, opamp_size, spec: LotaSpec, rmodels, corners,
                   start: ForwardSize | None = None) -> forward.Budget:
    """What the op-amp block's sizing needs of the forward path: C_X, RF of each code and the LOTA's response.

    The LOTA's response is taken at every corner as simulated and with the
    resistors' drift, which moves its bias and R.
    """
    start = start or ForwardSize()
    lota, _ = _cell(tables, opamp_size, spec, rmodels, corners, start)
    size_now = replace(start, opamp=opamp_size, lota=lota)
    cx = sum(value for _, value in summing_node_cap(tables, opamp_size, size_now, spec, rmodels["typical"]))
    plain, drift = {}, {}
    for c in corners:
        for found, rmodel in ((plain, rmodels[c.res]), (drift, passives.drifted(rmodels[c.res], c.temp))):
            found[c.name] = _lccu_response(tables, opamp_size, lota, rmodel, c.process, c.temp, c.vdd, c.cap,
                                           forward.SEARCH_FREQS)
    return forward.Budget(cx, lota.lccu.r_unit, rf_units(spec, lota), plain, drift)


def budget_for(tables: Tables, spec: LotaSpec, rmodels, corners):
    """The forward-path budget as the op-amp block's sizing asks for it, once its bias is sized."""
    return lambda opamp_size: forward_budget(tables, opamp_size, spec, rmodels, corners)


def size(tables: Tables, opamp_design, opamp_spec, spec: LotaSpec, rmodels, corners,
         start: ForwardSize | None = None, battery_residuals: dict | None = None) -> LotaDesign:
    """Size the LOTA and the XCMFB on the sized op-amp block; a predicted miss raises LotaSizingError."""
    start = start or ForwardSize()
    opamp_size = opamp_design.size
    notes: list[str] = []
    typical = rmodels["typical"]
    lota, lccu_loop = _cell(tables, opamp_size, spec, rmodels, corners, start)
    r = typical.value(lota.lccu.r_unit.width, lota.lccu.r_unit.length) * lota.lccu.r_count
    size_now = replace(start, opamp=opamp_size, lota=lota)

    # XCMFB from the error current budget at every corner
    residual = max(abs(opamp.battery_residual(tables, opamp_size, rmodels[c.res], c.process, c.temp, c.vdd))
                   for c in corners)
    copy_cm = spec.copy_error_sigma * spec.mismatch_sigmas
    budget = [("battery residual, largest over the corners", residual),
              (f"LOTA copy mismatch, common mode of the two nodes, {spec.mismatch_sigmas:g} sigma", copy_cm)]
    needed = sum(value for _, value in budget) / (spec.x_cm_max * spec.x_cm_share)
    xcmfb = start.xcmfb
    gm = min(xcmfb_gm(tables, opamp_size, xcmfb, rmodels[c.res], c.process, c.temp, c.vdd) for c in corners)
    if gm < needed:
        notes.append(f"design error: the XCMFB gives {gm * 1e6:.0f} uS a side at its weakest corner, against "
                     f"{needed * 1e6:.0f} uS that the error current budget needs")
    budget.append((f"XCMFB transconductance needed a side, for {spec.x_cm_share:.0%} of the {spec.x_cm_max * 1e3:g} mV", needed))
    size_now = replace(size_now, xcmfb=xcmfb)

    # figures at every corner, and the targets that stop the build
    figures = tuple(_corner_figures(tables, opamp_size, size_now, rmodels, c) for c in corners)
    tt = next(f for f in figures if f.corner == "tt")
    if abs(tt.gm1 / spec.gm1 - 1) > spec.gm1_tolerance:
        raise LotaSizingError(f"Gm1 at tt is predicted at {tt.gm1 * 1e6:.2f} uS, outside {spec.gm1 * 1e6:.0f} uS "
                              f"+- {spec.gm1_tolerance:.0%}")
    compensation = f"with {lota.lccu.comp_cap:g} um on each LCCU's CP"
    if tt.pole < spec.pole_min:
        raise LotaSizingError(f"the LOTA's pole at tt is predicted at {tt.pole / 1e6:.1f} MHz {compensation}, below "
                              f"{spec.pole_min / 1e6:.0f} MHz")
    slow = min(figures, key=lambda f: f.pole)
    if slow.pole < spec.pole_min_slow:
        raise LotaSizingError(f"the LOTA's pole at {slow.corner} is predicted at {slow.pole / 1e6:.1f} MHz "
                              f"{compensation}, below {spec.pole_min_slow / 1e6:.0f} MHz")
    low = min(figures, key=lambda f: f.rout_lota)
    if low.rout_lota < spec.rout_min:
        raise LotaSizingError(f"the LOTA's Rout at X is predicted at {low.rout_lota / 1e6:.2f} MOhm at "
                              f"{low.corner}, below {spec.rout_min / 1e6:.0f} MOhm")
    low = min(figures, key=lambda f: f.rout)
    if low.rout < spec.rout_min:
        notes.append(f"design error: Rout at X with the XCMFB's source and sink is predicted at "
                     f"{low.rout / 1e6:.2f} MOhm at {low.corner}, below {spec.rout_min / 1e6:.0f} MOhm")

    # C_X and the gain and bandwidth of each testbench code at tt
    cx = summing_node_cap(tables, opamp_size, size_now, spec, typical)
    total = sum(value for _, value in cx)
    gains = []
    feedback = {code.code: code for code in opamp_design.forward.codes}
    for code in CODES:
        tra, whole = tra_response(tables, opamp_size, opamp_spec, size_now, rmodels, code, total, feedback[code].cf)
        ideal = equations.gain(spec.n, code * r / (2 * spec.n), r)
        gain_10k = float(np.interp(4.0, np.log10(FREQS), np.abs(whole))) * ideal
        bw = _minus_3db(FREQS, np.abs(whole))
        bw_tra = _minus_3db(FREQS, np.abs(tra))
        gains.append((code, gain_10k, bw, bw_tra, equations.bw_lota_tra(tt.pole, bw_tra)))
        if abs(gain_10k / ideal - 1) > spec.gain_tolerance:
            notes.append(f"design error: the gain of G = {code} at tt is predicted {gain_10k / ideal - 1:+.2%} "
                         f"from 2 N RF / R, beyond {spec.gain_tolerance:.0%}")

    # headroom of every stack from X to a rail
    found = stacks(tables, opamp_size, size_now, rmodels, opamp_spec.vdd_min, opamp_spec.temps)
    short = [stack for stack in found if not stack.margin >= headroom.MARGIN]
    for stack in short:
        notes.append(f"design error: {stack.name} at {stack.corner} has {stack.margin * 1e3:.0f} mV beyond "
                     f"saturation, less than {headroom.MARGIN * 1e3:.0f} mV")

    # current forecast of the whole amplifier
    forecast = []
    for name in ("ff_hot_high", "fs_hot_low"):
        figure = next((f for f in figures if f.corner == name), None)
        if figure is None:
            continue
        corner = next(c for c in corners if c.name == name)
        op_current = opamp.quiescent_current(tables, opamp_size, rmodels[corner.res], corner.process, corner.temp,
                                             corner.vdd)
        scale = op_current / opamp_design.tt.iq
        plan = (spec.integrator_current + spec.gm2_current) * scale
        total_current = op_current + figure.lota_current + figure.xcmfb_current + plan
        drift = 1 / passives.drift_factor(corner.temp)
        forecast.append((name, total_current, total_current * drift))
        if total_current * drift > spec.current_max:
            raise LotaSizingError(f"the amplifier's current is forecast at {total_current * drift * 1e6:.0f} uA "
                                  f"at {name} with the resistor drift, above {spec.current_max * 1e6:.0f} uA")
    return LotaDesign(size_now, r, tt, figures, tuple(cx), tuple(gains), tuple(budget), tuple(found),
                      tuple(forecast), notes, lccu_loop, opamp_design.forward,
                      schematic_paths(tables, opamp_design, opamp_spec, rmodels, corners))


def schematic_paths(tables: Tables, opamp_design, opamp_spec, rmodels, corners) -> tuple[forward.PathFigures, ...]:
    """The forward path of each bench code at every corner as the tra benches simulate it: no wiring, no drift."""
    budget, choice = opamp_design.budget, opamp_design.forward
    unit = budget.r_unit
    entries = [forward.Entry(c.name, False,
                             opamp.loop_circuit(tables, opamp_design.size, rmodels, c.process, c.temp, c.res, c.vdd,
                                                c.cap, 0.0),
                             rmodels[c.res].value(unit.width, unit.length), c.cap, budget.lota[c.name])
               for c in corners]
    nominal_unit = rmodels["typical"].value(unit.width, unit.length)
    found = []
    for code in choice.codes:
        if code.code in CODES:
            found += forward.code_figures(entries, code.code, code.rf_units, code.tau, nominal_unit,
                                          opamp_spec.load_cap, budget.cx)
    return tuple(found)



def write_report(design: LotaDesign, path, figures_path, points: list[dict] | None = None):
    """Sizing report in Markdown, and the predictions as JSON for the tests and the start-up checks."""
    import json
    from pathlib import Path

    path, figures_path = Path(path), Path(figures_path)
    lota, xcmfb = design.size.lota, design.size.xcmfb
    lines = ["# LOTA and XCMFB sizing", "", "Written by `shivga build` from the gm/ID tables.", "",
             f"R is {lota.lccu.r_count} units of {lota.lccu.r_unit.width:g} um x {lota.lccu.r_unit.length:g} um "
             f"({design.r / 1e3:.1f} kOhm), N is {lota.n}, and each copy has {lota.source_fingers} source and "
             f"{lota.sink_fingers} sink fingers against the masters' {lota.lccu.bat_p.nf} and {lota.lccu.sink.nf}. "
             f"The XCMFB has {xcmfb.tail_units} tail units and copies of {xcmfb.copies}.", "",
             "| Corner | IQ (uA) | Gm1 (uS) | LOTA pole (MHz) | Rout LOTA (MOhm) | Rout at X (MOhm) | "
             "XCMFB gm (uS) | LOTA current (uA) | XCMFB current (uA) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for f in design.corners:
        lines.append(f"| {f.corner} | {f.iq * 1e6:.2f} | {f.gm1 * 1e6:.2f} | {f.pole / 1e6:.1f} | "
                     f"{f.rout_lota / 1e6:.2f} | {f.rout / 1e6:.2f} | {f.xcmfb_gm * 1e6:.0f} | "
                     f"{f.lota_current * 1e6:.1f} | {f.xcmfb_current * 1e6:.1f} |")
    cap = lota.lccu.comp_cap
    lines += ["", f"LCCU1 and LCCU2 are the same loop, predicted by the LCCU model with the input at GND and "
              f"{'no capacitor' if not cap else f'{cap:g} um x {cap:g} um'} from CP to VSS, the least that holds "
              f"{design.lccu_loop.target:.1f} degrees at every corner.", "",
              "| Corner | DC loop gain (dB) | Crossover (MHz) | Phase margin (deg) |", "|---|---|---|---|"]
    lines += [f"| {f.corner} | {f.dc_gain_db:.1f} | {f.crossover / 1e6:.2f} | {f.phase_margin:.1f} |"
              for f in design.lccu_loop.figures]
    lines += ["", "C_X at tt by contributor:", "", "| Contributor | fF |", "|---|---|"]
    lines += [f"| {name} | {value * 1e15:.1f} |" for name, value in design.cx]
    lines += [f"| total | {design.cx_total * 1e15:.1f} |", "",
              "Gain and bandwidth at tt, with the total C_X on each summing node:", "",
              "| Code | Gain at 10 kHz | -3 dB (MHz) | TRA alone (MHz) | Equation (1) (MHz) |", "|---|---|---|---|---|"]
    lines += [f"| G = {code} | {gain:.4f} | {bw / 1e6:.2f} | {bw_tra / 1e6:.2f} | {eq1 / 1e6:.2f} |"
              for code, gain, bw, bw_tra, eq1 in design.gains]
    lines += feedback_lines(design)
    lines += ["", "Error current budget of the XCMFB:", "", "| Item | Value |", "|---|---|"]
    lines += [f"| {name} | {value * 1e6:.3f} {'uS' if 'transconductance' in name else 'uA'} |"
              for name, value in design.error_budget]
    lines += ["", "Forecast of the amplifier's current (op-amp block, LOTA, XCMFB, and the plan's integrator "
              "and Gm2 scaled with the bias):", "", "| Corner | Without drift (uA) | With drift (uA) |", "|---|---|---|"]
    lines += [f"| {name} | {plain * 1e6:.0f} | {drift * 1e6:.0f} |" for name, plain, drift in design.forecast]
    worst = min(design.stacks, key=lambda stack: stack.margin)
    lines += ["", f"The least margin of a stack from X to a rail at 1.08 V is {worst.margin * 1e3:.0f} mV "
              f"({worst.name}, {worst.corner}).", ""]
    if design.notes:
        lines += ["Design errors:", ""] + [f"- {note}" for note in design.notes] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    loops = {f.corner: f for f in design.lccu_loop.figures}
    figures = {"r": design.r, "n": lota.n, "lccu_comp_cap": lota.lccu.comp_cap,
               "lccu_pm_target": design.lccu_loop.target,
               "corners": {f.corner: {"gm1": f.gm1, "pole": f.pole, "rout": f.rout, "rout_lota": f.rout_lota,
                                      "xcmfb_gm": f.xcmfb_gm, "iq": f.iq,
                                      "battery_residual": f.battery_residual,
                                      "lccu_pm": loops[f.corner].phase_margin,
                                      "lccu_crossover": loops[f.corner].crossover} for f in design.corners},
               "cx": dict(design.cx), "cx_total": design.cx_total,
               "gains": {str(code): {"gain": gain, "bw": bw, "bw_tra": bw_tra, "equation_1": eq1}
                         for code, gain, bw, bw_tra, eq1 in design.gains},
               "error_budget": dict(design.error_budget),
               "feedback": feedback_figures(design),
               "forecast": {name: [plain, drift] for name, plain, drift in design.forecast},
               "points": points or []}
    figures_path.write_text(json.dumps(figures, indent=1) + "\n")
    (figures_path.parent / "forward_size.txt").write_text(repr(design.size) + "\n")
    return path


def feedback_lines(design: LotaDesign) -> list[str]:
    """The feedback array's CF of each code and the CT range, and the forward path at every corner."""
    choice = design.feedback
    trim = choice.trim
    lines = ["", "## Feedback array and forward path", "",
             f"Each code's RF CF product is chosen with the op-amp block's compensation. CT is a binary bank of "
             f"{trim.bits} bits across RF with a least step of {trim.step * 1e15:.2f} fF "
             f"({trim.side:g} um x {trim.side:g} um of MIM), 0 to {trim.full * 1e15:.1f} fF; each code's fixed CF "
             f"is its nominal CF less the mid-scale CT (code {trim.mid_code}, {trim.mid * 1e15:.1f} fF), so that "
             f"the calibration moves every code both ways. The benches put the fixed CF and the mid-scale CT "
             f"across RF.", "",
             "| Code | RF (kOhm) | RF CF (ns) | CF nominal (fF) | CF fixed (fF) |", "|---|---|---|---|---|"]
    lines += [f"| G = {c.code} | {c.rf / 1e3:.2f} | {c.tau * 1e9:.0f} | {c.cf * 1e15:.1f} | {c.cf_fixed * 1e15:.1f} |"
              for c in choice.codes]
    lines += ["", "Forward path of the bench codes at every corner: -3 dB on the schematic as the tra benches "
              "simulate it, with the wiring budget, and with the wiring budget, the resistors' drift and CF at the "
              "capacitor corner; the peaking, most of the three; the spread of the two codes on the schematic, "
              "(largest - smallest) / smallest:", "",
              "| Corner | G = 1 schematic (MHz) | G = 32 schematic (MHz) | G = 1 wired (MHz) | G = 32 wired (MHz) | "
              "G = 1 drift (MHz) | G = 32 drift (MHz) | Peaking (dB) | Spread (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in corner_rows(design):
        lines.append(f"| {row['corner']} | {row['schematic'][1] / 1e6:.2f} | {row['schematic'][32] / 1e6:.2f} | "
                     f"{row['wired'][1] / 1e6:.2f} | {row['wired'][32] / 1e6:.2f} | {row['drift'][1] / 1e6:.2f} | "
                     f"{row['drift'][32] / 1e6:.2f} | {row['peaking_db']:.2f} | {row['spread_pct']:.1f} |")
    return lines


def spread_pct(values) -> float:
    """(largest - smallest) / smallest of the -3 dB frequencies, in percent; an empty or non-positive set fails."""
    values = list(values)
    if not values or not all(isinstance(v, (int, float)) and v > 0 and math.isfinite(v) for v in values):
        raise LotaSizingError(f"the spread needs positive -3 dB frequencies, got {values!r}")
    return (max(values) - min(values)) / min(values) * 100


def corner_rows(design: LotaDesign) -> list[dict]:
    """Each corner's -3 dB of the bench codes on the schematic, wired and with drift, its peaking and spread."""
    rows = []
    codes = [code for code in CODES]
    for corner in dict.fromkeys(f.corner for f in design.schematic):
        def pick(found, drift=None):
            return {f.code: f for f in found if f.corner == corner and f.code in codes
                    and (drift is None or f.drift == drift)}
        schematic = pick(design.schematic)
        wired = pick(design.feedback.figures, False)
        drifted = pick(design.feedback.figures, True)
        peaking = max(f.peaking_db for group in (schematic, wired, drifted) for f in group.values())
        rows.append({"corner": corner, "schematic": {c: f.bw for c, f in schematic.items()},
                     "wired": {c: f.bw for c, f in wired.items()}, "drift": {c: f.bw for c, f in drifted.items()},
                     "tra_pm": {c: f.tra_pm for c, f in schematic.items()},
                     "tra_ugf": {c: f.tra_ugf for c, f in schematic.items()},
                     "schematic_peaking_db": {c: f.peaking_db for c, f in schematic.items()}, "peaking_db": peaking,
                     "spread_pct": spread_pct(f.bw for f in schematic.values())})
    return rows


def feedback_figures(design: LotaDesign) -> dict:
    """The feedback array and the forward path per corner, for lota.json."""
    choice = design.feedback
    trim = choice.trim
    return {"codes": {str(c.code): {"rf_units": c.rf_units, "rf": c.rf, "tau": c.tau, "cf": c.cf,
                                    "cf_fixed": c.cf_fixed} for c in choice.codes},
            "ct": {"bits": trim.bits, "side": trim.side, "step": trim.step, "mid_code": trim.mid_code,
                   "mid": trim.mid, "full": trim.full},
            "corners": {row["corner"]: {"schematic": {str(c): v for c, v in row["schematic"].items()},
                                        "wired": {str(c): v for c, v in row["wired"].items()},
                                        "drift": {str(c): v for c, v in row["drift"].items()},
                                        "tra_pm": {str(c): v for c, v in row["tra_pm"].items()},
                                        "tra_ugf": {str(c): v for c, v in row["tra_ugf"].items()},
                                        "schematic_peaking_db": {str(c): v for c, v in
                                                                 row["schematic_peaking_db"].items()},
                                        "peaking_db": row["peaking_db"], "spread_pct": row["spread_pct"]}
                        for row in corner_rows(design)}}
