"""Op-amp block sizing"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from ..blocks.opamp import CmfbSize, OpampSize
from ..blocks.parts import Mos, ResistorUnit
from ..gmid import Tables
from ..kit import PASSIVES, PROCESSES
from . import headroom, passives


class SizingError(ValueError):
    pass


def _nb_copy(n, bias, device: Mos, ib: float, vds: float = 0.3) -> float:
    """Current of an NB copy of any length, from the table at the master's VGS."""
    vgs = _vgs_nb(n, bias, ib)
    return ib * device.w * n.id_at(device.l, vgs, vds, 0.0) / (bias.core_n.w * n.id_at(bias.core_n.l, vgs, vgs, 0.0))


def headroom_study(tables: Tables, size: OpampSize, rmodels, vdd: float, temps,
                   processes=PROCESSES) -> tuple[headroom.Window, list[headroom.Bound], list[headroom.Stack]]:
    """Bounds of every pair near the upper rail and every stack to a rail, at each corner.

    Vx is a ratio of resistors, so its scale from corner to corner stays near 1
    and comes only from the heads of the units. Every table that a corner needs
    must exist, or the study fails.
    """
    bias, lccu, core, cmfb = size.bias, size.lccu, size.core, size.cmfb
    typical_vx = _vx(tables, size, rmodels["typical"], "tt", 27.0, vdd)
    bounds: list[headroom.Bound] = []
    stacks: list[headroom.Stack] = []
    for process in processes:
        for temp in temps:
            for passive in PASSIVES:
                n = tables.get("nfet_01v8_lvt", process, temp)
                p = tables.get("pfet_01v8_lvt", process, temp)
                rmodel = rmodels[passive]
                ib, ib_p = _bias_current(tables, size, rmodel, process, temp, vdd)
                vx = _vx(tables, size, rmodel, process, temp, vdd)
                scale = vx / typical_vx
                label = f"{process} {temp:g} C, resistors {passive}"
                r_lccu = rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * lccu.r_count
                battery = max(vdd / 2 - vx, 1e-9) / r_lccu
                out_current = core.out_n.w / core.out_bias_n.w * core.out_bias_units * ib_p

                # op-amp pair, its loads are the output PMOS gates
                tail = core.tail_units * _nb_copy(n, bias, core.tail, ib)
                bounds.append(headroom.pair_bound(
                    "op-amp pair", label, n, p, headroom.Branch(core.pair.l, tail / 2 / core.pair.w),
                    headroom.Branch(core.tail.l, tail / core.tail_units / core.tail.w),
                    headroom.Branch(core.out_p.l, out_current / core.out_p.w), vdd, vx, scale))

                # LCCU amplifier, one drain on the mirror diode and one on the gate of MPB
                tail = lccu.tail_units * _nb_copy(n, bias, lccu.tail, ib)
                vsg_diode, _ = headroom.gate_drive(p, headroom.Branch(lccu.load.l, tail / 2 / lccu.load.w), 0.4)
                vsg_source, _ = headroom.gate_drive(p, headroom.Branch(lccu.bat_p.l, battery / lccu.bat_p.w), vx)
                load = (headroom.Branch(lccu.load.l, tail / 2 / lccu.load.w) if vsg_diode >= vsg_source
                        else headroom.Branch(lccu.bat_p.l, battery / lccu.bat_p.w))
                bounds.append(headroom.pair_bound(
                    "LCCU amplifier", label, n, p, headroom.Branch(lccu.pair.l, tail / 2 / lccu.pair.w),
                    headroom.Branch(lccu.tail.l, tail / lccu.tail_units / lccu.tail.w), load, vdd, vx, scale))

                # PMOS sources at a VSD of Vx, and the cascode of the copy that feeds the sink master
                source = headroom.Branch(lccu.bat_p.l, battery / lccu.bat_p.w)
                _, source_sat = headroom.gate_drive(p, source, vx)
                bounds.append(headroom.Bound("battery source", label, source_sat + headroom.MARGIN, math.inf, scale))
                sink = headroom.Branch(lccu.sink.l, battery / lccu.sink.w)
                vgs_master, _ = headroom.gate_drive(n, sink, 0.15)
                cascode_p = headroom.Branch(lccu.source_cascode.l, battery / lccu.source_cascode.w)
                vsg_cascode, cascode_sat = headroom.gate_drive(p, cascode_p, 0.3, vx)
                bounds.append(headroom.Bound("sink master feed", label, -math.inf,
                                             vdd - vgs_master - cascode_sat - headroom.MARGIN, scale))

                # cascode gate reference: the quarter copy under the PMOS diode below VDDP
                vcn = _vcn(n, p, size, battery, rmodel)
                cascode_n = headroom.Branch(lccu.sink_cascode.l, battery / lccu.sink_cascode.w)
                vgs_cascode = headroom._vgs_for(n, cascode_n.l, cascode_n.density, 0.3, 0.15)
                held = vcn - headroom._vgs_for(n, cascode_n.l, cascode_n.density, 0.3, max(vcn - vgs_cascode, 0.0))
                _, quarter_sat = headroom.gate_drive(n, sink, 0.2)
                bounds.append(headroom.Bound("cascode reference", label, -math.inf,
                                             vdd - vsg_cascode - quarter_sat - headroom.MARGIN, scale))

                # CMFB pair, its gates at the pulled-up sense level
                r_unit = rmodel.value(cmfb.r_unit.width, cmfb.r_unit.length)
                r_sense, r_pull = r_unit * cmfb.r_sense_count / 2, r_unit * cmfb.r_pull_count
                gate = vdd / 2 + vdd / 2 * r_sense / (r_sense + r_pull)
                trim = cmfb.trim_tail.w * n.id_at(cmfb.trim_tail.l, _vgs_nb(n, bias, ib), 0.3, 0.0)
                tail = cmfb.tail_units * _nb_copy(n, bias, cmfb.tail, ib) + trim
                stacks += headroom.fixed_pair(
                    "CMFB", label, n, p, headroom.Branch(cmfb.pair.l, tail / 2 / cmfb.pair.w),
                    headroom.Branch(cmfb.tail.l, tail / cmfb.tail.w / max(cmfb.tail_units, 1)),
                    headroom.Branch(cmfb.diode.l, tail / 2 / cmfb.diode.w), vdd, gate)

                # first-stage loads under the output PMOS gate
                vsg_out, _ = headroom.gate_drive(p, headroom.Branch(core.out_p.l, out_current / core.out_p.w),
                                                 vdd / 2)
                load_current = core.tail_units * _nb_copy(n, bias, core.tail, ib) / 2
                _, load_sat = headroom.gate_drive(p, headroom.Branch(core.load.l, load_current / core.load.w),
                                                  vsg_out)
                stacks.append(headroom.Stack("first-stage load", label, vsg_out - load_sat))

                # cascoded battery sink from a summing node at GND to VSS
                _, sink_sat = headroom.gate_drive(n, sink, held)
                _, cascode_sat = headroom.gate_drive(n, cascode_n, vdd / 2 - held, held)
                stacks.append(headroom.Stack("battery sink", label, held - sink_sat))
                stacks.append(headroom.Stack("battery sink cascode", label, vdd / 2 - held - cascode_sat))
    return headroom.window(bounds, stacks), bounds, stacks


