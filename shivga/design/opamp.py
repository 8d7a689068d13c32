"""Op-amp block sizing"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from ..blocks.opamp import CmfbSize, OpampSize
from ..blocks.parts import Mos, ResistorUnit
from ..gmid import Tables
from ..kit import PASSIVES, PROCESSES
from . import forward, headroom, lccu, opamp_loop, passives

# Parts that the sizing leaves as drawn, each with the reason
FIXED_CHOICES = (
    ("bias core fingers and ratio (MN2 = 4 MN1)", "the unit of every NB and PB mirror; RB is sized for the unit current"),
    ("start-up leg", "judged by the start-up, ramp and release benches, not by the tables"),
    ("LCCU3 resistor (16 units of 0.69 um x 3.96 um)", "sets IBat = VDDP/R, and the amplifier's LCCUs use the same unit"),
    ("LCCU amplifier, battery sources, sinks and cascodes", "drawn for the headroom study at the lowest supply, "
     "which the tool runs and reports on every corner"),
    ("battery bypass capacitor", "carries the summing node to the pair's gate past RBat, and the loop model "
     "counts it"),
    ("first-stage tail unit and load finger", "the tail is made of unit mirrors of NB, whose count is sized, and "
     "the loads grow with it at the density that the headroom under the output PMOS sets, which the headroom "
     "study checks"),
    ("output finger sizes and the output bias diode", "the unit count is sized, and the finger keeps the output "
     "PMOS's VSG, the first-stage loads' headroom, the same for every count"),
    ("Cbat and the large resistors", "set the class-AB coupling corner near 0.2 MHz"),
    ("RZ width (two units of 5.73 um)", "the widest res_xhigh_po unit, whose length is sized"),
    ("sink boosters", "judged by the output swing bench"),
    ("CMFB pair, tail, dividers and feed-forward capacitor", "judged by the CMFB loop and output common-mode "
     "benches; the diodes and trim tail are sized"),
)


class SizingError(ValueError):
    pass


# smallest Miller capacitor side and the nulling resistor lengths that the search tries, in um
MILLER_MIN_SIDE = 4.0
RZ_LENGTHS = tuple(float(length) for length in range(6, 41, 4))


def _nb_copy(n, bias, device: Mos, ib: float, vds: float = 0.3) -> float:
    """Current of an NB copy of any length, from the table at the master's VGS."""
    vgs = _vgs_nb(n, bias, ib)
    return ib * device.w * n.id_at(device.l, vgs, vds, 0.0) / (bias.core_n.w * n.id_at(bias.core_n.l, vgs, vgs, 0.0))


def _pb_copy(p, bias, device: Mos, ib_p: float, vsd: float = 0.3) -> float:
    """Current of a PB copy of any length, from the table at the diode MP2's VSG."""
    vsg = headroom._vgs_for(p, bias.core_p.l, ib_p / bias.core_p.w, 0.5, 0.0)
    vsg = headroom._vgs_for(p, bias.core_p.l, ib_p / bias.core_p.w, vsg, 0.0)
    return ib_p * device.w * p.id_at(device.l, vsg, vsd, 0.0) / (bias.core_p.w * p.id_at(bias.core_p.l, vsg, vsg, 0.0))


