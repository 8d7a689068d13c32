"""LOTA, XCMFB and the forward path"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..netlist.circuit import Library, Subckt
from .opamp import LccuSize, OpampSize, bias_cell, lccu_cell, place_opamp
from .parts import Mos, ResistorUnit, nmos, pmos, resistor_chain

LOTA_PORTS = ("INP", "INN", "XP", "XN", "VDD", "VSS", "GND")
# XCP and XCN are the XCMFB's outputs, which a testbench joins to XP and XN
TRA_PORTS = ("INP", "INN", "OUTP", "OUTN", "XP", "XN", "XCP", "XCN", "VDD", "VSS", "GND")


@dataclass(frozen=True)
class LotaSize:
    """LCCU1 and LCCU2, and the output branches that copy them N times."""

    lccu: LccuSize = LccuSize(
        pair=Mos(2.0, 0.5, 2), load=Mos(2.0, 1.0, 2), tail_units=2, bat_p=Mos(4.0, 2.0, 16),
        sink=Mos(0.42, 1.0, 16), sink_cascode=Mos(2.0, 1.0, 4), source_cascode=Mos(4.0, 0.35, 2),
        r_unit=ResistorUnit(0.69, 3.96), r_count=8, comp_cap=0.0)
    n: int = 4
    # fingers of each copy, N times the master's and a few more for the current
    # that the cascode's source admittance loses
    source_fingers: int = 64
    sink_fingers: int = 64
    # Gate of the PMOS cascodes: a diode at their density under a replica of RX,
    # fed by a cascoded copy of LCCU3 and a half, as RX is.
    cascode_diode: Mos = Mos(1.0, 0.35, 6)
    feed_fingers: int = 6

    @property
    def source_cascode(self) -> Mos:
        return self.lccu.source_cascode.times(self.n)

    @property
    def sink_cascode(self) -> Mos:
        return self.lccu.sink_cascode.times(self.n)


@dataclass(frozen=True)
class XcmfbSize:
    """Summing-node common-mode loop: a differential-difference pair and its copies into X and X'."""

    pair: Mos = Mos(4.0, 2.0, 2)
    tail: Mos = Mos(2.0, 1.0, 2)
    tail_units: int = 3
    # The loads and master at L = 0.75 um keep the mirror poles above the loop's
    # crossover at G = 32, about 30 MHz, where L = 1 um left 37 degrees of
    # margin. L = 0.5 um gave 65 degrees but took Rout at X below 1 MOhm.
    load: Mos = Mos(2.0, 0.75, 6)
    # sink and source into each X, each this many times the master
    copies: int = 2
    master: Mos = Mos(1.5, 0.75, 2)
    master_cascode: Mos = Mos(2.0, 1.0, 4)
    source_cascode: Mos = Mos(4.0, 0.35, 4)


@dataclass(frozen=True)
class ForwardSize:
    opamp: OpampSize = field(default_factory=OpampSize)
    lota: LotaSize = field(default_factory=LotaSize)
    xcmfb: XcmfbSize = field(default_factory=XcmfbSize)


def branch_cell(size: LotaSize) -> Subckt:
    """One output branch: N copies of one LCCU's source and of the other's sink, both cascoded."""
    cell = Subckt("shv_lota_branch", ("VDD", "VSS", "OUT", "CP", "CN", "VCP", "VCN"))
    lccu = size.lccu
    pmos(cell, "MBP", "bp", "CP", "VDD", Mos(lccu.bat_p.finger_w, lccu.bat_p.l, size.source_fingers))
    pmos(cell, "MBPK", "OUT", "VCP", "bp", size.source_cascode)
    nmos(cell, "MBNK", "OUT", "VCN", "bn", size.sink_cascode)
    nmos(cell, "MBN", "bn", "CN", "VSS", Mos(lccu.sink.finger_w, lccu.sink.l, size.sink_fingers))
    return cell