def _vgs_nb(n, bias, ib: float) -> float:
    vgs = headroom._vgs_for(n, bias.core_n.l, ib / bias.core_n.w, 0.5, 0.0)
    return headroom._vgs_for(n, bias.core_n.l, ib / bias.core_n.w, vgs, 0.0)


def _vx(tables: Tables, size: OpampSize, rmodel, process: str, temp: float, vdd: float) -> float:
    """Drop across RX, which carries a copy and a quarter of the LCCU current (VDDP - GND) / R."""
    bias, lccu = size.bias, size.lccu
    rx = rmodel.value(bias.vx_r.width, bias.vx_r.length) * bias.vx_r_count
    r = rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * lccu.r_count
    ratio = 1 + 1 / bias.cascode_ratio
    return vdd / 2 * ratio * rx / (ratio * rx + r)


HELD_SINK = 0.2


def battery_residual(tables: Tables, size: OpampSize, rmodel, process: str, temp: float, vdd: float) -> float:
    """Current that each battery leaves in its summing node at GND, source less sink, in amperes.

    The source copy MPT sees the VSD of MPB when the summing node is at GND. The
    sinks copy the master, which is fed by MPC under its cascode MPK. MPK's gate
    sits one VSG of MPD below VDDP, but MPD carries the quarter copy MXD, which
    runs at its own VDS with no cascode, so MPC's VSD and current differ a little
    from MPB's. That difference is what the summing node receives.
    """
    bias, lccu = size.bias, size.lccu
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    vx = _vx(tables, size, rmodel, process, temp, vdd)
    r_lccu = rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * lccu.r_count
    battery = (vdd / 2 - vx) / r_lccu

    # gate of MPB and of its copies at a VSD of Vx
    vsg_source = headroom._vgs_for(p, lccu.bat_p.l, battery / lccu.bat_p.w, vx, 0.0)

    # quarter copy at its own VDS below MPD, against the master at the held level
    diode = lccu.source_cascode.divided(bias.cascode_ratio)
    vgs_master = headroom._vgs_for(n, lccu.sink.l, battery / lccu.sink.w, HELD_SINK, 0.0)
    held_current = n.id_at(lccu.sink.l, vgs_master, HELD_SINK, 0.0)
    vsg_diode = headroom._vgs_for(p, diode.l, battery / bias.cascode_ratio / diode.w, 0.3, vx)
    for _ in range(4):
        vds = max(vdd - vx - vsg_diode, 0.05)
        current = battery / bias.cascode_ratio * n.id_at(lccu.sink.l, vgs_master, vds, 0.0) / held_current
        vsg_diode = headroom._vgs_for(p, diode.l, current / diode.w, vsg_diode, vx)

    # MPC under MPK, which carries the full battery current down to the master's gate
    vsd_cascode = max(vdd - vx - vgs_master, 0.05)
    vsg_cascode = headroom._vgs_for(p, lccu.source_cascode.l, battery / lccu.source_cascode.w, vsd_cascode, vx)
    vsd_copy = max(vx + vsg_diode - vsg_cascode, 0.05)
    copy = battery * p.id_at(lccu.bat_p.l, vsg_source, vsd_copy, 0.0) / p.id_at(lccu.bat_p.l, vsg_source, vx, 0.0)
    return battery - copy