def output_current(n, p, size: OpampSize, ib_p: float, vdd: float) -> float:
    """Quiescent current of each output stage: the output bias units mirrored by the output NMOS.

    Each bias unit sources into the diode MBO, so its VSD is the supply less MBO's VGS.
    """
    core = size.core
    vgs_diode = 0.45
    for _ in range(2):
        bias = core.out_bias_units * _pb_copy(p, size.bias, core.out_bias_p, ib_p, vdd - vgs_diode)
        vgs_diode = headroom._vgs_for(n, core.out_bias_n.l, bias / core.out_bias_n.w, vgs_diode, 0.0)
        vgs_diode = headroom._vgs_for(n, core.out_bias_n.l, bias / core.out_bias_n.w, vgs_diode, 0.0)
    return core.out_n.w / core.out_bias_n.w * bias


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
                out_current = output_current(n, p, size, ib_p, vdd)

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

                # cascode gate reference: the copy of MCQ under the PMOS diode below VDDP
                vcn = _vcn(n, p, size, battery, rmodel)
                cascode_n = headroom.Branch(lccu.sink_cascode.l, battery / lccu.sink_cascode.w)
                vgs_cascode = headroom._vgs_for(n, cascode_n.l, cascode_n.density, 0.3, 0.15)
                held = vcn - headroom._vgs_for(n, cascode_n.l, cascode_n.density, 0.3, max(vcn - vgs_cascode, 0.0))
                _, feed_sat = headroom.gate_drive(n, cascode_n, 0.2)
                bounds.append(headroom.Bound("cascode reference", label, -math.inf,
                                             vdd - vsg_cascode - feed_sat - headroom.MARGIN, scale))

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
    """Drop across RX, which carries a copy of the LCCU current (VDDP - GND) / R and the VCP feed."""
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
    sits one VSG of MPD below VDDP, but MPD carries MXD's copy of the diode MCQ,
    which runs at its own VDS with no cascode, so MPC's VSD and current differ a
    little from MPB's. That difference is what the summing node receives.
    """
    bias, lccu = size.bias, size.lccu
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    vx = _vx(tables, size, rmodel, process, temp, vdd)
    r_lccu = rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * lccu.r_count
    battery = (vdd / 2 - vx) / r_lccu

    # gate of MPB and of its copies at a VSD of Vx
    vsg_source = headroom._vgs_for(p, lccu.bat_p.l, battery / lccu.bat_p.w, vx, 0.0)

    # MXD at its own VDS below MPD, against the diode MCQ
    diode = lccu.source_cascode.divided(bias.cascode_ratio)
    reference = lccu.sink_cascode
    vgs_reference = headroom._vgs_for(n, reference.l, battery / reference.w, 0.4, 0.0)
    vgs_reference = headroom._vgs_for(n, reference.l, battery / reference.w, vgs_reference, 0.0)
    diode_current = n.id_at(reference.l, vgs_reference, vgs_reference, 0.0)
    vgs_master = headroom._vgs_for(n, lccu.sink.l, battery / lccu.sink.w, HELD_SINK, 0.0)
    vsg_diode = headroom._vgs_for(p, diode.l, battery / bias.cascode_ratio / diode.w, 0.3, vx)
    for _ in range(4):
        vds = max(vdd - vx - vsg_diode, 0.05)
        current = battery / bias.cascode_ratio * n.id_at(reference.l, vgs_reference, vds, 0.0) / diode_current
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
    cf_g32: float = 100e-15
    rf_g32: float = 400e3
    ugf_min: float = 10e6
    ugf_margin: float = 1.2
    pm_min: float = 60.0
    current_max: float = 220e-6
    current_margin: float = 0.97
    unit_current: float = 2.35e-6
    pair_gm_id: float = 23.5
    pair_finger_w: float = 4.0
    # wiring capacitance that the layout adds to each signal node of the loop
    wire_cap: float = 70e-15

    # Phase margin kept beyond pm_min for the loop model's error at each gain. The
    # model reads the G = 1 margin up to 8.5 degrees high against the extracted
    # block, and the G = 32 margin low.
    pm_margin: float = 9.0
    pm32_margin: float = 3.0

    # mismatch spread in sigmas of the pair and output-stage currents
    mismatch_sigmas: float = 3.0
    pair_current_sigma: float = 0.050
    output_current_sigma: float = 0.046
    loop_gain_min: float = 50.0
    loop_gain_margin: float = 2.0

    # Beyond this side the nulling zero falls so far below the crossover that the
    # parasitic poles, which the wiring budget only estimates, set the crossover.
    miller_max_side: float = 40.0
    min_output_units: int = 8
    max_output_units: int = 60
    temps: tuple[float, ...] = (0.0, 85.0)

    # LCCU3's phase margin, with the LCCU model's error and an allowance for mismatch.
    # With the wiring budget the model read the extracted block of the first sized
    # layout 1.0 to 1.7 degrees low (run K6), but the layout of the long bias core
    # and loads routes CP and VDDP further, and the model read 52.0 degrees at
    # ff_cold_high against 49.0 extracted (run A4). 40 mismatch samples of the
    # extracted block spread the margin by 1.54 degrees of sigma at ff_cold_high
    # (run M5), so the allowance holds three sigma.
    lccu_pm_min: float = 45.0
    lccu_pm_error: float = 4.0
    lccu_pm_mismatch: float = 5.0
    lccu_cap_max: float = 100.0

    # The forward path of the amplifier: the LOTA into the TRA, closed through each
    # code's RF and CF with the C_X of the LOTA's sizing. Its -3 dB must reach
    # forward_bw_min as simulated, which the model must predict with
    # forward_bw_error to spare, and forward_bw_drift_min with the resistors'
    # drift and the capacitors' corner that the simulations omit. The response
    # may peak by less than peaking_max, and the TRA's loop must hold tra_pm_min;
    # each carries an allowance for the model.
    forward_bw_min: float = 2.5e6
    forward_bw_error: float = 0.05
    forward_bw_drift_min: float = 2.2e6
    peaking_max: float = 1.0
    # the model read the peaking 0.1 to 0.14 dB above the tra benches on the
    # block of 8 tail units (exploration runs), so no allowance is added
    peaking_error: float = 0.0
    tra_pm_min: float = 60.0
    tra_pm_error: float = 0.0
    # grid of each code's RF CF product
    tau_min: float = 10e-9
    tau_max: float = 100e-9
    tau_step: float = 1e-9
    # First-stage tail units that the search may use, which set gm1. With 8 and
    # with 7 the extracted block's output common mode broke into oscillation
    # and left its path in the 10 ms supply ramp at most of the nine corners
    # (the design notes, section Attempts), so the count stays at the 4 of the
    # block that starts.
    max_tail_units: int = 4
    # the binary CT trim across RF: bits and the side of its least MIM
    ct_bits: int = 3
    ct_side: float = 2.0

    def __post_init__(self):
        for name in ("vdd_min", "load_cap", "ugf_min", "current_max", "unit_current", "pair_gm_id", "lccu_pm_min",
                     "lccu_cap_max", "forward_bw_min", "forward_bw_drift_min", "peaking_max", "tra_pm_min",
                     "tau_min", "tau_step", "ct_side"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or value <= 0:
                raise SizingError(f"specification key '{name}' must be a positive number, got {value!r}")
        if not isinstance(self.wire_cap, (int, float)) or self.wire_cap < 0:
            raise SizingError(f"specification key 'wire_cap' must be zero or a positive number, got {self.wire_cap!r}")
        if self.vdd_max < self.vdd_min:
            raise SizingError("specification key 'vdd_max' is below 'vdd_min'")
        for name in ("min_output_units", "max_output_units"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 2 or value % 2:
                raise SizingError(f"specification key '{name}' must be an even whole number of 2 or more, "
                                  f"got {value!r}")
        for name in ("max_tail_units", "ct_bits"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"specification key '{name}' must be a whole number of 1 or more, got {value!r}")
        if not self.tau_max > self.tau_min:
            raise SizingError("specification key 'tau_max' must exceed 'tau_min'")
        if not 0 <= self.peaking_error < self.peaking_max:
            raise SizingError("specification key 'peaking_error' must be at least 0 and below 'peaking_max'")
        if self.max_output_units < self.min_output_units:
            raise SizingError("specification key 'max_output_units' is below 'min_output_units'")
        if not self.miller_max_side > MILLER_MIN_SIDE:
            raise SizingError(f"specification key 'miller_max_side' must exceed {MILLER_MIN_SIDE:g} um")

    @property
    def pm_target_g1(self) -> float:
        return self.pm_min + self.pm_margin

    @property
    def pm_target_g32(self) -> float:
        return self.pm_min + self.pm32_margin

    @property
    def forward_targets(self) -> forward.Targets:
        count = int(round((self.tau_max - self.tau_min) / self.tau_step))
        taus = tuple(self.tau_min + i * self.tau_step for i in range(count + 1))
        return forward.Targets(self.forward_bw_min, self.forward_bw_error, self.forward_bw_drift_min,
                               self.peaking_max, self.peaking_error, self.tra_pm_min, self.tra_pm_error, taus)

    @property
    def trim(self) -> forward.Trim:
        return forward.Trim(self.ct_side, self.ct_bits)

    @property
    def feedback_g1(self) -> opamp_loop.Feedback:
        return opamp_loop.Feedback("G = 1", self.rf_g1, self.cf_g1)

    @property
    def feedback_g32(self) -> opamp_loop.Feedback:
        return opamp_loop.Feedback("G = 32", self.rf_g32, self.cf_g32)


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
    pm: float
    ugf32: float
    pm32: float
    dc_gain_db: float
    gbw: float = 0.0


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
    worst: Worst | None = None
    trials: list[str] = field(default_factory=list)
    lccu_loop: lccu.Compensation | None = None
    forward: forward.Choice | None = None
    budget: forward.Budget | None = None


def _core_currents(n, p, bias, rb: float, vdd: float) -> tuple[float, float]:
    """Currents of the NB and PB diodes of the constant-gm core, with each device at its own VDS.

    MN1 and MP2 are diodes, while MP1 and MN2 see most of the supply, so the
    PMOS mirror passes more current into NB than it takes from PB and MN2 sits
    lower in threshold. Taking both at one VDS reads the core current low at ff
    and 85 C (Design review, DR5).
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

    # 32 halvings of the ratio 5000 on log axes leave 2e-9 of it
    low, high = 1e-8, 50e-6
    for _ in range(32):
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