def xcmfb_cell(size: XcmfbSize) -> Subckt:
    """Common mode of the op-amp gates against VDDP, as a sink and a source into each summing node."""
    cell = Subckt("shv_xcmfb", ("VDD", "VSS", "GP", "GN", "VDDP", "NB", "VCP", "VCN", "XP", "XN"))

    # differential-difference pair, sensed side and reference side
    nmos(cell, "MSP", "xl", "GP", "xt", size.pair)
    nmos(cell, "MSN", "xl", "GN", "xt", size.pair)
    nmos(cell, "MRP", "xr", "VDDP", "xt", size.pair)
    nmos(cell, "MRN", "xr", "VDDP", "xt", size.pair)
    for i in range(size.tail_units):
        nmos(cell, f"MT{i}", "xt", "NB", "VSS", size.tail)
    pmos(cell, "MLS", "xl", "xl", "VDD", size.load)
    pmos(cell, "MLR", "xr", "xr", "VDD", size.load)

    # Sensed current onto an NMOS master held by its own cascode. The copy that
    # feeds it sits under a cascode like the sources' copies, so that both copies
    # see the same VSD and the pair balances with X at GND.
    pmos(cell, "MC", "xc", "xl", "VDD", size.load)
    pmos(cell, "MCK", "xm", "VCP", "xc", size.source_cascode.divided(size.copies))
    nmos(cell, "MMK", "xm", "VCN", "xmn", size.master_cascode)
    nmos(cell, "MM", "xmn", "xm", "VSS", size.master)

    # The sink into each summing node follows the sensed side and the source the
    # reference side, so a rise of X both sinks more and sources less.
    for side, node in (("P", "XP"), ("N", "XN")):
        nmos(cell, f"MNK{side}", node, "VCN", f"n{side.lower()}", size.master_cascode.times(size.copies))
        nmos(cell, f"MN{side}", f"n{side.lower()}", "xm", "VSS", size.master.times(size.copies))
        pmos(cell, f"MP{side}", f"p{side.lower()}", "xr", "VDD", size.load.times(size.copies))
        pmos(cell, f"MPK{side}", node, "VCP", f"p{side.lower()}", size.source_cascode)
    return cell


def cascode_bias_cell(size: LotaSize, opamp: OpampSize) -> Subckt:
    """Gate of the LOTA's PMOS cascodes, one VSG at their density below a replica of VDDP."""
    cell = Subckt("shv_lota_bias", ("VDD", "VSS", "CN", "VCN", "VCPL"))
    resistor_chain(cell, "RL", "VDD", "vl", opamp.bias.vx_r, opamp.bias.vx_r_count)
    pmos(cell, "MD", "VCPL", "VCPL", "vl", size.cascode_diode)
    nmos(cell, "MFK", "VCPL", "VCN", "fs", opamp.lccu.sink_cascode)
    finger = opamp.lccu.sink.divided(opamp.lccu.sink.nf)
    nmos(cell, "MF", "fs", "CN", "VSS", finger.times(size.feed_fingers))
    return cell


def _place_lota(lib: Library, top: Subckt, size: ForwardSize, inputs: tuple[str, str],
                summing: tuple[str, str]) -> None:
    lccu = lib.add(lccu_cell(size.lota.lccu, "shv_lccu_lota"))
    branch = lib.add(branch_cell(size.lota))
    bias = lib.add(cascode_bias_cell(size.lota, size.opamp))
    top.place("lbias", bias, ("VDD", "VSS", "cn", "vcn", "vcpl"))
    top.place("lccu1", lccu, ("VDD", "VSS", "vddp", inputs[0], "nb", "vcpl", "vcn", "cp1", "cn1"))
    top.place("lccu2", lccu, ("VDD", "VSS", "vddp", inputs[1], "nb", "vcpl", "vcn", "cp2", "cn2"))

    # X takes the source of LCCU2 and the sink of LCCU1, N (VINP - VINN) / R
    top.place("brp", branch, ("VDD", "VSS", summing[0], "cp2", "cn1", "vcpl", "vcn"))
    top.place("brn", branch, ("VDD", "VSS", summing[1], "cp1", "cn2", "vcpl", "vcn"))


def lota_library(size: ForwardSize | None = None) -> Library:
    """The LOTA with the op-amp block's bias and LCCU3, which set VDDP and the cascode gates."""
    size = size or ForwardSize()
    lib = Library("lota")
    top = lib.add(Subckt("lota", LOTA_PORTS))
    bias = lib.add(bias_cell(size.opamp.bias, size.opamp.lccu))
    reference = lib.add(lccu_cell(size.opamp.lccu))
    top.place("bias", bias, ("VDD", "VSS", "nb", "pb", "cp", "cn", "vddp", "vcp", "vcn"))
    top.place("lccu", reference, ("VDD", "VSS", "vddp", "GND", "nb", "vcp", "vcn", "cp", "cn"))
    _place_lota(lib, top, size, ("INP", "INN"), ("XP", "XN"))
    return lib


def tra_library(size: ForwardSize | None = None) -> Library:
    """LOTA, XCMFB and the op-amp block, with the summing nodes brought out for RF and CF."""
    size = size or ForwardSize()
    lib = Library("tra")
    top = lib.add(Subckt("tra", TRA_PORTS))
    place_opamp(lib, top, size.opamp, ("XP", "XN"), ("OUTP", "OUTN"))
    _place_lota(lib, top, size, ("INP", "INN"), ("XP", "XN"))
    xcmfb = lib.add(xcmfb_cell(size.xcmfb))
    top.place("xcmfb", xcmfb, ("VDD", "VSS", "gp", "gn", "vddp", "nb", "vcpl", "vcn", "XCP", "XCN"))
    return lib