def _cascode_count(n, p, size: OpampSize, rmodel, spec) -> int:
    """Units of RCS that hold the cascoded sinks' drains nearest HELD_SINK at tt and the lowest supply."""
    lccu = size.lccu
    r_lccu = rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * lccu.r_count
    best = None
    for count in range(1, 4 * lccu.r_count + 1):
        trial = replace(size, bias=replace(size.bias, cascode_r_count=count))
        battery = (spec.vdd_min / 2 - _vx(None, trial, rmodel, "tt", 27.0, spec.vdd_min)) / r_lccu
        vcn = _vcn(n, p, trial, battery, rmodel)
        cascode = lccu.sink_cascode
        vgs = headroom._vgs_for(n, cascode.l, battery / cascode.w, 0.3, HELD_SINK)
        distance = abs(vcn - vgs - HELD_SINK)
        if best is None or distance < best[0]:
            best = (distance, count)
    return best[1]


def _vcn(n, p, size: OpampSize, battery: float, rmodel) -> float:
    """Gate of the NMOS cascodes above VSS: a diode plus the drop of an LCCU copy across RCS."""
    lccu = size.lccu
    drop = battery * rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * size.bias.cascode_r_count
    return headroom._vgs_for(n, lccu.sink_cascode.l, battery / lccu.sink_cascode.w, 0.4, 0.0) + drop


