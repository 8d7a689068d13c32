"""Block placement, routing and abstract checks"""

from __future__ import annotations

import math
import time

import gdstk
import pytest

from shivga.layout.block import BlockReport, draw_block
from shivga.layout.layers import DRAWING
from shivga.layout.lef import Port, rectangles, supply_port, write_lef
from shivga.layout.place import Floorplan, Group, PlaceError
from shivga.layout.connectivity import ConnectivityError, check_connectivity
from shivga.layout.geometry import Rect
from shivga.layout.wiring import Wiring
from shivga.netlist.circuit import Device, Library, Subckt

PORTS = (Port("INP", "INPUT"), Port("INN", "INPUT"), Port("OUT", "OUTPUT"), supply_port("VDD"),
         supply_port("VSS"))


def toy_library() -> Library:
    """Five-transistor OTA with a resistor-string bias and a load capacitor."""
    lib = Library("toy_ota")
    bias = lib.add(Subckt("toy_bias", ("VDD", "VSS", "NB")))
    for index, (a, b) in enumerate((("VDD", "r1"), ("r1", "r2"), ("r2", "NB"))):
        bias.add(Device(f"R{index}", "res_xhigh_po_0p35", (a, b, "VSS"), 0.35, 4.0))
    bias.add(Device("MB", "nfet_01v8_lvt", ("NB", "NB", "VSS", "VSS"), 2.0, 1.0, 2))

    top = lib.add(Subckt("toy_ota", tuple(p.name for p in PORTS)))
    top.add(Device("M1", "nfet_01v8_lvt", ("x", "INP", "tail", "VSS"), 4.0, 0.5, 4))
    top.add(Device("M2", "nfet_01v8_lvt", ("OUT", "INN", "tail", "VSS"), 4.0, 0.5, 4))
    top.add(Device("M3", "pfet_01v8_lvt", ("x", "x", "VDD", "VDD"), 2.0, 0.5, 2))
    top.add(Device("M4", "pfet_01v8_lvt", ("OUT", "x", "VDD", "VDD"), 2.0, 0.5, 2))
    top.add(Device("M5", "nfet_01v8_lvt", ("tail", "NB", "VSS", "VSS"), 2.0, 1.0, 2))
    top.add(Device("C1", "cap_mim_m3_1", ("OUT", "VSS"), 5.0, 5.0))
    top.place("bias", bias, ("VDD", "VSS", "NB"))
    return lib


TOY_PLAN = Floorplan(
    groups=(Group("pair", ("M1", "M2"), pattern=("ABBA", "BAAB")),
            Group("sinks", ("M5", "xbias_MB")),
            Group("load", ("M3", "M4")),
            Group("bias_r", ("xbias_R",))),
    rows=(("pair", "sinks"), ("load", "bias_r")),
)


@pytest.fixture(scope="module")
def toy():
    report = BlockReport("toy_ota")
    started = time.monotonic()
    gds = draw_block(toy_library(), TOY_PLAN, report=report)
    print(f"\ntoy drawn in {time.monotonic() - started:.2f} s: {report.width} x {report.height} um, "
          f"{report.items} primitives, {report.stubs} stubs, {report.trunks} trunks")
    return gds, report


def _draw_unchecked():
    report = BlockReport("toy_ota")
    gds = draw_block(toy_library(), TOY_PLAN, check=False, report=report)
    return gds.top_level()[0], report


def _polygon_of(cell: gdstk.Cell, rect: Rect) -> gdstk.Polygon:
    number, datatype = DRAWING[rect.layer]
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (number, datatype) and \
                max(abs(x0 - rect.x0), abs(y0 - rect.y0), abs(x1 - rect.x1), abs(y1 - rect.y1)) < 1e-6:
            return polygon
    raise AssertionError(f"no polygon drawn for {rect}")


# placement and routing


def test_toy_routes_every_net(toy):
    gds, report = toy
    cell = gds.top_level()[0]
    assert cell.name == "toy_ota"
    print(f"checking connectivity of {len({w.net for w in report.labels})} nets")
    graph = check_connectivity(cell, report.labels)
    nets = {w.net for w in report.labels}
    assert {"INP", "INN", "OUT", "VDD", "VSS", "x", "tail", "NB", "xbias_r1", "xbias_r2"} <= nets
    for net in sorted(nets):
        pieces = {graph.piece(i) for w in report.labels if w.net == net for i in graph.touching(w.rect)}
        assert len(pieces) == 1, f"net {net} is in {len(pieces)} pieces"
    assert set(report.ports) == {p.name for p in PORTS}


def test_toy_has_port_labels(toy):
    gds, _ = toy
    cell = gds.top_level()[0]
    texts = sorted(label.text for label in cell.labels)
    print(f"labels: {texts}")
    assert texts == sorted(p.name for p in PORTS)
    for label in cell.labels:
        assert (label.layer, label.texttype) == (70, 5)
        pins = [p for p in cell.get_polygons(layer=70, datatype=16) if p.contain(label.origin)]
        assert pins, f"label {label.text} has no pin shape under it"


def test_toy_common_centroid_units(toy):
    _, report = toy
    print(f"primitives: {report.items}")
    # 8 pair units and 4 end dummies, 2 sinks, 2 loads, 1 string, 1 capacitor
    assert report.items == 18