def quiescent_current(tables: Tables, size: OpampSize, rmodel, process: str, temp: float, vdd: float) -> float:
    """Current from VDD with the outputs at GND, each mirror copy from the tables at its own length."""
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    ib, ib_p = _bias_current(tables, size, rmodel, process, temp, vdd)
    bias, core, cmfb, lccu = size.bias, size.core, size.cmfb, size.lccu
    vx = _vx(tables, size, rmodel, process, temp, vdd)
    r_lccu = rmodel.value(lccu.r_unit.width, lccu.r_unit.length) * lccu.r_count
    battery = max(vdd / 2 - vx, 0.0) / r_lccu
    r_sense = rmodel.value(cmfb.r_unit.width, cmfb.r_unit.length)
    divider = 2 * (vdd / 2) / (r_sense * (cmfb.r_pull_count + cmfb.r_sense_count / 2))

    # NB copies: LCCU3 amplifier, first-stage tail and pull-downs, CMFB tail and trim
    sinks = (lccu.tail_units * _nb_copy(n, bias, lccu.tail, ib)
             + core.tail_units * _nb_copy(n, bias, core.tail, ib)
             + 2 * _nb_copy(n, bias, core.pull_down, ib, 0.7)
             + cmfb.tail_units * _nb_copy(n, bias, cmfb.tail, ib) + _nb_copy(n, bias, cmfb.trim_tail, ib))

    # PB copies: output bias and booster thresholds, and the output stages
    out_current = output_current(n, p, size, ib_p, vdd)
    out_bias = out_current * core.out_bias_n.w / core.out_n.w
    thresholds = 2 * _pb_copy(p, bias, core.threshold, ib_p, 0.3)
    booster = 2 * out_current * core.sense.w / core.out_p.w
    return (ib + ib_p + sinks + out_bias + 2 * out_current + thresholds + divider
            + (6 + 1 / bias.cascode_ratio) * battery + booster)