@dataclass(frozen=True)
class OpampSpec:
    """What the block must meet, and the designer's choices that the sizing starts from."""

    vdd_min: float = 1.08
    vdd_max: float = 1.32
    load_cap: float = 5e-12
    cx: float = 150e-15
    cf_g1: float = 3.2e-12
    rf_g1: float = 12.5e3
    ugf_min: float = 10e6
    ugf_margin: float = 1.0
    pm_min: float = 60.0
    current_max: float = 220e-6
    current_margin: float = 0.97
    unit_current: float = 2.35e-6
    pair_gm_id: float = 23.5
    pair_finger_w: float = 4.0
    # wiring capacitance that the layout adds to each signal node of the loop
    wire_cap: float = 70e-15
    output_units: int = 20
    temps: tuple[float, ...] = (0.0, 85.0)

    def __post_init__(self):
        for name in ("vdd_min", "load_cap", "ugf_min", "current_max", "unit_current", "pair_gm_id"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or value <= 0:
                raise SizingError(f"specification key '{name}' must be a positive number, got {value!r}")
        if not isinstance(self.wire_cap, (int, float)) or self.wire_cap < 0:
            raise SizingError(f"specification key 'wire_cap' must be zero or a positive number, got {self.wire_cap!r}")
        if self.vdd_max < self.vdd_min:
            raise SizingError("specification key 'vdd_max' is below 'vdd_min'")


@dataclass(frozen=True)
class Prediction:
    corner: str
    bias_current: float
    iq: float
    gm1: float
    gm2: float
    cc: float
    ugf: float
    p2: float
    zero: float
    pm: float
    dc_gain_db: float


@dataclass(frozen=True)
class OpampDesign:
    size: OpampSize
    window: headroom.Window | None
    vx: float
    tt: Prediction
    ss_cold_low: Prediction
    ff_hot_high_iq: float
    ff_hot_high_iq_with_drift: float
    notes: list[str] = field(default_factory=list)
    bounds: list[headroom.Bound] = field(default_factory=list)
    stacks: list[headroom.Stack] = field(default_factory=list)


def _units_current(size: OpampSize) -> float:
    """Quiescent current from VDD in units of the bias current, divider currents aside."""
    core = size.core
    cmfb = size.cmfb
    lccu = size.lccu
    out_ratio = core.out_n.w / core.out_bias_n.w
    units = (
        2                                   # bias core
        + lccu.tail_units                   # LCCU3 amplifier
        + core.tail_units                   # first stage
        + 2 * core.pull_down.w / core.pull_down.l / (2.0 * 2 / 1.0)
        + core.out_bias_units
        + 2 * out_ratio * core.out_bias_units
        + cmfb.tail_units + cmfb.trim_tail.w / cmfb.trim_tail.l / 4.0
        + _p_units(size)
    )
    return units


def _p_units(size: OpampSize) -> float:
    """Currents of the booster thresholds, in PB units."""
    core = size.core
    return 2 * core.threshold.w / core.threshold.l / (2.0 * 2 / 1.0)


def _core_currents(n, p, bias, rb: float, vdd: float) -> tuple[float, float]:
    """Currents of the NB and PB diodes of the constant-gm core, with each device at its own VDS.

    MN1 and MP2 are diodes, while MP1 and MN2 see most of the supply, so the
    PMOS mirror passes more current into NB than it takes from PB and MN2 sits
    lower in threshold. Taking both at one VDS reads the core about 17 % low at ff
    and 85 C.
    """
    w1, w2, wp = bias.core_n.w, bias.core_n.w * bias.core_ratio, bias.core_p.w

    def solve(i_pb: float) -> tuple[float, float]:
        vsg = headroom._vgs_for(p, bias.core_p.l, i_pb / wp, 0.5, 0.0)
        vsg = headroom._vgs_for(p, bias.core_p.l, i_pb / wp, vsg, 0.0)
        i_nb = i_pb
        for _ in range(4):
            vgs1 = headroom._vgs_for(n, bias.core_n.l, i_nb / w1, 0.5, 0.0)
            vgs1 = headroom._vgs_for(n, bias.core_n.l, i_nb / w1, vgs1, 0.0)
            ratio = p.id_at(bias.core_p.l, vsg, vdd - vgs1, 0.0) / p.id_at(bias.core_p.l, vsg, vsg, 0.0)
            i_nb = i_pb * ratio
        vrb = i_pb * rb
        vgs2 = headroom._vgs_for(n, bias.core_n.l, i_pb / w2, max(0.05, vdd - vsg - vrb), vrb)
        return i_nb, vgs1 - vgs2 - vrb

    low, high = 1e-8, 50e-6
    for _ in range(50):
        middle = math.sqrt(low * high)
        if solve(middle)[1] > 0:
            low = middle
        else:
            high = middle
    i_pb = math.sqrt(low * high)

    # refuse a solution pinned to the bracket, which means none inside it
    if i_pb < 1.01e-8 or i_pb > 0.99 * 50e-6:
        raise SizingError(f"constant-gm core has no solution between 10 nA and 50 uA with RB = {rb:.4g} Ohm")
    return solve(i_pb)[0], i_pb


_CORE_SOLUTIONS: dict = {}


def _bias_current(tables: Tables, size: OpampSize, rmodel: passives.ResistorModel, process: str,
                  temp: float, vdd: float) -> tuple[float, float]:
    """Constant-gm core currents (NB, PB): Ib RB = VGS(MN1) - VGS(MN2), solved on the tables."""
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    rb = rmodel.value(size.bias.core_r.width, size.bias.core_r.length) * size.bias.core_r_count

    # The headroom study asks for the same core many times over.
    key = (id(n), id(p), size.bias.core_n, size.bias.core_p, size.bias.core_ratio, rb, vdd)
    if key not in _CORE_SOLUTIONS:
        _CORE_SOLUTIONS[key] = _core_currents(n, p, size.bias, rb, vdd)
    return _CORE_SOLUTIONS[key]


def _cmfb_balance(n, p, size: OpampSize, ib: float) -> CmfbSize:
    """CMFB diodes and trim tail that balance the CMFB pair with the outputs at GND.

    The diodes use the finger of the first-stage loads, because the kit's
    threshold depends on the finger width and a mirror of unequal fingers is off
    by tens of percent. Each diode carries its share of the loads' current by
    finger count, and the trim tail supplies what the CMFB tail lacks for that.
    Any remaining difference is taken up by the CMFB pair as an offset, which
    moves the output common mode by 1.5 times that offset through the dividers.
    """
    core, cmfb, bias = size.core, size.cmfb, size.bias
    vgs_nb = headroom._vgs_for(n, bias.core_n.l, ib / bias.core_n.w, 0.5, 0.0)
    vgs_nb = headroom._vgs_for(n, bias.core_n.l, ib / bias.core_n.w, vgs_nb, 0.0)
    pull = core.pull_down.w * n.at_vgs(core.pull_down.l, vgs_nb, 0.7, 0.0).id_w
    load_current = core.tail_units * _nb_copy(n, bias, core.tail, ib) / 2 + pull
    per_finger = load_current / core.load.nf
    trim_density = n.at_vgs(cmfb.trim_tail.l, vgs_nb, 0.3, 0.0).id_w
    cmfb_tail = cmfb.tail_units * _nb_copy(n, bias, cmfb.tail, ib)
    fingers = max(1, math.ceil(cmfb_tail / 2 / per_finger))
    while True:
        trim = 2 * fingers * per_finger - cmfb_tail
        width = round(trim / trim_density, 2)
        if width >= 0.42:
            break
        fingers += 1
    diode = Mos(core.load.finger_w, core.load.l, fingers)
    return replace(cmfb, diode=diode, trim_tail=Mos(width, cmfb.trim_tail.l, 1))


def predict(tables: Tables, size: OpampSize, spec: OpampSpec, rmodels, process: str, temp: float,
            passive: str, vdd: float, corner: str, wire: float = 0.0, cap: str | None = None) -> Prediction:
    """Figures of the block at one corner, with wire farads of wiring on each signal node.

    passive is the resistor corner, and the capacitor corner too unless cap names another.
    """
    rmodel = rmodels[passive]
    ib, ib_p = _bias_current(tables, size, rmodel, process, temp, vdd)
    core = size.core
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)

    # VDDP and the battery currents
    cmfb = size.cmfb
    vx = _vx(tables, size, rmodel, process, temp, vdd)
    r_lccu = rmodel.value(size.lccu.r_unit.width, size.lccu.r_unit.length) * size.lccu.r_count
    battery = max(vdd / 2 - vx, 0.0) / r_lccu

    # current
    r_sense = rmodel.value(cmfb.r_unit.width, cmfb.r_unit.length)
    divider = 2 * (vdd / 2) / (r_sense * (cmfb.r_pull_count + cmfb.r_sense_count / 2))
    out_current = core.out_n.w / core.out_bias_n.w * core.out_bias_units * ib_p
    units_p = core.out_bias_units * (1 + 2 * core.out_n.w / core.out_bias_n.w) + 1 + _p_units(size)
    booster = 2 * out_current * core.sense.w / core.out_p.w
    iq = (_units_current(size) - units_p) * ib + units_p * ib_p + divider + (6 + 1 / size.bias.cascode_ratio) * battery + booster

    # output stage
    mop = p.at_vgs(core.out_p.l, headroom._vgs_for(p, core.out_p.l, out_current / core.out_p.w, vdd / 2, 0.0), vdd / 2, 0.0)
    vsg_out = headroom._vgs_for(p, core.out_p.l, out_current / core.out_p.w, vdd / 2, 0.0)
    mon = n.at_vgs(core.out_n.l, headroom._vgs_for(n, core.out_n.l, out_current / core.out_n.w, vdd / 2, 0.0), vdd / 2, 0.0)

    # first stage, the loads at the VSD that the output PMOS leaves them
    pair_current = core.tail_units * _nb_copy(n, size.bias, core.tail, ib) / 2
    vgs_pair = headroom._vgs_for(n, core.pair.l, pair_current / core.pair.w, 0.35, 0.3)
    vds_pair = max(vx + vgs_pair - vsg_out, 0.05)
    pair = n.at_vgs(core.pair.l, headroom._vgs_for(n, core.pair.l, pair_current / core.pair.w, vds_pair, 0.3),
                    vds_pair, 0.3)
    load_current = pair_current + core.pull_down.w * n.at_vgs(core.pull_down.l, 0.5, 0.7, 0.0).id_w
    load = p.at_vgs(core.load.l, headroom._vgs_for(p, core.load.l, load_current / core.load.w, vsg_out, 0.0),
                    vsg_out, 0.0)
    gm1 = pair.gm_id * pair_current
    g_first = pair_current * pair.gm_id / pair.gm_gds + load_current * load.gm_id / load.gm_gds

    cap_corner = cap or passive
    cbat = passives.mim_value(core.c_bat, core.c_bat, cap_corner)
    cgs_n = mon.cgg * core.out_n.w
    gm2 = mop.gm_id * out_current + mon.gm_id * out_current * cbat / (cbat + cgs_n)
    g_out = out_current * (mop.gm_id / mop.gm_gds + mon.gm_id / mon.gm_gds) + 1 / (r_sense * cmfb.r_sense_count)
    dc_gain = 20 * math.log10((gm1 / g_first) * (mop.gm_id * out_current / g_out))

    # crossover and phase, the input battery dividing the signal onto the pair's gates
    cc = passives.mim_value(core.c_miller, core.c_miller, cap_corner)
    cb = passives.mim_value(size.battery.bypass_cap, size.battery.bypass_cap, cap_corner)
    gate = pair.cgg * core.pair.w + wire
    through = cb * gate / (cb + gate)
    beta = spec.cf_g1 / (spec.cf_g1 + spec.cx + wire + through)
    gbw = gm1 / (2 * math.pi * cc) * beta * cb / (cb + gate)
    c_out = (spec.load_cap + spec.cf_g1 * spec.cx / (spec.cf_g1 + spec.cx) + mop.cdd * core.out_p.w
             + mon.cdd * core.out_n.w + wire)
    p2 = gm2 / (2 * math.pi * c_out)
    rz = rmodel.value(core.r_zero.width, core.r_zero.length) * core.r_zero_count
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm2)) if rz > 1 / gm2 else -1 / (2 * math.pi * cc * (1 / gm2 - rz))

    # the nulling resistor sees the first-stage node, which sets a third pole
    c_first = mop.cgg * core.out_p.w + cbat * cgs_n / (cbat + cgs_n) + wire
    p3 = 1 / (2 * math.pi * rz * c_first)
    ugf = _crossover(gbw, zero, p2, p3)
    pm = (90 - math.degrees(math.atan(ugf / p2)) + math.degrees(math.atan(ugf / zero))
          - math.degrees(math.atan(ugf / p3)))
    return Prediction(corner, ib, iq, gm1, gm2, cc, ugf, p2, zero, pm, dc_gain)