def test_checker_finds_a_cut_net():
    cell, report = _draw_unchecked()
    stubs = [w for w in report.labels if w.net == "x" and w.rect.layer == "met2"
             and w.rect.height > 1.0 and w.rect.width < 0.5]
    assert stubs, "net x has no met2 stub"
    victim = stubs[0]
    print(f"removing the stub of net x at {victim.rect}")
    cell.remove(_polygon_of(cell, victim.rect))
    labels = [w for w in report.labels if w is not victim]
    with pytest.raises(ConnectivityError) as caught:
        check_connectivity(cell, labels)
    print(caught.value)
    assert any("net x is in 2 pieces" in m for m in caught.value.opens)
    assert not caught.value.shorts


def test_checker_finds_a_short():
    cell, report = _draw_unchecked()
    tracks = [w for w in report.labels if w.rect.layer == "met3" and w.rect.height < 0.5]
    pair = None
    for a in tracks:
        for b in tracks:
            overlap = min(a.rect.x1, b.rect.x1) - max(a.rect.x0, b.rect.x0)
            if a.net < b.net and overlap > 1.0 and 0 < b.rect.y0 - a.rect.y1 < 2.0:
                pair = (a, b)
                break
        if pair:
            break
    assert pair, "no two tracks of different nets lie next to each other"
    a, b = pair
    x = max(a.rect.x0, b.rect.x0) + 0.5
    print(f"bridging {a.net} and {b.net} with met3 at x={x:.3f}")
    number, datatype = DRAWING["met3"]
    cell.add(gdstk.rectangle((x, a.rect.y0), (x + 0.3, b.rect.y1), layer=number, datatype=datatype))
    with pytest.raises(ConnectivityError) as caught:
        check_connectivity(cell, report.labels)
    print(caught.value)
    assert any(a.net in m and b.net in m for m in caught.value.shorts)


def test_floorplan_must_place_every_device():
    plan = Floorplan(groups=TOY_PLAN.groups[:-1], rows=(("pair", "sinks"), ("load",)))
    with pytest.raises(PlaceError, match="xbias_R0"):
        draw_block(toy_library(), plan)


def test_pattern_must_split_evenly():
    groups = (Group("pair", ("M1", "M2"), pattern=("ABBAB", "BAAB")),) + TOY_PLAN.groups[1:]
    with pytest.raises(PlaceError, match="not a multiple"):
        draw_block(toy_library(), Floorplan(groups=groups, rows=TOY_PLAN.rows))


# abstract


def test_lef_lists_ports_and_obstructions(toy, tmp_path):
    gds, report = toy
    path = write_lef(gds, PORTS, tmp_path / "toy_ota.lef")
    text = path.read_text()
    print(f"LEF of {len(text.splitlines())} lines")
    assert "MACRO toy_ota" in text and "CLASS BLOCK ;" in text
    assert f"SIZE {report.width:g} BY {report.height:g} ;" in text
    for port in PORTS:
        block = text.split(f"  PIN {port.name}\n", 1)[1].split(f"  END {port.name}\n", 1)[0]
        assert f"DIRECTION {port.direction} ;" in block
        assert f"USE {port.use} ;" in block
        assert "LAYER met3 ;" in block and "RECT" in block
    obstructions = text.split("  OBS\n", 1)[1]
    for layer in ("li1", "met1", "met2", "met3", "met4"):
        assert f"LAYER {layer} ;" in obstructions


def test_lef_rectangles_keep_the_area():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 6)), gdstk.rectangle((1, 1), (9, 5)), "not")
    parts = [box for polygon in ring for box in rectangles(polygon)]
    area = sum(part.width * part.height for part in parts)
    print(f"ring split into {len(parts)} rectangles")
    assert abs(area - (60 - 32)) < 1e-9


def _closest_run(report: BlockReport, a: str, b: str) -> float:
    """Least gap between wires of nets a and b that run side by side on one layer."""
    gaps = [math.inf]
    for wa in (w for w in report.labels if w.net == a):
        for wb in (w for w in report.labels if w.net == b and w.rect.layer == wa.rect.layer):
            ra, rb = wa.rect, wb.rect
            if min(ra.x1, rb.x1) - max(ra.x0, rb.x0) > 1.0:
                gaps.append(max(ra.y0 - rb.y1, rb.y0 - ra.y1))
            if min(ra.y1, rb.y1) - max(ra.y0, rb.y0) > 1.0:
                gaps.append(max(ra.x0 - rb.x1, rb.x0 - ra.x1))
    return min(gaps)


def test_twin_nets_keep_apart():
    print("the inputs and the pair's drains routed as twins")
    plain, apart = BlockReport("toy_ota"), BlockReport("toy_ota")
    draw_block(toy_library(), TOY_PLAN, report=plain)
    wiring = Wiring(apart=(("INP", "INN"), ("x", "OUT")))
    draw_block(toy_library(), TOY_PLAN, wiring=wiring, report=apart)
    for a, b in (("INP", "INN"), ("x", "OUT")):
        before, after = _closest_run(plain, a, b), _closest_run(apart, a, b)
        print(f"{a} and {b}: closest parallel run {before:.2f} um apart, {after:.2f} um as twins")
        assert after > wiring.track_pitch - wiring.track_width + 1e-6
        assert after > wiring.trunk_pitch - wiring.trunk_width + 1e-6