def predict(tables: Tables, size: OpampSize, spec: OpampSpec, rmodels, process: str, temp: float,
            passive: str, vdd: float, corner: str, wire: float = 0.0, cap: str | None = None) -> Prediction:
    """Figures of the block at one corner, with wire farads of wiring on each signal node.

    passive is the resistor corner, and the capacitor corner too unless cap names another.
    """
    rmodel = rmodels[passive]
    ib, _ = _bias_current(tables, size, rmodel, process, temp, vdd)
    core = size.core
    iq = quiescent_current(tables, size, rmodel, process, temp, vdd)
    operating = _operating(tables, size, rmodel, process, temp, vdd)
    mop, mon, pair = operating["upper"], operating["lower"], operating["pair"]
    out_current = operating["out_current"]
    gm1 = pair.gm_id * operating["pair_current"]
    cap_corner = cap or passive
    cbat = passives.mim_value(core.c_bat, core.c_bat, cap_corner)
    cgs_n = mon.cgg * core.out_n.w
    gm2 = mop.gm_id * out_current + mon.gm_id * out_current * cbat / (cbat + cgs_n)

    # second pole of the output node with the load and the G = 1 network
    c_out = (spec.load_cap + spec.cf_g1 * spec.cx / (spec.cf_g1 + spec.cx) + mop.cdd * core.out_p.w
             + mon.cdd * core.out_n.w + wire)
    p2 = gm2 / (2 * math.pi * c_out)

    # loop margins of the half circuit, once for each gain code
    circuit = opamp_loop.half_circuit(tables, size, rmodel, process, temp, vdd, cap_corner, wire, operating)
    unity = opamp_loop.margins(circuit, spec.feedback_g1, spec.load_cap, spec.cx)
    high = opamp_loop.margins(circuit, spec.feedback_g32, spec.load_cap, spec.cx)
    return Prediction(corner, ib, iq, gm1, gm2, core_cc(size, cap_corner), unity.crossover, p2, unity.phase_margin,
                      high.crossover, high.phase_margin, unity.dc_gain_db,
                      opamp_loop.gain_bandwidth(circuit, spec.load_cap))


def _operating(tables: Tables, size: OpampSize, rmodel, process: str, temp: float, vdd: float,
               output_scale: float = 1.0, pair_scale: float = 1.0) -> dict:
    """Operating points of the signal path, with VDDP and the battery current of the corner.

    output_scale and pair_scale multiply the output-stage and pair currents, as mismatch would.
    """
    ib, ib_p = _bias_current(tables, size, rmodel, process, temp, vdd)
    n = tables.get("nfet_01v8_lvt", process, temp)
    p = tables.get("pfet_01v8_lvt", process, temp)
    vx = _vx(tables, size, rmodel, process, temp, vdd)
    r_lccu = rmodel.value(size.lccu.r_unit.width, size.lccu.r_unit.length) * size.lccu.r_count
    battery = max(vdd / 2 - vx, 0.0) / r_lccu
    return opamp_loop.operating_points(
        n, p, size, ib, ib_p, lambda device: _nb_copy(n, size.bias, device, ib), vx, battery, r_lccu, vdd,
        output_scale, pair_scale, output_current(n, p, size, ib_p, vdd))


def loop_circuit(tables: Tables, size: OpampSize, rmodels, process: str, temp: float, passive: str, vdd: float,
                 cap: str, wire: float) -> opamp_loop.HalfCircuit:
    """Half circuit of the block's differential loop at one corner."""
    operating = _operating(tables, size, rmodels[passive], process, temp, vdd)
    return opamp_loop.half_circuit(tables, size, rmodels[passive], process, temp, vdd, cap, wire, operating)


def core_cc(size: OpampSize, cap: str = "typical") -> float:
    return passives.mim_value(size.core.c_miller, size.core.c_miller, cap)


@dataclass(frozen=True)
class Worst:
    """Least crossover, phase margins and loop gain over the corners, and the most current.

    pm and pm32 are nominal, pm_held and pm32_held are the least of the nominal
    margin less the spread that mismatch of the bias currents predicts.
    """

    ugf: float
    ugf_corner: str
    pm: float
    pm_corner: str
    pm32: float
    pm32_corner: str
    pm_held: float
    pm_held_corner: str
    pm32_held: float
    pm32_held_corner: str
    gain_db: float
    gain_corner: str
    current: float = 0.0
    current_corner: str = ""

    def held_slack(self, spec: OpampSpec) -> float:
        """Least distance of the held margins above their targets, in degrees."""
        return min(self.pm_held - spec.pm_target_g1, self.pm32_held - spec.pm_target_g32)

    def nominal_slack(self, spec: OpampSpec) -> float:
        return min(self.pm - spec.pm_target_g1, self.pm32 - spec.pm_target_g32)


# operating points under mismatch: (output current, pair current) as multiples of their sigma
_SHIFTS = ((0, 0), (1, 0), (-1, 0), (0, 1), (0, -1))


