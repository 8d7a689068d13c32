"""Layout primitive checks"""

from __future__ import annotations

import gdstk
import pytest

from shivga.layout import gallery
from shivga.layout import primitives as prim
from shivga.layout.geometry import Rect
from shivga.layout.layers import DRAWING, LABEL
from shivga.layout.primitives import LayoutError

CASES = {
    "nfet_lvt_nf1": lambda: prim.mosfet("nfet_01v8_lvt", 0.42, 0.15, 1),
    "nfet_lvt_nf4": lambda: prim.mosfet("nfet_01v8_lvt", 8.0, 0.5, 4),
    "nfet_lvt_nf4_dummy_s": lambda: prim.mosfet("nfet_01v8_lvt", 4.0, 0.15, 4, dummies="s"),
    "nfet_lvt_nf3_dummy_b": lambda: prim.mosfet("nfet_01v8_lvt", 3.0, 0.3, 3, dummies="b"),
    "pfet_lvt_l0p35": lambda: prim.mosfet("pfet_01v8_lvt", 2.0, 0.35, 2),
    "pfet_lvt_l1": lambda: prim.mosfet("pfet_01v8_lvt", 6.0, 1.0, 3, dummies="s"),
    "pfet_lvt_l1_dummy_b": lambda: prim.mosfet("pfet_01v8_lvt", 4.0, 1.0, 2, dummies="b"),
    "nfet_nvt_l0p9": lambda: prim.mosfet("nfet_03v3_nvt", 4.0, 0.9, 2, dummies="s"),
    "nfet_nvt_l0p9_nf1": lambda: prim.mosfet("nfet_03v3_nvt", 1.0, 0.9, 1),
    "res_0p35": lambda: prim.resistor(0.35, 4.0),
    "res_0p69": lambda: prim.resistor(0.69, 2.0),
    "res_1p41": lambda: prim.resistor(1.41, 8.0),
    "res_2p85": lambda: prim.resistor(2.85, 5.0),
    "res_5p73": lambda: prim.resistor(5.73, 3.0),
    "res_string": lambda: prim.resistor_string(0.69, 5.0, 3),
    "mim_2x2": lambda: prim.mim_cap(2, 2),
    "mim_20x20": lambda: prim.mim_cap(20, 20),
    "ring_ptap": lambda: prim.guard_ring("ptap", Rect(0, 0, 3, 2)),
    "ring_ntap": lambda: prim.guard_ring("ntap", Rect(0, 0, 3, 2)),
    "via_poly_met4": lambda: prim.via_stack("poly", "met4", Rect(0, 0, 1, 1)),
}


@pytest.mark.parametrize("call, message", [
    (lambda: prim.mosfet("pfet_01v8_lvt", 1.0, 0.3), "0.35"),
    (lambda: prim.mosfet("nfet_03v3_nvt", 1.0, 0.4), "0.5"),
    (lambda: prim.mosfet("nfet_01v8_lvt", 0.8, 0.15, nf=2), "0.42"),
    (lambda: prim.mosfet("nfet_01v8_hvt", 1.0, 0.15), "unknown MOS model"),
    (lambda: prim.mosfet("nfet_01v8_lvt", 1.0, 0.15, dummies="x"), "dummies"),
    (lambda: prim.resistor(0.5, 4.0), "kit widths"),
    (lambda: prim.resistor_string(1.0, 4.0, 3), "kit widths"),
    (lambda: prim.resistor(0.35, 0.3), "below"),
    (lambda: prim.mim_cap(1.9, 5.0), "at least 2"),
    (lambda: prim.mim_cap(5.0, 1.5), "at least 2"),
    (lambda: prim.guard_ring("nwell", Rect(0, 0, 1, 1)), "ptap"),
    (lambda: prim.via_stack("met2", "met1", Rect(0, 0, 1, 1)), "above"),
])
def test_bad_sizes_raise(call, message):
    with pytest.raises(LayoutError, match=message) as caught:
        call()
    print(f"refused: {caught.value}")


def _on_grid(value: float) -> bool:
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


@pytest.mark.parametrize("name", CASES)
def test_drawing_on_grid_with_pins(name):
    built = CASES[name]()
    box = built.bbox
    print(f"{name}: {len(built.cell.polygons)} shapes, pins {', '.join(sorted(built.pins))}")
    for polygon in built.cell.polygons:
        for x, y in polygon.points:
            assert _on_grid(x) and _on_grid(y), (name, polygon.layer, x, y)
            assert box.x0 - 1e-9 <= x <= box.x1 + 1e-9 and box.y0 - 1e-9 <= y <= box.y1 + 1e-9, (name, x, y, box)
    for pin, shapes in built.pins.items():
        assert shapes, pin
        for shape in shapes:
            assert shape.layer in DRAWING
            assert box.x0 - 1e-9 <= shape.x0 < shape.x1 <= box.x1 + 1e-9, (pin, shape)
            assert box.y0 - 1e-9 <= shape.y0 < shape.y1 <= box.y1 + 1e-9, (pin, shape)


def test_pin_names():
    print("pin names of every primitive")
    assert set(prim.mosfet("nfet_01v8_lvt", 2.0, 0.5, 2).pins) == {"s", "d", "g"}
    assert set(prim.mosfet("nfet_01v8_lvt", 2.0, 0.5, 2, dummies="b").pins) == {"s", "d", "g", "b"}
    assert all(s.layer == "met1" for shapes in prim.mosfet("pfet_01v8_lvt", 2.0, 0.5, 2).pins.values()
               for s in shapes)
    assert set(prim.resistor(1.41, 3.0).pins) == {"p", "n"}
    string = prim.resistor_string(0.35, 3.0, 3)
    assert set(string.pins) == {"u0_p", "u0_n", "u1_p", "u1_n", "u2_p", "u2_n", "dummy"}
    assert len(string.pins["dummy"]) == 2
    cap = prim.mim_cap(3.0, 4.0)
    assert cap.pins["top"][0].layer == "met4" and cap.pins["bottom"][0].layer == "met3"
    ring = prim.guard_ring("ntap", Rect(0, 0, 2, 2))
    assert set(ring.pins) == {"ring"} and all(s.layer == "met1" for s in ring.pins["ring"])
    stack = prim.via_stack("li1", "met4", Rect(0, 0, 0.5, 0.5))
    assert set(stack.pins) == {"li1", "met4"}


def test_gallery_labels_every_port(tmp_path):
    for exhibit in gallery.exhibits():
        gds, spice = gallery.write_exhibit(exhibit, tmp_path)
        cell = gdstk.read_gds(gds).top_level()[0]
        labels = sorted(label.text for label in cell.labels)
        header = next(line for line in spice.read_text().splitlines() if line.startswith(".subckt"))
        print(f"{exhibit.name}: ports {', '.join(labels)}, {len(exhibit.devices)} devices")
        assert cell.name == exhibit.name
        assert labels == sorted(header.split()[2:])
        metal_of = {purpose: name for name, purpose in LABEL.items()}
        for label in cell.labels:
            drawing = DRAWING[metal_of[(label.layer, label.texttype)]]
            under = [p for p in cell.polygons if (p.layer, p.datatype) == drawing and p.contain(label.origin)]
            assert under, f"{exhibit.name}: label {label.text} lies on no metal"
