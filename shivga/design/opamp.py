"""Op-amp block sizing"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from ..blocks.opamp import OpampSize
from ..blocks.parts import Mos, ResistorUnit
from ..gmid import Tables
from . import headroom, passives

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SizingError(ValueError):
    pass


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
    ugf_margin: float = 1.32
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


def _units_current(size: OpampSize) -> float:
    """Quiescent current from VDD in units of the bias current, divider currents aside."""
    core = size.core
    cmfb = size.cmfb
    lccu = size.lccu
    out_ratio = core.out_n.w / core.out_bias_n.w
    units = (
        2                                   # bias core
        + 1                                 # VDDP sink
        + lccu.tail_units                   # LCCU3 amplifier
        + core.tail_units                   # first stage
        + 2 * core.pull_down.w / core.pull_down.l / (2.0 * 2 / 1.0)
        + core.out_bias_units
        + 2 * out_ratio * core.out_bias_units
        + cmfb.tail_units + cmfb.trim_tail.w / cmfb.trim_tail.l / 4.0
    )
    return units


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


def _bias_current(tables: Tables, size: OpampSize, rmodel: passives.ResistorModel, process: str,
                  temp: float, vdd: float) -> tuple[float, float]:
    """Constant-gm core currents (NB, PB): Ib RB = VGS(MN1) - VGS(MN2), solved on the tables."""
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    rb = rmodel.value(size.bias.core_r.width, size.bias.core_r.length) * size.bias.core_r_count
    return _core_currents(n, p, size.bias, rb, vdd)


def _cmfb_diode(n, p, size: OpampSize, ib: float) -> Mos:
    """Diode width of the CMFB for the same VSG as the first-stage loads at the nominal point.

    The loads carry half the tail plus the pull-down sink at about half the
    supply, while each diode carries half the CMFB tail at its own VSG. Any
    difference is taken up by the CMFB pair as an offset, which moves the
    output common mode by 1.5 times that offset through the dividers.
    """
    core, cmfb, bias = size.core, size.cmfb, size.bias
    vgs_nb = headroom._vgs_for(n, bias.core_n.l, ib / bias.core_n.w, 0.5, 0.0)
    vgs_nb = headroom._vgs_for(n, bias.core_n.l, ib / bias.core_n.w, vgs_nb, 0.0)
    pull = core.pull_down.w * n.at_vgs(core.pull_down.l, vgs_nb, 0.7, 0.0).id_w
    trim = cmfb.trim_tail.w * n.at_vgs(cmfb.trim_tail.l, vgs_nb, 0.3, 0.0).id_w
    load_current = core.tail_units * ib / 2 + pull
    diode_current = (cmfb.tail_units * ib + trim) / 2
    vsg = headroom._vgs_for(p, core.load.l, load_current / core.load.w, 0.48, 0.0)
    density = p.at_vgs(cmfb.diode.l, vsg, vsg, 0.0).id_w
    finger = round(diode_current / density / cmfb.diode.nf, 2)
    return Mos(finger, cmfb.diode.l, cmfb.diode.nf)


def predict(tables: Tables, size: OpampSize, spec: OpampSpec, rmodels, process: str, temp: float,
            passive: str, vdd: float, corner: str, wire: float = 0.0) -> Prediction:
    """Figures of the block at one corner, with wire farads of wiring on each signal node."""
    rmodel = rmodels[passive]
    ib, ib_p = _bias_current(tables, size, rmodel, process, temp, vdd)
    core = size.core
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)

    # current
    cmfb = size.cmfb
    r_sense = rmodel.value(cmfb.r_unit.width, cmfb.r_unit.length)
    divider = 2 * (vdd / 2) / (r_sense * (cmfb.r_pull_count + cmfb.r_sense_count / 2))
    bat = (vdd / 2 - 0.35) / (rmodel.value(size.lccu.r_unit.width, size.lccu.r_unit.length) * size.lccu.r_count)
    units_p = core.out_bias_units * (1 + 2 * core.out_n.w / core.out_bias_n.w) + 1
    iq = (_units_current(size) - units_p) * ib + units_p * ib_p + divider + 4 * max(bat, 0.0)

    # first stage
    pair_current = core.tail_units * ib / 2
    pair = n.at_vgs(core.pair.l, headroom._vgs_for(n, core.pair.l, pair_current / core.pair.w, 0.35, 0.3), 0.35, 0.3)
    load = p.at_vgs(core.load.l, headroom._vgs_for(p, core.load.l, pair_current / core.load.w, 0.45, 0.0), 0.45, 0.0)
    gm1 = pair.gm_id * pair_current
    g_first = pair_current * (pair.gm_id / pair.gm_gds + load.gm_id / load.gm_gds)

    # output stage
    out_current = core.out_n.w / core.out_bias_n.w * core.out_bias_units * ib_p
    mop = p.at_vgs(core.out_p.l, headroom._vgs_for(p, core.out_p.l, out_current / core.out_p.w, vdd / 2, 0.0), vdd / 2, 0.0)
    mon = n.at_vgs(core.out_n.l, headroom._vgs_for(n, core.out_n.l, out_current / core.out_n.w, vdd / 2, 0.0), vdd / 2, 0.0)
    cap_corner = passive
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
    ugf = gm1 / (2 * math.pi * cc) * beta * cb / (cb + gate)
    c_out = (spec.load_cap + spec.cf_g1 * spec.cx / (spec.cf_g1 + spec.cx) + mop.cdd * core.out_p.w
             + mon.cdd * core.out_n.w + wire)
    p2 = gm2 / (2 * math.pi * c_out)
    rz = rmodel.value(core.r_zero.width, core.r_zero.length) * core.r_zero_count
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm2)) if rz > 1 / gm2 else -1 / (2 * math.pi * cc * (1 / gm2 - rz))

    # the nulling resistor sees the first-stage node, which sets a third pole
    c_first = mop.cgg * core.out_p.w + cbat * cgs_n / (cbat + cgs_n) + wire
    p3 = 1 / (2 * math.pi * rz * c_first)
    pm = (90 - math.degrees(math.atan(ugf / p2)) + math.degrees(math.atan(ugf / zero))
          - math.degrees(math.atan(ugf / p3)))
    return Prediction(corner, ib, iq, gm1, gm2, cc, ugf, p2, zero, pm, dc_gain)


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
    pair_current = start.core.tail_units * ib / 2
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
    sized = replace(sized, cmfb=replace(sized.cmfb, diode=_cmfb_diode(n_tt, tables.get("pfet_01v8_lvt", "tt", 27),
                                                                        sized, ib)))

    # VDDP from the headroom window
    devices = headroom.PairDevices(
        pair_density=pair_current / pair.w, pair_l=pair.l,
        tail_density=ib / 4.0, tail_l=1.0,
        load_density=spec.output_units * ib / out_p.w, load_l=out_p.l)
    win = headroom.window(tables, devices, spec.vdd_min, PROCESSES, spec.temps)
    vx = win.middle
    if headroom.problem(win):
        notes.append(f"design error: {headroom.problem(win)}")
    rx = vx / ib
    count = sized.bias.vx_r_count
    vx_r = ResistorUnit(sized.bias.vx_r.width, round(typical.length_for(sized.bias.vx_r.width, rx / count), 2))
    sized = replace(sized, bias=replace(sized.bias, vx_r=vx_r))

    # Miller capacitor for the crossover at ss_cold_low, with the wiring budget
    slow = predict(tables, sized, spec, rmodels, "ss", 0, "high", spec.vdd_min, "ss_cold_low", spec.wire_cap)
    target = spec.ugf_min * spec.ugf_margin
    cc = slow.cc * slow.ugf / target
    side = passives.mim_side(cc, "high")
    sized = replace(sized, core=replace(sized.core, c_miller=side))
    slow = predict(tables, sized, spec, rmodels, "ss", 0, "high", spec.vdd_min, "ss_cold_low", spec.wire_cap)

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
    return OpampDesign(sized, win, vx, typical_prediction, slow, fast.iq, fast_drift, notes)