class _Loops:
    """Operating points of the signal path at each corner for one first stage and output stage.

    Each corner holds its nominal and mismatch-shifted points as simulated, and
    the nominal point with the resistors' drift for the forward path.
    """

    def __init__(self, tables: Tables, size: OpampSize, spec: OpampSpec, rmodels, corners,
                 budget: forward.Budget | None = None):
        self.tables = tables
        self.entries = []
        self.drifted = []
        self.budget = budget
        for corner in corners:
            rmodel = rmodels[corner.res]
            shifted = [_operating(tables, size, rmodel, corner.process, corner.temp, corner.vdd,
                                  1 + output * spec.output_current_sigma, 1 + pair * spec.pair_current_sigma)
                       for output, pair in _SHIFTS]
            self.entries.append((corner, rmodel, shifted))
            if budget is not None:
                warm = passives.drifted(rmodel, corner.temp)
                self.drifted.append((corner, warm, _operating(tables, size, warm, corner.process, corner.temp,
                                                              corner.vdd)))

    def _circuit(self, size: OpampSize, spec: OpampSpec, corner, rmodel, operating):
        return opamp_loop.half_circuit(self.tables, size, rmodel, corner.process, corner.temp, corner.vdd,
                                       corner.cap, spec.wire_cap, operating)

    def least_crossover(self, size: OpampSize, spec: OpampSpec) -> float:
        return min(opamp_loop.margins(self._circuit(size, spec, corner, rmodel, shifted[0]), spec.feedback_g1,
                                      spec.load_cap, spec.cx).crossover
                   for corner, rmodel, shifted in self.entries)

    def forward_entries(self, size: OpampSize, spec: OpampSpec) -> list[forward.Entry]:
        budget = self.budget
        unit = budget.r_unit
        found = [forward.Entry(corner.name, False, self._circuit(size, spec, corner, rmodel, shifted[0]),
                               rmodel.value(unit.width, unit.length), corner.cap, budget.lota[corner.name])
                 for corner, rmodel, shifted in self.entries]
        found += [forward.Entry(corner.name, True, self._circuit(size, spec, corner, rmodel, operating),
                                rmodel.value(unit.width, unit.length), corner.cap, budget.lota_drift[corner.name])
                  for corner, rmodel, operating in self.drifted]
        return found

    def forward(self, size: OpampSize, spec: OpampSpec, nominal_unit: float,
                codes: dict[int, int] | None = None, margin: bool = True) -> forward.Choice:
        """Each code's RF CF product and the forward path's figures; codes defaults to the lowest and highest."""
        budget = self.budget
        if codes is None:
            codes = {code: budget.rf_units[code] for code in (min(budget.rf_units), max(budget.rf_units))}
        return forward.choose(self.forward_entries(size, spec), codes, nominal_unit, spec.load_cap, budget.cx,
                              spec.forward_targets, spec.trim, margin)

    def forward_fast(self, size: OpampSize, spec: OpampSpec, nominal_unit: float) -> bool:
        """Whether the forward path is fast enough, or so lightly damped that no RF CF product flattens it.

        Both happen below some Miller capacitor and neither above it, which
        the bound's bisection needs; the damping is judged at the bound.
        """
        choice = self.forward_choice(size, spec, nominal_unit)
        return isinstance(choice, str) or not choice.bandwidth_misses(spec.forward_targets)

    def forward_choice(self, size: OpampSize, spec: OpampSpec, nominal_unit: float) -> forward.Choice | str:
        """The choice, or why there is none."""
        try:
            return self.forward(size, spec, nominal_unit)
        except (forward.ForwardError, opamp_loop.LoopError) as error:
            return str(error)

    def forward_misses(self, size: OpampSize, spec: OpampSpec, nominal_unit: float) -> list[str]:
        try:
            return self.forward(size, spec, nominal_unit).misses(spec.forward_targets)
        except (forward.ForwardError, opamp_loop.LoopError) as error:
            return [str(error)]

    def worst(self, size: OpampSize, spec: OpampSpec) -> Worst:
        found = {"ugf": [], "pm": [], "pm32": [], "pm_held": [], "pm32_held": [], "gain": []}
        for corner, rmodel, shifted in self.entries:
            circuits = [self._circuit(size, spec, corner, rmodel, operating) for operating in shifted]
            for feedback, key in ((spec.feedback_g1, "pm"), (spec.feedback_g32, "pm32")):
                figures = [opamp_loop.margins(circuit, feedback, spec.load_cap, spec.cx) for circuit in circuits]
                nominal = figures[0].phase_margin

                # spread of each current by its larger one-sigma swing, the two added in quadrature
                output = max(abs(figure.phase_margin - nominal) for figure in figures[1:3])
                pair = max(abs(figure.phase_margin - nominal) for figure in figures[3:5])
                spread = math.hypot(output, pair)
                found[key].append((nominal, corner.name))
                found[key + "_held"].append((nominal - spec.mismatch_sigmas * spread, corner.name))
                if key == "pm":
                    found["ugf"].append((figures[0].crossover, corner.name))
                    found["gain"].append((figures[0].dc_gain_db, corner.name))
        least = {key: min(values) for key, values in found.items()}
        return Worst(*least["ugf"], *least["pm"], *least["pm32"], *least["pm_held"], *least["pm32_held"],
                     *least["gain"])


def _most_current(tables: Tables, size: OpampSize, spec: OpampSpec, rmodels, corners) -> tuple[float, str]:
    currents = [(quiescent_current(tables, size, rmodels[corner.res], corner.process, corner.temp, corner.vdd),
                 corner.name) for corner in corners]
    return max(currents)


def _miller_for(loops: _Loops, size: OpampSize, spec: OpampSpec, target: float) -> float | None:
    """Largest Miller capacitor side up to spec.miller_max_side that keeps the least crossover at the target."""
    def crossover(side: float) -> float:
        return loops.least_crossover(replace(size, core=replace(size.core, c_miller=side)), spec)

    low, high = MILLER_MIN_SIDE, spec.miller_max_side
    if crossover(low) < target:
        return None
    if crossover(high) >= target:
        return high
    while high - low > 0.02:
        middle = (low + high) / 2
        if crossover(middle) >= target:
            low = middle
        else:
            high = middle
    return math.floor(low * 100) / 100


def _best_miller(loops: _Loops, size: OpampSize, spec: OpampSpec, largest: float) -> tuple[float, Worst]:
    """Miller capacitor side up to largest with the largest held margin, by golden-section search."""
    def worst(side: float) -> Worst:
        return loops.worst(replace(size, core=replace(size.core, c_miller=round(side, 2))), spec)

    ratio = (math.sqrt(5) - 1) / 2
    low, high = MILLER_MIN_SIDE, largest
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    at_low, at_high = worst(inner_low), worst(inner_high)
    while high - low > 0.5:
        if at_low.held_slack(spec) >= at_high.held_slack(spec):
            high, inner_high, at_high = inner_high, inner_low, at_low
            inner_low = high - ratio * (high - low)
            at_low = worst(inner_low)
        else:
            low, inner_low, at_low = inner_low, inner_high, at_high
            inner_high = low + ratio * (high - low)
            at_high = worst(inner_high)
    candidates = [(round(inner_low, 2), at_low), (round(inner_high, 2), at_high),
                  (round(largest, 2), worst(largest))]
    return max(candidates, key=lambda candidate: candidate[1].held_slack(spec))


