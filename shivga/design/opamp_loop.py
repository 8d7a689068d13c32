"""Differential loop of the op-amp block"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import headroom, passives

# nodes of the differential half circuit
SUMMING, GATE, FIRST, ZERO, LOWER_GATE, OUTPUT = range(6)
NODES = 6


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Feedback:
    """RF and CF from each output to the opposite summing node, for one gain code."""

    name: str
    rf: float
    cf: float


@dataclass(frozen=True)
class HalfCircuit:
    """Small-signal elements of one half of the block at one corner, in S and F.

    shunt holds (conductance, capacitance) from each node to AC ground, between
    holds (node, node, conductance, capacitance). The output PMOS has its gate on
    the first-stage node and the output NMOS on the lower gate, which CBAT couples
    to the first stage.
    """

    gm_pair: float
    gm_upper: float
    gm_lower: float
    shunt: tuple[tuple[float, float], ...]
    between: tuple[tuple[int, int, float, float], ...]


def half_circuit(tables, size, rmodel, process: str, temp: float, vdd: float, cap: str,
                 wire: float, operating) -> HalfCircuit:
    """Elements of the half circuit from the devices' operating points at one corner.

    operating holds the table points of the pair, first-stage load and pull-down,
    output PMOS and NMOS, battery source and battery sink cascode, with the
    battery current and LCCU resistance, as `operating_points` returns them.
    Each signal node also carries wire farads of wiring.
    """
    core, lccu, cmfb = size.core, size.lccu, size.cmfb
    pair, load, pull = operating["pair"], operating["load"], operating["pull"]
    upper, lower = operating["upper"], operating["lower"]
    source, cascode, sense = operating["source"], operating["cascode"], operating["sense"]

    def mim(side: float) -> float:
        return passives.mim_value(side, side, cap)

    def ohms(unit, count: int) -> float:
        return rmodel.value(unit.width, unit.length) * count

    shunt = [[0.0, 0.0] for _ in range(NODES)]
    between = []

    def to_ground(node: int, g: float, c: float) -> None:
        shunt[node][0] += g
        shunt[node][1] += c

    # summing node: battery sink cascode drain and wiring; the bench adds C_X
    to_ground(SUMMING, 0.0, cascode.cdd * lccu.sink_cascode.w + wire)
    between.append((SUMMING, GATE, 1 / operating["r_lccu"], mim(size.battery.bypass_cap)))

    # pair gate: battery source drain and the pair's gate, its source on the tail
    to_ground(GATE, source.gds_w * lccu.bat_p.w, source.cdd * lccu.bat_p.w + wire)
    to_ground(GATE, 0.0, (pair.cgg - pair.cgd) * core.pair.w)
    between.append((GATE, FIRST, 0.0, pair.cgd * core.pair.w))

    # first-stage node
    to_ground(FIRST, pair.gds_w * core.pair.w, (pair.cdd - pair.cgd) * core.pair.w)
    to_ground(FIRST, load.gds_w * core.load.w, load.cdd * core.load.w)
    to_ground(FIRST, pull.gds_w * core.pull_down.w, pull.cdd * core.pull_down.w)
    to_ground(FIRST, 0.0, (upper.cgg - upper.cgd) * core.out_p.w + sense.cgg * core.sense.w + wire)
    between.append((FIRST, OUTPUT, 0.0, upper.cgd * core.out_p.w))
    between.append((FIRST, LOWER_GATE, 0.0, mim(core.c_bat)))
    between.append((FIRST, ZERO, 0.0, mim(core.c_miller)))
    to_ground(ZERO, 0.0, wire)
    between.append((ZERO, OUTPUT, 1 / ohms(core.r_zero, core.r_zero_count), 0.0))

    # output NMOS gate, held by the large resistors on the bias diode
    to_ground(LOWER_GATE, 1 / ohms(core.r_large, core.r_large_count),
              (lower.cgg - lower.cgd) * core.out_n.w + wire)
    between.append((LOWER_GATE, OUTPUT, 0.0, lower.cgd * core.out_n.w))

    # output: both drains, the CMFB sense divider and its feedforward capacitor
    to_ground(OUTPUT, upper.gds_w * core.out_p.w + lower.gds_w * core.out_n.w,
              (upper.cdd - upper.cgd) * core.out_p.w + (lower.cdd - lower.cgd) * core.out_n.w + wire)
    to_ground(OUTPUT, 1 / ohms(cmfb.r_unit, cmfb.r_sense_count), mim(cmfb.feedforward_cap))
    return HalfCircuit(pair.gm_w * core.pair.w, upper.gm_w * core.out_p.w, lower.gm_w * core.out_n.w,
                       tuple(tuple(node) for node in shunt), tuple(between))


def operating_points(n, p, size, bias_n: float, bias_p: float, nb_copy, vx: float, battery: float,
                     r_lccu: float, vdd: float, output_scale: float = 1.0, pair_scale: float = 1.0,
                     out_current: float | None = None) -> dict:
    """Table points of the devices in the signal path, with the outputs at GND.

    output_scale multiplies the output stage's current, as a mismatch of its mirror would.
    out_current is the output stage's current from the tables; without it each
    output bias unit is taken to carry the PB current.
    """
    core, lccu = size.core, size.lccu
    if out_current is None:
        out_current = core.out_n.w / core.out_bias_n.w * core.out_bias_units * bias_p
    out_current *= output_scale
    vsg_out = headroom._vgs_for(p, core.out_p.l, out_current / core.out_p.w, vdd / 2, 0.0)
    upper = p.at_vgs(core.out_p.l, vsg_out, vdd / 2, 0.0)
    lower = n.at_vgs(core.out_n.l, headroom._vgs_for(n, core.out_n.l, out_current / core.out_n.w, vdd / 2, 0.0),
                     vdd / 2, 0.0)

    # first stage, the loads at the VSD that the output PMOS leaves them
    pair_current = core.tail_units * nb_copy(core.tail) / 2 * pair_scale
    vgs_pair = headroom._vgs_for(n, core.pair.l, pair_current / core.pair.w, 0.35, 0.3)
    vds_pair = max(vx + vgs_pair - vsg_out, 0.05)
    pair = n.at_vgs(core.pair.l, headroom._vgs_for(n, core.pair.l, pair_current / core.pair.w, vds_pair, 0.3),
                    vds_pair, 0.3)
    vgs_nb = headroom._vgs_for(n, size.bias.core_n.l, bias_n / size.bias.core_n.w, 0.5, 0.0)
    pull = n.at_vgs(core.pull_down.l, vgs_nb, 0.7, 0.0)
    load_current = pair_current + core.pull_down.w * pull.id_w
    load = p.at_vgs(core.load.l, headroom._vgs_for(p, core.load.l, load_current / core.load.w, vsg_out, 0.0),
                    vsg_out, 0.0)

    # battery source at a VSD of Vx, its sink cascode between the summing node and the held sink drain
    source = p.at_vgs(lccu.bat_p.l, headroom._vgs_for(p, lccu.bat_p.l, battery / lccu.bat_p.w, vx, 0.0), vx, 0.0)
    held = 0.2
    cascode = n.at_vgs(lccu.sink_cascode.l,
                       headroom._vgs_for(n, lccu.sink_cascode.l, battery / lccu.sink_cascode.w, vdd / 2 - held, held),
                       vdd / 2 - held, held)
    sense = p.at_vgs(core.sense.l, vsg_out, 0.5, 0.0)
    return {"pair": pair, "load": load, "pull": pull, "upper": upper, "lower": lower, "source": source,
            "cascode": cascode, "sense": sense, "r_lccu": r_lccu, "out_current": out_current,
            "pair_current": pair_current, "load_current": load_current, "vsg_out": vsg_out}


def _nodal(circuit: HalfCircuit, load: float, s: np.ndarray) -> np.ndarray:
    """Nodal admittance matrix of the half circuit and its load at each complex frequency."""
    matrix = np.zeros((len(s), NODES, NODES), dtype=complex)
    for node, (g, c) in enumerate(circuit.shunt):
        matrix[:, node, node] += g + s * c
    for a, b, g, c in circuit.between:
        y = g + s * c
        matrix[:, a, a] += y
        matrix[:, b, b] += y
        matrix[:, a, b] -= y
        matrix[:, b, a] -= y
    matrix[:, OUTPUT, OUTPUT] += s * load
    return matrix


def return_ratio(circuit: HalfCircuit, feedback: Feedback, load: float, cx: float,
                 freqs: np.ndarray) -> np.ndarray:
    """Return ratio of the input pair's transconductance over the differential loop.

    Each output drives its RF and CF into the opposite summing node, which in
    the half circuit is minus this half's output. The pair's controlled source
    is replaced by an independent one of gm1 amperes, and the loop returns the
    negative of the gate voltage that this leaves.
    """
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    matrix = _nodal(circuit, load, s)
    matrix[:, SUMMING, SUMMING] += s * cx

    # RF and CF from this output to the opposite summing node, which sits at minus this one
    y = 1 / feedback.rf + s * feedback.cf
    matrix[:, SUMMING, SUMMING] += y
    matrix[:, SUMMING, OUTPUT] += y
    matrix[:, OUTPUT, OUTPUT] += y
    matrix[:, OUTPUT, SUMMING] += y

    # output devices: the PMOS pulls the output up as its gate falls
    matrix[:, OUTPUT, FIRST] += circuit.gm_upper
    matrix[:, OUTPUT, LOWER_GATE] += circuit.gm_lower

    # the pair's drain current leaves the first-stage node
    drive = np.zeros((len(s), NODES), dtype=complex)
    drive[:, FIRST] = -circuit.gm_pair
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return -voltages[:, GATE]


def open_loop_gain(circuit: HalfCircuit, load: float, freqs: np.ndarray) -> np.ndarray:
    """Open-loop gain from the summing node to the output, the pair a controlled source and no feedback network.

    The summing node is driven by a 1 V source through a conductance far above
    every other at that node, as the open-loop bench drives it through 1 F.
    """
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    matrix = _nodal(circuit, load, s)
    matrix[:, OUTPUT, FIRST] += circuit.gm_upper
    matrix[:, OUTPUT, LOWER_GATE] += circuit.gm_lower
    matrix[:, FIRST, GATE] += circuit.gm_pair
    source = 1e3
    matrix[:, SUMMING, SUMMING] += source
    drive = np.zeros((len(s), NODES), dtype=complex)
    drive[:, SUMMING] = source
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return voltages[:, OUTPUT] / voltages[:, SUMMING]


# frequency of the gain-bandwidth, between the dominant pole and the nulling zero
GBW_FREQUENCY = 5e5


def gain_bandwidth(circuit: HalfCircuit, load: float) -> float:
    """|A| f at GBW_FREQUENCY, as the open-loop bench measures it."""
    return float(abs(open_loop_gain(circuit, load, np.array([GBW_FREQUENCY]))[0])) * GBW_FREQUENCY


@dataclass(frozen=True)
class Margins:
    dc_gain_db: float
    crossover: float
    phase_margin: float


def margins(circuit: HalfCircuit, feedback: Feedback, load: float, cx: float) -> Margins:
    """DC loop gain, crossover and phase margin; a loop of the wrong sign or with no crossover fails."""
    freqs = np.logspace(1, 10, 145)
    ratio = return_ratio(circuit, feedback, load, cx, freqs)
    if not ratio[0].real > 1:
        raise LoopError(f"the return ratio at 10 Hz is {ratio[0].real:.4g}, the loop does not feed back "
                        f"negatively with gain ({feedback.name})")
    below = np.nonzero(np.abs(ratio) < 1)[0]
    if not len(below):
        raise LoopError(f"the loop gain stays above 1 up to {freqs[-1]:.3g} Hz ({feedback.name})")

    # refine the first fall through 1 between its two grid points, then interpolate
    index = below[0]
    fine = np.logspace(math.log10(freqs[index - 1]), math.log10(freqs[index]), 41)
    fine_ratio = return_ratio(circuit, feedback, load, cx, fine)
    step = int(np.nonzero(np.abs(fine_ratio) < 1)[0][0])
    upper, lower = math.log(abs(fine_ratio[step - 1])), math.log(abs(fine_ratio[step]))
    share = upper / (upper - lower)
    crossover = math.exp(math.log(fine[step - 1]) + share * (math.log(fine[step]) - math.log(fine[step - 1])))

    # unwrap the phase along the grid up to the crossover
    path = np.concatenate([ratio[:index], fine_ratio[:step + 1]])
    phase = np.degrees(np.unwrap(np.angle(path)))
    at_crossover = phase[-2] + share * (phase[-1] - phase[-2])
    return Margins(20 * math.log10(abs(ratio[0])), crossover, 180 + float(at_crossover))
