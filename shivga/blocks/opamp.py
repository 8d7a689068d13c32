"""Op-amp block: bias, VDDP, LCCU3, batteries, class-AB op-amp, CMFB"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..netlist.circuit import Library, Subckt
from .parts import Mos, ResistorUnit, mim, nmos, pmos, resistor_chain

PORTS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "GND")


@dataclass(frozen=True)
class BiasSize:
    # The core's mismatch moves every bias current of the block together, so its
    # devices are long. MN1 is drawn as one unit of the first-stage tail, and the
    # widths keep NB and PB near the levels of a 4 um x 1 um core at tt.
    core_n: Mos = Mos(2.0, 4.0, 4)
    core_ratio: int = 4
    core_p: Mos = Mos(2.0, 4.0, 10)
    core_r: ResistorUnit = ResistorUnit(0.69, 7.9)
    core_r_count: int = 1
    start_pull: Mos = Mos(0.42, 20.0, 1)
    start_sense: Mos = Mos(1.0, 1.0, 1)
    start_kick: Mos = Mos(1.0, 1.0, 1)
    vx_r: ResistorUnit = ResistorUnit(1.41, 8.45)
    vx_r_count: int = 10
    vddp_cap: float = 40.0
    cascode_ratio: int = 2
    cascode_r_count: int = 7


@dataclass(frozen=True)
class LccuSize:
    pair: Mos = Mos(2.0, 2.0, 4)
    load: Mos = Mos(4.0, 1.0, 4)
    tail: Mos = Mos(2.0, 1.0, 2)
    tail_units: int = 2
    bat_p: Mos = Mos(8.0, 2.0, 4)
    sink: Mos = Mos(4.0, 4.0, 4)
    sink_cascode: Mos = Mos(2.0, 1.0, 2)
    source_cascode: Mos = Mos(8.0, 0.35, 4)
    r_unit: ResistorUnit = ResistorUnit(0.69, 3.96)
    r_count: int = 16
    comp_cap: float = 70.0


@dataclass(frozen=True)
class BatterySize:
    bypass_cap: float = 20.0


@dataclass(frozen=True)
class CoreSize:
    pair: Mos = Mos(4.0, 0.5, 4)
    tail: Mos = Mos(2.0, 4.0, 4)
    tail_units: int = 4
    load: Mos = Mos(4.0, 2.5, 16)
    pull_down: Mos = Mos(1.0, 2.0, 1)
    out_p: Mos = Mos(7.0, 0.7, 20)
    out_n: Mos = Mos(2.0, 1.25, 20)
    # Four output bias units average the mismatch of the output bias. Each unit
    # and each booster threshold is drawn as MP2, so that it copies PB exactly.
    out_bias_units: int = 4
    out_bias_p: Mos = Mos(2.0, 4.0, 10)
    out_bias_n: Mos = Mos(2.0, 1.25, 4)
    r_large: ResistorUnit = ResistorUnit(0.35, 15.0)
    r_large_count: int = 8
    c_bat: float = 16.0
    c_miller: float = 18.0
    r_zero: ResistorUnit = ResistorUnit(5.73, 18.2)
    r_zero_count: int = 2
    sense: Mos = Mos(1.2, 0.6, 1)
    sense_mirror: Mos = Mos(1.0, 1.0, 1)
    sense_sink: Mos = Mos(1.0, 1.0, 4)
    threshold: Mos = Mos(2.0, 4.0, 2)
    booster: Mos = Mos(4.0, 0.5, 4)


@dataclass(frozen=True)
class CmfbSize:
    pair: Mos = Mos(8.0, 2.0, 8)
    tail: Mos = Mos(2.0, 4.0, 4)
    tail_units: int = 4
    feedforward_cap: float = 10.0
    diode: Mos = Mos(4.0, 1.25, 8)
    trim_tail: Mos = Mos(1.0, 2.0, 1)
    r_unit: ResistorUnit = ResistorUnit(0.69, 28.0)
    r_sense_count: int = 10
    r_pull_count: int = 10


@dataclass(frozen=True)
class OpampSize:
    bias: BiasSize = field(default_factory=BiasSize)
    lccu: LccuSize = field(default_factory=LccuSize)
    battery: BatterySize = field(default_factory=BatterySize)
    core: CoreSize = field(default_factory=CoreSize)
    cmfb: CmfbSize = field(default_factory=CmfbSize)


def bias_cell(size: BiasSize, lccu: LccuSize) -> Subckt:
    """Constant-gm core with start-up, mirror outputs, VDDP and the cascode gates."""
    cell = Subckt("shv_bias", ("VDD", "VSS", "NB", "PB", "CP", "CN", "VDDP", "VCP", "VCN"))

    # core
    nmos(cell, "MN1", "NB", "NB", "VSS", size.core_n)
    nmos(cell, "MN2", "PB", "NB", "rs", size.core_n.times(size.core_ratio))
    resistor_chain(cell, "RB", "rs", "VSS", size.core_r, size.core_r_count)
    pmos(cell, "MP1", "NB", "PB", "VDD", size.core_p)
    pmos(cell, "MP2", "PB", "PB", "VDD", size.core_p)

    # start-up leg
    pmos(cell, "MS1", "st", "VSS", "VDD", size.start_pull)
    nmos(cell, "MS2", "st", "NB", "VSS", size.start_sense)
    nmos(cell, "MS3", "PB", "st", "NB", size.start_kick)

    # VDDP below VDD by a copy of the LCCU current through RX, so that Vx is a
    # fixed fraction of the supply
    resistor_chain(cell, "RX", "VDD", "VDDP", size.vx_r, size.vx_r_count)
    nmos(cell, "MXK", "VDDP", "VCN", "xs", lccu.sink_cascode)
    nmos(cell, "MX", "xs", "CN", "VSS", lccu.sink)
    mim(cell, "CX", "VDDP", "VDD", size.vddp_cap)

    # Gate of the low-voltage NMOS cascodes: a diode at the cascodes' density plus
    # the drop of an LCCU copy across RCS, which is a fixed fraction of VDDP.
    pmos(cell, "MCS", "VCN", "CP", "VDD", lccu.bat_p)
    resistor_chain(cell, "RCS", "VCN", "cq", lccu.r_unit, size.cascode_r_count)
    nmos(cell, "MCQ", "cq", "cq", "VSS", lccu.sink_cascode)

    # Gate of the PMOS cascodes, one VSG of the diode MPD below VDDP. MXD mirrors
    # the diode MCQ, which CP feeds directly, so VCP exists as soon as the LCCU
    # amplifier drives CP. A feed from CN would reach the sink master only through
    # the cascodes that VCP biases, and that loop holds a second zero-current state.
    pmos(cell, "MPD", "VCP", "VCP", "VDDP", lccu.source_cascode.divided(size.cascode_ratio))
    nmos(cell, "MXD", "VCP", "cq", "VSS", lccu.sink_cascode.divided(size.cascode_ratio))
    return cell


def lccu_cell(size: LccuSize, name: str = "shv_lccu") -> Subckt:
    """Linear current control unit with its R from VA to the input VIN."""
    cell = Subckt(name, ("VDD", "VSS", "VDDP", "VIN", "NB", "VCP", "VCN", "CP", "CN"))

    # differential amplifier
    nmos(cell, "MD1", "da", "VA", "dt", size.pair)
    nmos(cell, "MD2", "CP", "VDDP", "dt", size.pair)
    pmos(cell, "MD3", "da", "da", "VDD", size.load)
    pmos(cell, "MD4", "CP", "da", "VDD", size.load)
    for i in range(size.tail_units):
        nmos(cell, f"MDT{i}", "dt", "NB", "VSS", size.tail)
    # Compensation on VSS: on VDD a capacitor of this size holds CP at VDD
    # through the supply ramp, and the sink master stays off.
    if size.comp_cap:
        mim(cell, "CC", "CP", "VSS", size.comp_cap)

    # current into R
    pmos(cell, "MPB", "VA", "CP", "VDD", size.bat_p)
    resistor_chain(cell, "R", "VA", "VIN", size.r_unit, size.r_count)

    # Master of the sinking copies, fed by a source copy whose cascode holds it at
    # the VSD of MPB. The master's own cascode holds its drain at the level that
    # every cascoded sink also sees.
    pmos(cell, "MPC", "pc", "CP", "VDD", size.bat_p)
    pmos(cell, "MPK", "CN", "VCP", "pc", size.source_cascode)
    nmos(cell, "MNK", "CN", "VCN", "nm", size.sink_cascode)
    nmos(cell, "MNC", "nm", "CN", "VSS", size.sink)
    return cell


def battery_cell(lccu: LccuSize, size: BatterySize) -> Subckt:
    """Floating battery: TOP sits VDDP above BOT."""
    cell = Subckt("shv_battery", ("VDD", "VSS", "CP", "CN", "VCN", "BOT", "TOP"))
    pmos(cell, "MPT", "TOP", "CP", "VDD", lccu.bat_p)
    resistor_chain(cell, "RBAT", "TOP", "BOT", lccu.r_unit, lccu.r_count)
    nmos(cell, "MNTK", "BOT", "VCN", "nt", lccu.sink_cascode)
    nmos(cell, "MNT", "nt", "CN", "VSS", lccu.sink)
    mim(cell, "CB", "TOP", "BOT", size.bypass_cap)
    return cell


def core_cell(size: CoreSize) -> Subckt:
    """Two-stage free class-AB Miller op-amp."""
    cell = Subckt("shv_ota", ("VDD", "VSS", "GP", "GN", "OUTP", "OUTN", "NB", "PB", "VCMFB"))

    # input pair and tail
    nmos(cell, "M1A", "a1", "GP", "tail", size.pair)
    nmos(cell, "M1B", "a2", "GN", "tail", size.pair)
    for i in range(size.tail_units):
        nmos(cell, f"MT{i}", "tail", "NB", "VSS", size.tail)

    # loads steered by the CMFB
    pmos(cell, "M3A", "a1", "VCMFB", "VDD", size.load)
    pmos(cell, "M3B", "a2", "VCMFB", "VDD", size.load)

    # small sinks that pull the first stage out of the state with the pair off
    nmos(cell, "MKA", "a1", "NB", "VSS", size.pull_down)
    nmos(cell, "MKB", "a2", "NB", "VSS", size.pull_down)

    # output NMOS bias
    for i in range(size.out_bias_units):
        pmos(cell, f"MBS{i}", "nbo", "PB", "VDD", size.out_bias_p)
    nmos(cell, "MBO", "nbo", "nbo", "VSS", size.out_bias_n)

    # class-AB output stages
    for side, first, out in (("A", "a1", "OUTP"), ("B", "a2", "OUTN")):
        gate = f"xg{side.lower()}"
        pmos(cell, f"MOP{side}", out, first, "VDD", size.out_p)
        nmos(cell, f"MON{side}", out, gate, "VSS", size.out_n)
        mim(cell, f"CBAT{side}", first, gate, size.c_bat)
        resistor_chain(cell, f"RL{side}", gate, "nbo", size.r_large, size.r_large_count)
        mim(cell, f"CC{side}", first, f"z{side.lower()}", size.c_miller)
        resistor_chain(cell, f"RZ{side}", out, f"z{side.lower()}", size.r_zero, size.r_zero_count)

    # Sink boosters. At DC the output NMOS only sees its bias through the large
    # resistors, so an output that must sink more than that bias would let its
    # summing node rise and fold the output back. A small copy of each output PMOS
    # is compared with a threshold current, and once the PMOS falls below about a
    # quarter of its quiescent current the comparison node turns on an NMOS that
    # sinks from the same output.
    for side, first, out in (("A", "a1", "OUTP"), ("B", "a2", "OUTN")):
        low = side.lower()
        pmos(cell, f"MSP{side}", f"sp{low}", first, "VDD", size.sense)
        nmos(cell, f"MSD{side}", f"sp{low}", f"sp{low}", "VSS", size.sense_mirror)
        nmos(cell, f"MSN{side}", f"y{low}", f"sp{low}", "VSS", size.sense_sink)
        pmos(cell, f"MST{side}", f"y{low}", "PB", "VDD", size.threshold)
        nmos(cell, f"MSB{side}", out, f"y{low}", "VSS", size.booster)
    return cell


def cmfb_cell(size: CmfbSize) -> Subckt:
    """Low-voltage CMFB with pull-up dividers."""
    cell = Subckt("shv_cmfb", ("VDD", "VSS", "GND", "OUTP", "OUTN", "NB", "VCMFB"))

    # sense and reference dividers
    resistor_chain(cell, "RSP", "OUTP", "sense", size.r_unit, size.r_sense_count)
    resistor_chain(cell, "RSN", "OUTN", "sense", size.r_unit, size.r_sense_count)
    resistor_chain(cell, "RSU", "VDD", "sense", size.r_unit, size.r_pull_count)
    # bottom plates on the outputs, the low-impedance side
    mim(cell, "CFP", "sense", "OUTP", size.feedforward_cap)
    mim(cell, "CFN", "sense", "OUTN", size.feedforward_cap)
    resistor_chain(cell, "RRP", "GND", "ref", size.r_unit, size.r_sense_count)
    resistor_chain(cell, "RRN", "GND", "ref", size.r_unit, size.r_sense_count)
    resistor_chain(cell, "RRU", "VDD", "ref", size.r_unit, size.r_pull_count)

    # pair with diode loads
    nmos(cell, "MNS", "VCMFB", "sense", "ct", size.pair)
    nmos(cell, "MNR", "dr", "ref", "ct", size.pair)
    pmos(cell, "MPS", "VCMFB", "VCMFB", "VDD", size.diode)
    pmos(cell, "MPR", "dr", "dr", "VDD", size.diode)
    for i in range(size.tail_units):
        nmos(cell, f"MCT{i}", "ct", "NB", "VSS", size.tail)

    # extra tail that matches the first stage's pull-down sinks
    nmos(cell, "MCK", "ct", "NB", "VSS", size.trim_tail)
    return cell


def place_opamp(lib: Library, top: Subckt, size: OpampSize, summing: tuple[str, str],
                outputs: tuple[str, str]) -> dict[str, Subckt]:
    """Bias, LCCU3, batteries, op-amp and CMFB in top, on the nets that the amplifier shares."""
    bias = lib.add(bias_cell(size.bias, size.lccu))
    lccu = lib.add(lccu_cell(size.lccu))
    battery = lib.add(battery_cell(size.lccu, size.battery))
    core = lib.add(core_cell(size.core))
    cmfb = lib.add(cmfb_cell(size.cmfb))
    top.place("bias", bias, ("VDD", "VSS", "nb", "pb", "cp", "cn", "vddp", "vcp", "vcn"))
    top.place("lccu", lccu, ("VDD", "VSS", "vddp", "GND", "nb", "vcp", "vcn", "cp", "cn"))
    top.place("batp", battery, ("VDD", "VSS", "cp", "cn", "vcn", summing[0], "gp"))
    top.place("batn", battery, ("VDD", "VSS", "cp", "cn", "vcn", summing[1], "gn"))
    top.place("ota", core, ("VDD", "VSS", "gp", "gn", outputs[0], outputs[1], "nb", "pb", "vcmfb"))
    top.place("cmfb", cmfb, ("VDD", "VSS", "GND", outputs[0], outputs[1], "nb", "vcmfb"))
    return {"bias": bias, "lccu": lccu}


def library(size: OpampSize | None = None) -> Library:
    size = size or OpampSize()
    lib = Library("opamp")
    top = lib.add(Subckt("opamp", PORTS))
    place_opamp(lib, top, size, ("INP", "INN"), ("OUTP", "OUTN"))
    return lib