def _forward_bound(loops: _Loops, size: OpampSize, spec: OpampSpec, largest: float,
                   nominal_unit: float) -> float | None:
    """Largest Miller capacitor side up to largest whose forward path is fast enough, by bisection.

    The forward path slows as Cc grows, so below the side that is fast enough,
    every side is; None if even the smallest side is too slow.
    """
    def holds(side: float) -> bool:
        return loops.forward_fast(replace(size, core=replace(size.core, c_miller=side)), spec, nominal_unit)

    low, high = MILLER_MIN_SIDE, largest
    if holds(high):
        return high
    if not holds(low):
        return None
    while high - low > 0.25:
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return math.floor(low * 100) / 100


def with_tail(tables: Tables, size: OpampSize, spec: OpampSpec, units: int, start: OpampSize) -> OpampSize:
    """First stage of units tail units, with its CMFB grown in step.

    The pair's width comes from its gm/ID at ss_cold_low, in fingers of a
    multiple of four for its common-centroid rows. The loads, the pull-downs,
    the CMFB tail and the CMFB pair keep start's fingers or units per tail
    unit, so every current density of the first stage and its CMFB stays as
    drawn, and the CMFB diodes are balanced again on the loads. The CMFB
    must grow with the loads: with loads of four times the CMFB diode's
    fingers the CMFB loop held 20 degrees on the extracted block, because the
    loads' gates slow VCMFB as their gain speeds the loop, and the block's
    common mode latched at VSS after the supply ramp at the cold corners of
    low supply (the design notes, section Attempts).
    """
    n_tt = tables.get("nfet_01v8_lvt", "tt", 27)
    n_ss = tables.get("nfet_01v8_lvt", "ss", 0)
    core = size.core
    pair_current = units * _nb_copy(n_tt, size.bias, core.tail, spec.unit_current) / 2
    pair_op = n_ss.at_gmid(core.pair.l, spec.pair_gm_id, 0.35, 0.3)
    width = pair_op.width_for(pair_current)
    fingers = 4 * max(1, round(width / (4 * spec.pair_finger_w)))
    pair = Mos(round(width / fingers, 2), core.pair.l, fingers)
    scale = units / start.core.tail_units

    def grown(device: Mos, base: Mos) -> Mos:
        return Mos(device.finger_w, device.l, max(1, round(base.nf * scale)))

    trial = replace(size, core=replace(core, tail_units=units, pair=pair, load=grown(core.load, start.core.load),
                                       pull_down=grown(core.pull_down, start.core.pull_down)),
                    cmfb=replace(size.cmfb, tail_units=max(1, round(start.cmfb.tail_units * scale)),
                                 pair=grown(size.cmfb.pair, start.cmfb.pair)))
    return replace(trial, cmfb=_cmfb_balance(n_tt, tables.get("pfet_01v8_lvt", "tt", 27), trial, spec.unit_current))


class _OverBudget(Exception):
    pass


# step of the tail counts that the search tries before its bisection
TAIL_STEP = 4
# output units that a tail count may add, beyond the first count whose margins hold, for its forward path
OUTPUT_EXTRA = 4


