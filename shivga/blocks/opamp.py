"""Op-amp block: bias, VDDP, LCCU3, batteries, class-AB op-amp, CMFB"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..netlist.circuit import Library, Subckt
from .parts import Mos, ResistorUnit, mim, nmos, pmos, resistor_chain

PORTS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "GND")


@dataclass(frozen=True)
class BiasSize:
    core_n: Mos = Mos(2.0, 1.0, 2)
    core_ratio: int = 4
    core_p: Mos = Mos(2.0, 1.0, 2)
    core_r: ResistorUnit = ResistorUnit(0.69, 7.9)
    core_r_count: int = 1
    start_pull: Mos = Mos(0.42, 20.0, 1)
    start_sense: Mos = Mos(1.0, 1.0, 1)
    start_kick: Mos = Mos(1.0, 1.0, 1)
    sink: Mos = Mos(2.0, 1.0, 2)
    source: Mos = Mos(2.0, 1.0, 2)
    vx_r: ResistorUnit = ResistorUnit(0.35, 10.4)
    vx_r_count: int = 2
    vddp_cap: float = 10.0


@dataclass(frozen=True)
class LccuSize:
    pair: Mos = Mos(2.0, 1.0, 4)
    load: Mos = Mos(2.0, 1.0, 4)
    tail_units: int = 2
    bat_p: Mos = Mos(4.0, 2.0, 4)
    bat_n: Mos = Mos(2.0, 2.0, 2)
    r_unit: ResistorUnit = ResistorUnit(1.41, 8.45)
    r_count: int = 8
    comp_cap: float = 10.0


@dataclass(frozen=True)
class BatterySize:
    bypass_cap: float = 20.0


@dataclass(frozen=True)
class CoreSize:
    pair: Mos = Mos(4.0, 0.5, 4)
    tail_units: int = 4
    load: Mos = Mos(2.0, 0.75, 4)
    pull_down: Mos = Mos(1.0, 2.0, 1)
    out_p: Mos = Mos(6.0, 0.6, 20)
    out_n: Mos = Mos(2.0, 1.25, 20)
    out_bias_units: int = 1
    out_bias_n: Mos = Mos(2.0, 1.25, 1)
    r_large: ResistorUnit = ResistorUnit(0.35, 15.0)
    r_large_count: int = 8
    c_bat: float = 16.0
    c_miller: float = 18.0
    r_zero: ResistorUnit = ResistorUnit(5.73, 14.0)
    r_zero_count: int = 2


@dataclass(frozen=True)
class CmfbSize:
    pair: Mos = Mos(8.0, 1.0, 4)
    tail_units: int = 3
    feedforward_cap: float = 8.0
    diode: Mos = Mos(2.0, 0.75, 3)
    trim_tail: Mos = Mos(1.0, 2.0, 1)
    r_unit: ResistorUnit = ResistorUnit(0.35, 14.0)
    r_sense_count: int = 10
    r_pull_count: int = 10


@dataclass(frozen=True)
class OpampSize:
    bias: BiasSize = field(default_factory=BiasSize)
    lccu: LccuSize = field(default_factory=LccuSize)
    battery: BatterySize = field(default_factory=BatterySize)
    core: CoreSize = field(default_factory=CoreSize)
    cmfb: CmfbSize = field(default_factory=CmfbSize)


def bias_cell(size: BiasSize) -> Subckt:
    """Constant-gm core with start-up, mirror outputs and VDDP."""
    cell = Subckt("shv_bias", ("VDD", "VSS", "NB", "PB", "VDDP"))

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

    # VDDP below VDD
    resistor_chain(cell, "RX", "VDD", "VDDP", size.vx_r, size.vx_r_count)
    nmos(cell, "MX", "VDDP", "NB", "VSS", size.sink)
    mim(cell, "CX", "VDDP", "VDD", size.vddp_cap)
    return cell


def lccu_cell(size: LccuSize, name: str = "shv_lccu") -> Subckt:
    """Linear current control unit with its R from VA to the input VIN."""
    cell = Subckt(name, ("VDD", "VSS", "VDDP", "VIN", "NB", "CP", "CN"))

    # differential amplifier
    nmos(cell, "MD1", "da", "VA", "dt", size.pair)
    nmos(cell, "MD2", "CP", "VDDP", "dt", size.pair)
    pmos(cell, "MD3", "da", "da", "VDD", size.load)
    pmos(cell, "MD4", "CP", "da", "VDD", size.load)
    for i in range(size.tail_units):
        nmos(cell, f"MDT{i}", "dt", "NB", "VSS", Mos(2.0, 1.0, 2))
    mim(cell, "CC", "CP", "VDD", size.comp_cap)

    # current into R and its sinking copy
    pmos(cell, "MPB", "VA", "CP", "VDD", size.bat_p)
    resistor_chain(cell, "R", "VA", "VIN", size.r_unit, size.r_count)
    pmos(cell, "MPC", "nc", "CP", "VDD", size.bat_p)
    resistor_chain(cell, "RC", "nc", "CN", size.r_unit, size.r_count)
    nmos(cell, "MNC", "CN", "CN", "VSS", size.bat_n)
    return cell


def battery_cell(lccu: LccuSize, size: BatterySize) -> Subckt:
    """Floating battery: TOP sits VDDP above BOT."""
    cell = Subckt("shv_battery", ("VDD", "VSS", "CP", "CN", "BOT", "TOP"))
    pmos(cell, "MPT", "TOP", "CP", "VDD", lccu.bat_p)
    resistor_chain(cell, "RBAT", "TOP", "BOT", lccu.r_unit, lccu.r_count)
    nmos(cell, "MNT", "BOT", "CN", "VSS", lccu.bat_n)
    mim(cell, "CB", "TOP", "BOT", size.bypass_cap)
    return cell


def core_cell(size: CoreSize) -> Subckt:
    """Two-stage free class-AB Miller op-amp."""
    cell = Subckt("shv_ota", ("VDD", "VSS", "GP", "GN", "OUTP", "OUTN", "NB", "PB", "VCMFB"))

    # input pair and tail
    nmos(cell, "M1A", "a1", "GP", "tail", size.pair)
    nmos(cell, "M1B", "a2", "GN", "tail", size.pair)
    for i in range(size.tail_units):
        nmos(cell, f"MT{i}", "tail", "NB", "VSS", Mos(2.0, 1.0, 2))

    # loads steered by the CMFB
    pmos(cell, "M3A", "a1", "VCMFB", "VDD", size.load)
    pmos(cell, "M3B", "a2", "VCMFB", "VDD", size.load)

    # small sinks that pull the first stage out of the state with the pair off
    nmos(cell, "MKA", "a1", "NB", "VSS", size.pull_down)
    nmos(cell, "MKB", "a2", "NB", "VSS", size.pull_down)

    # output NMOS bias
    for i in range(size.out_bias_units):
        pmos(cell, f"MBS{i}", "nbo", "PB", "VDD", Mos(2.0, 1.0, 2))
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
        nmos(cell, f"MCT{i}", "ct", "NB", "VSS", Mos(2.0, 1.0, 2))

    # extra tail that matches the first stage's pull-down sinks
    nmos(cell, "MCK", "ct", "NB", "VSS", size.trim_tail)
    return cell


def library(size: OpampSize | None = None) -> Library:
    size = size or OpampSize()
    lib = Library("opamp")
    bias = lib.add(bias_cell(size.bias))
    lccu = lib.add(lccu_cell(size.lccu))
    battery = lib.add(battery_cell(size.lccu, size.battery))
    core = lib.add(core_cell(size.core))
    cmfb = lib.add(cmfb_cell(size.cmfb))

    top = lib.add(Subckt("opamp", PORTS))
    top.place("bias", bias, ("VDD", "VSS", "nb", "pb", "vddp"))
    top.place("lccu", lccu, ("VDD", "VSS", "vddp", "GND", "nb", "cp", "cn"))
    top.place("batp", battery, ("VDD", "VSS", "cp", "cn", "INP", "gp"))
    top.place("batn", battery, ("VDD", "VSS", "cp", "cn", "INN", "gn"))
    top.place("ota", core, ("VDD", "VSS", "gp", "gn", "OUTP", "OUTN", "nb", "pb", "vcmfb"))
    top.place("cmfb", cmfb, ("VDD", "VSS", "GND", "OUTP", "OUTN", "nb", "vcmfb"))
    return lib
