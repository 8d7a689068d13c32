"""Gallery of primitives"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..kit import NATIVE, NFET, PFET, PREFIX
from ..netlist.circuit import Device, Library, Subckt
from ..netlist.writer import write
from . import primitives, rules
from .geometry import Rect
from .layers import DRAWING, LABEL
from .primitives import Primitive


@dataclass
class Exhibit:
    """One cell of the gallery: the primitives drawn in it, its labelled ports and its schematic."""

    name: str
    parts: list[Primitive]
    ports: dict[str, Rect]
    devices: list[Device]


def _transistor(primitive: Primitive, name: str, d: str, g: str, s: str, b: str) -> Device:
    params = primitive.params
    return Device(name, primitive.model.removeprefix(PREFIX), (d, g, s, b), params["w"], params["l"], params["nf"])


def _end_dummy(primitive: Primitive, name: str, tie: str, s: str, b: str) -> Device:
    """An end dummy of a transistor drawn with dummies on their own pin: gate and outer side on tie."""
    params = primitive.params
    return Device(name, primitive.model.removeprefix(PREFIX), (tie, tie, s, b), params["finger_w"], params["l"])


def _ringed_transistor(name: str, model: str, w: float, l: float, nf: int, dummies: str | None) -> Exhibit:
    device = primitives.mosfet(model, w, l, nf, dummies=dummies)
    ring = primitives.guard_ring("ntap" if model == PFET.name else "ptap", device)
    ports = {"D": device.pins["d"][0], "G": device.pins["g"][0], "S": device.pins["s"][0], "B": ring.pins["ring"][0]}
    devices = [_transistor(device, "M1", "D", "G", "S", "B")]
    if dummies == "b":
        for k, shape in enumerate(device.pins["b"], 1):
            ports[f"T{k}"] = shape
            devices.append(_end_dummy(device, f"MD{k}", f"T{k}", "S", "B"))
    return Exhibit(name, [device, ring], ports, devices)


def _resistor(width: float, length: float) -> Exhibit:
    resistor = primitives.resistor(width, length)
    ring = primitives.guard_ring("ptap", resistor)
    device = Device("R1", resistor.model.removeprefix(PREFIX), ("P", "N", "B"), width, length)
    ports = {"P": resistor.pins["p"][0], "N": resistor.pins["n"][0], "B": ring.pins["ring"][0]}
    return Exhibit("resistor", [resistor, ring], ports, [device])


def _tapped_nfet() -> tuple[Primitive, list[Primitive], Rect]:
    """An nfet with its substrate tied by a tap stack to its left, and the tap's met1."""
    device = primitives.mosfet(NFET.name, 2.0, 0.5, 1)
    tap = primitives.via_stack("tap", "met1", Rect(-2.0, 0.0, -1.5, 1.0))
    implant = primitives.wire("psdm", tap.pins["tap"][0].grown(rules.SDM_ENC_DIFF))
    return device, [tap, implant], tap.pins["met1"][0]


def _via_stacks() -> Exhibit:
    device, tap, body = _tapped_nfet()
    gate, drain, source = device.pins["g"][0], device.pins["d"][0], device.pins["s"][0]

    # take the gate to met4, the drain to met3 and the source to met2
    to_gate = primitives.via_stack("met1", "met4", gate)
    to_drain = primitives.via_stack("met1", "met3", Rect(drain.x0, drain.y1 - 0.17, drain.x1, drain.y1 + 0.23))
    to_source = primitives.via_stack("met1", "met2", Rect(source.x0, source.y0 - 0.4, source.x1, source.y0 + 0.2))
    ports = {"D": to_drain.pins["met3"][0], "G": to_gate.pins["met4"][0], "S": to_source.pins["met2"][0], "B": body}
    schematic = [_transistor(device, "M1", "D", "G", "S", "B")]
    return Exhibit("via_stack", [device, *tap, to_gate, to_drain, to_source], ports, schematic)


def _wires() -> Exhibit:
    device, tap, body = _tapped_nfet()
    gate, drain = device.pins["g"][0], device.pins["d"][0]

    # run the drain out on met3 with a bend, down to a met2 landing
    up = primitives.via_stack("met1", "met3", Rect(drain.x0, drain.y1 - 0.17, drain.x1, drain.y1 + 0.23))
    x, y = up.pins["met3"][0].center
    run = primitives.wire("met3", [(x, y), (x + 3.0, y), (x + 3.0, y - 4.0)], 0.3)
    down = primitives.via_stack("met2", "met3", Rect(x + 2.8, y - 4.2, x + 3.2, y - 3.8))

    # extend the gate finger below the diffusion in poly to a local-interconnect contact
    finger = next(shape for shape in device.cell.polygons if (shape.layer, shape.datatype) == DRAWING["poly"]
                  and shape.bounding_box()[0][1] < 0)
    (fx0, fy0), (fx1, _) = finger.bounding_box()
    middle = (fx0 + fx1) / 2
    extension = primitives.wire("poly", [(middle, fy0), (middle, fy0 - 1.5)], fx1 - fx0)
    contact = primitives.via_stack("poly", "li1", Rect(fx0, fy0 - 2.0, fx1, fy0 - 1.5))

    ports = {"D": down.pins["met2"][0], "G": gate, "S": device.pins["s"][0], "B": body}
    schematic = [_transistor(device, "M1", "D", "G", "S", "B")]
    return Exhibit("wire", [device, *tap, up, run, down, extension, contact], ports, schematic)


def exhibits() -> list[Exhibit]:
    return [
        _ringed_transistor("native_switch", NATIVE.name, 10.0, 0.9, 2, None),
        _ringed_transistor("nfet_dummies", NFET.name, 4.0, 0.15, 4, "s"),
        _ringed_transistor("pfet_dummies", PFET.name, 4.0, 1.0, 2, "b"),
        _resistor(2.85, 5.0),
        _via_stacks(),
        _wires(),
    ]


def write_exhibit(exhibit: Exhibit, out: Path) -> tuple[Path, Path]:
    """Write the exhibit's flat GDS with a label on each port, and its schematic."""
    cell = gdstk.Cell(exhibit.name)
    for part in exhibit.parts:
        for polygon in part.cell.polygons:
            cell.add(polygon.copy())
    for port, shape in exhibit.ports.items():
        number, texttype = LABEL[shape.layer]
        cell.add(gdstk.Label(port, shape.center, layer=number, texttype=texttype))
    library = gdstk.Library(exhibit.name, unit=1e-6, precision=1e-9)
    library.add(cell)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{exhibit.name}.gds"
    library.write_gds(gds)

    netlist = Library(exhibit.name)
    subckt = netlist.add(Subckt(exhibit.name, tuple(exhibit.ports)))
    for device in exhibit.devices:
        subckt.add(device)
    spice = write(netlist, out / f"{exhibit.name}.spice", f"Shivga primitive gallery, {exhibit.name}")
    return gds, spice


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m shivga.layout.gallery")
    parser.add_argument("--out", default="build/gallery")
    args = parser.parse_args(argv)
    for exhibit in exhibits():
        gds, spice = write_exhibit(exhibit, Path(args.out))
        print(f"gallery: {exhibit.name}, {len(exhibit.devices)} devices, {gds} and {spice}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