def _size_output(tables: Tables, sized: OpampSize, spec: OpampSpec, rmodels, corners, budget: forward.Budget,
                 start: OpampSize):
    """First stage, output units, nulling resistor and Miller capacitor for the margins and the forward path.

    Tail units set gm1, and the forward path is faster the more there are, so
    the least count that holds is found by bisection. For a count, output
    units are tried from the least up, as they cost current at every corner.
    For each count of output units, RZ runs over its lengths; the largest Cc
    that keeps the least crossover at its target and the forward path fast
    enough bounds the Miller capacitor, the forward path's peaking and the
    TRA's margin must hold at that bound, and below it the Cc of the largest
    held phase margin is taken. Of the lengths whose nominal margins, loop gain
    and forward path hold, the one of the largest held margin is kept. The
    first count of output units whose margins hold ends the tail count: it is
    taken if its forward path holds too. A count whose current exceeds the
    budget bounds the tail units from above.
    """
    targets = f"{spec.pm_target_g1:.0f} degrees at G = 1 and {spec.pm_target_g32:.0f} at G = 32"
    ugf_target = spec.ugf_min * spec.ugf_margin
    gain_target = spec.loop_gain_min + spec.loop_gain_margin
    current_budget = spec.current_max * spec.current_margin
    unit = budget.r_unit
    nominal_unit = rmodels["typical"].value(unit.width, unit.length)
    trials: list[str] = []
    closest: dict[int, str] = {}
    over: list[str] = []

    def attempt(tail_units: int, binding: bool = True):
        first = with_tail(tables, sized, spec, tail_units, start)
        core = first.core
        held_at = None
        for units in range(spec.min_output_units, spec.max_output_units + 1, 2):
            if held_at is not None and units > held_at + OUTPUT_EXTRA:
                return None
            trial = replace(first, core=replace(core, out_p=Mos(core.out_p.finger_w, core.out_p.l, units),
                                                out_n=Mos(core.out_n.finger_w, core.out_n.l, units)))
            current, current_corner = _most_current(tables, trial, spec, rmodels, corners)
            if current > current_budget:
                over.append(f"{tail_units} tail units and {units} output units draw {current * 1e6:.0f} uA at "
                            f"{current_corner}, above {current_budget * 1e6:.0f} uA")
                trials.append(f"{tail_units} tail units, {units} output units: {over[-1]}")
                raise _OverBudget
            loops = _Loops(tables, trial, spec, rmodels, corners, budget)
            best, margins_held = None, False
            for length in RZ_LENGTHS:
                shaped = replace(trial, core=replace(trial.core, r_zero=ResistorUnit(core.r_zero.width, length)))
                try:
                    largest = _miller_for(loops, shaped, spec, ugf_target)
                    if largest is None:
                        continue
                    side, worst = _best_miller(loops, shaped, spec, largest)
                    if worst.nominal_slack(spec) < 0 or worst.gain_db < gain_target:
                        continue
                    margins_held = True
                    if not binding:
                        if best is None or worst.held_slack(spec) > best[1].held_slack(spec):
                            best = (replace(shaped, core=replace(shaped.core, c_miller=side)), worst)
                        continue
                    at_side = replace(shaped, core=replace(shaped.core, c_miller=side))
                    choice = loops.forward_choice(at_side, spec, nominal_unit)
                    if isinstance(choice, str):
                        closest[tail_units] = choice
                        continue
                    if choice.bandwidth_misses(spec.forward_targets):
                        # a smaller Cc, where the forward path is fast enough, and the best held margin below it
                        bound = _forward_bound(loops, shaped, spec, side, nominal_unit)
                        if bound is None:
                            closest[tail_units] = "; ".join(choice.bandwidth_misses(spec.forward_targets))
                            continue
                        side, worst = _best_miller(loops, shaped, spec, bound)
                        at_side = replace(shaped, core=replace(shaped.core, c_miller=side))
                    misses = loops.forward_misses(at_side, spec, nominal_unit)
                    if misses:
                        closest[tail_units] = "; ".join(misses)
                        continue
                except opamp_loop.LoopError as error:
                    trials.append(f"{tail_units} tail units, {units} output units, RZ {core.r_zero_count} x "
                                  f"{length:g} um: {error}")
                    continue
                if worst.nominal_slack(spec) < 0 or worst.gain_db < gain_target:
                    continue
                if best is None or worst.held_slack(spec) > best[1].held_slack(spec):
                    best = (replace(shaped, core=replace(shaped.core, c_miller=side)), worst)
            if best is not None:
                shaped, worst = best[:2]
                choice = loops.forward_choice(shaped, spec, nominal_unit)
                path = (f"forward path at least {choice.least_bw(False).bw / 1e6:.2f} MHz "
                        f"({choice.least_bw(True).bw / 1e6:.2f} with drift)" if not isinstance(choice, str)
                        else f"forward path: {choice}")
                trials.append(f"{tail_units} tail units, {units} output units"
                              f"{'' if binding else ', the forward path not held'}: RZ {core.r_zero_count} x "
                              f"{shaped.core.r_zero.length:g} um, Cc side {shaped.core.c_miller:g} um, least phase "
                              f"margin {worst.pm:.1f} degrees at G = 1 ({worst.pm_corner}) and {worst.pm32:.1f} at "
                              f"G = 32 ({worst.pm32_corner}), held over mismatch {worst.pm_held:.1f} and "
                              f"{worst.pm32_held:.1f}, {path}, {current * 1e6:.0f} uA at {current_corner}")
                return shaped, replace(worst, current=current, current_corner=current_corner), loops
            if margins_held:
                trials.append(f"{tail_units} tail units, {units} output units: no nulling resistor and Miller "
                              f"capacitor hold {targets} and the forward path"
                              + (f" ({closest[tail_units]})" if tail_units in closest else ""))
                held_at = units if held_at is None else held_at
                continue
            trials.append(f"{tail_units} tail units, {units} output units: no nulling resistor and Miller "
                          f"capacitor hold {targets} and {gain_target:.0f} dB with the crossover at "
                          f"{ugf_target / 1e6:.3g} MHz")
        return None

    def found(tail_units: int):
        try:
            return attempt(tail_units)
        except _OverBudget:
            return None

    # The least tail count that holds: counts a step apart from the least up,
    # then bisection between the last that fails and the first that holds.
    # Far above that count the G = 32 loop loses its margin again, so the
    # search does not start from the top.
    low, result = None, None
    for tail_units in range(sized.core.tail_units, spec.max_tail_units + 1, TAIL_STEP):
        result = found(tail_units)
        if result is not None:
            high = tail_units
            break
        if over and over[-1].startswith(f"{tail_units} tail units"):
            break
        low = tail_units
    if result is None:
        miss = (f"the op-amp cannot hold phase margins of {targets} and the forward path's targets with "
                f"{spec.load_cap * 1e12:.3g} pF within the current budget and up to {spec.max_tail_units} tail units"
                + (f"; {over[-1]}" if over else "")
                + (f"; with {max(closest)} tail units: {closest[max(closest)]}" if closest else ""))
        # A target beyond the current budget stops the build. One that the
        # bound on the tail count stops is a listed miss of the block, as the
        # held margin is: the largest tail count is sized for the block's own
        # rows as before the forward path was a target, and its forward path
        # is reported.
        if over:
            raise SizingError(miss)
        try:
            fallback = attempt(spec.max_tail_units, binding=False)
        except _OverBudget:
            fallback = None
        if fallback is None:
            raise SizingError(miss)
        shaped, worst, loops = fallback
        return shaped, worst, trials, loops, miss
    while low is not None and high - low > 1:
        middle = (low + high) // 2
        attempt_found = found(middle)
        if attempt_found is None:
            low = middle
        else:
            high, result = middle, attempt_found
    shaped, worst, loops = result
    return shaped, worst, trials, loops, None