def _crossover(gbw: float, zero: float, p2: float, p3: float) -> float:
    """Frequency where the loop gain falls through 1.

    The nulling zero sits near the crossover, where it flattens the gain, so
    the crossover lies above GBW and no longer scales with 1/Cc alone.
    """
    def gain(f: float) -> float:
        return (gbw / f * math.hypot(1, f / zero) / (math.hypot(1, f / p2) * math.hypot(1, f / p3)))

    low, high = 1e3, 1e10
    if gain(low) < 1 or gain(high) > 1:
        raise SizingError(f"loop gain does not fall through 1 between {low:g} and {high:g} Hz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def size(tables: Tables, spec: OpampSpec, rmodels: dict[str, passives.ResistorModel],
         start: OpampSize | None = None) -> OpampDesign:
    start = start or OpampSize()
    notes: list[str] = []
    typical = rmodels["typical"]

    # bias resistor for the unit current at tt
    bias = start.bias
    n_tt = tables.get("nfet_01v8_lvt", "tt", 27)
    p_tt = tables.get("pfet_01v8_lvt", "tt", 27)
    # The core current falls nearly as 1/RB, so a few scaling steps converge.
    ib = spec.unit_current
    rb = 50e3
    for _ in range(12):
        step = _core_currents(n_tt, p_tt, bias, rb, 1.2)[0] / ib
        rb *= step
        if abs(step - 1) < 1e-7:
            break
    else:
        raise SizingError(f"bias resistor for {ib * 1e6:.3g} uA did not converge (last step {step:.6g})")
    core_r = ResistorUnit(bias.core_r.width, round(typical.length_for(bias.core_r.width, rb / bias.core_r_count), 2))

    # input pair width from its gm/ID at ss_cold_low
    n_ss = tables.get("nfet_01v8_lvt", "ss", 0)
    pair_current = start.core.tail_units * _nb_copy(n_tt, bias, start.core.tail, ib) / 2
    pair_op = n_ss.at_gmid(start.core.pair.l, spec.pair_gm_id, 0.35, 0.3)
    # Keep the finger count a multiple of four, which the two-row common-centroid pattern needs.
    width = pair_op.width_for(pair_current)
    fingers = 4 * max(1, round(width / (4 * spec.pair_finger_w)))
    pair = Mos(round(width / fingers, 2), start.core.pair.l, fingers)

    # output stage by the unit count
    out_p = Mos(start.core.out_p.finger_w, start.core.out_p.l, spec.output_units)
    out_n = Mos(start.core.out_n.finger_w, start.core.out_n.l, spec.output_units)
    sized = replace(start, bias=replace(bias, core_r=core_r),
                    core=replace(start.core, pair=pair, out_p=out_p, out_n=out_n))

    # CMFB diodes at the loads' current density, so that the CMFB pair is balanced at tt
    sized = replace(sized, cmfb=_cmfb_balance(n_tt, tables.get("pfet_01v8_lvt", "tt", 27), sized, ib))

    # RCS for the cascoded sinks' drains at HELD_SINK above VSS, at the lowest supply
    sized = replace(sized, bias=replace(sized.bias, cascode_r_count=_cascode_count(n_tt, p_tt, sized, typical, spec)))

    # VDDP from the headroom window of every pair and stack. RX is made of LCCU
    # resistor units, and its count puts Vx at the lowest supply nearest the middle.
    win, _, _ = headroom_study(tables, sized, rmodels, spec.vdd_min, spec.temps)
    best = None
    for count in range(1, 4 * sized.lccu.r_count + 1):
        trial = replace(sized, bias=replace(sized.bias, vx_r=sized.lccu.r_unit, vx_r_count=count))
        distance = abs(_vx(tables, trial, typical, "tt", 27.0, spec.vdd_min) - win.middle)
        if best is None or distance < best[0]:
            best = (distance, trial)
    sized = best[1]
    win, bounds, stacks = headroom_study(tables, sized, rmodels, spec.vdd_min, spec.temps)
    vx = _vx(tables, sized, typical, "tt", 27.0, spec.vdd_min)
    if headroom.problem(win):
        notes.append(f"design error: {headroom.problem(win)}")

    # Miller capacitor for the crossover at ss_cold_low, with the wiring budget. The
    # crossover falls slowly with Cc once the nulling zero sits below it, so the
    # side is found by bisection rather than by scaling.
    target = spec.ugf_min * spec.ugf_margin
    low, high = 4.0, 60.0

    def slow_for(side: float) -> Prediction:
        trial = replace(sized, core=replace(sized.core, c_miller=side))
        return predict(tables, trial, spec, rmodels, "ss", 0, "high", spec.vdd_min, "ss_cold_low", spec.wire_cap)

    if slow_for(low).ugf < target:
        raise SizingError(f"the crossover at ss_cold_low stays below {target / 1e6:.3g} MHz with the smallest "
                          f"Miller capacitor")
    for _ in range(30):
        middle = (low + high) / 2
        if slow_for(middle).ugf >= target:
            low = middle
        else:
            high = middle
    sized = replace(sized, core=replace(sized.core, c_miller=round(low, 2)))
    slow = slow_for(round(low, 2))

    # current at the corner that draws most, with the resistor drift that ngspice drops
    fast = predict(tables, sized, spec, rmodels, "ff", 85, "low", spec.vdd_max, "ff_hot_high")
    drift = 1 / passives.drift_factor(85)
    fast_drift = fast.iq * drift
    if fast.iq > spec.current_max * spec.current_margin:
        notes.append(f"design error: {fast.iq * 1e6:.0f} uA at ff_hot_high exceeds the current budget")
    if fast_drift > spec.current_max:
        notes.append(f"with the resistor drift of the model card the ff_hot_high current is "
                     f"{fast_drift * 1e6:.0f} uA, above {spec.current_max * 1e6:.0f} uA; the tables without the drift, "
                     f"as ngspice simulates it, give {fast.iq * 1e6:.0f} uA")

    typical_prediction = predict(tables, sized, spec, rmodels, "tt", 27, "typical", 1.2, "tt")
    return OpampDesign(sized, win, vx, typical_prediction, slow, fast.iq, fast_drift, notes, bounds, stacks)