def size(tables: Tables, spec: OpampSpec, rmodels: dict[str, passives.ResistorModel], corners,
         forward_budget, start: OpampSize | None = None) -> OpampDesign:
    """Size the block for the specification, its margins held at each of the corners.

    forward_budget gives the forward path's budget for the block's bias, once
    the bias is sized: the LOTA's response and C_X, from the LOTA's sizing.
    """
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

    sized = replace(start, bias=replace(bias, core_r=core_r), core=replace(start.core, pair=pair))

    # CMFB diodes at the loads' current density, so that the CMFB pair is balanced at tt
    sized = replace(sized, cmfb=_cmfb_balance(n_tt, tables.get("pfet_01v8_lvt", "tt", 27), sized, ib))

    # RCS for the cascoded sinks' drains at HELD_SINK above VSS, at the lowest supply
    sized = replace(sized, bias=replace(sized.bias, cascode_r_count=_cascode_count(n_tt, p_tt, sized, typical, spec)))

    # VDDP from the headroom window of every pair and stack. RX is made of LCCU
    # resistor units, and its count puts Vx at the lowest supply nearest the middle.
    # Vx moves the window too, so the count is chosen again on the window that it gives.
    counts = []
    for _ in range(4):
        win, _, _ = headroom_study(tables, sized, rmodels, spec.vdd_min, spec.temps)
        best = None
        for count in range(1, 4 * sized.lccu.r_count + 1):
            trial = replace(sized, bias=replace(sized.bias, vx_r=sized.lccu.r_unit, vx_r_count=count))
            distance = abs(_vx(tables, trial, typical, "tt", 27.0, spec.vdd_min) - win.middle)
            if best is None or distance < best[0]:
                best = (distance, trial)
        sized = best[1]
        if sized.bias.vx_r_count in counts:
            break
        counts.append(sized.bias.vx_r_count)
    win, bounds, stacks = headroom_study(tables, sized, rmodels, spec.vdd_min, spec.temps)
    vx = _vx(tables, sized, typical, "tt", 27.0, spec.vdd_min)
    if headroom.problem(win):
        notes.append(f"design error: {headroom.problem(win)}")

    # LCCU3's compensation and VDDP capacitors for its margin at every corner
    try:
        sized, lccu_loop = lccu.size_lccu3(tables, sized, spec, rmodels, corners)
    except lccu.LccuLoopError as error:
        raise SizingError(str(error)) from error

    # first stage, output stage, nulling resistor and Miller capacitor from the load, the margins and the
    # forward path, whose budget follows the bias that is now sized
    budget = forward_budget(sized)
    sized, worst, trials, loops, forward_miss = _size_output(tables, sized, spec, rmodels, corners, budget, start)
    unit = budget.r_unit
    try:
        choice = loops.forward(sized, spec, typical.value(unit.width, unit.length), budget.rf_units)
    except (forward.ForwardError, opamp_loop.LoopError) as error:
        raise SizingError(f"the feedback of every code: {error}") from error
    if forward_miss:
        notes.append(f"design error: {forward_miss}; sized instead with {sized.core.tail_units} tail units for the "
                     f"block's own rows: " + "; ".join(choice.misses(spec.forward_targets)))
    else:
        for miss in choice.misses(spec.forward_targets):
            raise SizingError(f"with the feedback of every code, {miss}")

    # the wider pair keeps its density, and the window is taken again on the sized block
    win, bounds, stacks = headroom_study(tables, sized, rmodels, spec.vdd_min, spec.temps)
    notes = [note for note in notes if not note.startswith("design error: Vx window")]
    if headroom.problem(win):
        notes.append(f"design error: {headroom.problem(win)}")

    # The held margin is a listed miss of the block rather than a stop: no count of
    # output units within the current budget reaches it.
    if worst.held_slack(spec) < 0:
        notes.append(f"design error: the phase margin held over {spec.mismatch_sigmas:g} sigma of mismatch is "
                     f"{worst.pm_held:.1f} degrees at G = 1 ({worst.pm_held_corner}) and {worst.pm32_held:.1f} at "
                     f"G = 32 ({worst.pm32_held_corner}), against targets of {spec.pm_target_g1:.0f} and "
                     f"{spec.pm_target_g32:.0f}")

    # resistor drift that ngspice drops, at the corner that draws most
    drift = 1 / passives.drift_factor(85)
    fast_drift = worst.current * drift
    if fast_drift > spec.current_max:
        notes.append(f"with the resistor drift of the model card the current at {worst.current_corner} is "
                     f"{fast_drift * 1e6:.0f} uA, above {spec.current_max * 1e6:.0f} uA; the tables without the "
                     f"drift, as ngspice simulates it, give {worst.current * 1e6:.0f} uA")

    slow = predict(tables, sized, spec, rmodels, "ss", 0, "high", spec.vdd_min, "ss_cold_low", spec.wire_cap)
    typical_prediction = predict(tables, sized, spec, rmodels, "tt", 27, "typical", 1.2, "tt")
    return OpampDesign(sized, win, vx, typical_prediction, slow, worst.current, fast_drift, notes, bounds, stacks,
                       worst, trials, lccu_loop, choice, budget)
